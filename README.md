# zappathsense

zappathsense is a K-delta-1-sigma analog-to-digital converter IP for the output-voltage loop of a
digitally controlled buck converter, designed on IHP SG13G2 1.2 V MOS. Eight switched-capacitor paths
sample the input in turn, 1.25 ns apart, and share one integrator, so the converter samples at
800 MS/s while each path runs at 100 MHz. Every 10 ns it delivers a path-sum code from 0 to 8 whose
mean is 8·VIN/VREF. The loop is a first-order modulator clocked at 800 MHz (CMOS Mixed-Signal Circuit
Design, section 9.1).

```
 VIN ──[testmux]── VS ──┬─[path 0]─┐ SUM      CF 400 fF
 TEST ──┘  VTEST ──┘    ├─[path 1]─┤────┬─────||─────┐
                        │   ...    │    └──(−)       │
                        └─[path 7]─┤  VCM ─(+)[OTA]──┴── INT ──> comparators of all paths
 TRIM[4:0] ──[trim]────────────────┘
 VREF ──[divider]── VCM 0.6 V, VTH 0.6 V, VHALF 0.45 V (trim), VTEST 0.45 V (TEST only)
 IBIAS ──> OTA bias      CLK800 ──[clkgen]── P[7:0] ──> paths, trim      CK100 ──> logic
```

Each path has a bootstrapped NMOS input switch onto a 100 fF MIM sampling capacitor and a clocked
double-tail comparator whose outputs switch that capacitor's bottom plate to VREF or to ground and set
D, which a weak keeper holds for the frame. The input switch and its boost node sit in an isolated
p-well that follows VS while tracking. The shared integrator is a single-stage folded-cascode OTA with a
400 fF feedback capacitor, for a gain of 0.25. An rsil divider on VREF sets the virtual ground, the
comparator threshold and the trim reference. A Johnson counter of four sg13g2_dfrbp_1 makes the eight
phases from the 800 MHz clock. A 5-bit offset-binary MIM array with a 4 fF unit trims the offset in
2.25 mV steps.

## Results

All figures are on the schematic (no layout is drawn yet) and come from the local CI run of commit
c47a01f on a clean clone (`make test`, which runs `signoff run signoff/zappathsense.toml`). That run
ended SIGNOFF FAIL because signoff/pending did not yet list the startup and trim_range rows, which
failed as shown below. The list has since been completed from that run's report, and a second full run
was not made. Only SIGNOFF PASS is signed off.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| convert_tt | at most 5 %FS | 0.084 %FS | tt | met |
| convert | at most 5 %FS | 1.147 %FS | ss_cold (0.0015 at ff) | met |
| power | at most 2.5 mW | 1.488 mW | tt | met |
| startup | at most 100 ns | 79.7 ns at tt, 117.0 ns at ss | ss_cold and ff stop with a time step too small | open |
| accuracy | at most 1 %FS | 1.580 %FS | ss_cold, 0.15 V (0.44 at tt and ff) | open, no value at 0.75 V at ss and ss_cold |
| trim_range | at least 30 mV | 28.90 mV | ss (35.98 at tt) | open |
| offset_untrimmed | reported | −11.89 to 1.07 mV | tt, ten samples | stretch |
| residual_offset | ±4 mV | 12.31 mV | ss_cold, sample 6 (−2.85 to 5.54 at tt) | open |
| residual_offset_stretch | ±2 mV | 12.31 mV | ss_cold, sample 6 | stretch, missed |
| switch_ron | at most 1250 Ω | 1152 Ω | ss_cold | met |
| integrator_ugf | at least 200 MHz | 213.1 MHz | ss | met |
| integrator_pm | at least 55° | 58.8° | ff | met |
| sampling_noise | reported | 134.8 µV rms (113.4 to 147.9) | tt (all corners) | stretch, a .noise estimate |
| sndr, sndr_stretch, model_agreement | | not measured | | open, the model is not built |
| logic_failures, logic_reset_unknowns | | not measured | | open, the logic is not built |
| flow_violations, flow_setup_slack, flow_hold_slack | | not measured | | open, the logic is not built |

## Blocks

| Cell | File | Contents |
|---|---|---|
| kd1s_path | spice/kd1s_path.spice | one of eight slices: bootstrapped switch, Cs, top-plate and DAC switches, comparator, non-overlap gates |
| kd1s_ota | spice/kd1s_ota.spice | folded-cascode OTA with its bias from IBIAS |
| kd1s_divider | spice/kd1s_divider.spice | rsil reference string, VTH filter, decaps, VTEST string and reset precharge |
| kd1s_trim | spice/kd1s_trim.spice | 5-bit offset-binary trim array and its decoder |
| kd1s_testmux | spice/kd1s_testmux.spice | transmission-gate input mux |
| kd1s_clkgen | spice/kd1s_clkgen.spice | Johnson counter, CK100 retiming and phase drivers in sg13g2 standard cells |
| kd1s_top | spice/kd1s_top.spice | the converter: the cells above, CF, supply decaps and wire loads |

The register-transfer logic (kd1s_logic), the real-number model and the layout of the slice are not
built yet. doc/logic.md fixes the logic's behaviour, and signoff/pending lists every part still open.

## Ports of kd1s_top

