# Design failures

Each entry gives what failed, the cause and the fix. Figures name the bench and corner that showed them.

## kd1s_path

**StrongARM comparator too slow at ss_cold.** The first latch took 0.7 to 1.5 ns to decide at ss_cold
(blk_comparator), because its PMOS pair is off at mid-rail when VDD is 1.08 V. It was replaced by a
double-tail latch, whose outputs start low so that the PMOS pair sees the full supply.

**Unequal set-reset latch halves gave wrong decisions.** The D side of the NOR latch was sized 2 um
and loaded one comparator output more than the other, so decisions at plus and minus 10 mV came out
wrong (blk_comparator, tt). Both halves were made equal and an inverter now drives D.

**Double-tail clear devices on the wrong nodes.** The clear transistors were wired to the opposite
first-stage nodes, which inverted every decision (blk_comparator, tt). They were swapped.

**Bootstrap capacitor bottom floating during the first step.** The gate reached only about 0.2 V
(switch, tt), because nothing held the boost capacitor's bottom plate while the gate was pulled to VDD.
A deliberately slow inverter now holds it at VSS until the gate is near VDD.

**Pass-gate node latched low.** Its pull-up was gated by the boosted gate, so once low it stayed low
and the boost capacitor never recharged (top plate stuck at 0.57 V, switch, tt). The pull-up is now a
PMOS from VDDA gated by the turn-on signal.

**Comparator 622 ps at ss_cold and 63 transistors.** The first slice missed the 250 ps decision target
(blk_comparator, ss_cold) and its eight copies held most of the converter's devices, which set the
simulation time. It was rewritten with 44 transistors: the double-tail outputs drive the DAC switches
and D directly, and D is held by a weak keeper.

**Half-discharged dac_high_bar.** In the rewrite a precharged dac_high_bar was pulled to 0.33 V when the
losing latch output rose to 0.55 V, which left the VREF switch half on beside the VSS switch
(blk_comparator, tt). A static pull-up gated by out_int now restores it, and the latch is sized so the
losing output stays at or below 0.34 V at every corner.

**Wrong decision at ss.** A −10 mV input gave D = 1 because the first stage finished before the second
stage regenerated, so the second stage's own offset from unequal output loads decided (blk_comparator,
ss). The first stage was slowed (1 µm tail), the clear devices made 3 µm and both outputs given equal
1 µm loads.

**Weak regeneration at ss_cold.** Both latch outputs sat near 0.5 V, where both halves barely conduct at
1.08 V, and the decision took 388 ps (blk_comparator, ss_cold). The second tail and PMOS pair were
widened and the output nodes put on the inner drains of two fingers, giving 240 ps.

**Merged well at −0.22 V at turn-off.** With the switch well merged into the boost capacitor's bottom
plate, the well floated while the gate was drained (switch, ff). A clamp gated by track_bar was added.

**Input switch 1776 Ω at ss_cold.** A 3 µm long hold device delayed the boost past the settling window
and a single-finger cascode loaded the gate (switch, ss_cold). The hold device went back to 1 µm and the
cascode to two fingers, giving 1152 Ω.

**VSS DAC switch closing while the input switch was on.** The faster comparator fires about 100 ps
after PH falls, while the gate was still 0.5 V above VS (switch, tt). The gate turn-off path was made
stronger so that the gate is below VS + 0.3 V in 0.12 ns at ss_cold.

**Top-plate switches stalled at ss_cold.** The PMOS-only xvcm and xsum had 0.6 V of gate drive when a
plate was kicked below VCM or SUM, so a plate ended 47.6 mV below VCM after tracking a D = 1 frame at
0.15 V and 39.8 mV off SUM after a D = 0 transfer at 0.75 V (switch, ss_cold). A 1/0.5 µm NMOS now sits
beside each, gated by `on` and by a new `done` inverter, giving −1.27 and −0.31 mV.

**Integrator UGF 201.0 MHz at ss with 2 µm NMOS halves.** Their channels loaded SUM in the four
transferring paths (integrator, ss). Halving them to 1/0.5 µm gave 214.1 MHz.

**NAND set-reset latch made D slow.** The clear edge crossed three gates where one NMOS had pulled D down
before, and the decision took 287 ps (blk_comparator, ss_cold). The second tail went from 14 to 24 µm, the
PMOS pair from 8 to 12 µm, the NMOS pair from 1 to 0.5 µm and the first tail from 1 to 1.5 µm, and the
NAND devices were sized for their critical edges, giving 245.3 ps.

**A wider boost tie raised the switch resistance.** At 0.6 and 1 µm wide the tie's gate loaded the
boosted gate, and ron_max at ss_cold was 1514 and 1914 Ω (switch, ss_cold). A 0.3/0.3 µm tie lifts the
well and its 20 fF junction in time, giving 1129 Ω with the junction.

**False operating point with the well junction.** The gate and boost_high island has no DC path, so the
operating point put the gate at 2.77 V or stopped with a time step too small in the isolbox diode
(switch, ss_cold). The slice benches start both nodes at VDD by `.ic`.

**Plate error read on the phase edge.** Reading at the crossing caught the edge's feedthrough (−8.1 mV
against −1.2 mV). The switch bench reads 50 ps before the edge.

