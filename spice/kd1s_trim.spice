.subckt kd1s_trim SUM VCM VHALF P0 P4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VDDD VSS

* magnitude decode
* e_g enables the group of 2^g units: abs(code - 16) is the lower four bits
* when trim4 is set and their two's complement, with carry into e4, when not.
* the pins are static, so the xnors and the borrow chain use pass gates
xn4n n4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xn4p n4 TRIM4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb0n eb0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xeb0p eb0 TRIM0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* borrow out of bit 0, low when active
xcb1n1 cb1 n4 cb1mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xcb1n2 cb1mid TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xcb1p1 cb1 n4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xcb1p2 cb1 TRIM0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bit 1
* the xnor passes cb1 while trim1 is high and inverts it, from the t1b and
* trim1 rails, while trim1 is low
xt1bn t1b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xt1bp t1b TRIM1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xx1pn e1 TRIM1 cb1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xx1pp e1 t1b cb1 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xx1in e1 cb1 TRIM1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xx1ip e1 cb1 t1b VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb1n eb1 e1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sinks the gate of one sum switch
xeb1p eb1 e1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
* borrow out of bit 1: trim1 set passes trim4, else cb1
xcb2hn cb2 TRIM1 TRIM4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xcb2hp cb2 t1b TRIM4 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xcb2ln cb2 t1b cb1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xcb2lp cb2 TRIM1 cb1 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bit 2
xt2bn t2b TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xt2bp t2b TRIM2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xx2pn e2 TRIM2 cb2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xx2pp e2 t2b cb2 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xx2in e2 cb2 TRIM2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xx2ip e2 cb2 t2b VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb2n eb2 e2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sinks the gate of one sum switch
xeb2p eb2 e2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xcb3hn cb3 TRIM2 TRIM4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xcb3hp cb3 t2b TRIM4 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xcb3ln cb3 t2b cb2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xcb3lp cb3 TRIM2 cb2 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bit 3
xt3bn t3b TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xt3bp t3b TRIM3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xx3pn e3 TRIM3 cb3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xx3pp e3 t3b cb3 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xx3in e3 cb3 TRIM3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xx3ip e3 cb3 t3b VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb3n eb3 e3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sinks the gate of one sum switch
xeb3p eb3 e3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

* bit 4, set for code 0 only
xeb4n1 eb4 n4 eb4mid1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series sink the group of 16 sum switch gate
xeb4n2 eb4mid1 t3b eb4mid2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series sink the group of 16 sum switch gate
xeb4n3 eb4mid2 cb3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ three in series sink the group of 16 sum switch gate
xeb4p1 eb4 n4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb4p2 eb4 t3b VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xeb4p3 eb4 cb3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size
xe4n e4 eb4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, min size
xe4p e4 eb4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, min size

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
xeh0 half0 TRIM0 VHALF VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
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

* group of 16
xgp4 gs4 P4 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 15 fF gate in 40 ps
xgn4 gs4 P4 eb4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 15 fF gate in 40 ps
xs4 top4 gs4 SUM VCM sg13_lv_pmos w=3u l=0.2u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ 7 kohm at ss_cold, tau 0.5 ns
xv4 top4 P4 VCM VCM sg13_lv_pmos w=3.9u l=0.2u ng=2 ad=0.663p as=1.326p pd=4.58u ps=9.16u $ 1.3x the sum switch, 5 kohm
xeh4 half4 e4 VHALF VSS sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xh4 bot4 high half4 VSS sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ 0.3 um passes 0.45 v with a 1.08 v gate, doubled for the series pair
xl4 bot4 low VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ 0.8 kohm, tau 50 ps
xo4 bot4 eb4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static hold, min size
xc4_0 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_1 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_2 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_3 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_4 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_5 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_6 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_7 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_8 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_9 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_10 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_11 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_12 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_13 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_14 top4 bot4 cap_cmim w=1.58u l=1.58u
xc4_15 top4 bot4 cap_cmim w=1.58u l=1.58u

* wiring
xwsum SUM VSS cparasitic c=10f
xwvcm VCM VSS cparasitic c=5f
xwvhalf VHALF VSS cparasitic c=5f

.ends kd1s_trim
