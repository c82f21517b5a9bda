Pixel pair fault that railed the column
=======================================

The planted pixel fault was first a gate length of 1.5 um in place of
0.5 um on both devices of the input pair, in ``spice/pixel.spice`` and
``layout/pixel.py``. With it the open-loop column sat at vdda through the
whole row, inn was held near 1.0 V, and the model bench stopped on an
open-loop gain of 0, because the test charge moved fd but not the column
(signoff sim of the model bench at typical on a patched copy, extracted
core). A bench that stops catches nothing, so the fault is now a width
slip of the pair (0.6 um in place of 1.6 um), which keeps the column in
its range and lowers the gain that the model bench measures: A reads 18.5
at typical and 19.3 at fast_cold, the corner with the highest gain,
against the lower bound of 20 (model bench on a patched copy, extracted
core).
