* ============================================================================
* overload.sp   dark row after a packet of four unity full scales
* ============================================================================

* rows: dark, dark, four times the unity range's full scale, dark
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 0     q1 = 0  q2 = 30000  q3 = 0
.param q4 = 0     q5 = 0  q6 = 0      q7 = 0

.include $ROOT/benches/core_rig.inc

.control
set num_threads=1
tran 20n 204u 0 200n
let rows = 4
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
