* whole converter: a short run-in, then two windows of fr1 and fr2 frames, each between clock holds
* the decks that use it cap the time step at 0.2 ns. with 0.5 ns a run stopped now and then with a time
* step too small in a well junction as its path began to track, and the two-frame trim readings scattered
* by several millivolts more

.param vin=0.45 test=0 code=16 pre=1 fr1=4 fr2=4
.param period=1.25n t0=2n
.param t1={t0+(8*pre+5)*period} t2={t1+(8*fr1+5)*period}
.param ton0={t0-0.35n} toff0={t0+(8*pre-1)*period+0.9n}
.param ton1={t1-0.35n} toff1={t1+(8*fr1-1)*period+0.9n}
.param ton2={t2-0.35n} toff2={t2+(8*fr2-1)*period+0.9n}
.param tend={toff2+5.6n}
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

xdut vin vref ibias clk800 rst_n test trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 d4 d5 d6 d7 ck100 vdda vddd 0 kd1s_top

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
vfree clk_free 0 pulse(0 {vdd} {t0} 50p 50p 575p {period})
vgate clk_gate 0 pwl(0 0 {ton0} 0 {ton0+10p} 1 {toff0} 1 {toff0+10p} 0 {ton1} 0 {ton1+10p} 1 {toff1} 1 {toff1+10p} 0
+ {ton2} 0 {ton2+10p} 1 {toff2} 1 {toff2+10p} 0)
bclk clk_s 0 v=v(clk_free)*v(clk_gate)
rclk clk_s clk800 50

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
xlck ck100 0 cparasitic c=30f

* int and sum have no dc path, so they start at design values, int 10 mV below vth to keep the
* comparators that reset leaves strobed off metastability. the divider's taps come from the operating
* point, because a clamp against a tap pulled down by the test current railed the integrator.
* the supplies are held too: some mismatch draws otherwise gave an operating point with vdda near 0 v
* and 2.4 a in its source, which exploded at the first time step
.ic v(xdut.int)=0.59 v(xdut.sum)=0.6 v(vdda)={vdd} v(vddd)={vdd}
* reset leaves paths 0 to 3 in transfer and paths 4 to 7 tracking. the operating point put the isolated
* wells near -0.8 v and stopped runs in their junctions, and a tracking path's boosted gate and boost_high
* have no dc path, so wells, gates and boost nodes start at design values. the transferring paths' wells
* are clamped to vss by their slices, so they are only guided there: held by .ic on the extracted slice,
* the well junction stopped the run at 0.3 ns at ff
.nodeset v(xdut.well0)=0 v(xdut.well1)=0 v(xdut.well2)=0 v(xdut.well3)=0
.ic v(xdut.well4)={vin} v(xdut.well5)={vin} v(xdut.well6)={vin} v(xdut.well7)={vin}
.ic v(xdut.xpath4.gate)={vdd} v(xdut.xpath4.boost_high)={vdd} v(xdut.xpath5.gate)={vdd} v(xdut.xpath5.boost_high)={vdd}
.ic v(xdut.xpath6.gate)={vdd} v(xdut.xpath6.boost_high)={vdd} v(xdut.xpath7.gate)={vdd} v(xdut.xpath7.boost_high)={vdd}

.save v(clk800) v(ck100) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.save v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref)
