* ============================================================================
* rows.inc   held samples and fd probes of every row
* ============================================================================

* Included inside .control after the transient, with the vector rows and
* the variable run set (run names the figures, so that two transients in
* one deck print apart). Row starts are the rises of the select line, and
* every instant scales with the row length, so slowed rows are read at the
* same phase.

unlet tfirst
unlet tsecond
meas tran tfirst  when v(sel)=1.5 rise=1 > /dev/null
meas tran tsecond when v(sel)=1.5 rise=2 > /dev/null
let scale = (tsecond - tfirst) / 40u

let row = 0
while row < rows
  let rise = row + 1
  set r = "$&row"
  unlet tstart
  meas tran tstart when v(sel)=1.5 rise=$&rise > /dev/null
  let thr    = tstart + 12.0u * scale + 0.5u
  let ths    = tstart + 21.0u * scale + 0.5u
  let tlrs   = tstart + 27.0u * scale + 0.5u
  let tlss   = tstart + 36.0u * scale + 0.5u
  let tlr    = tstart + 26.9u * scale
  let tls    = tstart + 35.9u * scale
  let tbefore = tstart + 11.9u * scale
  let tafter  = tstart + 20.9u * scale

  * held samples, each read 0.5 us after it is taken
  unlet vhr vhs vlr vls
  meas tran vhr find v(hr) at=$&thr > /dev/null
  meas tran vhs find v(hs) at=$&ths > /dev/null
  meas tran vlr find v(lr) at=$&tlrs > /dev/null
  meas tran vls find v(ls) at=$&tlss > /dev/null

  * fd across the transfer and across the unity reset
  unlet vfdb vfda vfdl vfds vcol
  meas tran vfdb find v(xcore.xpix.fd) at=$&tbefore > /dev/null
  meas tran vfda find v(xcore.xpix.fd) at=$&tafter > /dev/null
  meas tran vfdl find v(xcore.xpix.fd) at=$&tlr > /dev/null
  meas tran vfds find v(xcore.xpix.fd) at=$&tls > /dev/null
  meas tran vcol find v(col) at=$&tbefore > /dev/null

  echo {$run}_hr_$r = $&vhr
  echo {$run}_hs_$r = $&vhs
  echo {$run}_lr_$r = $&vlr
  echo {$run}_ls_$r = $&vls
  let fdtransfer = vfdb - vfda
  let fdreset    = vfds - vfdl
  echo {$run}_fdt_$r = $&fdtransfer
  echo {$run}_fdu_$r = $&fdreset
  echo {$run}_col_$r = $&vcol

  * the column's span and clip, fd while the transfer gate is on
  unlet vcola vcolx vcoln vfdk
  let ttxa = tstart + 11.95u * scale
  let ttxb = tstart + 14.5u * scale
  let ttxon = tstart + 13.9u * scale
  let tsettle = tstart + 14.2u * scale
  meas tran vcola find v(col) at=$&tafter > /dev/null
  meas tran vcolx max v(col) from=$&ttxa to=$&ttxb > /dev/null
  meas tran vcoln min v(col) from=$&tsettle to=$&tafter > /dev/null
  meas tran vfdk  find v(xcore.xpix.fd) at=$&ttxon > /dev/null
  let fdkick = vfdk - vfdb
  echo {$run}_colafter_$r = $&vcola
  echo {$run}_colmax_$r = $&vcolx
  echo {$run}_colmin_$r = $&vcoln
  echo {$run}_fdkick_$r = $&fdkick
  let row = row + 1
end
