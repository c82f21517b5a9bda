* ============================================================================
* channel.sp   dark row and saturating packet through the whole channel
* ============================================================================

* rows: dark, lit, five times the high range's full scale. The dark row is
* read first, right after the power-up reset and before any packet, so it
* carries none of the lag that a lit row leaves and its dark check cannot
* fail on that lag. The dark level after lit rows is judged by the
* dark_after_lit bench, which reads the sixth dark row after a lit row at
* every corner.
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 0  q1 = 6000  q2 = 1250  q3 = 0
.param q4 = 0  q5 = 0     q6 = 0     q7 = 0

.include $ROOT/benches/rig.inc

.control
set num_threads=1
tran 20n 164u
let rows = 3
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
