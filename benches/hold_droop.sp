* ============================================================================
* hold_droop.sp   hold bank droop, pedestal and PGA settling
* ============================================================================

* ============================================================================
* Rig: column source, PGA and hold bank
* ============================================================================

.subckt droop_rig vdda vss col_s prst_s prstb_s hrg_s hrgb_s hsg_s hsgb_s
+ lrg_s lrgb_s lsg_s lsgb_s out hr hs lr ls col rsource=300k

* column bias
iiref   vdda    iref    5u
xbias   vdda    vss     iref coltail vbn vbc            colbias
rtail   vdda    coltail 100k

* common mode
vvcm    vcm_s   vss     1.7
rvcm    vcm_s   vcm     1k

* column, pixel output impedance and unselected pixels
rcol    col_s   col     {rsource}
xccol   col     vss     cap_cmim w=25.77u l=25.77u

* switch gates
rprst   prst_s  prst    2k
rprstb  prstb_s prstb   2k
rhrg    hrg_s   hrg     2k
rhrgb   hrgb_s  hrgb    2k
rhsg    hsg_s   hsg     2k
rhsgb   hsgb_s  hsgb    2k
rlrg    lrg_s   lrg     2k
rlrgb   lrgb_s  lrgb    2k
rlsg    lsg_s   lsg     2k
rlsgb   lsgb_s  lsgb    2k

* PGA and hold bank
xpga    vdda vss vcm col out vbn vbc prst prstb         pga
xhold   vdda vss out hr hs lr ls hrg hrgb hsg hsgb lrg lrgb lsg lsgb hold

.ends droop_rig

* ============================================================================
* Stimulus
* ============================================================================

* Every capacitor tracks at the operating point, to avoid a start on leakage.
* Then hr samples the reset level at 2 us, hs 2.8 V at 5 us, lr 0.3 V at
* 10 us and ls 2.8 V at 14.5 us, and each is held for 30 us after that.
.param tr  = 5n
.param ths = 5u
.param tlr = 10u
.param tls = 14.5u

vvdda   vdda    0       {vdd}

* column steps of -0.55 V, +0.7 V and -0.55 V, each a gain of 2 at the output
vcol    col_s   0       pwl(0 2.0  3u 2.0  {3u+tr} 1.45  7.5u 1.45
+                           {7.5u+tr} 2.15  12u 2.15  {12u+tr} 1.6)

* PGA reset
vprst   prst_s  0       pwl(0 {vdd}  1u {vdd}  {1u+tr} 0  5.5u 0  {5.5u+tr} {vdd}
+                           6.5u {vdd}  {6.5u+tr} 0  10.5u 0  {10.5u+tr} {vdd}
+                           11.5u {vdd}  {11.5u+tr} 0)
vprstb  prstb_s 0       pwl(0 0  1u 0  {1u+tr} {vdd}  5.5u {vdd}  {5.5u+tr} 0
+                           6.5u 0  {6.5u+tr} {vdd}  10.5u {vdd}  {10.5u+tr} 0
+                           11.5u 0  {11.5u+tr} {vdd})

* hold gates, high while tracking
vhrg    hrg_s   0       pwl(0 {vdd}  2u {vdd}  {2u+tr} 0)
vhrgb   hrgb_s  0       pwl(0 0  2u 0  {2u+tr} {vdd})
vhsg    hsg_s   0       pwl(0 {vdd}  0.5u {vdd}  {0.5u+tr} 0  2.5u 0  {2.5u+tr} {vdd}
+                           {ths} {vdd}  {ths+tr} 0)
vhsgb   hsgb_s  0       pwl(0 0  0.5u 0  {0.5u+tr} {vdd}  2.5u {vdd}  {2.5u+tr} 0
+                           {ths} 0  {ths+tr} {vdd})
vlrg    lrg_s   0       pwl(0 {vdd}  0.5u {vdd}  {0.5u+tr} 0  7u 0  {7u+tr} {vdd}
+                           {tlr} {vdd}  {tlr+tr} 0)
vlrgb   lrgb_s  0       pwl(0 0  0.5u 0  {0.5u+tr} {vdd}  7u {vdd}  {7u+tr} 0
+                           {tlr} 0  {tlr+tr} {vdd})
vlsg    lsg_s   0       pwl(0 {vdd}  0.5u {vdd}  {0.5u+tr} 0  11.5u 0  {11.5u+tr} {vdd}
+                           {tls} {vdd}  {tls+tr} 0)
vlsgb   lsgb_s  0       pwl(0 0  0.5u 0  {0.5u+tr} {vdd}  11.5u {vdd}  {11.5u+tr} 0
+                           {tls} 0  {tls+tr} {vdd})

