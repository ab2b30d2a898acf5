.subckt kd1s_clkgen CLK800 RST_N P0 P1 P2 P3 P4 P5 P6 P7 CK100 VDDD VSS

* clock input buffer
* inv_2 isolates the 50 ohm pad line, inv_4 drives four flop clocks
xclkin clkb CLK800 VDDD VSS sg13g2_inv_2
xclkbuf clk clkb VDDD VSS sg13g2_inv_4
xwclkb clkb VSS cparasitic c=5f
xwclk clk VSS cparasitic c=10f

* johnson counter
xff1 q1 qn1 clk qn4 RST_N VDDD VSS sg13g2_dfrbp_1
xff2 q2 qn2 clk q1 RST_N VDDD VSS sg13g2_dfrbp_1
xff3 q3 qn3 clk q2 RST_N VDDD VSS sg13g2_dfrbp_1
xff4 q4 qn4 clk q3 RST_N VDDD VSS sg13g2_dfrbp_1

* ck100 on the falling clk800 edge
xff100 ck100i ck100n clkb q1 RST_N VDDD VSS sg13g2_dfrbp_1
xck100 CK100 ck100i VDDD VSS sg13g2_buf_2

* phase drivers
* Q is one inverter later than Q_N inside the flop, so the Q_N side gets a
* 1x predriver and the Q side a 2x one to line up each complementary pair.
xpre0 p0b q1 VDDD VSS sg13g2_inv_2
xpre1 p1b q2 VDDD VSS sg13g2_inv_2
xpre2 p2b q3 VDDD VSS sg13g2_inv_2
xpre3 p3b q4 VDDD VSS sg13g2_inv_2
xpre4 p4b qn1 VDDD VSS sg13g2_inv_1
xpre5 p5b qn2 VDDD VSS sg13g2_inv_1
xpre6 p6b qn3 VDDD VSS sg13g2_inv_1
xpre7 p7b qn4 VDDD VSS sg13g2_inv_1

* 8x for 80 ps edges into about 45 fF at ss
xdrv0 P0 p0b VDDD VSS sg13g2_inv_8
xdrv1 P1 p1b VDDD VSS sg13g2_inv_8
xdrv2 P2 p2b VDDD VSS sg13g2_inv_8
xdrv3 P3 p3b VDDD VSS sg13g2_inv_8
xdrv4 P4 p4b VDDD VSS sg13g2_inv_8
xdrv5 P5 p5b VDDD VSS sg13g2_inv_8
xdrv6 P6 p6b VDDD VSS sg13g2_inv_8
xdrv7 P7 p7b VDDD VSS sg13g2_inv_8

* phase wiring across the array
xw0 P0 VSS cparasitic c=20f
xw1 P1 VSS cparasitic c=20f
xw2 P2 VSS cparasitic c=20f
xw3 P3 VSS cparasitic c=20f
xw4 P4 VSS cparasitic c=20f
xw5 P5 VSS cparasitic c=20f
xw6 P6 VSS cparasitic c=20f
xw7 P7 VSS cparasitic c=20f
xwck CK100 VSS cparasitic c=10f

.ends kd1s_clkgen
