* ============================================================================
* core_ratio.sp   gain ratio of the core alone, switches from the testbench
* ============================================================================

* rows: flush, priming, dark, priming, 200 e-
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 2000  q1 = 0  q2 = 0  q3 = 0
.param q4 = 200   q5 = 0  q6 = 0  q7 = 0

.include $ROOT/benches/core_rig.inc

.control
set num_threads=1
tran 20n 204u 0 200n
let rows = 5
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
