.subckt kd1s_trim SUM VCM VHALF P0 P4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VDDD VSS

* magnitude decode
* abs(code - 16) in ones' complement: group g of 2^g units is enabled by trim_g
* when trim4 is set and by its complement when not, and a lone extra unit adds
* the missing one below 16. the pins are static, so each bit is a pass-gate mux
xn4n n4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xn4p n4 TRIM4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bit 0
xt0n tb0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xt0p tb0 TRIM0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xm0an e0 TRIM4 TRIM0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xm0ap e0 n4 TRIM0 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xm0bn e0 n4 tb0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xm0bp e0 TRIM4 tb0 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb0n eb0 e0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sinks the gate of one sum switch
xeb0p eb0 e0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bit 1
xt1n tb1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xt1p tb1 TRIM1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xm1an e1 TRIM4 TRIM1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xm1ap e1 n4 TRIM1 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xm1bn e1 n4 tb1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xm1bp e1 TRIM4 tb1 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb1n eb1 e1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sinks the gate of one sum switch
xeb1p eb1 e1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bit 2
xt2n tb2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xt2p tb2 TRIM2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xm2an e2 TRIM4 TRIM2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xm2ap e2 n4 TRIM2 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xm2bn e2 n4 tb2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xm2bp e2 TRIM4 tb2 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb2n eb2 e2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sinks the gate of one sum switch
xeb2p eb2 e2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bit 3
xt3n tb3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xt3p tb3 TRIM3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xm3an e3 TRIM4 TRIM3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xm3ap e3 n4 TRIM3 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xm3bn e3 n4 tb3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xm3bp e3 TRIM4 tb3 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb3n eb3 e3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks the gate of one sum switch
xeb3p eb3 e3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* extra unit, enabled for codes below 16
xebxn ebx n4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sinks the gate of one sum switch
xebxp ebx n4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bottom plate phase
* step is high while the bottom plates should sit on vhalf: p0 for codes
* above 16, p4 below
xsgp0n step TRIM4 P0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 2 kohm, small next to the delay
xsgp0p step n4 P0 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 2 kohm, small next to the delay
xsgp4n step n4 P4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 2 kohm, small next to the delay
xsgp4p step TRIM4 P4 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 2 kohm, small next to the delay
* every bottom switch opens 0.05 to 0.2 ns after the phase edge, once the sum
* switches have opened, and closes about 0.4 ns after it. the bottom plates
* float in between, so vhalf never shorts to vss and the plates move only
* after the top plates have reached sum or vcm
xlown low step VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ opens the vss switches after the sum switches
xlowp low step VDDD VDDD sg13_lv_pmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ slow rise, vss switches close 0.4 ns late
xslowp slow step VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ fast rise opens the vhalf switches
xslown slow step VSS VSS sg13_lv_nmos w=0.3u l=1.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow fall, vhalf switches close 0.4 ns late
xhighn high slow VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives 40 fF of vhalf switch gates
xhighp high slow VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives 40 fF of vhalf switch gates
xwp0 P0 VSS cparasitic c=3f
xwp4 P4 VSS cparasitic c=3f
xwlow low VSS cparasitic c=5f
xwhigh high VSS cparasitic c=5f

* switch groups
* top plates use pmos only with the well on vcm: they stay at or above about
* 0.5 v, where the pmos conducts at ss_cold. p4 drives every vcm switch
* directly, and each sum switch through an inverter whose pull-down source is
* the group's eb. a disabled group has eb at vddd, so its sum switch gate only
* ever sees vddd and stays off
* each vcm switch is 1.3 times its sum switch, so the charge it leaves on the
* top plate when it opens cancels what the sum switch takes from sum
* a disabled group's bottom plate is held on vss, so its floating top plate
* cannot be dragged along by switch charge

* group of 1
xgp0 gs0 P4 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, 2 fF gate
xgn0 gs0 P4 eb0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, 2 fF gate
xs0 top0 gs0 SUM VCM sg13_lv_pmos w=0.4u l=0.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 50 kohm at ss_cold, tau 0.3 ns
xv0 top0 P4 VCM VCM sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 1.3x the sum switch, 40 kohm
xeh0 half0 e0 VHALF VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xh0 bot0 high half0 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xl0 bot0 low VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, full gate drive
xo0 bot0 eb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static hold, min size
xc0_0 top0 bot0 cap_cmim w=1.58u l=1.58u

