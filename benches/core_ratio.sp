* ============================================================================
* core_ratio.sp   gain ratio of the core alone, switches from the testbench
* ============================================================================

* rows: dark, dark, priming packet, two empty rows, 200 e-. The dark row is read
* before any packet. The priming packet fills the empty bench photodiode down
* into its well, and its lag has fallen off to about a fifth by the
* packet's row, which carries it in both ranges alike.
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 0     q1 = 0  q2 = 6000  q3 = 0
.param q4 = 0     q5 = 200  q6 = 0  q7 = 0

.include $ROOT/benches/core_rig.inc

.control
set num_threads=1
tran 20n 244u 0 200n
let rows = 6
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
