* ============================================================================
* held_row.inc   rows and held levels of a dark row, for the held core
* ============================================================================

* Included by a row deck before its rig, so that the packets are set when
* the rig's supplies.inc is read. Prints every row's samples and fd probes,
* and the levels of the second dark row just before its reference is held.

* rows: dark, dark, lit, dark, dark, 200 e-
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 0     q1 = 0  q2 = 6000  q3 = 0
.param q4 = 0     q5 = 200  q6 = 0  q7 = 0

.save v(xcore.xpix.inn)

.control
set num_threads=1
tran 20n 284u 0 200n
let rows = 6
set run = row
.include $ROOT/benches/rows.inc

* held state of the dark row just before its reference is held, and the
* double-sampling interval
unlet tdark vcolh vfdh vinnh thrs thss
meas tran tdark when v(sel)=1.5 rise=2 > /dev/null
let theld = tdark + 11.9u
meas tran vcolh find v(col) at=$&theld > /dev/null
meas tran vfdh  find v(xcore.xpix.fd) at=$&theld > /dev/null
meas tran vinnh find v(xcore.xpix.inn) at=$&theld > /dev/null
meas tran thrs  when v(hrg)=1.5 fall=1 > /dev/null
meas tran thss  when v(hsg)=1.5 fall=1 > /dev/null
let interval_us = (thss - thrs) * 1e6
echo held_col_v = $&vcolh
echo held_fd_v = $&vfdh
echo held_inn_v = $&vinnh
echo cds_interval_us = $&interval_us
echo packet_e = 200
.endc
