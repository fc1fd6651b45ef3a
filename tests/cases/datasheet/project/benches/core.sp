core bench
Xcore in out vdd 0 dultra_core
.end
