Planted layout fault not built in CI
====================================

The clean-clone CI run failed its faults check because the copy for the
pixel_column_over_fd fault could not be drawn. KLayout stopped with
"No such file or directory: '/tmp/via_stack_code_pre.py'" and then "PCell
nmosHV is not in SG13_dev" (the fault's build.log). The kit's PCell library
preprocesses each PCell module into a file of a fixed name in the
temporary folder, imports it and deletes it. The three layout faults are
built side by side, so one KLayout run deleted the file that another was
about to import. The earlier CI runs, with two layout faults, did not hit
it.

The Makefile now gives every KLayout run its own temporary folder
(TMPDIR from mktemp -d), so concurrent builds of the layout no longer
share that file. Three copies of the project drawn at once all built.
