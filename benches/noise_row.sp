* ============================================================================
* noise_row.sp   transient references for the noise bench
* ============================================================================

* rows: flush, dark, 50 e-
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 2000  q1 = 0  q2 = 50   q3 = 0
.param q4 = 0     q5 = 0  q6 = 0    q7 = 0

.include $ROOT/benches/rig.inc

.control
set num_threads=1
tran 20n 124u
let rows = 3
set run = row
.include $ROOT/benches/rows.inc

* column and fd before the loop opens, double-sampling interval
unlet vaz vfdaz thrs thss
let taz = tfirst + 4.9u
meas tran vaz   find v(col) at=$&taz > /dev/null
meas tran vfdaz find v(xch.xcore.xpix.fd) at=$&taz > /dev/null
meas tran thrs  when v(xch.hrg)=1.5 fall=1 > /dev/null
meas tran thss  when v(xch.hsg)=1.5 fall=1 > /dev/null
let interval_us = (thss - thrs) * 1e6
echo az_col_v = $&vaz
echo az_fd_v = $&vfdaz
echo cds_interval_us = $&interval_us
echo packet_e = 50
.endc
.end
