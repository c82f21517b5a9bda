* top.sp   expansion case
.include $ROOT/tests/cases/expand/inner.inc
.model logic d_cosim(simulation="$ROOT/build/x.so")
.end