* group of 2
xgp1 gs1 P4 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, 2 fF gate
xgn1 gs1 P4 eb1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, 2 fF gate
xs1 top1 gs1 SUM VCM sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 40 kohm at ss_cold, tau 0.4 ns
xv1 top1 P4 VCM VCM sg13_lv_pmos w=0.65u l=0.2u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u $ 1.3x the sum switch, 31 kohm
xeh1 half1 e1 VHALF VSS sg13_lv_nmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xh1 bot1 high half1 VSS sg13_lv_nmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xl1 bot1 low VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, full gate drive
xo1 bot1 eb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static hold, min size
xc1_0 top1 bot1 cap_cmim w=1.58u l=1.58u
xc1_1 top1 bot1 cap_cmim w=1.58u l=1.58u

* group of 4
xgp2 gs2 P4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 4 fF gate in 40 ps
xgn2 gs2 P4 eb2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 4 fF gate in 40 ps
xs2 top2 gs2 SUM VCM sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 20 kohm at ss_cold, tau 0.4 ns
xv2 top2 P4 VCM VCM sg13_lv_pmos w=1.3u l=0.2u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u $ 1.3x the sum switch, 15 kohm
xeh2 half2 e2 VHALF VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xh2 bot2 high half2 VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xl2 bot2 low VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 3 kohm, tau 50 ps
xo2 bot2 eb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static hold, min size
xc2_0 top2 bot2 cap_cmim w=1.58u l=1.58u
xc2_1 top2 bot2 cap_cmim w=1.58u l=1.58u
xc2_2 top2 bot2 cap_cmim w=1.58u l=1.58u
xc2_3 top2 bot2 cap_cmim w=1.58u l=1.58u

* group of 8
xgp3 gs3 P4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 8 fF gate in 40 ps
xgn3 gs3 P4 eb3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 8 fF gate in 40 ps
xs3 top3 gs3 SUM VCM sg13_lv_pmos w=2u l=0.2u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ 10 kohm at ss_cold, tau 0.4 ns
xv3 top3 P4 VCM VCM sg13_lv_pmos w=2.6u l=0.2u ng=2 ad=0.442p as=0.884p pd=3.28u ps=6.56u $ 1.3x the sum switch, 8 kohm
xeh3 half3 e3 VHALF VSS sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xh3 bot3 high half3 VSS sg13_lv_nmos w=3u l=0.3u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xl3 bot3 low VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1.5 kohm, tau 50 ps
xo3 bot3 eb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static hold, min size
xc3_0 top3 bot3 cap_cmim w=1.58u l=1.58u
xc3_1 top3 bot3 cap_cmim w=1.58u l=1.58u
xc3_2 top3 bot3 cap_cmim w=1.58u l=1.58u
xc3_3 top3 bot3 cap_cmim w=1.58u l=1.58u
xc3_4 top3 bot3 cap_cmim w=1.58u l=1.58u
xc3_5 top3 bot3 cap_cmim w=1.58u l=1.58u
xc3_6 top3 bot3 cap_cmim w=1.58u l=1.58u
xc3_7 top3 bot3 cap_cmim w=1.58u l=1.58u

* extra unit
xgpx gsx P4 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, 2 fF gate
xgnx gsx P4 ebx VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, 2 fF gate
xsx topx gsx SUM VCM sg13_lv_pmos w=0.4u l=0.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 50 kohm at ss_cold, tau 0.3 ns
xvx topx P4 VCM VCM sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 1.3x the sum switch, 40 kohm
xehx halfx n4 VHALF VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xhx botx high halfx VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xlx botx low VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min size, full gate drive
xox botx ebx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static hold, min size
xcx topx botx cap_cmim w=1.58u l=1.58u

* wiring
xwsum SUM VSS cparasitic c=10f
xwvcm VCM VSS cparasitic c=5f
xwvhalf VHALF VSS cparasitic c=5f

.ends kd1s_trim
