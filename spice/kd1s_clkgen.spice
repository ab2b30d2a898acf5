.subckt kd1s_clkgen CLK800 RST_N P0 P1 P2 P3 P4 P5 P6 P7 CK100 VDDD VSS

* clock input buffer
* 2x on the pad line, 4x into four flop clocks
xclkin clkb CLK800 VDDD VSS sg13g2_inv_2
xclkbuf clk clkb VDDD VSS sg13g2_inv_4
xwclkb clkb VSS cparasitic c=5f
xwclk clk VSS cparasitic c=10f

* johnson counter
* each flop takes its d from the buffered phase rather than from the previous
* flop, so every q and q_n carries the same load and the pairs stay matched
xff1 q1 qn1 clk P7 RST_N VDDD VSS sg13g2_dfrbp_1
xff2 q2 qn2 clk P0 RST_N VDDD VSS sg13g2_dfrbp_1
xff3 q3 qn3 clk P1 RST_N VDDD VSS sg13g2_dfrbp_1
xff4 q4 qn4 clk P2 RST_N VDDD VSS sg13g2_dfrbp_1

* frame clock
* ck100 follows p1, 1.25 ns after p0, so d0 to d3 have 2.2 ns of setup at
* its rising edge and d4 to d7 the same at its falling edge, with about 4 ns of hold
xck100a ck100b P1 VDDD VSS sg13g2_inv_1
xck100b CK100 ck100b VDDD VSS sg13g2_inv_4

* phase drivers
* q_n is one inverter ahead of q inside the flop, so its 8x predriver loads
* it more than the 4x on q and the pairs cross within 25 ps
xpre0 p0b q1 VDDD VSS sg13g2_inv_4
xpre1 p1b q2 VDDD VSS sg13g2_inv_4
xpre2 p2b q3 VDDD VSS sg13g2_inv_4
xpre3 p3b q4 VDDD VSS sg13g2_inv_4
xpre4 p4b qn1 VDDD VSS sg13g2_inv_8
xpre5 p5b qn2 VDDD VSS sg13g2_inv_8
xpre6 p6b qn3 VDDD VSS sg13g2_inv_8
xpre7 p7b qn4 VDDD VSS sg13g2_inv_8

* 16x for edges under 80 ps into 45 fF at ss
xdrv0 P0 p0b VDDD VSS sg13g2_inv_16
xdrv1 P1 p1b VDDD VSS sg13g2_inv_16
xdrv2 P2 p2b VDDD VSS sg13g2_inv_16
xdrv3 P3 p3b VDDD VSS sg13g2_inv_16
xdrv4 P4 p4b VDDD VSS sg13g2_inv_16
xdrv5 P5 p5b VDDD VSS sg13g2_inv_16
xdrv6 P6 p6b VDDD VSS sg13g2_inv_16
xdrv7 P7 p7b VDDD VSS sg13g2_inv_16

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