**Switch 1262 Ω at ss_cold when the bottom plate starts from VREF.** The switch bench measured only
tracks that start from VSS. A track after a D = 1 transfer starts the plate at VREF, and as the plate
falls toward VS it pulls the floating gate down through the switch's gate-drain capacitance, so the
settled boost is lower (1262 Ω at 0.8 V against 1129 Ω from VSS, switch, ss_cold). At ff the same tracks
gave no figure at all, because the plate passed through the settling band while the switch was still off.
The bench now runs every level after D = 1 as well, the settling tail starts where the plate last enters
the band, and Cb went from 40 to 80 fF, giving 692 Ω at ss_cold and 366 Ω at ff.

## kd1s_ota

**Transconductance 0.77 mS in the first cut.** The PMOS current sources were in triode and the bias
diodes were mis-sized (blk_ota, ss). The sources were widened and the vbpc and vbnc diodes re-sized.

**Unity-gain frequency 136 MHz at ss.** The transconductance was too low (integrator, ss). The tail was
raised from 230 to 300 µA and the input pair narrowed to keep β up.

**Transconductance rolled off at 300 to 500 MHz.** The gate capacitance of the output mirror's sinks
(2 × 240 fF) set a pole (blk_ota, tt). The sinks are now 24 µm by 0.5 µm, which moves it to 0.65 to
1.05 GHz.

**Unity-gain frequency 199.7 MHz at ss with the new slices.** The 44-transistor slice puts a wider input
pair on INT, which raised the speed-state load to about 450 fF (integrator, ss). The tail went from 16
to 18 times the bias current (340 µA), giving 213 MHz at ss.

**Phase margin 55.7° in the margin state at ss_cold.** The slice switches are slowest there
(integrator, ss_cold). A 30 fF compensation capacitor on OUT gives 59.3° at the cost of UGF at ss
(244 to 224 MHz).

**Output range 0.37 to 0.64 V at ss.** The PMOS sources ran at 0.2 V of overdrive and the dense vbpc
diode put vbpc at 0.28 V, so the cascodes left saturation at 0.64 V (blk_ota, ss). Wider sources at less
branch current, weak-inversion cascodes and a vbpc stack of a triode device under a copy of the signal
cascode give 0.357 to 0.752 V, still short of the 0.79 V that INT needs at ss.

**Gain 42.9 dB at ss_cold with a plain vbpc diode.** The 0.15 µm cascode's threshold and body effect
track temperature unlike a 0.5 µm diode's, so the sources fell to 0.10 V (blk_ota, ss_cold). The bias
stack now holds a replica of the signal cascode, giving 46.0 dB.

**Source current doubled with a one-finger replica.** A single 40 µm finger had a threshold about 0.2 V
away from the 6 µm fingers it copied (blk_ota, ss). Every replica uses the finger width of the device it
copies.

**Phase margin 54.7° at ff in the margin state.** The wider PMOS devices raised the UGF at ff to about
540 MHz and moved the folding pole down (integrator, ff). Cascodes at 0.15 µm put the folding pole at
1.2 GHz at ss, and with the 30 fF compensation cap the margin state keeps at least 61° at every corner.

**Output range 0.357 to 0.752 V at ss, second pass.** The 0.8 µm NMOS cascode diode left the sinks
0.09 V above saturation, and at 125 °C the PMOS sources need about 0.19 V and the cascodes about 0.15 V
(blk_ota, ss). A 1.6 µm diode and 24-finger cascodes give 0.285 to 0.770 V at ss, 0.193 to 0.854 V at
ss_cold and 0.243 to 0.930 V at tt (blk_ota, commit b9cdf51). About 0.78 V is the ceiling
of two stacked PMOS at 1.08 V and 125 °C, so the 0.90 V that INT reaches at 0.75 V is beyond any folded
cascode here. A 2.0 or 2.5 µm diode starved the sinks at ff (45.1 and 43.3 dB), an 8 or 10 µm triode
device raised the ceiling only 16 or 27 mV for 1.7 or 3.5 dB and 6 or 12 % of gm, 0.3 µm cascodes gave
50.5 dB but 0.386 to 0.721 V and a 780 MHz folding pole, and 42 source fingers cut the gain to 38.9 dB.

**UGF 205.6 MHz at ss and 194.0 MHz at sf and 125 °C after the range changes.** The lower source Vds
shunts signal current at the folding node (integrator, ss and sf_hot). The tail is now 22 times the pin
current (405 µA), giving 217.4 MHz at ss and 205.3 MHz at sf and 125 °C, with at least 58.8° of margin.

**UGF 177.7 MHz at ss on the extracted slices.** The drawn slices' wiring lowered the speed state's
feedback factor from 0.314 to 0.299 and raised its load to 456 fF, and the transconductance already fell
by 3 dB at 428 MHz at ss through the mirror doublet (integrator at ss on the extracted slices of
f76f042; 176.4 MHz at sf, 1.08 V and 125 °C). The input pair is now 0.25 µm long at the same width,
which halves its gate on SUM and raises gm from 1.94 to 2.28 mS at ss, and the mirror sinks are
16.8/0.35 µm in place of 24/0.5 µm, which moves the gm roll-off to 533 MHz. The supply current does not
change. This gives 241.1 MHz at ss and 229.7 MHz at sf and 125 °C, with at least 65.1° of margin (ff,
margin state), and the output range stays at 0.282 to 0.771 V at ss and 0.194 to 0.859 V at ss_cold
(integrator, crossings and blk_ota on the extracted slices of 517d3d9). Leaving out the 30 fF
compensation capacitor alone gave 188.8 MHz at ss, and a 0.3 µm pair alone 215.2 MHz. The pair's area
is halved, so its share of the untrimmed offset grows by about 1.4 times.

