probe header
V1 a 0 {vdd}
R1 a 0 1k
.tran 0.1n 1n
.control
run
meas tran va avg v(a)
.endc
.end
