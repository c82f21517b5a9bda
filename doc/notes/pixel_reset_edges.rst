Reset edges from the level shifter
==================================

The noise bench held the core's vrst port at fd's level and took fd and inn
from the core rig, whose 2 ns gate edges are ideal, so the reset devices
carried nothing in .noise. With vrst at its 2.45 V reference and the
switches driven through the channel's kit buffers and level shifters, fd
sat 156 to 166 mV below vrst in a dark row at the three ff 3.6 V corners
(fast_cold, fast_hot, ff_wcs) and 56 mV below at ss_highv_cold, and the
noise at fast_hot rose from 2.23 to 2.73 e- (noise bench, signoff sim of
signoff/channel.toml and signoff/crossed.toml, one corner a run, extracted
core).

A level shifter's rising output comes from the latch node that its
pull-down drives, and its falling output follows the other node, which the
weak 0.3/2 um load pulls up. rstb rose in 0.16 to 0.47 ns and rst fell 1.1
to 2.6 ns after it (reset_release bench, signoff sim of
signoff/channel.toml and signoff/crossed.toml at their eleven corners, vddd
1.08 and 1.32 V, extracted core; it carries no row, so CI does not run it).
With a 3.6 V supply the reset NMOS, its gate at vdda and its source at 2.45
V, still conducts when the PMOS opens. It takes back the PMOS's injection
and then puts its own channel and overlap charge on fd alone: the bench put
fd 63 to 173 mV below vrst at the 3.6 V corners. At 3.0 and 3.3 V the NMOS
is off over most of the rst swing, so its overlap charge, arriving after
the PMOS has opened, cancels the PMOS's (27 mV below to 5 mV above vrst).

The periphery now drives the NMOS's gate from rstb through one inverter
(4/0.45 um NMOS, 1/0.45 um PMOS), and the reset shifter's own rst output
drives nothing. rst falls 0.02 to 0.07 ns after rstb rises, both at half
the rail, and fd leaves reset 39 to 54 mV below vrst at the 3.6 V corners
and 30 mV below to 2 mV above it elsewhere (same bench and runs). In a dark
row just before its reference is held, fd sits 41 mV below to 3 mV above
vrst, and the noise reads 1.53 to 2.59 e- at all eleven corners, 2.39 e- at
fast_hot (noise bench, clean-clone CI run, signoff run of
signoff/channel.toml and signoff/crossed.toml).

Two other drives were run on a reset-release deck of the same circuit,
once, before the bench was committed, at 27 combinations of tt, ss and ff,
3.0 and 3.6 V, -40 and 105 C and both logic supplies. An inverter of 0.5/1
um in place of the 4/1 um one left fd 41 to 68 mV below vrst at 3.6 V, and
one of 2/1 um 41 to 54 mV. Driving rst from the shifter's rstb output
through one inverter and the pixel's rstb from rst through a second, so
that rst falls one inverter delay first, put fd 69 to 90 mV above vrst at
every combination, with either of two sizes of the second inverter: the
PMOS's injection then lands with nothing to cancel it, and fd above vrst
biases the PMOS's drain junction forward. At fast_hot .noise gives 3.0 e-
with fd held 75 mV above vrst and 2.24 e- at vrst (noise_core.sp with
fd_level moved, run once), so a reset that errs below vrst is the safe
side.
