.subckt kd1s_path VS SUM INT VTH VCM VREF PH PS D WELL VDDA VDDD VSS

* sampling capacitor
xcs top bottom cap_cmim w=8.11u l=8.11u $ 100 fF with its perimeter

* top-plate switches
* a plate kicked below 0.6 v leaves the pmos with 0.6 v of gate drive at ss_cold, so an nmos sits beside it
* the nmos is long because its vth falls with length, and narrow because it loads sum in four transferring paths
* the pmos well sits on vcm, so there is no body effect at 0.6 v
xvcm top track_bar VCM VCM sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ about 4 kohm at ss_cold, l=0.2u has the lowest vth
xvcmn top on VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ plate within 1.3 mV of vcm after tracking at ss_cold
xsum top done_bar SUM VCM sg13_lv_pmos w=5u l=0.2u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ about 4 kohm at ss_cold, transfer tau 0.4 ns
xsumn top done SUM VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xvcmn, so the sample and the release inject alike

* bottom-plate dac
xdach bottom dac_high_bar VREF VDDA sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ the plate reaches vref within 1 mV at ss_cold with the drawn wiring on bottom
xdacl bottom out_vth VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.6 kohm to vss

* bootstrapped input switch
* the switch and the boost tie share one isolated p-well, which is also cb bottom, so it follows vs while tracking
* its junction to the ring (isolbox) is placed by the parent, because a listed cell must not hold one
xin VS gate bottom WELL sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ 1.15 kohm at ss_cold and 0.8 v
xcb boost_high WELL cap_cmim w=10u l=10u $ 155 fF, so the drawn gate island and its wiring cost little boost
* keep the boost tie narrow, so the gate sits near vdd until the bottom plate has followed vs
* its gate loads the boosted gate, so it is made shorter rather than wider to lift the well junction in time
xboost VS gate WELL WELL sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ lifts cb bottom and about 20 fF of well junction
xprecharge boost_high gate VDDA boost_high sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ recharges cb in 5 ns
xconnect gate pass_gate boost_high boost_high sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u keeps the gate load small
xpassoff pass_gate on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, parks pass_gate at vdd while off
xpasson pass_gate on WELL VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ starts the turn-on, pass_gate carries 15 fF of wiring
* hold cb bottom at vss until the gate has reached vdd, then let the boost tie lift it
xboostoff WELL hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds cb bottom through step one
xwelloff WELL track_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clamps the well as soon as the gate starts to fall
* the cascode keeps gate-to-drain below 1.65 v while the gate is boosted
xcascode gate VDDA cascode VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ inner drain keeps the gate load small
xgateoff cascode track_bar VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ gate below vs+0.3 v in 0.12 ns at ss_cold, before the dac turns on

* double-tail latch
* the second stage starts from low outputs, so its pmos pair regenerates with the full supply at 1.08 v
* ph is the complement of ps and clocks the second tail, so no clock buffer is needed
* out_int rises when int is above vth, out_vth drives the vss switch directly
xtail1 tail PS VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=2 ad=0.561p as=1.122p pd=3.98u ps=7.96u $ weak, a slower first stage integrates more input, but strong enough to decide in 250 ps at ss_cold with the drawn fall wiring
xpairint fall_int INT tail VSS sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ vth 0.42 v at ss_cold, wide for gain at 10 mv
xpairvth fall_vth VTH tail VSS sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ vth 0.42 v at ss_cold, wide for gain at 10 mv
xprechint fall_int PS VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets fall_int and its wiring before the outputs clear
xprechvth fall_vth PS VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets fall_vth and its wiring before the outputs clear
xtail2 latch_top PH VDDA VDDA sg13_lv_pmos w=48u l=0.13u ng=16 ad=8.16p as=9.18p pd=53.44u ps=60.12u $ feeds both halves during regeneration, twice the latch pair
xlatchpi out_int out_vth latch_top VDDA sg13_lv_pmos w=24u l=0.13u ng=8 ad=5.44p as=5.44p pd=35.63u ps=35.63u $ regeneration, pulls the winner up through about 25 fF of drawn output wiring
xlatchpv out_vth out_int latch_top VDDA sg13_lv_pmos w=24u l=0.13u ng=8 ad=5.44p as=5.44p pd=35.63u ps=35.63u $ regeneration, pulls the winner up through about 25 fF of drawn output wiring
xlatchni out_int out_vth VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, keeps the loser low once decided
xlatchnv out_vth out_int VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, keeps the loser low once decided
xclearint out_int fall_int VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ holds out_int low until fall_int drops, so the first stage decides and not the output loads
xclearvth out_vth fall_vth VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ holds out_vth low until fall_vth drops, so the first stage decides and not the output loads

* transfer control
* dac_high_bar and done_bar only fall on a decision
* the dac may move the bottom plate just before the sum switch closes, and the top plate floats then and keeps its charge
* done_bar is dynamic while ps is high, and its pull-up turns the sum switch off at ph rising, before the outputs clear and release the dac
xdonen1 done_bar out_int VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same load on both outputs
xdonen2 done_bar out_vth VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same load on both outputs
xdonep done_bar PS VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tracking waits for done_bar, 45 fF of wiring
xdoneinvn done done_bar VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns xsumn off one gate after xsum
xdoneinvp done done_bar VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives xsumn
xhighn dac_high_bar out_int VSS VSS sg13_lv_nmos w=6u l=0.2u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ l=0.2u has a lower vth, so it switches early on a rising out_int
xhighp dac_high_bar out_int VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, opens the vref switch after the sum switch

* decision output
* nand set-reset latch, set through dac_high_bar and cleared through reset_bar, holds d for the frame
* d is taken straight from the set nand, whose pull-up and series pull-down are sized to drive the flop and wire
xresetn reset_bar out_vth VSS VSS sg13_lv_nmos w=6u l=0.2u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ mirrors xhighn, so both latch outputs carry the same load
xresetp reset_bar out_vth VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirrors xhighp
xsetp D dac_high_bar VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ d rises in 60 ps into the flop, 10 fF and the drawn wiring
xkeepd D d_bar VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds d high, min size
xsetn1 D d_bar setmid VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u $ d falls in 40 ps, d_bar arrives last
xsetn2 setmid dac_high_bar VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u $ already on when d_bar rises, as wide as xsetn1 so that the stack is not limited by it
xclearp1 d_bar reset_bar VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u $ starts every clear, d_bar carries only xsetn1; wider than xsetp because the clear has one stage more to d
xclearp2 d_bar D VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds d_bar high only
xclearn1 d_bar D resetmid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on d
xclearn2 resetmid reset_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on reset_bar

* tracking control
* nand of ph and done_bar without the done_bar pull-up, because ph is already low whenever done_bar is
* track_bar floats high for the short time between ph rising and done_bar rising
xtrackn1 track_bar PH trackmid VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ starts tracking, which needs the boost settled within 5 ns at ss_cold
xtrackn2 trackmid done_bar VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ same as xtrackn1
xtrackp track_bar PH VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ the sample edge into 35 fF
xonn on track_bar VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ turns xconnect off quickly at the sample
xonp on track_bar VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the pass inverter and hold through 25 fF of wiring
xholdn hold on VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow fall holds cb bottom during step one
xholdp hold on VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast rise at turn-off

.ends kd1s_path
