Idle column bench, attempt 3
============================

Model: the pixel drawn again for the column node: the cell flipped so that
every column wire stays below the pair, shared xm2 and xm4 drains, the fb
and az switches stacked on the column line, a 2 um riser, the inn and fd
poly bars at the least end cap and no vss fences (the column no longer runs
near fd).

Result (idle_column bench, slow_hot and fast_hot, extracted pixel): 3.40 and
3.34 fF. The column node keeps 0.61 fF of wiring and inn 0.56 fF. The
extracted devices with no wiring at all read 2.29 fF, and the parts that no
routing removes (M2's gate poly off the active, the strips beside the gates,
the 2.5 um of column between the mirror and the pair that the well spacings
fix, the riser) add about 0.95 fF, so about 3.3 fF is the floor with 0.3 um
switches and this pair. 300 unselected pixels then make the 1 pF that the
channel benches hang on the column.
