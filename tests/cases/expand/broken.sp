* broken.sp   includes a file that is not there
.include $ROOT/tests/cases/expand/absent.inc
.end
