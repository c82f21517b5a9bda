* ============================================================================
* settling.sp   held samples against the same rows four times slower
* ============================================================================

* rows: flush, high range near full scale, unity range near full scale
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 2000  q1 = 450  q2 = 10000  q3 = 0
.param q4 = 0     q5 = 0    q6 = 0      q7 = 0

.include $ROOT/benches/rig.inc

.control
set num_threads=1
tran 20n 124u
let rows = 3
set run = fast
.include $ROOT/benches/rows.inc

* open-loop column after the transfer of the high packet
unlet ttx vcol01 vcol1 vcol2 vcolend
meas tran ttx when v(xch.tx)=1.35 fall=2 > /dev/null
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

alterparam tclk = 400n
reset
tran 80n 496u
let rows = 3
set run = slow
.include $ROOT/benches/rows.inc
.endc
.end
