* ============================================================================
* mismatch.sp   high-range dark output and gain, one sample a run
* ============================================================================

* rows: flush, dark, 200 e-
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 2000  q1 = 0  q2 = 200  q3 = 0
.param q4 = 0     q5 = 0  q6 = 0    q7 = 0

.include $ROOT/benches/core_rig.inc

* Thirty samples run this deck, so the core's switches are driven from the
* testbench and the step may grow to 200 ns between edges.
.control
set num_threads=1
tran 20n 124u 0 200n
let rows = 3
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
