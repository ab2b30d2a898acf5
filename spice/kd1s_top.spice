.subckt kd1s_top VIN VREF IBIAS CLK800 RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D0 D1 D2 D3 D4 D5 D6 D7 CK100 VDDA VDDD VSS

* input and references
xmux VIN VTEST VS TEST VDDA VSS kd1s_testmux
xdiv VREF VCM VTH VHALF VTEST TEST RST_N VDDA VSS kd1s_divider

* phases
xclk CLK800 RST_N P0 P1 P2 P3 P4 P5 P6 P7 CK100 VDDD VSS kd1s_clkgen

* integrator
xota VCM SUM INT IBIAS VDDA VSS kd1s_ota
* 400 fF with its perimeter, top plate on the virtual ground
xcf SUM INT cap_cmim w=16.27u l=16.27u

* offset trim
xtrim SUM VCM VHALF P0 P4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VDDD VSS kd1s_trim

* path k tracks on Pk and strobes on P(k+4)
* each slice's isolated p-well junction sits here, because a listed cell must not hold an isolbox
* 3.3 by 4.9 um of well (switch and boost tie with their ties, 0.62 um to the ring) inside the model's 1.05 um ring
xpath0 VS SUM INT VTH VCM VREF P0 P4 D0 WELL0 VDDA VDDD VSS kd1s_path
xwell0 WELL0 VDDA VSS isolbox w=5.38u l=7.0u
xpath1 VS SUM INT VTH VCM VREF P1 P5 D1 WELL1 VDDA VDDD VSS kd1s_path
xwell1 WELL1 VDDA VSS isolbox w=5.38u l=7.0u
xpath2 VS SUM INT VTH VCM VREF P2 P6 D2 WELL2 VDDA VDDD VSS kd1s_path
xwell2 WELL2 VDDA VSS isolbox w=5.38u l=7.0u
xpath3 VS SUM INT VTH VCM VREF P3 P7 D3 WELL3 VDDA VDDD VSS kd1s_path
xwell3 WELL3 VDDA VSS isolbox w=5.38u l=7.0u
xpath4 VS SUM INT VTH VCM VREF P4 P0 D4 WELL4 VDDA VDDD VSS kd1s_path
xwell4 WELL4 VDDA VSS isolbox w=5.38u l=7.0u
xpath5 VS SUM INT VTH VCM VREF P5 P1 D5 WELL5 VDDA VDDD VSS kd1s_path
xwell5 WELL5 VDDA VSS isolbox w=5.38u l=7.0u
xpath6 VS SUM INT VTH VCM VREF P6 P2 D6 WELL6 VDDA VDDD VSS kd1s_path
xwell6 WELL6 VDDA VSS isolbox w=5.38u l=7.0u
xpath7 VS SUM INT VTH VCM VREF P7 P3 D7 WELL7 VDDA VDDD VSS kd1s_path
xwell7 WELL7 VDDA VSS isolbox w=5.38u l=7.0u

* wires across the eight slices, about 120 um each
xwvs VS VSS cparasitic c=25f
xwsum SUM VSS cparasitic c=12f
xwint INT VSS cparasitic c=25f
xwvcm VCM VSS cparasitic c=20f
xwvth VTH VSS cparasitic c=20f
xwvref VREF VSS cparasitic c=30f

* supply decaps, damped against the package inductance
* the 1.75 ohm damping resistors are 200 um wide for the decap's current spikes
xdca VDDA DCA cap_cmim w=316u l=316u
xrda DCA VSS VSS rsil w=200u l=50u
xdcd VDDD DCD cap_cmim w=316u l=316u
xrdd DCD VSS VSS rsil w=200u l=50u
.ends
