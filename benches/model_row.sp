* ============================================================================
* model_row.sp   transistor rows compared with the channel model
* ============================================================================

* rows: dark, lit, dark, dark, 200 e-. Nothing printed here goes
* into the model. The run stops once the packet's high signal is held.
.param tclk  = 100n
.param trow  = {400*tclk}
.param q0 = 0     q1 = 6000  q2 = 0  q3 = 0
.param q4 = 200   q5 = 0     q6 = 0  q7 = 0

.include $ROOT/benches/core_rig.inc

.control
set num_threads=1
tran 20n 222.5u 0 200n

* held high samples and the open-loop fd step of the dark and packet rows
foreach row 3 4
  let rise = $row + 1
  unlet tstart vhr vhs vfdb vfda
  meas tran tstart when v(sel)=1.5 rise=$&rise > /dev/null
  let thr     = tstart + 12.5u
  let ths     = tstart + 21.5u
  let tbefore = tstart + 11.9u
  let tafter  = tstart + 20.9u
  meas tran vhr  find v(hr) at=$&thr > /dev/null
  meas tran vhs  find v(hs) at=$&ths > /dev/null
  meas tran vfdb find v(xcore.xpix.fd) at=$&tbefore > /dev/null
  meas tran vfda find v(xcore.xpix.fd) at=$&tafter > /dev/null
  let fdstep = vfdb - vfda
  echo compared_hr_$row = $&vhr
  echo compared_hs_$row = $&vhs
  echo compared_fdt_$row = $&fdstep
end
.endc
.end
