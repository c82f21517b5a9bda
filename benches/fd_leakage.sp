* ============================================================================
* fd_leakage.sp   floating diffusion leakage in the held high-range state
* ============================================================================

.param vrst=2.45 vtg=2.1
.option gmin=1e-18

.include $ROOT/benches/photodiode.inc

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vrsts   vrst    0       {vrst}
vpins   vpin    0       {vpin}
iref    vdda    iref    5u
rref    vdda    iref    10meg
xbias   vdda    0       iref    coltail vbn     vbc     colbias

* ----------------------------------------------------------------------------
* High range held: selected, reset and fb open, az closed, tx low
* ----------------------------------------------------------------------------

vsel    sel     0       {vdd}
vrstn   rst     0       0
vrstb   rstb    0       {vdd}
vfbb    fbb     0       {vdd}
vazb    azb     0       0
vtx     tx      0       0

xpix    vdda    0       vrst    pd      col     coltail sel     tx      rst     rstb    fbb     azb     pixel
xcol    col     0       cap_cmim     w=30.5u l=30.5u
xpd     pd      0       vpin    vempty  photodiode
vempty  vempty  0       1

* fd is held by a source, and the column's loop through caz by a bench-only
* inductor, so that the operating point is the held state.
vfd     fdset   0       {vrst}
rfd     fdset   xpix.fd 1
lcaz    col     xpix.inn 1t

.control
set num_threads=1

* fd at its dark level, 20 mV above vrst after the reset's release, and
* after a large packet; the dark level sets the shot noise of a dark row
alter vfd dc = 2.47
op
let dark = -i(vfd) * 1e15
alter vfd dc = 1.9
op
let bottom = -i(vfd) * 1e15
let dark = op1.dark
let magnitude = abs(dark)
echo "fd_leak_bright_fa = $&bottom"
echo "fd_leak_dark_fa = $&dark"
echo "fd_leak_fa = $&magnitude"
.endc
.end
