ota bench
vd vdd 0 {vdd}
.control
tran 1n 2n
print vdd
.endc
.end
