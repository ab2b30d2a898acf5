.subckt kd1s_path VS SUM INT VTH VCM VREF PH PS D VDDA VDDD VSS

* sampling capacitor
xcs top bottom cap_cmim w=8.11u l=8.11u $ 100 fF with its perimeter

* top-plate switches
* the well sits on vcm, so there is no body effect at 0.6 v
xvcm top track_bar VCM VCM sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ about 4 kohm at ss_cold, l=0.2u has the lowest vth
xsum top done_bar SUM VCM sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ about 4 kohm at ss_cold, transfer tau 0.4 ns

* bottom-plate dac
xdach bottom dac_high_bar VREF VDDA sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ 0.6 kohm to vref, settles in 0.3 ns
xdacl bottom dac_low VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.6 kohm to vss

* bootstrapped input switch
* the switch, its bulk tie and the boost tie share one isolated p-well that follows vs while tracking
xin VS gate bottom well sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ 1.03 kohm at ss_cold and 0.8 v, vgs about 0.87 v
xwellon VS gate well well sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only charges the well
xwelloff well off VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only discharges the well
xcb boost_high boost_low cap_cmim w=5.1u l=5.1u $ 40 fF, about five times the gate load
* keep the boost tie weak, so the gate sits near vdd until the bottom plate has followed vs
xboost VS gate boost_low well sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ lifts cb bottom over about 0.3 ns
xprecharge boost_high gate VDDA boost_high sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ recharges cb in 5 ns
xconnect gate pass_gate boost_high boost_high sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate rises in 50 ps
xpassoff pass_gate on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, parks pass_gate at vdd while off
xpasson pass_gate on boost_low VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ starts the turn-on
* hold cb bottom at vss until the gate has reached vdd, then let the boost tie lift it
xboostoff boost_low hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ discharges cb bottom
* the cascode keeps gate-to-drain below 1.65 v while the gate is boosted
xcascode gate VDDA cascode VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate falls in 60 ps
xgateoff cascode off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate falls in 60 ps

* double-tail latch
* the second stage starts from low outputs, so its pmos pair regenerates with the full supply at 1.08 v
* ph is the complement of ps and clocks the second tail, so no clock buffer is needed
* out_int rises when int is above vth
xtail1 tail PS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.17p as=0.34p pd=1.68u ps=3.36u $ weak on purpose, a slower first stage integrates more input
xpairint fall_int INT tail VSS sg13_lv_nmos w=2u l=0.3u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ vth 0.42 v at ss_cold
xpairvth fall_vth VTH tail VSS sg13_lv_nmos w=2u l=0.3u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ vth 0.42 v at ss_cold
xprechint fall_int PS VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ reset in 5 ns is easy
xprechvth fall_vth PS VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ reset in 5 ns is easy
xtail2 latch_top PH VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ feeds both inverters during regeneration
xlatchpi out_int out_vth latch_top VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ regeneration
xlatchpv out_vth out_int latch_top VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ regeneration
xlatchni out_int out_vth VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ regeneration
xlatchnv out_vth out_int VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ regeneration
xclearint out_int fall_int VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds out_int low until fall_int drops
xclearvth out_vth fall_vth VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds out_vth low until fall_vth drops

* set-reset latch
* both halves match, so the latch adds no offset
xsetn1 q out_vth VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xsetn2 q qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xsetp1 setmid out_vth VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair
xsetp2 q qn setmid VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair
xresn1 qn out_int VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xresn2 qn q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xresp1 resmid out_int VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair
xresp2 qn q resmid VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair
xoutn D qn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the flop and 10 fF
xoutp D qn VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the flop and 10 fF

* transfer control
xdonen1 done_bar out_int VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the sum switch, 15 fF
xdonen2 done_bar out_vth VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the sum switch, 15 fF
xdonep1 donemid out_int VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ series pair
xdonep2 done_bar out_vth donemid VDDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ series pair
xlown1 dac_low done_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xlown2 dac_low q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xlowp1 lowmid done_bar VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair
xlowp2 dac_low q lowmid VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair
xhighn1 dac_high done_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xhighn2 dac_high qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xhighp1 highmid done_bar VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair
xhighp2 dac_high qn highmid VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair
xhighbn dac_high_bar dac_high VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the vref switch
xhighbp dac_high_bar dac_high VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the vref switch

* tracking control
xtrackn1 track_bar PH trackmid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the vcm switch, 15 fF
xtrackn2 trackmid done_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the vcm switch, 15 fF
xtrackp1 track_bar PH VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the vcm switch, 15 fF
xtrackp2 track_bar done_bar VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the vcm switch, 15 fF
xtrackin track track_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay stage
xtrackip track track_bar VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay stage
xoffn off track VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives three small gates
xoffp off track VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives three small gates
xonn on off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ min size
xonp on off VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ min size
xholdn hold on VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow fall holds cb bottom during step one
xholdp hold on VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast rise at turn-off

* wiring
xwsum SUM VSS cparasitic c=2.5f
xwint INT VSS cparasitic c=2.5f
xwvth VTH VSS cparasitic c=2.5f
xwvcm VCM VSS cparasitic c=2.5f
xwvs VS VSS cparasitic c=2.5f
xwph PH VSS cparasitic c=5f
xwps PS VSS cparasitic c=5f
xwtop top VSS cparasitic c=3f
xwbottom bottom VSS cparasitic c=3f
xwgate gate VSS cparasitic c=1f

.ends kd1s_path
