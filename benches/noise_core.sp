* ============================================================================
* noise_core.sp   core held in the high-range signal state for .noise
* ============================================================================

* benches/noise.py sets fd_level and inn_level to the transient's held state
* of a dark row, just before its reference is held. vrst stays at its 2.45 V
* reference, so the off reset devices carry what fd's distance from vrst
* drives through them, and their noise reaches fd.

.include $ROOT/benches/photodiode.inc
.include $ROOT/spice/core.spice

* supplies and references
vvdda  vdda    0 {vdd}
vvrst  vrst_s  0 2.45
rvrst  vrst_s  vrst 1k
xbprst vrst    0 cap_cmim w=25.8u l=25.8u
vvfd   vfd_s   0 {fd_level}
rvfd   vfd_s   vfd 1k
vvinn  vinn_s  0 {inn_level}
rvinn  vinn_s  vinn 1k
vvcm   vcm_s   0 1.7
rvcm   vcm_s   vcm 1k
iiref  vdda    iref 5u
riref  iref    0 100meg
vvpin  vpin_s  0 {vpin}
rvpin  vpin_s  vpin 10k
vvhi   hi_s    0 {vdd}
rvhi   hi_s    hi 1k

* core: sel, reset and fb off, az on, PGA reset off, hs tracking
xcore vdda 0 vrst vcm iref pd col pout hr hs lr ls
+     hi 0 0 hi hi 0 0 hi 0 hi hi 0 0 hi 0 hi core
xcol  col 0 cap_cmim w=25.8u l=25.8u
xpd   pd 0 vpin hi photodiode

* Bench-only inductors hold the floating nodes at their transient levels for
* the operating point and pass nothing in band. At 1 TH their resonances with
* fd and caz lie below the sweep.
lfd    vfd  xcore.xpix.fd  1t
linn   vinn xcore.xpix.inn 1t
linv   pout xcore.xpga.inv 1t

* The held nodes behind open switches would leave the operating point
* singular, so each is tied to vcm through 1 Gohm.
rthr   hr vcm 1g
rtlr   lr vcm 1g
rtls   ls vcm 1g

* test current for the fd-to-hold gain
ifd    0 xcore.xpix.fd dc 0 ac 1

.control
set num_threads=1
op
let vop = v(col)
echo op_col_v = $&vop
ac lin 1 10k 10k
let gain = mag(v(hs)) / mag(v(xcore.xpix.fd))
let colgain = mag(v(col)) / mag(v(xcore.xpix.fd))
let cfd  = 1e15 / (2 * pi * 10k * mag(v(xcore.xpix.fd)))
echo ac_gain = $&gain
echo col_gain = $&colgain
echo fd_cap_ff = $&cfd
noise v(hs) ifd dec 20 10 1g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
