Repeated PWL lost its edges
===========================

The first transfer runs drove the gates with one PWL row repeated by r=0.
The moved charge then changed by 160 e- when the integration window opened
10 ns earlier, because ngspice sets no breakpoints on the repeated cycles and
the 20 ns steps straddled the 5 ns edges. The gates are now periodic pulse
sources (two in series where a gate switches twice a row), and the window
opens 0.1 us before tx rises.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.
