* ============================================================================
* pixel_loop.sp   pixel OTA loop gain in unity-gain feedback
* ============================================================================

.param vrst=2.45 vtg=2.1
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vrsts   vrsts   0       dc {vrst} ac 1
rrst    vrsts   vrst    1k
vtgs    vtg     0       {vtg}

iref    vdda    iref    5u
rref    vdda    iref    10meg
xbias   vdda    0       iref    coltail vbn     vbc     colbias

* ----------------------------------------------------------------------------
* Gates: selected, reset and fb closed, az open, tx off
* ----------------------------------------------------------------------------

vsel    sels    0       {vdd}
vrstn   rsts    0       {vdd}
vrstb   rstbs   0       0
vfbb    fbbs    0       0
vazb    azbs    0       {vdd}
vtx     txs     0       0
rsel    sels    sel     2k
rrstn   rsts    rst     2k
rrstb   rstbs   rstb    2k
rfbb    fbbs    fbb     2k
razb    azbs    azb     2k
rtx     txs     tx      3k

* ----------------------------------------------------------------------------
* Pixel and column
* ----------------------------------------------------------------------------

* The column carries 1 pF of unselected pixels and the 400 fF PGA input
* capacitor.
xpix    vdda    0       vrst    pd      col     coltail sel     tx      rst     rstb    fbb     azb     pixel
xcol    col     0       cap_cmim     w=30.5u l=30.5u
cpd     pd      0       10f

.control
set num_threads=1

* The loop lies wholly inside the cell, so it is read without a break. The
* stimulus reaches fd through the closed reset switch, and the loop gain is
* the feedback voltage over the error voltage at the pair, v(inn)/(v(fd)-v(inn)).

* fd at its reset level
op
ac dec 40 10 1g
let loop = v(xpix.inn)/(v(xpix.fd)-v(xpix.inn))
let mag = abs(loop)
let phase = 180/pi*cph(loop)
meas ac gain_top find mag at=100
meas ac ugf_top when mag=1
meas ac phase_top find phase when mag=1

* fd at the bottom of the unity range
alter vrsts dc = 1.8
op
ac dec 40 10 1g
let loop = v(xpix.inn)/(v(xpix.fd)-v(xpix.inn))
let mag = abs(loop)
let phase = 180/pi*cph(loop)
meas ac gain_bottom find mag at=100
meas ac ugf_bottom when mag=1
meas ac phase_bottom find phase when mag=1

let margin = 180 + phase_bottom
let ugf = ugf_bottom/1e6
let gain = gain_bottom
if 180 + ac1.phase_top < margin
  let margin = 180 + ac1.phase_top
end
if ac1.ugf_top/1e6 < ugf
  let ugf = ac1.ugf_top/1e6
end
if ac1.gain_top < gain
  let gain = ac1.gain_top
end
echo "phase_margin_deg = $&margin"
echo "loop_ugf_mhz = $&ugf"
let top = ac1.gain_top
echo "open_loop_gain = $&gain"
echo "open_loop_gain_top = $&top"
echo "open_loop_gain_bottom = $&gain_bottom"
.endc
.end
