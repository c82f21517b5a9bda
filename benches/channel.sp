* ============================================================================
* channel.sp   dark row and saturating packet through the whole channel
* ============================================================================

* rows: dark, priming packet, five times the high range's full scale. The
* dark row comes first, while the bench photodiode is still empty from
* power-up and before any packet leaves the lag that it shows after a lit
* row. The priming packet fills the empty photodiode down into its well.
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 0  q1 = 6000  q2 = 1250  q3 = 0
.param q4 = 0  q5 = 0     q6 = 0     q7 = 0

.include $ROOT/benches/rig.inc

.control
set num_threads=1
tran 20n 124u
let rows = 3
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
