zappathsense trim_range, TEST-mode readings at trim codes 0, 15, 16, 17 and 31
.include ../spice/kd1s_top.spice
.include converter.inc
.param vin=0.45 test=1 code=16 fr1=2 fr2=2

.save v(xdut.vhalf)
.tran 0.1n {tend} 0 0.2n

.control
set wr_singlescale
set wr_vecnames
alterparam code=0
reset
run
wrdata trim_c0.txt v(clk800) v(ck100) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref) v(xdut.vhalf)
alterparam code=15
reset
run
wrdata trim_c15.txt v(clk800) v(ck100) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref) v(xdut.vhalf)
alterparam code=16
reset
run
wrdata trim_c16.txt v(clk800) v(ck100) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref) v(xdut.vhalf)
alterparam code=17
reset
run
wrdata trim_c17.txt v(clk800) v(ck100) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref) v(xdut.vhalf)
alterparam code=31
reset
run
wrdata trim_c31.txt v(clk800) v(ck100) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref) v(xdut.vhalf)
.endc
.end