**INT swings wider than the ideal model.** At ss INT covers 0.52 to 0.87 V at 0.75 V and 0.27 to 0.66 V
at 0.15 V with every OTA variant tried, because half the minority decisions come in back-to-back pairs:
a kick pulls INT about 33 mV through CF and the OTA lifts it back only about 1 ns later, so the next
comparator decides the same way (convert at ss, 0.75 V). A 36-finger tail (about 1.15 mW of OTA power)
cut the pairs at 0.75 V from 21 to 1 but not at 0.15 V, and was not adopted. The swing is normal
operation, so the benches judge the virtual ground rather than INT's range (Whole converter, below).

**blk_ota found no gain at 0.90 V at ff, 1.08 V and 125 °C.** With about 17 dB of gain at the top, a
±10 mV input sweep never reached 0.90 V. The sweep is ±50 mV.

**Bias slow to start.** The 20 µA replica sink pulled vbp off VDDA against about 1.8 pF of source
gates, so vbp was still 0.2 V high 30 ns after the supply ramp, the NMOS cascode bias followed it, and
INT sat near 0.3 V with SUM 0.1 V off VCM for 35 ns after reset was released (startup, tt, with the
bias nodes saved). The replica branch now runs at 60 µA (sink and replica three times wider), which
pulls vbp down three times faster for 50 µW: start-up at ss fell from 86.8 to 60.1 ns and at ff from
97.0 to 55.8 ns (startup, commit dac8149 with the change, outside CI), and integrator_ugf and _pm did not
move (211.3 MHz at ss, 60.9° at tt).

## kd1s_clkgen

**Complementary phases 41 to 55 ps apart at ss.** Inside the flop Q comes one inverter after Q_N
(blk_clkgen, ss). The Q side now has a 4x predriver and the Q_N side an 8x one.

**P0/P4 and P3/P7 pairs 10 to 20 ps worse than the rest.** The flops' D inputs loaded q1 and qn4
unequally. Each flop now takes its D from the buffered phase, so every q and q_n carries the same load.

**CK100 one CLK800 cycle late at ss.** Its flop sampled P0, which arrives after the falling CLK800 edge
(blk_clkgen, ss, 1.8 ns after P0). It now samples q1 from a clock one inverter after clk.

**Phase edges 80 to 92 ps at ss.** An inv_8 final stage was too weak (blk_clkgen, ss). The final stage
is now inv_16, giving 66 ps.

## kd1s_divider and kd1s_testmux

**VTEST ratio error.** The top and bottom switches of the VTEST string did not match. Only the bottom is
switched now, and with TEST low the string draws no current.

**VCM jumped ±20 mV at reset release.** One end of the 1.3 mA precharge string opened about 0.3 ns before
the other (blk_divider, tt). The NMOS gates now take rst and the PMOS gates the later rstd.

**VTH 41 mV behind VCM at release.** A 1.64 kΩ by 4 pF filter sat in cascade with the VCM precharge
(blk_divider, tt). The filter resistor is now 0.8 kΩ.

**VTEST string plus mux 97.5 Ω at ss.** The mux's VTEST NMOS was doubled to 240 µm, giving 78.6 Ω
(blk_divider and blk_testmux, ss).

**Reset precharge too slow, and its release disturbed VCM.** VCM was 0.572 V at tt and 0.542 V at ss
at release, with VTH at 0.44 V at ss, and the 2.5 mA of the precharge sagged VREF through its 5 Ω
source (startup). A precharge fast enough for 100 ns would need about 2.5 mA for VCM alone. The
precharge was removed and each tap's decaps split between VREF and VSS in the string's ratio, so the
taps are within 2 mV of their ratio at release at every corner.

**The first transfers after reset pulled VCM down.** About four plates go from VREF to VCM at release,
300 fC at 0.15 V, which was −15.8 mV on 20 pF at ss and recovered through the 3 kΩ string in about
70 ns (startup, ss). VCM now has about 40 pF, giving −8.7 mV.

**Start-up runs stopped with a time step too small at ss_cold and ff.** They stopped while the input
was above the ramping VDDA, with the test mux's inv_1 leaving testb at 0.2 V and the input switch half
off (startup, ff, 0.75 V). With inv_4 mode drivers and the input PMOS's well on VIN every corner runs
to the end.

## kd1s_trim

**Top plates stuck at ss_cold.** An NMOS with its source on 0.6 V could not pull a top plate down from
1.05 V, so the steps were 1.87 mV and the reach 19.9 mV (blk_trim, ss_cold). PMOS halves were added to
the top-plate switches.

**248 transistors.** The first cell used kit gates for the decode and six kit gates per group, and cost
a third of the converter's simulation time. It was rewritten with 98 hand-sized transistors: pass-gate
decode, one gated SUM switch per group and shared, ungated VCM-switch control.

**Group 0 enable undriven.** In the rewrite the VHALF switch of the smallest group was wired to an
undriven node, so its bottom plate reached only 0.21 V and the steps were 1.06 and 1.49 mV
(blk_trim, tt). That switch is now gated from TRIM0.

**Idle groups pumped.** A series SUM path in idle groups left a floating middle node that P0 pumped to
1.25 V, and its leakage into SUM made the 16 to 15 step 2.64 mV (blk_trim, tt). Each group now has one
SUM switch whose gate is driven by a P4 inverter sourced from the group's disable.

**Idle plates dragged by switch charge.** Floating top and bottom plates of idle groups moved ±0.45 V,
forward-biasing the switch wells (blk_trim, tt). A static NMOS now holds every disabled bottom plate on
VSS.

