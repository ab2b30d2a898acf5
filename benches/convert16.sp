zappathsense convert16, untrimmed dc conversion of the 16-path version in two windows of 2 frames
.include ../spice/kd1s_clkgen16.spice
.include ../spice/kd1s_top16.spice

.param vin=0.45 test=0 code=16 pre=1 fr1=2 fr2=2
* clock rises three periods apart around every hold, so CLK200 sits low for 12.5 ns and INT has settled
* for more than 14 ns when it is read
.param period=5n t0=2n gap=2
.param t1={t0+(16*pre+gap)*period} t2={t1+(16*fr1+gap)*period}
.param ton0={t0-0.35n} toff0={t0+(16*pre-1)*period+2.9n}
.param ton1={t1-0.35n} toff1={t1+(16*fr1-1)*period+2.9n}
.param ton2={t2-0.35n} toff2={t2+(16*fr2-1)*period+2.9n}
.param tend={toff2+(gap+1)*period-2.9n}
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

xdut vin vref ibias clk200 rst_n test trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ckf vdda vddd 0 kd1s_top16

* supplies and reference through the package
vvdda vdda_s 0 {vdd}
lvdda vdda_s vdda_l 1n
rvdda vdda_l vdda 0.5
vvddd vddd_s 0 {vdd}
lvddd vddd_s vddd_l 1n
rvddd vddd_l vddd 0.5
vvref vref_s 0 {vref}
lvref vref_s vref_l 1n
rvref vref_l vref 5

* input and bias
vvin vin_s 0 {vin}
rvin vin_s vin 50
iibias 0 ibias 20u
ribias ibias 0 1meg
cibias ibias 0 1p

* clock gated into the run-in and two windows, always stopped while low
vfree clk_free 0 pulse(0 {vdd} {t0} 50p 50p {period/2-50p} {period})
vgate clk_gate 0 pwl(0 0 {ton0} 0 {ton0+10p} 1 {toff0} 1 {toff0+10p} 0 {ton1} 0 {ton1+10p} 1 {toff1} 1 {toff1+10p} 0
+ {ton2} 0 {ton2+10p} 1 {toff2} 1 {toff2+10p} 0)
bclk clk_s 0 v=v(clk_free)*v(clk_gate)
rclk clk_s clk200 50

* reset, mode and trim pins from the tester
vrst rst_s 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_s rst_n 50
vtest test_s 0 {test*vdd}
rtest test_s test 50
vtrim0 trim0_s 0 {bit0*vdd}
rtrim0 trim0_s trim0 50
vtrim1 trim1_s 0 {bit1*vdd}
rtrim1 trim1_s trim1 50
vtrim2 trim2_s 0 {bit2*vdd}
rtrim2 trim2_s trim2 50
vtrim3 trim3_s 0 {bit3*vdd}
rtrim3 trim3_s trim3 50
vtrim4 trim4_s 0 {bit4*vdd}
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
xld8 d8 0 cparasitic c=13f
xld9 d9 0 cparasitic c=13f
xld10 d10 0 cparasitic c=13f
xld11 d11 0 cparasitic c=13f
xld12 d12 0 cparasitic c=13f
xld13 d13 0 cparasitic c=13f
xld14 d14 0 cparasitic c=13f
xld15 d15 0 cparasitic c=13f
xlck ckf 0 cparasitic c=30f

* int, sum and the supplies start at design values, int 10 mV below vth
.ic v(xdut.int)=0.59 v(xdut.sum)=0.6 v(vdda)={vdd} v(vddd)={vdd}
* reset leaves paths 0 to 7 in transfer, their wells clamped by the slices and only guided there,
* and paths 8 to 15 tracking, with wells, gates and boost nodes held at design values
.nodeset v(xdut.well0)=0 v(xdut.well1)=0 v(xdut.well2)=0 v(xdut.well3)=0
.nodeset v(xdut.well4)=0 v(xdut.well5)=0 v(xdut.well6)=0 v(xdut.well7)=0
.ic v(xdut.well8)={vin} v(xdut.well9)={vin} v(xdut.well10)={vin} v(xdut.well11)={vin}
.ic v(xdut.well12)={vin} v(xdut.well13)={vin} v(xdut.well14)={vin} v(xdut.well15)={vin}
.ic v(xdut.xpath8.gate)={vdd} v(xdut.xpath8.boost_high)={vdd} v(xdut.xpath9.gate)={vdd} v(xdut.xpath9.boost_high)={vdd}
.ic v(xdut.xpath10.gate)={vdd} v(xdut.xpath10.boost_high)={vdd} v(xdut.xpath11.gate)={vdd} v(xdut.xpath11.boost_high)={vdd}
.ic v(xdut.xpath12.gate)={vdd} v(xdut.xpath12.boost_high)={vdd} v(xdut.xpath13.gate)={vdd} v(xdut.xpath13.boost_high)={vdd}
.ic v(xdut.xpath14.gate)={vdd} v(xdut.xpath14.boost_high)={vdd} v(xdut.xpath15.gate)={vdd} v(xdut.xpath15.boost_high)={vdd}

.tran 0.1n {tend} 0 0.2n

.save v(clk200) v(ckf)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.save v(xdut.p8) v(xdut.p9) v(xdut.p10) v(xdut.p11) v(xdut.p12) v(xdut.p13) v(xdut.p14) v(xdut.p15)
.save v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref)

.control
run
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata convert16.txt v(clk200) v(ckf) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.p8) v(xdut.p9) v(xdut.p10) v(xdut.p11) v(xdut.p12) v(xdut.p13) v(xdut.p14) v(xdut.p15) v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref)
.endc
.end
