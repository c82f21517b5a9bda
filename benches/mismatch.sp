* ============================================================================
* mismatch.sp   high-range dark output and gain, one sample a run
* ============================================================================

* rows: dark, dark, lit, dark, dark, 200 e-. The dark row 1 is read after
* the power-up reset, before any packet, so it holds the offsets alone. The gain is
* the packet's output over its own fd step, which no earlier row moves.
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 0     q1 = 0  q2 = 6000  q3 = 0
.param q4 = 0     q5 = 200  q6 = 0  q7 = 0

.include $ROOT/benches/core_rig.inc

* Thirty samples run this deck, so the core's switches are driven from the
* testbench and the step may grow to 200 ns between edges.
.control
set num_threads=1
tran 20n 284u 0 200n
let rows = 6
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