| Port | Direction | Function |
|---|---|---|
| VIN | in | input, 0.1 to 0.8 V |
| VREF | in | 0.9 V reference |
| IBIAS | in | 20 µA sunk into an NMOS diode |
| CLK800 | in | 800 MHz clock |
| RST_N | in | active low, holds the Johnson counter at 0000 and precharges the references |
| TEST | in | high selects VTEST (VREF/2) as the input |
| TRIM[4:0] | in | offset trim, offset binary, 16 is no shift, one code is 2.25 mV |
| D[7:0] | out | path decisions, each held for one frame after its strobe |
| CK100 | out | frame clock for the logic, rising 0.625 ns after P0 |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V |

D[0] to D[3] must be captured on the rising edge of CK100 and D[4] to D[7] on its falling edge.

## Use

The project needs the ihp-sg13g2 kit under PDK_ROOT, ngspice, Python 3 with NumPy and pytest, and
`signoff`, the sign-off tool that runs every bench at its corners and judges the figures against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows of the
specification are still open, CI ends SIGNOFF OPEN with those rows listed in signoff/pending.

On a fresh machine these two commands do all the set-up. The first converts a DC input at the typical
corner (VIN=0.45 by default) and prints the path-sum codes and the corrected mean code, the second
runs the tests:

    make setup convert VIN=0.45
    make setup test

`make test` runs pytest on the measurement scripts, `signoff run signoff/zappathsense.toml` on the
whole configuration, and prints signoff/pending. CI (.ci/run) installs what it needs and runs
`make test`.

## Measurement

Over a window between two clock holds, charge balance on the integrator gives the corrected mean code
8/M·(ΣD + (CF/Cs)·ΔVF/VREF) for the M decisions strobed in the window, where VF is the voltage across
CF. The benches therefore stop CLK800 low for at least 5 ns at both ends of every window, read VF at
the end of each hold, and count exactly the decisions strobed in between. The offset is the corrected
code at a 0.45 V input less 4, times VREF/8. Each run starts from design values by .ic and runs the
clock for two frames before its first hold so that the loop is in regulation.

| Script | Purpose |
|---|---|
| measure/codeavg.py | clock holds, strobes, split-edge capture of D and the corrected code |
| measure/converter.py | figures of one whole-converter waveform file |
| measure/trimsearch.py | trim search at typical, then the trimmed converter at the corner |
| measure/switchres.py | input-switch resistance, input current and gate stress |
| measure/sndr.py | SNDR of a code stream from its spectrum |
| measure/startup.py, trimrange.py, convert.py | post scripts of their benches |

## Benches

| Bench | Form | Rows |
|---|---|---|
| convert | deck and post script, whole converter at 0.30 V, trim 16, two windows of 16 frames | convert_tt, convert, power |
| startup | deck, supplies and VREF ramped from 0 V, reset released at 30 ns, VIN 0.15 and 0.75 V | startup |
| accuracy | command, trim search at tt, 1.2 V, 27 °C, then 64 frames at the corner | accuracy |
| trim | command, the same search with the mismatch sample, then 32 frames at the corner | offset_untrimmed, residual_offset |
| trim_range | deck, TEST mode at trim codes 0, 15, 16, 17 and 31 | trim_range |
| switch | deck and post script, one slice | switch_ron |
| integrator | deck, AC loop gain in two frozen states | integrator_ugf, integrator_pm |
| noise | deck, .noise | sampling_noise |

Block benches under benches/blocks are design aids run with `signoff sim` and gate nothing.

## Simulation

Every run uses the kit's PSP models through ngspice on one thread, with Gear integration at
reltol=2e-3 and rshunt=1e12 (1 TΩ from every node to ground, which keeps floating capacitor plates
defined at the operating point). Tighter tolerances made the operating point fail, and looser ones or
the trapezoidal method stopped runs with "Timestep too small" (doc/failures.md). The trim search
reruns a converter run once at reltol=1e-3 when it stops that way, and prints a note when it does.

The whole converter has 697 MOS devices, 352 of them in the eight slices and 212 in the clock generator.
At tt its convert run took 515 s for 359.75 ns of simulated time, 1.43 s per simulated ns with eight
runs sharing the machine's 8 cores (local CI run of commit c47a01f on a clean clone). That is four times
the target of 0.35 s/ns in the zappathsense architecture (section Budgets) and above the 0.5 s/ns at
which that document calls for a change of plan, so the trim search was cut to one TEST reading and one
step, and the TEST-mode residual is taken at tt only. The whole CI run took 100.6 minutes (1:40:36) on
this 8-core machine, most of it in the trim bench's 40 runs, against a limit of 120 minutes. A machine
with 2 cores would need about four times as long.

## Records outside CI

These runs are make targets and gate nothing. Each was run once on commit c47a01f.

| Target | Run | Result |
|---|---|---|
| `make comparator` | blk_comparator at ss_cold, 10 mV input | decision in 239.8 ps, against at most 250 ps |
| `make stress` | switch at ff | largest gate-to-terminal voltage 1.114 V, against 1.65 V; on resistance at most 493 Ω |
| `make timing` | convert at ss_cold and ff | not run as a target; the CI run's convert bench printed the same figures: least setup 1.62 ns (D7, ss_cold), least hold 4.46 ns (D0, ff) |
| `make deadzone` | convert at 0.449, 0.450 and 0.451 V at tt | input-referred readings 446.65, 447.25 and 448.86 mV, so 1 mV steps read 0.60 and 1.61 mV; the windows of each run spread by up to 2.0 mV, so the 0.5 mV tracking bar is neither shown nor ruled out |

## Open items

signoff/pending lists every row of the specification that is not met yet, with its reason and best
figure, and every part not built yet: the real-number model and its agreement bench, kd1s_logic with
its bench and flow, the slice layout, the four planted faults, the 16-path version, the datasheet and
the crossing runs. CI prints the list at the end of every run.
