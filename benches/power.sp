* ============================================================================
* power.sp   power of every supply and reference over one row
* ============================================================================

* rows: dark, dark; power is averaged over the second row
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 0  q1 = 0  q2 = 0  q3 = 0
.param q4 = 0  q5 = 0  q6 = 0  q7 = 0

.include $ROOT/benches/rig.inc

.save v(sel) v(vdda) v(vddd) v(vrst_s) v(vtg_s) v(vcm_s)
+ i(vvdda) i(vvddd) i(vvrst) i(vvtg) i(vvcm)

.control
set num_threads=1
tran 20n 124u
unlet tfirst tsecond
meas tran tfirst  when v(sel)=1.5 rise=1
meas tran tsecond when v(sel)=1.5 rise=2
let tend = tsecond + 40u

* the reference current is drawn from vdda, so vvdda carries it
let supply = -(v(vdda)*i(vvdda) + v(vddd)*i(vvddd) + v(vrst_s)*i(vvrst) + v(vtg_s)*i(vvtg) + v(vcm_s)*i(vvcm))
let logic  = -v(vddd)*i(vvddd)
unlet ptotal plogic
meas tran ptotal avg supply from=$&tsecond to=$&tend
meas tran plogic avg logic  from=$&tsecond to=$&tend
let power_uw = ptotal * 1e6
let logic_uw = plogic * 1e6
echo power_uw = $&power_uw
echo logic_buffers_uw = $&logic_uw
.endc
.end
