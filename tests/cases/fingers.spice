* two transistors drawn as fingers, a second length, a shorted dummy and two capacitors
.subckt cell A B Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.5p pd=3.0u as=0.1p ps=1.0u w=1u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X3 Y B VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.2u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X5 Y VSS cap_cmim l=2u w=2u
C0 Y VSS 1.5f
.ends cell
