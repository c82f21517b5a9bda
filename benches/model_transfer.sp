* ============================================================================
* model_transfer.sp   charge on fd in unity gain, compared row's history
* ============================================================================

* rows: dark, lit, dark, dark, 200 e-, the packets of the compared
* rows. The feedback switch is held closed by its own low-impedance source,
* so fd is read in unity gain through every transfer and the column never
* clips. Row 0, with the bench photodiode still empty, puts qmeter electrons
* on fd at 17 us, so that fd's steps are counted in electrons on the same
* node. The run stops after the packet's transfer.
.param tclk  = 100n
.param trow  = {400*tclk}
.param q0 = 0     q1 = 6000  q2 = 0  q3 = 0
.param q4 = 200   q5 = 0     q6 = 0  q7 = 0

.include $ROOT/benches/core_rig.inc

vfbclosed fbb_h 0 0
rfbclosed fbb_h fbb 10

* test charge, 100 ns
.param qmeter = 100
.param tmeter = {tstart+170*tclk}
.csparam qmeter = {qmeter}
.csparam packet = {q4}
imeter xcore.xpix.fd 0 pwl(0 0 {tmeter} 0 {tmeter+5n} {qmeter*qe/100n}
+ {tmeter+100n} {qmeter*qe/100n} {tmeter+105n} 0)

.control
set num_threads=1
tran 20n 216.5u 0 200n

* unity-gain fd step of each transfer, from before tx rises to 1.9 us after
* it falls
foreach row 1 3 4
  let rise = $row + 1
  unlet tstart vfdb vfda
  meas tran tstart when v(sel)=1.5 rise=$&rise > /dev/null
  let tbefore = tstart + 11.9u
  let tafter  = tstart + 15.9u
  meas tran vfdb find v(xcore.xpix.fd) at=$&tbefore > /dev/null
  meas tran vfda find v(xcore.xpix.fd) at=$&tafter > /dev/null
  let fdstep = vfdb - vfda
  echo transfer_fdt_$row = $&fdstep
end
echo transfer_packet_e = $&packet

unlet tfirst vma vmb
meas tran tfirst when v(sel)=1.5 rise=1 > /dev/null
let tmeter_a = tfirst + 16.9u
let tmeter_b = tfirst + 20.9u
meas tran vma find v(xcore.xpix.fd) at=$&tmeter_a > /dev/null
meas tran vmb find v(xcore.xpix.fd) at=$&tmeter_b > /dev/null
let meterstep = vma - vmb
echo transfer_test_e = $&qmeter
echo transfer_test_step_v = $&meterstep
.endc
.end
