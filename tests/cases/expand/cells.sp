* cells.sp   expansion case with a schematic include
.include $ROOT/spice/core.spice
.include $ROOT/tests/cases/expand/inner.inc
v1 a 0 1
.save v(xcore.xpix.fd) v(xcore.xpga.inv) v(xch.x1.n)
.end