**Steps skewed by switch charge.** The SUM switch takes charge from SUM and the VCM switch leaves charge
on the top plate, so the 15 and 17 steps came out 2.11 and 2.34 mV (blk_trim, tt). Each VCM switch is
now 1.3 times its SUM switch, giving 2.21 and 2.24 mV.

**Runs stopped at reset release after the trim decode was rewritten.** trim_range at codes 0 and 16
stopped at 1.23 ns with a time step too small (tt), while the same deck with the older decode ran.
The four comparators that reset leaves strobed sat metastable at the operating point, because INT and
VTH both started at 0.6 V, and the solution went to NaN when they resolved. The benches now start INT
10 mV below VTH, and every code runs.

## Benches

**ngspice measures inside .control.** The comparator bench used `max()`, which ngspice lacks, and read
`.meas` results as vectors, which they are not inside `.control`. The measures moved into `.control`
and the slower edge is taken with abs().

**Trim bench without an operating point.** Inactive top plates float and SUM sat on a bare capacitor,
so the bench had no DC solution. The bench runs with `uic`, and the capacitors take their own `ic`
because `.ic` does not reach the cap_cmim's inner node.

**Testmux bench lost its AC measures.** They vanished silently when `.dc` and `.ac` stood in one deck.
Both now run inside a `.control` block.

**Integrator bench operating point at ff.** It ran for over 5 minutes and ended with "Transient op
failed", because switched-off trim groups leave floating plates. The configuration now sets
`rshunt=1e12` (1 TΩ from every node to ground, 0.6 pA at 0.6 V), which keeps every node defined.

**Noise bench lost its figure under KLU.** With `klu` in the configuration's options ngspice refused the
noise analysis ("not yet supported with option KLU"), so sampling_noise had no value (noise, tt). The
noise deck selects the sparse solver for itself.

## Whole converter

**Operating point failed at tight tolerance.** With reltol=1e-4 the converter's operating point failed
in gmin stepping, source stepping and the transient fallback, and every run stopped at its first time
point with "Timestep too small" (convert, tt, outside CI). Floating plates and metastable latches made
the DC problem singular. `rshunt=1e12` fixes it.

**Runs stop at loose tolerances.** With the trapezoidal method at reltol 2e-3 or 5e-3, with Gear at
reltol 5e-3, or with trtol=20, runs stopped 7 to 75 ns in with "Timestep too small" (convert, startup
and trim at tt, ss_cold and ff, outside CI). The node ngspice names, the testmux's testb, is only the
first node of the netlist: the whole solution had gone to NaN after the r3_cmc resistors warned of
voltages and current densities beyond their model limits. The supply decaps' 20 µm damping resistors
were one trigger at ff, so they are now 200 µm wide for the same 1.75 Ω. The configuration keeps Gear
integration at reltol=2e-3 with trtol=10, which ran every bench and corner tried to the end.

**Integrator at the rail after the first hold.** The first converter run started from an operating point
with four paths in transfer and metastable comparators. When they resolved, INT fell from 0.6 V to
0.04 V within 3 ns and stayed there through the first hold, so the first window read 2.04 codes against
2.67 (smoke run at tt, 0.30 V, outside CI). The bench now runs the clock for two frames before the first
hold, and the code averaging refuses a window whose holds find INT outside 0.35 to 0.85 V.

**First accuracy hold refused at 0.75 V at ss.** The latches start at D = 0, so at 0.75 V the first
four transfers lifted INT to 1.03 V, and one frame later, at the first hold, INT was still 0.93 V and SUM
13.0 mV off VCM, so the averaging refused the run (accuracy at ss, 0.75 V, on 74589f3). The steady loop
at that input peaks near 0.87 V. The accuracy runs now clock two frames before the first hold, which
costs 10 ns of each 64-frame run.

**Holds refused by the amplifier's nominal range.** The code averaging refused every hold with INT
outside 0.35 to 0.85 V, the amplifier's target range. At ss and 0.15 V INT was 0.276 V at the first hold,
and at ss_cold and 0.75 V it was 0.893 V, so accuracy had no value there, although SUM was within 1.3 and
3.6 mV of VCM at those holds (accuracy, pre-release run of f450e9b). The charge balance needs the virtual
ground held, not INT inside a nominal range, and SUM_BOUND checks that directly. The averaging now
refuses INT only within 0.1 V of a rail, and the same waveforms give 0.024 and 0.182 %FS with windows that
agree within 0.005 and 0.092 mV.

**Integrator railed through the first hold in TEST mode.** The benches clamped VCM, VTH and VHALF to
their design values by `.ic`, while in TEST mode the VTEST string's current pulls the VREF pin and every
tap about 3 % low. The operating point came out inconsistent, the phases and SUM jumped at the first
time step, and SUM was still 236 mV off VCM at the first hold (trim, tt, sample 3, TEST-mode residual).
Only INT and SUM, which have no DC path, are set by `.ic` now, and the taps come from the operating point.

**False operating point with VDDA near 0 V.** For one mismatch draw the operating point converged with
VDDA at −0.5 mV and 2.4 A through its 0.5 Ω source, so the analog blocks started unpowered, the phases
jumped to 1.96 V at the first time step and SUM was still 220 mV off VCM at the first hold (trim, every
corner, sample 2, first search reading). The benches hold VDDA and VDDD at the supply by `.ic` through
the operating point.