* ============================================================================
* Two rigs: open-loop pixel source for droop, a stiff one for settling
* ============================================================================

xdroop  vdda 0 col_s prst_s prstb_s hrg_s hrgb_s hsg_s hsgb_s lrg_s lrgb_s
+       lsg_s lsgb_s dout dhr dhs dlr dls dcol droop_rig rsource=300k
xsettle vdda 0 col_s prst_s prstb_s hrg_s hrgb_s hsg_s hsgb_s lrg_s lrgb_s
+       lsg_s lsgb_s sout shr shs slr sls scol droop_rig rsource=2k

.save v(dout) v(dhr) v(dhs) v(dlr) v(dls) v(sout) v(scol)

.control
set num_threads=1
tran 5n 45u 0 10n

* ----------------------------------------------------------------------------
* Pedestal: held level after the edge against the output before it
* ----------------------------------------------------------------------------

meas tran in_hr find v(dout) at=1.99u
meas tran in_hs find v(dout) at=4.99u
meas tran in_lr find v(dout) at=9.99u
meas tran in_ls find v(dout) at=14.49u
meas tran hr_0 find v(dhr) at=2.2u
meas tran hs_0 find v(dhs) at=5.2u
meas tran lr_0 find v(dlr) at=10.2u
meas tran ls_0 find v(dls) at=14.7u
let ped_hr = 1e3*(hr_0 - in_hr)
let ped_hs = 1e3*(hs_0 - in_hs)
let ped_lr = 1e3*(lr_0 - in_lr)
let ped_ls = 1e3*(ls_0 - in_ls)
let pedestal_mv = max(max(abs(ped_hr), abs(ped_hs)), max(abs(ped_lr), abs(ped_ls)))

* ----------------------------------------------------------------------------
* Droop over 30 us of hold
* ----------------------------------------------------------------------------

meas tran hr_1 find v(dhr) at=32.2u
meas tran hs_1 find v(dhs) at=35.2u
meas tran lr_1 find v(dlr) at=40.2u
meas tran ls_1 find v(dls) at=44.7u
let droop_hr = 1e3*(hr_1 - hr_0)
let droop_hs = 1e3*(hs_1 - hs_0)
let droop_lr = 1e3*(lr_1 - lr_0)
let droop_ls = 1e3*(ls_1 - ls_0)
let droop_mv = max(max(abs(droop_hr), abs(droop_hs)), max(abs(droop_lr), abs(droop_ls)))

* ----------------------------------------------------------------------------
* PGA settling into the tracking capacitor, column driven through 2 kohm
* ----------------------------------------------------------------------------

meas tran out_start find v(sout) at=2.99u
meas tran out_final find v(sout) at=4.99u
meas tran col_start find v(scol) at=2.99u
meas tran col_final find v(scol) at=4.99u
let settle_error = abs(v(sout) - out_final) / abs(out_final - out_start)
meas tran t_settle when settle_error=0.005 cross=last from=3u to=4.99u
let settle_ns  = 1e9*(t_settle - 3u)
let pga_gain   = (out_final - out_start) / (col_start - col_final)

echo "droop_mv = $&droop_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_hr_mv = $&droop_hr"
echo "droop_hs_mv = $&droop_hs"
echo "droop_lr_mv = $&droop_lr"
echo "droop_ls_mv = $&droop_ls"
echo "settle_ns = $&settle_ns"
echo "pga_gain = $&pga_gain"
echo "held_hr_v = $&hr_0"
echo "held_hs_v = $&hs_0"
echo "held_lr_v = $&lr_0"
echo "held_ls_v = $&ls_0"
.endc

.end
