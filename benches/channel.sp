* ============================================================================
* channel.sp   dark row and saturating packet through the whole channel
* ============================================================================

* rows: dark, dark, priming packet, five times the high range's full scale.
* The dark rows come first, while the bench photodiode is still empty from
* power-up and before any packet leaves the lag that it shows after a lit
* row. The priming packet fills the empty photodiode down into its well.
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 0  q1 = 0     q2 = 6000  q3 = 1250
.param q4 = 0  q5 = 0     q6 = 0     q7 = 0

.include $ROOT/benches/rig.inc

.control
set num_threads=1
tran 20n 164u
let rows = 4
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