**Runs stopped in the isolated wells' junctions.** Once each slice's well carried the kit's isolbox,
trim_range at ss and ss_cold stopped at the first time point or at 1 ns with a time step too small in
the junction model, depending on the trim code and Cb. The operating point had put the wells of the
transferring paths near −0.8 V, which no device can hold, because a tracking path's boosted gate and
boost_high have no DC path. The converter benches now start every well, and the tracking paths' gates
and boost nodes, at design values by `.ic`.

**Run stopped at 0.3 ns at ff on the extracted slice.** With the wells of the transferring paths held
at 0 V by `.ic`, convert at ff stopped at 0.305 ns with a time step too small in the well junction of
path 0, at the same instant with gmin raised, a smaller maximum step, second-order Gear or a retry at
reltol=1e-3 (convert, ff, outside CI). Without the clamp, or with KLU off, it ran. Those wells are tied to
VSS by their own slices, so they are now only guided there by `.nodeset`, and the operating point puts
them at 0.04 µV.

**Extracted slice twice as slow to simulate.** Magic writes each finger as a device of its own, so the
drawn slice had 99 transistors against 52 in the schematic, and convert at tt took 447 s against 290 s
for the schematic (convert, tt, both under full load). `make netlist` merges the fingers of each
transistor back into one device with its finger count and summed junction areas, and drops a dummy
whose four terminals are all on VSS (measure/fingers.py, with tests), giving 52 devices and 336 s.

## Slice layout

**Ideal elements refused by LVS.** The slice's estimated wire loads (cparasitic) cannot be drawn, so the
drawn slice only matched its schematic without them (signoff run of signoff/kd1s_path.toml). They were
removed once every converter bench simulated the extracted slice.

**Via enclosure (V1.c, V1.c1).** 0.20 µm contact pads left 0.005 µm of metal around the cut. Every via
pad is 0.26 µm with 0.05 µm end extensions.

**Metal notches and areas (M1.d, M3.b, pSD.k).** 0.2 µm wires met 0.26 µm via pads, lone poly-contact
patches and the contacts of 0.3 µm fingers had too little Metal1, and 0.3 by 0.6 µm substrate ties were
under the minimum area. Wires are 0.26 µm, the patches were widened, and the ties are 0.3 by 0.9 µm.

**Wrong decisions after extraction.** out_vth carried 5.3 fF more wiring than out_int, so the
comparator decided D = 1 with INT 20 mV below VTH and stayed there (comparator bench on the extracted
slice, tt). The comparator rows and the pair routing were mirrored about the input pair, and a move of
xdach that coupled fall_int to out_vth was undone. Decisions were then correct at tt and ss_cold, but
took 307 and 527 ps against 169 and 245 ps on the schematic.

**Comparator offset of 5 to 15 mV after the first wiring cuts.** PS, done_bar and VSS tracks sat nearer
out_vth than out_int, and the ratioed second stage resolved on them (blk_comparator on the extracted
slice, ss_cold: D = 1 at −10 mV, and a wider latch made it worse). The comparator rows are now mirror
images with xtail1 between the pair halves, the middle of the comparator carries no trunk, every
comparator and plate net keeps its neighbouring track empty, and the clears are doubled so that the
first stage decides. The offset is under 2 mV, and the comparator takes 245.6 ps at tt and 348.4 ps at
ss_cold (blk_comparator on the extracted slice of 136be50, outside CI).

**Extracted comparator too slow at ss_cold.** The latch outputs carried 34 and 36 fF of wiring, because
their terminals were spread over both comparator rows and the clears and latch PMOS were split on both
sides of the pair, so out_int and out_vth ran through channels 0 to 2 with tracks of 17 to 25 µm. The
set and reset drives also carried mirror images of each other's tracks up to the top row. The decision
took 312.0 ps at ss_cold (blk_comparator on the extracted slice of f76f042). The latch, its NMOS and
all output loads are now in one row with int on the left and vth on the right, the weak VDDD pull-ups
share one well on the axis, and the clears are no longer split, so the outputs stay within channels 1
and 2. dac_high_bar and reset_bar are mirrored only in the comparator's channels. The in-device
coupling of the latch PMOS to latch_top (about 1 fF per finger edge) cannot be routed away, so the
sizes also changed: latch PMOS 24 µm, second tail 48 µm, first tail 3.3 µm, xclearp1 and xsetn2 12 µm.
The comparator decides in 243.0 ps at ss_cold, 179.3 ps at tt and 128.6 ps at ff, with the offset
under 0.5 mV at ss_cold, under 1 mV at tt and under 1.5 mV at ff (blk_comparator on 823fe40, with
the input step reduced to 0.5 to 2 mV in a copy of the deck for the offset).

**Comparator offset after the latch moved into one row.** D stayed high at −5 mV at ss_cold, because
the PS trunk had been pushed out of the comparator's middle on one side and put 1.78 fF on out_vth
and 0.40 fF on fall_vth against 0.23 and 0.06 fF on the int side (blk_comparator, ss_cold, on the
working layout after 7a081a9). PS now runs on the axis, and the PS and PH tracks reach equally far on
both sides in the comparator's channels. PH still sat three slots from out_int and five from out_vth
in channel 2, which left an offset of 1 to 1.5 mV. The clocks now keep five slots from out_int,
out_vth, fall_int and fall_vth.

