* ============================================================================
* settling.sp   held samples against their own exponential tails
* ============================================================================

* rows: lit, high range near full scale, unity range near full scale
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 6000  q1 = 150  q2 = 6000  q3 = 0
.param q4 = 0     q5 = 0    q6 = 0     q7 = 0

.include $ROOT/benches/core_rig.inc

.save v(lrg) v(lsg) v(pout)

.control
set num_threads=1
tran 20n 164u 0 200n
let rows = 3
set run = row
.include $ROOT/benches/rows.inc

* open-loop column after the transfer of the high packet, the third fall of
* tx after the power-up flush and row 0
unlet ttx vcol01 vcol1 vcol2 vcolend
meas tran ttx when v(tx)=1.35 fall=3 > /dev/null
let tcol01  = ttx + 0.1u
let tcol1   = ttx + 1u
let tcol2   = ttx + 2u
let tcolend = ttx + 6.9u
meas tran vcol01  find v(col) at=$&tcol01 > /dev/null
meas tran vcol1   find v(col) at=$&tcol1 > /dev/null
meas tran vcol2   find v(col) at=$&tcol2 > /dev/null
meas tran vcolend find v(col) at=$&tcolend > /dev/null
let tau = 1u / ln((vcol1 - vcolend) / (vcol2 - vcolend))
let tau_us = tau * 1e6
echo col_after_tx_v = $&vcol01
echo tau_us = $&tau_us

* settling windows
* Each window opens 0.1 us after the edge that starts the sample's last
* step (PGA release, end of the fd reset) and closes when its hold gate
* falls. The high signal's window opens 2 us after the transfer, once the
* column has left the clip that the gate's feedthrough drives it into, so
* that what is fitted is the exponential tail. The high samples are read
* in row 1, the unity samples in row 2.
unlet trow1 trow2 thold_hr thold_hs thold_lr thold_ls
meas tran trow1 when v(sel)=1.5 rise=2 > /dev/null
meas tran trow2 when v(sel)=1.5 rise=3 > /dev/null
meas tran thold_hr when v(hrg)=1.5 fall=2 > /dev/null
meas tran thold_hs when v(hsg)=1.5 fall=2 > /dev/null
meas tran thold_lr when v(lrg)=1.5 fall=3 > /dev/null
meas tran thold_ls when v(lsg)=1.5 fall=3 > /dev/null
let start_hr = trow1 + 11.1u
let start_hs = ttx + 2u
let start_lr = trow2 + 26.1u
let start_ls = trow2 + 29.1u
echo start_hr = $&start_hr
echo start_hs = $&start_hs
echo start_lr = $&start_lr
echo start_ls = $&start_ls
echo hold_hr = $&thold_hr
echo hold_hs = $&thold_hs
echo hold_lr = $&thold_lr
echo hold_ls = $&thold_ls
wrdata settling.txt v(pout)
.endc
.end
