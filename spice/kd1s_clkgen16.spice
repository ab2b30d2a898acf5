.subckt kd1s_clkgen16 CLK200 RST_N P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 CKF VDDD VSS

* clock input buffer
* 2x on the pad line, 8x into eight flop clocks
xclkin clkb CLK200 VDDD VSS sg13g2_inv_2
xclkbuf clk clkb VDDD VSS sg13g2_inv_8
xwclkb clkb VSS cparasitic c=5f
xwclk clk VSS cparasitic c=20f

* johnson counter
* d comes from the buffered phase, as in the eight-phase counter, so every q and q_n sees the same load
xff1 q1 qn1 clk P15 RST_N VDDD VSS sg13g2_dfrbp_1
xff2 q2 qn2 clk P0 RST_N VDDD VSS sg13g2_dfrbp_1
xff3 q3 qn3 clk P1 RST_N VDDD VSS sg13g2_dfrbp_1
xff4 q4 qn4 clk P2 RST_N VDDD VSS sg13g2_dfrbp_1
xff5 q5 qn5 clk P3 RST_N VDDD VSS sg13g2_dfrbp_1
xff6 q6 qn6 clk P4 RST_N VDDD VSS sg13g2_dfrbp_1
xff7 q7 qn7 clk P5 RST_N VDDD VSS sg13g2_dfrbp_1
xff8 q8 qn8 clk P6 RST_N VDDD VSS sg13g2_dfrbp_1

* frame clock
* ckf follows p4, so d0 to d7 settle about 25 ns before its rising edge and d8 to d15 the same before
* its falling edge, and each holds about 20 ns after it
xckfa ckfb P4 VDDD VSS sg13g2_inv_1
xckfb CKF ckfb VDDD VSS sg13g2_inv_4

* phase drivers
* q_n is one inverter ahead of q inside the flop, so it gets the heavier 8x predriver
xpre0 p0b q1 VDDD VSS sg13g2_inv_4
xpre1 p1b q2 VDDD VSS sg13g2_inv_4
xpre2 p2b q3 VDDD VSS sg13g2_inv_4
xpre3 p3b q4 VDDD VSS sg13g2_inv_4
xpre4 p4b q5 VDDD VSS sg13g2_inv_4
xpre5 p5b q6 VDDD VSS sg13g2_inv_4
xpre6 p6b q7 VDDD VSS sg13g2_inv_4
xpre7 p7b q8 VDDD VSS sg13g2_inv_4
xpre8 p8b qn1 VDDD VSS sg13g2_inv_8
xpre9 p9b qn2 VDDD VSS sg13g2_inv_8
xpre10 p10b qn3 VDDD VSS sg13g2_inv_8
xpre11 p11b qn4 VDDD VSS sg13g2_inv_8
xpre12 p12b qn5 VDDD VSS sg13g2_inv_8
xpre13 p13b qn6 VDDD VSS sg13g2_inv_8
xpre14 p14b qn7 VDDD VSS sg13g2_inv_8
xpre15 p15b qn8 VDDD VSS sg13g2_inv_8

xdrv0 P0 p0b VDDD VSS sg13g2_inv_16
xdrv1 P1 p1b VDDD VSS sg13g2_inv_16
xdrv2 P2 p2b VDDD VSS sg13g2_inv_16
xdrv3 P3 p3b VDDD VSS sg13g2_inv_16
xdrv4 P4 p4b VDDD VSS sg13g2_inv_16
xdrv5 P5 p5b VDDD VSS sg13g2_inv_16
xdrv6 P6 p6b VDDD VSS sg13g2_inv_16
xdrv7 P7 p7b VDDD VSS sg13g2_inv_16
xdrv8 P8 p8b VDDD VSS sg13g2_inv_16
xdrv9 P9 p9b VDDD VSS sg13g2_inv_16
xdrv10 P10 p10b VDDD VSS sg13g2_inv_16
xdrv11 P11 p11b VDDD VSS sg13g2_inv_16
xdrv12 P12 p12b VDDD VSS sg13g2_inv_16
xdrv13 P13 p13b VDDD VSS sg13g2_inv_16
xdrv14 P14 p14b VDDD VSS sg13g2_inv_16
xdrv15 P15 p15b VDDD VSS sg13g2_inv_16

* phase wiring across the array
* twice the eight-slice run, since every phase spans sixteen slices
xw0 P0 VSS cparasitic c=40f
xw1 P1 VSS cparasitic c=40f
xw2 P2 VSS cparasitic c=40f
xw3 P3 VSS cparasitic c=40f
xw4 P4 VSS cparasitic c=40f
xw5 P5 VSS cparasitic c=40f
xw6 P6 VSS cparasitic c=40f
xw7 P7 VSS cparasitic c=40f
xw8 P8 VSS cparasitic c=40f
xw9 P9 VSS cparasitic c=40f
xw10 P10 VSS cparasitic c=40f
xw11 P11 VSS cparasitic c=40f
xw12 P12 VSS cparasitic c=40f
xw13 P13 VSS cparasitic c=40f
xw14 P14 VSS cparasitic c=40f
xw15 P15 VSS cparasitic c=40f
xwckf CKF VSS cparasitic c=10f

.ends kd1s_clkgen16
