.subckt kd1s_top16 VIN VREF IBIAS CLK200 RST_N TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 CKF VDDA VDDD VSS

* input and references
xmux VIN VTEST VS TEST VDDA VSS kd1s_testmux
xdiv VREF VCM VTH VHALF VTEST TEST RST_N VDDA VSS kd1s_divider

* phases
xclk CLK200 RST_N P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 CKF VDDD VSS kd1s_clkgen16

* integrator
* eight plates sit on SUM at once, so the feedback factor falls from about 0.38 to 0.26 and the loop slows.
* a transfer still settles to within 2 % before the next path strobes INT 5 ns later, which keeps the loop a
* plain first-order modulator with INT within one 0.25 step of VTH
xota VCM SUM INT IBIAS VDDA VSS kd1s_ota
xcf SUM INT cap_cmim w=16.27u l=16.27u

* offset trim
* one injection per 80 ns frame of sixteen decisions, so a code step is 1.125 mV at the input
xtrim SUM VCM VHALF P0 P8 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VDDD VSS kd1s_trim

* path k tracks on Pk and strobes on P(k+8)
* each slice's isolated p-well junction sits here, because a listed cell must not hold an isolbox
xpath0 VS SUM INT VTH VCM VREF P0 P8 D0 WELL0 VDDA VDDD VSS kd1s_path
xwell0 WELL0 VDDA VSS isolbox w=5.38u l=7.0u
xpath1 VS SUM INT VTH VCM VREF P1 P9 D1 WELL1 VDDA VDDD VSS kd1s_path
xwell1 WELL1 VDDA VSS isolbox w=5.38u l=7.0u
xpath2 VS SUM INT VTH VCM VREF P2 P10 D2 WELL2 VDDA VDDD VSS kd1s_path
xwell2 WELL2 VDDA VSS isolbox w=5.38u l=7.0u
xpath3 VS SUM INT VTH VCM VREF P3 P11 D3 WELL3 VDDA VDDD VSS kd1s_path
xwell3 WELL3 VDDA VSS isolbox w=5.38u l=7.0u
xpath4 VS SUM INT VTH VCM VREF P4 P12 D4 WELL4 VDDA VDDD VSS kd1s_path
xwell4 WELL4 VDDA VSS isolbox w=5.38u l=7.0u
xpath5 VS SUM INT VTH VCM VREF P5 P13 D5 WELL5 VDDA VDDD VSS kd1s_path
xwell5 WELL5 VDDA VSS isolbox w=5.38u l=7.0u
xpath6 VS SUM INT VTH VCM VREF P6 P14 D6 WELL6 VDDA VDDD VSS kd1s_path
xwell6 WELL6 VDDA VSS isolbox w=5.38u l=7.0u
xpath7 VS SUM INT VTH VCM VREF P7 P15 D7 WELL7 VDDA VDDD VSS kd1s_path
xwell7 WELL7 VDDA VSS isolbox w=5.38u l=7.0u
xpath8 VS SUM INT VTH VCM VREF P8 P0 D8 WELL8 VDDA VDDD VSS kd1s_path
xwell8 WELL8 VDDA VSS isolbox w=5.38u l=7.0u
xpath9 VS SUM INT VTH VCM VREF P9 P1 D9 WELL9 VDDA VDDD VSS kd1s_path
xwell9 WELL9 VDDA VSS isolbox w=5.38u l=7.0u
xpath10 VS SUM INT VTH VCM VREF P10 P2 D10 WELL10 VDDA VDDD VSS kd1s_path
xwell10 WELL10 VDDA VSS isolbox w=5.38u l=7.0u
xpath11 VS SUM INT VTH VCM VREF P11 P3 D11 WELL11 VDDA VDDD VSS kd1s_path
xwell11 WELL11 VDDA VSS isolbox w=5.38u l=7.0u
xpath12 VS SUM INT VTH VCM VREF P12 P4 D12 WELL12 VDDA VDDD VSS kd1s_path
xwell12 WELL12 VDDA VSS isolbox w=5.38u l=7.0u
xpath13 VS SUM INT VTH VCM VREF P13 P5 D13 WELL13 VDDA VDDD VSS kd1s_path
xwell13 WELL13 VDDA VSS isolbox w=5.38u l=7.0u
xpath14 VS SUM INT VTH VCM VREF P14 P6 D14 WELL14 VDDA VDDD VSS kd1s_path
xwell14 WELL14 VDDA VSS isolbox w=5.38u l=7.0u
xpath15 VS SUM INT VTH VCM VREF P15 P7 D15 WELL15 VDDA VDDD VSS kd1s_path
xwell15 WELL15 VDDA VSS isolbox w=5.38u l=7.0u

* wires across the sixteen slices, about 240 um each, twice the eight-slice estimate
xwvs VS VSS cparasitic c=50f
xwsum SUM VSS cparasitic c=24f
xwint INT VSS cparasitic c=50f
xwvcm VCM VSS cparasitic c=40f
xwvth VTH VSS cparasitic c=40f
xwvref VREF VSS cparasitic c=60f

* supply decaps, damped against the package inductance
* a quarter of the eight-path converter's transfers per ns, so the same decaps serve
xdca VDDA DCA cap_cmim w=316u l=316u
xrda DCA VSS VSS rsil w=200u l=50u
xdcd VDDD DCD cap_cmim w=316u l=316u
xrdd DCD VSS VSS rsil w=200u l=50u
.ends kd1s_top16
