===========================================
Co-simulation library built without a name
===========================================

The first ``make cosim`` passed the two ``.sv`` sources to ``ngspice vlnggen``
and then failed to find the library. vlnggen takes the library name from the
first argument that ends in ``.v``. With ``.sv`` sources alone it found no name,
built ``_obj_dir`` and wrote the library as a hidden file ``.so``.

The Makefile now copies ``rtl/sequencer_cosim.sv`` into ``build/cosim`` as
``sequencer_cosim.v`` and passes it first, so the library is
``build/cosim/sequencer_cosim.so``. Verilator parses the copy as
SystemVerilog, its default language. vlnggen also exits with status 0 when
Verilator fails, so the recipe ends by testing that the library exists.

The behaviour was seen in `make cosim` runs of ngspice vlnggen.
