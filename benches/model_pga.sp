* ============================================================================
* model_pga.sp   column PGA and hold bank driven from a bench column
* ============================================================================

* The pixel is unselected, as in an idle row, and the bench drives the
* column through 1 kohm. Two cycles in the high range's timing, the first
* with no column step and the second with a fall of dstep, both through a
* kick of 0.7 V where the transfer gate would be on, give the PGA's gain,
* offset and drift at the hold bank. Two slow ramps of the column between
* 0.5 V and vdda - 0.2 V, up and then down, take the PGA's output to its
* lower and upper limits at any gain down to 1.
.param tclk  = 100n
.param trow  = {400*tclk}
.param q0 = 0     q1 = 0  q2 = 0  q3 = 0
.param q4 = 0     q5 = 0  q6 = 0  q7 = 0

.include $ROOT/benches/supplies.inc
.include $ROOT/spice/core.spice

.option reltol=1e-4 abstol=1e-11 chgtol=1e-15

* ============================================================================
* Column and PGA timing, us
* ============================================================================

.param level  = 2.45
.param dstep  = 0.3
.param kick   = 0.7
.param tzero  = 2u
.param tstep  = 14u
.param tlow   = 26u
.param thigh  = 38u
.param ramp   = 7u
.param bottom = 0.5
.param top    = {vdd-0.2}
.param edge   = 2n
.csparam tzero = {tzero}
.csparam tstep = {tstep}
.csparam tlow  = {tlow}
.csparam thigh = {thigh}
.csparam ramp  = {ramp}

* The kick starts 1.1 us after the PGA is released and ends 3 us after, as
* the transfer gate's clip of the open-loop column does.
vcol    col_s   0       pwl(0 0 {tramp} {level}
+ {tzero+1.1u}  {level}         {tzero+1.15u}     {level+kick}
+ {tzero+3u}    {level+kick}    {tzero+3.3u}      {level}
+ {tstep+1.1u}  {level}         {tstep+1.15u}     {level+kick}
+ {tstep+3u}    {level+kick}    {tstep+3.3u}      {level-dstep}
+ {tstep+10.5u} {level-dstep}   {tstep+11u}       {level}
+ {tstep+11.5u} {level}         {tstep+11.8u}     {bottom}
+ {tlow+0.5u}   {bottom}        {tlow+0.5u+ramp}  {top}
+ {thigh+0.5u}  {top}           {thigh+0.5u+ramp} {bottom})
rcol    col_s   col     1k

* PGA reset open for 10.2 us from each release
vprst0  prst_a  0       {vdd}
vprst1  prst_s  prst_a  pulse(0 {-vdd} {tzero} {edge} {edge} {10.2u-edge} 12u)
vprstb  prstb_s 0       pulse(0 {vdd} {tzero} {edge} {edge} {10.2u-edge} 12u)

* hr held 1 us after each release, hs 10 us after, in the two stepped
* cycles only, so that no hold capacitor joins or leaves the output during
* a ramp
vhrg    hrg_s   0       pwl(0 0 {tzero+0.2u} 0 {tzero+0.2u+edge} {vdd} {tzero+1u-edge} {vdd} {tzero+1u} 0
+                           {tstep+0.2u} 0 {tstep+0.2u+edge} {vdd} {tstep+1u-edge} {vdd} {tstep+1u} 0)
vhrgb   hrgb_s  0       pwl(0 {vdd} {tzero+0.2u} {vdd} {tzero+0.2u+edge} 0 {tzero+1u-edge} 0 {tzero+1u} {vdd}
+                           {tstep+0.2u} {vdd} {tstep+0.2u+edge} 0 {tstep+1u-edge} 0 {tstep+1u} {vdd})
vhsg    hsg_s   0       pwl(0 0 {tzero+8u} 0 {tzero+8u+edge} {vdd} {tzero+10u-edge} {vdd} {tzero+10u} 0
+                           {tstep+8u} 0 {tstep+8u+edge} {vdd} {tstep+10u-edge} {vdd} {tstep+10u} 0)
vhsgb   hsgb_s  0       pwl(0 {vdd} {tzero+8u} {vdd} {tzero+8u+edge} 0 {tzero+10u-edge} 0 {tzero+10u} {vdd}
+                           {tstep+8u} {vdd} {tstep+8u+edge} 0 {tstep+10u-edge} 0 {tstep+10u} {vdd})

* idle pixel: unselected, reset on, feedback closed, auto-zero open
vsel    sel     0       0
vrst    rst     0       {vdd}
vrstb   rstb    0       0
vfbb    fbb     0       0
vazb    azb     0       {vdd}
vtx     tx      0       0
vlrg    lrg     0       0
vlrgb   lrgb    0       {vdd}
vlsg    lsg     0       0
vlsgb   lsgb    0       {vdd}

rprst   prst_s  prst    1k
rprstb  prstb_s prstb   1k
rhrg    hrg_s   hrg     1k
rhrgb   hrgb_s  hrgb    1k
rhsg    hsg_s   hsg     1k
rhsgb   hsgb_s  hsgb    1k

xcore vdda 0 vrst vcm iref pd col pout hr hs lr ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb core

.save v(pout) v(col) v(hr) v(hs)

.control
set num_threads=1
tran 20n 47u 0 100n

* held samples of the two cycles, read 0.5 us after hs is held
unlet vhrz vhsz vhrs vhss vcza vczb vcsa vcsb
let tread = tzero + 10.5u
let tref  = tzero + 0.9u
let tsig  = tzero + 9.9u
meas tran vhrz find v(hr) at=$&tread > /dev/null
meas tran vhsz find v(hs) at=$&tread > /dev/null
meas tran vcza find v(col) at=$&tref > /dev/null
meas tran vczb find v(col) at=$&tsig > /dev/null
let tread = tstep + 10.5u
let tref  = tstep + 0.9u
let tsig  = tstep + 9.9u
meas tran vhrs find v(hr) at=$&tread > /dev/null
meas tran vhss find v(hs) at=$&tread > /dev/null
meas tran vcsa find v(col) at=$&tref > /dev/null
meas tran vcsb find v(col) at=$&tsig > /dev/null
let zerostep = vcza - vczb
let colstep  = vcsa - vcsb
echo pga_hr_zero = $&vhrz
echo pga_hs_zero = $&vhsz
echo pga_col_step_zero = $&zerostep
echo pga_hr_step = $&vhrs
echo pga_hs_step = $&vhss
echo pga_col_step = $&colstep

* output and column over both ramps
let low_start  = tlow + 0.5u
let low_end    = tlow + 0.5u + ramp
let high_start = thigh + 0.5u
let high_end   = thigh + 0.5u + ramp
echo ramp_low_start_s = $&low_start
echo ramp_low_end_s = $&low_end
echo ramp_high_start_s = $&high_start
echo ramp_high_end_s = $&high_end
wrdata model_pga.txt v(pout) v(col)
.endc
.end
