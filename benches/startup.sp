zappathsense startup, supplies and reference ramped from 0 V, reset released at 30 ns
.include ../spice/kd1s_top.spice
.param vin=0.15 tramp=20n trelease=30n tclock=20n

xdut vin vref ibias clk800 rst_n test trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d4 d5 d6 d7 ck100 vdda vddd 0 kd1s_top

* supplies and reference ramped together through the package
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
lvdda vdda_s vdda_l 1n
rvdda vdda_l vdda 0.5
vvddd vddd_s 0 pwl(0 0 {tramp} {vdd})
lvddd vddd_s vddd_l 1n
rvddd vddd_l vddd 0.5
vvref vref_s 0 pwl(0 0 {tramp} {vref})
lvref vref_s vref_l 1n
rvref vref_l vref 5

* input and bias
vvin vin_s 0 {vin}
rvin vin_s vin 50
iibias 0 ibias pwl(0 0 {tramp} 20u)
ribias ibias 0 1meg
cibias ibias 0 1p

* clock from the board, started once the supplies are up
vclk clk_s 0 pulse(0 {vdd} {tclock} 50p 50p 575p 1.25n)
rclk clk_s clk800 50
vrst rst_s 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
rrst rst_s rst_n 50
vtest test_s 0 0
rtest test_s test 50
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 50
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 50
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 50
vtrim3 trim3_s 0 0
rtrim3 trim3_s trim3 50
vtrim4 trim4_s 0 pwl(0 0 {tramp} {vdd})
rtrim4 trim4_s trim4 50

* the logic's flop inputs and clock tree, with their wires, as loads
xld0 d0 0 cparasitic c=13f
xld1 d1 0 cparasitic c=13f
xld2 d2 0 cparasitic c=13f
xld3 d3 0 cparasitic c=13f
xld4 d4 0 cparasitic c=13f
xld5 d5 0 cparasitic c=13f
xld6 d6 0 cparasitic c=13f
xld7 d7 0 cparasitic c=13f
xlck ck100 0 cparasitic c=30f

.save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.save v(xdut.int) v(xdut.vcm) v(xdut.vth) v(xdut.vhalf) v(vdda_s) v(rst_n)
* the same 0.2 ns step ceiling as the converter decks
.tran 0.1n 140n 0 0.2n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup_lo.txt v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.int) v(xdut.vcm) v(xdut.vth) v(xdut.vhalf) v(vdda_s) v(rst_n)
alterparam vin=0.75
reset
run
wrdata startup_hi.txt v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.int) v(xdut.vcm) v(xdut.vth) v(xdut.vhalf) v(vdda_s) v(rst_n)
.endc
.end
