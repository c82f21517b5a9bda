* ============================================================================
* pga_loop.sp   column PGA loop gain in reset and amplify
* ============================================================================

* ============================================================================
* Rig around one PGA, with its loop broken at inv for AC only
* ============================================================================

* gate and gateb set the phase: vdda and vss for reset, vss and vdda for
* amplify.
.subckt loop_rig vdda vss gate gateb

* column bias
iiref   vdda    iref    5u
xbias   vdda    vss     iref coltail vbn vbc            colbias
rtail   vdda    coltail 100k

* common mode
vvcm    vcm_s   vss     1.7
rvcm    vcm_s   vcm     1k

* column, open-loop pixel impedance and unselected pixels
vcol    col_s   vss     2.0
rcol    col_s   in      300k
xccol   in      vss     cap_cmim w=25.77u l=25.77u

* reset switch gates
rprst   gate    prst    2k
rprstb  gateb   prstb   2k

* amplifier and feedback
xota    vdda    vss     vcm inn out vbn vbc             pga_ota
xnet    vdda    vss     in inv out prst prstb           pga_feedback

* loop break, closed at DC only
lbreak  inv     inn     1g
vinj    inj     vss     dc 0 ac 1
cinj    inj     inn     1

* The reset switch is open in amplify, so this inductor sets the DC level of
* inv as the last reset left it. It is far above C2's impedance in band.
lhold   out     inv     1t

* hold bank, hr tracking
rhrg    vdda    hrg     2k
rhrgb   vss     hrgb    2k
rhsg    vss     hsg     2k
rhsgb   vdda    hsgb    2k
rlrg    vss     lrg     2k
rlrgb   vdda    lrgb    2k
rlsg    vss     lsg     2k
rlsgb   vdda    lsgb    2k
xhold   vdda vss out hr hs lr ls hrg hrgb hsg hsgb lrg lrgb lsg lsgb hold

* The operating point fails at the fast corners with the held nodes on
* leakage alone, so each is tied to vcm through 1 Gohm behind its open switch.
rhs     hs      vcm     1g
rlr     lr      vcm     1g
rls     ls      vcm     1g

.ends loop_rig

* ============================================================================
* Both phases
* ============================================================================

vvdda   vdda    0       {vdd}
xrst    vdda    0       vdda 0                          loop_rig
xamp    vdda    0       0 vdda                          loop_rig

* ============================================================================
* Intact PGA in reset, for the rig's DC level
* ============================================================================

iiref   vdda    iref    5u
xbias   vdda    0       iref coltail vbn vbc            colbias
rtail   vdda    coltail 100k
vvcm    vcm_s   0       1.7
rvcm    vcm_s   vcm     1k
vcol    col_s   0       2.0
rcol    col_s   in      300k
xccol   in      0       cap_cmim w=25.77u l=25.77u
rprst   vdda    prst    2k
rprstb  0       prstb   2k
xpga    vdda 0 vcm in out vbn vbc prst prstb            pga
xcload  out     0       cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
op
let rig_error_mv = 1e3*(v(xrst.out) - v(out))
let out_reset_v  = v(out)
echo "out_reset_v = $&out_reset_v"
echo "rig_error_mv = $&rig_error_mv"

ac dec 40 1 1g

* loop gain, positive at DC
let treset   = -v(xrst.inv)/v(xrst.inn)
let tamplify = -v(xamp.inv)/v(xamp.inn)
let gr_db    = db(treset)
let ga_db    = db(tamplify)
let phr_deg  = 180/pi*ph(treset)
let pha_deg  = 180/pi*ph(tamplify)

* reset phase
meas ac ugf_r when gr_db=0
meas ac phase_r find phr_deg at=ugf_r
meas ac dc_gain_db find gr_db at=10

* amplify phase
meas ac ugf_a when ga_db=0
meas ac phase_a find pha_deg at=ugf_a

* phase wrapped into (-360, 0]
if phase_r > 0
  let phase_r = phase_r - 360
end
if phase_a > 0
  let phase_a = phase_a - 360
end
let pm_reset_deg     = 180 + phase_r
let pm_amplify_deg   = 180 + phase_a
let ugf_reset_mhz    = ugf_r/1e6
let ugf_amplify_mhz  = ugf_a/1e6
let phase_margin_deg = min(pm_reset_deg, pm_amplify_deg)

echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_amplify_deg = $&pm_amplify_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "ugf_amplify_mhz = $&ugf_amplify_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
