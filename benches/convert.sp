zappathsense convert, untrimmed dc conversion in two windows of 16 frames
.include ../spice/kd1s_top.spice
.include converter.inc
.param vin=0.30 test=0 code=16 fr1=16 fr2=16

.tran 0.1n {tend} 0 0.2n

.control
run
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(clk800) v(ck100) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref)
.endc
.end