**Boost short after extraction.** The gate island shares its charge with about 10 fF of wiring, so the
gate rose only 0.58 V above VS at 0.8 V (switch bench on the extracted slice, tt) and the switch read
1978 Ω at tt. On the schematic each fF of added gate load costs about 30 mV of boost at ss_cold. With
timely turn-on, about 9 fF of gate wiring against the 80 fF Cb still gave 1360 Ω at ss_cold. Cb is now
155 fF (10 µm square) and the gate tracks are quiet, giving 761.2 Ω at ss_cold, 581.8 Ω at tt and
451.0 Ω at ff (signoff run of signoff/kd1s_path.toml on 136be50).

**Extracted switch turned on 2.5 ns after PH at ss_cold.** The tracking control nets carried 15 to 48 fF
of wiring (done_bar 48 fF, track_bar 27 fF) against 0.5 to 1.5 µm drivers, so the well was still rising
when the track ended and no figure came out (switch on the extracted slice, ss_cold). The drivers were
resized (xdonep 2 µm, xtrackn 3 µm, xonn and xonp 2 µm, xpasson 1.5 µm), and the gate now rises 1.1 ns
after PH.

**Transfer error of 7.4 mV at ss_cold.** The 1 µm xdach brought a bottom plate with about 20 fF of wiring
to VREF too slowly (switch on the extracted slice, D = 1 at 0.15 V). xdach is 2 µm, giving 0.66 mV.

**No resistance tail after PS feedthrough.** PS coupled 4 fF into the bottom plate, so the last samples
of every track sat 28 mV off and none was left in the 20 mV band (switch on the extracted slice, every
corner). Plate nets are quiet in the channels, and the tail ends 50 ps before the PH edge.

**Capacitor spacing (M5.b, TM1.b).** Cs sat a fixed distance above the channels and met Cb's top metal
once Cb and the channels grew. Cs is now placed at least 4 µm above Cb.

**Top plate charged by its neighbours' edges.** The top-plate trunk ran 30 µm in metal4, 1.25 µm from
the track_bar and on trunks and under Cb's well plate, and took 1.5 fF from each. After the plate is
isolated `on` keeps falling, so the untrimmed offset read +16.2 mV at tt and +25.8 mV at ff (convert on
the extracted slice, 0.30 V). The bottom-plate trunk also ran beside PS (1.28 fF), which rises before the
top plate is isolated. Cs now sits over the top-plate switches, the NMOS halves sit under their PMOS,
the top-plate trunk climbs right of every row and the bottom-plate trunk runs between the VDDA and VCM
wells. About 0.2 fF each to track_bar and done_bar remains inside xvcm and xsum themselves, and the
offset read −0.24 mV at tt and +5.06 mV at ff (convert on 7a081a9). The plate tracks also keep five
slots from the nets that switch while a plate is isolated, which took the bottom plate's coupling to
track_bar from 0.56 to 0.41 fF. With the faster comparator the offset reads −4.82 mV at tt and
−1.89 mV at ff (convert on 823fe40), so it moves by 2.9 mV. The plate wiring no longer contributes to
that movement: with every plate coupling to a switching net deleted from the extracted netlist the two
figures stayed within 0.07 mV. The comparator change alone moved the offset at tt from −0.24 to
−4.72 mV (convert on 6bf1c80), and its cause has not been isolated.

**D = 1 resistances read at the turn-off edge.** The model's `ids` is the channel current in the
device's own conducting direction, so it was positive while the plate fell from VREF, the sign test
dropped every settling sample, and each D = 1 figure came from one or two samples at the PH edge
(switch, schematic and extracted, every corner). This is also why the schematic read 1262 Ω at ss_cold
after D = 1 with the 40 fF Cb. The bench takes the signed current at the sensing copy's drain, and D = 1
values now agree with D = 0 within about 1 %.

**Switch current probe lost after extraction.** Extraction renames devices, so the switch bench's
probe on xin did not exist. The bench reads a sensing copy of the switch whose terminals follow the
real switch's nodes, which agrees with the real probe to 0.00 % on the schematic at tt, ss_cold and ff.
Reading the VS source current instead would have read 2 to 5 % low.

**Time step ceiling of the converter decks.** With a 0.5 ns step ceiling the code-0 TEST reading of
trim_range at tt stopped at 18.7 ns with a time step too small in path 0's well junction, just as the
path began to track (pre-release signoff run of 2bd8938), and the startup run at 0.75 V at tt had
stopped the same way on the earlier layout (signoff run of bab4b39). A rerun of that reading with a
0.2 ns ceiling passes the same instant. The two-frame TEST readings also depend on the ceiling:
trim_range at ss read 27.02 mV with 0.5 ns and 32.19 mV with 0.2 ns, while convert at tt moved by only
0.05 mV (−4.19 against −4.24 mV) at about the same CPU time (trim_range at ss and convert at tt on
2bd8938 with the ceiling changed). Every whole-converter deck now caps the step at 0.2 ns.

## Open rows and their attempts

Each open row of signoff/pending with the attempts made on it so far, and the rows that such attempts
closed.

**startup.** Met. First converter (CI run of c47a01f): 117.0 ns at ss, because the reset precharge
sagged VREF to 0.886 V and VTH sat behind its filter, and the ramp stopped with a time step too small at
ss_cold and ff. Second attempt, the precharge replaced by decaps split in the string's ratio: the taps
are within 2 mV of their ratio at release at every corner, but the converter read as ready only after
124.4 and 102.9 ns at ss (pre-release run of f450e9b). Third attempt: the waveforms showed INT held near
0.3 V for 35 ns after release while the OTA's bias was still coming up (Bias slow to start, above), and
INT's steady swing at 0.75 V reaching above the fixed 0.35 to 0.85 V window that the bench required.
The bias replica now runs at three times the pin current, and the bench reads INT against the range
the settled loop covers over the last four frames, widened by 25 mV, with a loop that does not hold the
threshold counted as not running (tests/test_startup.py). The extracted converter is ready in 53.8 to
70.4 ns at every corner (pre-release signoff run of 86965e9).

