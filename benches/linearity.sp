* ============================================================================
* linearity.sp   unity output against the probed fd step
* ============================================================================

* rows: lit, dark, then packets rising to the unity range's full scale
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 6000  q1 = 0      q2 = 1650   q3 = 3300
.param q4 = 4950  q5 = 6600   q6 = 8250   q7 = 9900

.include $ROOT/benches/core_rig.inc

.control
set num_threads=1
tran 20n 364u 0 200n
let rows = 8
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
