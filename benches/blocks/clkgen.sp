kd1s_clkgen block bench

* supplies and clock
vsup vsup 0 {vdd}
rsup vsup vsupl 0.5
lsup vsupl vddd 1n
vclk clks 0 pulse(0 {vdd} 5n 50p 50p 575p 1.25n)
rclk clks clk800 50
vrst rsts 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rsts rst_n 50

xdut clk800 rst_n p0 p1 p2 p3 p4 p5 p6 p7 ck100 vddd 0 kd1s_clkgen

* ph and ps inputs of two paths, trim array on p0 and p4
xl0 p0 0 cparasitic c=21f
xl1 p1 0 cparasitic c=16f
xl2 p2 0 cparasitic c=16f
xl3 p3 0 cparasitic c=16f
xl4 p4 0 cparasitic c=21f
xl5 p5 0 cparasitic c=16f
xl6 p6 0 cparasitic c=16f
xl7 p7 0 cparasitic c=16f
xlck ck100 0 cparasitic c=10f

.save v(clk800) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(ck100) i(vsup)
.tran 0.1n 40n

* period and duty of p0
.meas tran p0_rise1 when v(p0)={0.5*vdd} rise=1 td=20n
.meas tran p0_rise2 when v(p0)={0.5*vdd} rise=2 td=20n
.meas tran p0_fall1 when v(p0)={0.5*vdd} fall=1 td=26n
.meas tran period_ns param='(p0_rise2-p0_rise1)*1e9'
.meas tran duty_pct param='100*(p0_fall1-p0_rise1)/(p0_rise2-p0_rise1)'

* p0 against the clk800 rising edge at 25 ns, which starts a frame
.meas tran clk_rise when v(clk800)={0.5*vdd} rise=1 td=24n
.meas tran p0_after_clk_ns param='(p0_rise1-clk_rise)*1e9'

* edges, 10 to 90 percent
.meas tran tr0 trig v(p0) val={0.1*vdd} rise=1 td=20n targ v(p0) val={0.9*vdd} rise=1 td=20n
.meas tran tr1 trig v(p1) val={0.1*vdd} rise=1 td=20n targ v(p1) val={0.9*vdd} rise=1 td=20n
.meas tran tr2 trig v(p2) val={0.1*vdd} rise=1 td=20n targ v(p2) val={0.9*vdd} rise=1 td=20n
.meas tran tr3 trig v(p3) val={0.1*vdd} rise=1 td=20n targ v(p3) val={0.9*vdd} rise=1 td=20n
.meas tran tr4 trig v(p4) val={0.1*vdd} rise=1 td=20n targ v(p4) val={0.9*vdd} rise=1 td=20n
.meas tran tr5 trig v(p5) val={0.1*vdd} rise=1 td=20n targ v(p5) val={0.9*vdd} rise=1 td=20n
.meas tran tr6 trig v(p6) val={0.1*vdd} rise=1 td=20n targ v(p6) val={0.9*vdd} rise=1 td=20n
.meas tran tr7 trig v(p7) val={0.1*vdd} rise=1 td=20n targ v(p7) val={0.9*vdd} rise=1 td=20n
.meas tran tf0 trig v(p0) val={0.9*vdd} fall=1 td=20n targ v(p0) val={0.1*vdd} fall=1 td=20n
.meas tran tf1 trig v(p1) val={0.9*vdd} fall=1 td=20n targ v(p1) val={0.1*vdd} fall=1 td=20n
.meas tran tf2 trig v(p2) val={0.9*vdd} fall=1 td=20n targ v(p2) val={0.1*vdd} fall=1 td=20n
.meas tran tf3 trig v(p3) val={0.9*vdd} fall=1 td=20n targ v(p3) val={0.1*vdd} fall=1 td=20n
.meas tran tf4 trig v(p4) val={0.9*vdd} fall=1 td=20n targ v(p4) val={0.1*vdd} fall=1 td=20n
.meas tran tf5 trig v(p5) val={0.9*vdd} fall=1 td=20n targ v(p5) val={0.1*vdd} fall=1 td=20n
.meas tran tf6 trig v(p6) val={0.9*vdd} fall=1 td=20n targ v(p6) val={0.1*vdd} fall=1 td=20n
.meas tran tf7 trig v(p7) val={0.9*vdd} fall=1 td=20n targ v(p7) val={0.1*vdd} fall=1 td=20n
.meas tran rise_max_ps param='1e12*max(max(max(tr0,tr1),max(tr2,tr3)),max(max(tr4,tr5),max(tr6,tr7)))'
.meas tran fall_max_ps param='1e12*max(max(max(tf0,tf1),max(tf2,tf3)),max(max(tf4,tf5),max(tf6,tf7)))'

* pk falling against p(k+4) rising, and pk rising against p(k+4) falling
.meas tran f0 when v(p0)={0.5*vdd} fall=1 td=20n
.meas tran f1 when v(p1)={0.5*vdd} fall=1 td=20n
.meas tran f2 when v(p2)={0.5*vdd} fall=1 td=20n
.meas tran f3 when v(p3)={0.5*vdd} fall=1 td=20n
.meas tran r4 when v(p4)={0.5*vdd} rise=1 td=20n
.meas tran r5 when v(p5)={0.5*vdd} rise=1 td=20n
.meas tran r6 when v(p6)={0.5*vdd} rise=1 td=20n
.meas tran r7 when v(p7)={0.5*vdd} rise=1 td=20n
.meas tran r0 when v(p0)={0.5*vdd} rise=1 td=20n
.meas tran r1 when v(p1)={0.5*vdd} rise=1 td=20n
.meas tran r2 when v(p2)={0.5*vdd} rise=1 td=20n
.meas tran r3 when v(p3)={0.5*vdd} rise=1 td=20n
.meas tran f4 when v(p4)={0.5*vdd} fall=1 td=20n
.meas tran f5 when v(p5)={0.5*vdd} fall=1 td=20n
.meas tran f6 when v(p6)={0.5*vdd} fall=1 td=20n
.meas tran f7 when v(p7)={0.5*vdd} fall=1 td=20n
.meas tran skew_fall_rise_ps param='1e12*max(max(abs(f0-r4),abs(f1-r5)),max(abs(f2-r6),abs(f3-r7)))'
.meas tran skew_rise_fall_ps param='1e12*max(max(abs(r0-f4),abs(r1-f5)),max(abs(r2-f6),abs(r3-f7)))'
.meas tran skew_sign_ps param='1e12*(r4-f0)'

* ck100 after p0, one phase step late
.meas tran ck_rise when v(ck100)={0.5*vdd} rise=1 td=24n
.meas tran ck100_delay_ns param='(ck_rise-p0_rise1)*1e9'

* supply current over two frames
.meas tran isup avg i(vsup) from=20n to=40n
.meas tran idd_ua param='-isup*1e6'

.end
