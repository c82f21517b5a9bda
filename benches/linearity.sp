* ============================================================================
* linearity.sp   unity output against the probed fd step
* ============================================================================

* rows: flush, then packets rising to beyond the unity range's 0.7 V at fd
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 2000  q1 = 0      q2 = 2700   q3 = 5300
.param q4 = 8000  q5 = 10700  q6 = 13400  q7 = 16500

.include $ROOT/benches/rig.inc

.control
set num_threads=1
tran 20n 324u
let rows = 8
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