**accuracy.** Met. First converter (CI run of c47a01f): 1.58 %FS at ss_cold and 0.15 V, and no value at
0.75 V at ss and ss_cold, where INT was above the OTA's 0.645 V ceiling at a hold. Second attempt, the
wide-swing OTA and the NMOS top-plate halves: at most 0.608 %FS where a value exists, but the averaging
refused holds at INT 0.276 V (ss, 0.15 V) and 0.893 V (ss_cold, 0.75 V). Third attempt: those holds kept
SUM within 3.6 mV of VCM, so the averaging now refuses INT only near a rail and relies on the direct
virtual-ground check (Holds refused by the amplifier's nominal range, above), and the OTA's range was
widened. On the first extracted slices ff then read 1.502 %FS at 0.75 V, because the untrimmed offset
moved by about 10 mV from tt, where the trim is set, to ff (pre-release signoff run of 0e9a40f). With
the plate wiring redrawn (Top plate charged by its neighbours' edges, above) the row reads at most
0.613 %FS at every point and corner (ff, 0.15 V; pre-release signoff run of 86965e9).

**integrator_ugf.** Met. 177.7 MHz at ss on the first extracted slices (pre-release signoff run of
0e9a40f). The OTA's shorter input pair and mirror sinks (UGF 177.7 MHz at ss on the extracted slices,
above) give 262.2 MHz at ss, and the planted half-tail fault is caught again (pre-release signoff run of
2bd8938).

**residual_offset.** Met on the schematic slices (CI run of 6e3cde8). On the first extracted slices it
read +8.47 to +11.10 mV at ff for the three seeds (pre-release signoff run of 0e9a40f), through the
plate coupling that moved the untrimmed offset by about 10 mV from tt to ff. First attempt, the plate
wiring redrawn and the comparator's latch drawn in one row: the ff figures became −0.29 to +2.71 mV, but
seed 1 read +4.78 mV at ss and +4.42 mV at ss_cold after +0.52 mV at tt, where seeds 2 and 3 drift by
only 0.6 and 1.3 mV from tt to ss (pre-release signoff run of 2bd8938). Second attempt, the 0.2 ns step ceiling (Time step
ceiling of the converter decks, above), which changed the TEST readings that pick each seed's code:
seed 1 reads +1.31 mV at ss but +4.44 mV at ss_cold, and seed 2 +3.89 and +3.35 mV there (pre-release
signoff run of 86965e9). The untrimmed offsets of the three seeds differ by less than 2 mV at tt, so
the seed-dependent drift to the slow corners is the open question for the next attempt. Third attempt, the
slice's release order (design review R25): done_bar's 2 µm pull-up lost its ratio fight with a deciding
comparator output, so the top plate's NMOS half stayed on while the comparator cleared and released the
bottom plate. With a 6 µm pull-up and a 2 µm NMOS in the done inverter the untrimmed offset at 0.45 V
with no mismatch moved from −6.48 to −4.97 mV at tt and from −2.36 to −2.92 mV at ss_cold, so the drift
between them fell from 4.1 to 2.1 mV (convert at tt and ss_cold on f830c06). The drawn slice still ends
SIGNOFF PASS, at 4382.3 µm². The ten-seed sweep on f830c06 (`signoff run sweeps/mismatch.toml -j 5`)
holds ±4 mV in 39 of 40 runs, but seed 3 reads +4.55 mV at ss_cold after +2.21 mV at tt. The three CI
seeds now drift by +1.3 to +2.3 mV from tt to ss_cold, and the trim at tt itself leaves −2.55 to
+2.21 mV, because the two-frame TEST readings that pick the code differ from the normal-mode offset by up
to 3 mV (seed 10 reads +3.15 mV in TEST mode and +0.18 mV in normal mode at the same code). The
change was reverted, because trim_range then read 29.48 mV at ss_cold against 30 mV (local CI run of
ad354a6). Its two-frame TEST readings scatter by several millivolts between the two windows of one
reading (up to 8.8 mV at ss_cold), so the reach moves with any change of the slice: the same deck with
two run-in frames read 26.15 mV at ss, and with three 31.52 mV at ss_cold and 32.84 mV at ss, which
shows a scatter rather than a trend, and no run-in was chosen from it. The row's figures are again those
of the pre-release signoff run of 86965e9. The next attempts are readings that repeat (design review
R29) and the remaining charge terms (R26 to R28), after which the release order can come back.

**trim_range.** Met. First converter (CI run of c47a01f): 28.9 mV at ss, with two-frame TEST readings
that scatter by about 3 mV. Second attempt, the ones' complement decode, the NMOS halves and the
wide-swing OTA: 29.56 mV at ss_cold, where blk_trim itself reaches 31.7 mV, so the converter's readings,
not the array, miss the row; one-code steps read 1.6 to 6.6 mV there (pre-release run of f450e9b).
Third attempt, TEST windows of four frames in place of two (trim_range at ss and ss_cold on e89433a
with the deck's windows changed, outside CI): 31.56 mV at ss_cold but 29.21 mV at ss, and the two
windows of one reading still differ by 3 to 4 mV. The scatter does not shrink with the window, so it is
charge that the correction does not see rather than a reading error at the holds. The likely carrier
is the charge that each path takes away when it leaves SUM while SUM is still off VCM (R17). The windows
went back to two frames. On the extracted slices the row read 27.87 mV at ss_cold (pre-release signoff
run of 0e9a40f) and 27.02 mV at ss, with the code-0 reading at tt stopped by the simulator (pre-release
signoff run of 2bd8938). Fourth attempt, a 0.2 ns step ceiling on every whole-converter deck (Time step
ceiling of the converter decks, above): 31.20 mV at ss_cold, 31.59 at tt, 32.19 at ss and 33.46 at ff
(pre-release signoff run of 86965e9).

**Drawn slice.** DRC clean and LVS matching since the wire loads left the schematic, switch_ron met on
the extracted slice (748.0 Ω at ss_cold, signoff run of signoff/kd1s_path.toml on 823fe40, 4298.8 µm²).
The extracted comparator takes 243.0 ps at ss_cold against the 250 ps target (blk_comparator on
2bd8938), after 348.4 ps on 136be50.

## Model

**sndr.** Open. The model bench reads 40.46 dB at ss against 45 dB (model bench at ss on 1dfc043),
42.06 dB before the transfer timing and the departure charge entered the model (74589f3), and
42.64 dB before the OTA offset entered the model (`make model-lengths` on b055944, kd1s_model,
"SNDR procedure"). Each attempt below replaced block values in the model on the same 64
records, with the block values of that run.
First attempt, a check of what limits the figure: with every block ideal the model reads 42.43 dB, so
the blocks at ss cost nothing and the first-order loop with its 8-decision path sum sets the ceiling.
Second attempt, the transfer made faster: an OTA of unlimited bandwidth and slew gives 43.12 dB, and
removing the comparator's 0.27 ns delay as well adds nothing more. More tail current or a shorter
decision would gain at most 0.5 dB.
Third attempt, moving the idle tones: sampling noise of 1 and 3 mV rms lowers the figure to 42.63 and
42.45 dB, and a DC shift by the trim gives 44.07 dB at code 24 (+18 mV) and 43.76 dB at code 8, but
42.54 to 42.65 dB at codes 12, 20 and 28, so no operating point reaches 45 dB.
The row needs a second loop order or a decimation longer than one frame, which are outside this
architecture.

**model_agreement.** Met at ss on the schematic cells with the extracted slice: 0.264, 0.180 and
0.010 %FS at 0.15, 0.45 and 0.75 V (accuracy at ss on 1dfc043, kd1s_model "Agreement with the
transistors"). The first model had no charge error and would have read the full trim shift of +6.7 mV
as offset.
First attempt, the slice's charge error: at 0.45 V and trim code 19 the model read 4.0497 against
4.0083 for the transistors, 0.517 %FS against 0.5 %FS (accuracy at ss on c09d374).
Second attempt, the OTA's input offset: the OTA sweep now also reads SUM − VCM where the output crosses
0.6 V (−1.296 mV at ss), and every transfer carries it as an input offset. At trim code 19 the model
read 1.4338 against 1.3684 at 0.15 V (0.817 %FS) and 4.0485 against 4.0183 at 0.45 V (0.378 %FS). At
0.75 V the transistor run was refused because SUM was 13.0 mV off VCM at a hold (accuracy at ss on
74589f3). The model read 7.4 mV high at 0.15 V against 3.4 mV at 0.45 V.
Third attempt, the charge measured as the loop makes it. Two causes were found. The charge run had
given each level and decision a group of five equal transfers, and the slice's charge remembers its
decisions for about five frames, so the D = 0 group at 0.15 V read −1.02 or −0.23 fC depending on the
group before it. The run now plays the loop's decision pattern at each level and reads every transfer
alone, which took the 0.15 V gap to 2.2 mV and left 3.7 and 5.2 mV at 0.45 and 0.75 V (accuracy at ss on
fc68b59, 0.241, 0.406 and 0.576 %FS). The transistor waveforms of that run show SUM below its static
level by 0.95, 3.18 and 1.93 mV on average as the paths leave, so the departure charge has a mean. Its
source is the D = 0 transfer, which reaches half its charge up to 0.2 ns later than the D = 1 transfer
at high inputs. The model now times each transfer at its measured half-charge time, lets every
departing path keep β·(INT − INT*) of SUM's charge, and clips INT rather than INT*. The OTA's
measured current limits (208 µA sourced, 149 µA sunk) were tried first and moved the codes by less
than 0.3 mV. The departure term overshoots at 0.75 V (−6.1 mV against the measured −1.93 mV), so the
agreement there is partly a cancellation, most likely because the model lands each transfer as a
single step. The sndr figure fell by 1.6 dB with these terms.

## Logic and flow

**Routing violation with the closing notes' track pitch.** With Metal1 to Metal5 on a 0.42 µm vertical
pitch the detailed router left one Metal3 spacing violation after 16 iterations (flow by hand on a
stand-in of the logic). flow/tracks.tcl puts Metal2 and Metal4 on the 0.48 µm site pitch instead, and
the routed logic has no violation (flow bench on 6f51623).

**Main job read a folder that signoff never wrote.** `make convert` looked for
build/main/spec/convert/CORNER/post.log, but with `--at vin=...` signoff names the folder
CORNER_vin_VIN, so every good run ended with "no result". The target now keeps one result folder for
each corner and input and reads the folder that signoff writes (`make convert VIN=0.45` at tt on
334aacd).
