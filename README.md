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
 D[7:0] ──[kd1s_logic]── CODE[3:0], SDO, SDO_VALID
```

Each path has a bootstrapped NMOS input switch onto a 100 fF MIM sampling capacitor and a clocked
double-tail comparator. The comparator's latch sets and clears a NAND set-reset latch that holds D for
the frame, and its outputs switch the capacitor's bottom plate to VREF or to ground. The top plate
moves between VCM and SUM through PMOS switches with NMOS halves beside them. The input switch and its
boost tie sit in an isolated p-well that follows VS while tracking, with a 155 fF bootstrap capacitor.
The shared integrator is a single-stage folded-cascode OTA with a wide-swing cascode bias and a 400 fF
feedback capacitor, for a gain of 0.25. An rsil divider on VREF sets the virtual ground, the comparator
threshold and the trim reference, and its decaps are split between VREF and ground in the string's
ratio so that the taps follow the supply at power-up. A Johnson counter of four sg13g2_dfrbp_1 makes
the eight phases from the 800 MHz clock. A 5-bit offset-binary MIM array with a 4 fF unit trims the
offset in 2.25 mV steps, and only the abs(code − 16) active units switch. The logic (kd1s_logic) forms
the path-sum code and, in TEST mode, the 14-bit trim total. A real-number model (kd1s_model) runs the
long records that the SNDR needs and stands in for the converter in the logic bench.

## Status

Only SIGNOFF PASS is signed off, and this design is not. CI ends SIGNOFF OPEN for the converter: every
row that fails is listed with its reason and best figure in signoff/pending, which CI prints. The drawn
slice (signoff/kd1s_path.toml) ends SIGNOFF PASS. Every whole-converter bench simulates eight copies of
the extracted slice, and on them every transistor row of the specification is met at its corners except
the residual offset, which one of the three mismatch seeds misses at ss_cold. The logic meets its bench,
its reset test and the OpenROAD flow's rows, and the model agrees with the transistors at the slow
corner. The model's SNDR is open: the first-order loop with its eight-decision path sum holds it near
41 dB against 45 dB. doc/datasheet.md gives every figure with its source and run.

## Results

Figures are from the local CI run of commit 63f2c3a on a clean clone (`bash .ci/run` with CI=true and
an empty HOME), on eight copies of the extracted slice. doc/datasheet.md gives every row at every corner
with its source, made from that run by `make datasheet`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| convert_tt | at most 5 %FS | 0.471 %FS | tt | met |
| convert | at most 5 %FS | 0.574 %FS | ss (0.217 at ss_cold, 0.198 at ff) | met |
| power | at most 2.5 mW | 2.199 mW | tt | met |
| startup | at most 100 ns | 70.4 ns | ss_cold, 0.75 V (53.8 to 68.3 ns elsewhere at 0.15 and 0.75 V) | met |
| accuracy | at most 1 %FS | 0.613 %FS | ff, 0.15 V (at most 0.563 at tt, ss and ss_cold) | met |
| trim_range | at least 30 mV | 31.20 mV | ss_cold (31.59 at tt, 32.19 at ss, 33.46 at ff) | met |
| offset_untrimmed | reported | −6.40 to −4.68 mV | tt, three seeds | stretch |
| residual_offset | ±4 mV | +4.44 mV | ss_cold, seed 1 (−1.29 to +3.89 mV for the other 11 runs) | open, three attempts |
| switch_ron | at most 1250 Ω | 732.6 Ω | ss_cold, tracks after D = 0 and D = 1 | met |
| integrator_ugf | at least 200 MHz | 262.2 MHz | ss | met |
| integrator_pm | at least 55° | 61.5° | ff | met |
| sampling_noise | reported | 125.4 µV rms | tt | stretch, a .noise estimate |
| sndr | at least 45 dB | 40.71 dB | ss, model | open, three attempts |
| sndr_stretch | at least 48 dB | 40.71 dB | ss, model | stretch |
| model_agreement | at most 0.5 %FS | 0.313 %FS | ss, 0.75 V (0.093 at 0.15 V, 0.143 at 0.45 V) | met |
| logic_failures, logic_reset_unknowns | 0 | 0 and 0 | Icarus and Verilator | met |
| flow_violations | 0 | 0 | routed logic | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 2.258 and 0.123 ns | worst of the slow and fast Liberty corners, 5 % derate | met |
| drawn slice DRC, LVS and switch_ron | zero errors, match, at most 1250 Ω | SIGNOFF PASS, 4298.8 µm² | extracted, tt, ss_cold and ff | met |

The four planted faults are caught: half_tail and wide_bias_diode fail integrator_ugf, late_capture_edge
fails logic_failures and thin_via_pads fails DRC. The whole-converter figures are those of the
pre-release signoff run of 86965e9, because the slice and the transistor decks are the same, except
accuracy, whose runs now start with a two-frame run-in.

## Blocks

| Cell | File | Contents |
|---|---|---|
| kd1s_path | spice/kd1s_path.spice | one of eight slices (52 MOS): bootstrapped switch, Cs, top-plate and DAC switches, comparator with its set-reset latch, non-overlap gates; the converter simulates its extracted netlist |
| kd1s_ota | spice/kd1s_ota.spice | folded-cascode OTA with its wide-swing bias from IBIAS |
| kd1s_divider | spice/kd1s_divider.spice | rsil reference string, VTH filter, ratio-split decaps and the VTEST string |
| kd1s_trim | spice/kd1s_trim.spice | 5-bit offset-binary trim array and its ones' complement decoder (86 MOS) |
| kd1s_testmux | spice/kd1s_testmux.spice | transmission-gate input mux |
| kd1s_clkgen | spice/kd1s_clkgen.spice | Johnson counter and phase drivers in sg13g2 standard cells (176 MOS) |
| kd1s_top | spice/kd1s_top.spice | the converter: the cells above, each slice's well junction, CF, supply decaps and wire loads |
| kd1s_path layout | layout/kd1s_path.tcl | Magic script that draws the slice from the kit's generators (doc/kd1s_path_layout.png) |

| kd1s_logic | rtl/kd1s_logic.sv | split-edge capture of D, path-sum code, TEST-mode total of 1024 codes shifted out on SDO (doc/logic.md) |
| kd1s_model | model/kd1s_model.sv | real-number model of kd1s_top for Icarus and Verilator, 8 or 16 paths (doc/model.md) |
| flow | flow/run_flow.sh | kd1s_logic through the stock OpenROAD flow for ihp-sg13g2, timed at both Liberty corners (doc/flow.md) |
| kd1s_top16, kd1s_clkgen16 | spice/kd1s_top16.spice, spice/kd1s_clkgen16.spice | the 16-path version at a 200 MHz clock from the same slice (doc/sixteen.md) |

## Ports of kd1s_top

| Port | Direction | Function |
|---|---|---|
| VIN | in | input, 0.1 to 0.8 V |
| VREF | in | 0.9 V reference |
| IBIAS | in | 20 µA sunk into an NMOS diode |
| CLK800 | in | 800 MHz clock |
| RST_N | in | active low, holds the Johnson counter at 0000 |
| TEST | in | high selects VTEST (VREF/2) as the input |
| TRIM[4:0] | in | offset trim, offset binary, 16 is no shift, one code is 2.25 mV |
| D[7:0] | out | path decisions, each held for one frame after its strobe |
| CK100 | out | frame clock for the logic, rising 1.25 ns after P0 |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V |

D[0] to D[3] must be captured on the rising edge of CK100 and D[4] to D[7] on its falling edge. The
convert bench at 0.30 V finds 2.31 ns of setup and 3.78 ns of hold at those edges (pre-release signoff
run of 86965e9). At other inputs a comparator decision that resolves late leaves less setup, at every
corner. TEST mode draws 5.5 mA at tt (3.8 to 8.0 mA over the corners) from VREF through the VTEST
string, which drops a 5 Ω reference source by 27 mV (18 to 39 mV) (blk_divider at every corner, run
while the divider was designed); the taps and VTEST are ratios of the same pin, so the reading does not
move with it. The tester must keep VIN at 0.2 V or more while TEST is high, because the input PMOS's
well sits on VIN and its drain junction leaks about 4 µA from VS into a grounded VIN at 125 °C (a
scratch deck of the design review at ss, finding F4).

## Use

The project needs tools that it cannot install itself: the ihp-sg13g2 kit under PDK_ROOT, ngspice,
Magic and KLayout, Icarus Verilog and Verilator, Yosys and OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME, and `signoff`, the sign-off tool that runs every bench at its corners and judges the
figures against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.
`make setup` installs the Python packages (NumPy, pytest, and Matplotlib for the datasheet's plots),
and `make tools` says which of the others is missing.

    make setup convert VIN=0.45     # one DC conversion at tt, about 5 minutes
    make test                       # the whole check, about 45 minutes on 8 cores

The times are those of `make convert` at tt on 334aacd (287 s) and of the local CI run of 58a65de
(2617 s).

`make convert` prints the input, the corrected mean code against the ideal, the error and the
input-referred offset, the power and the path-sum codes; `CORNER=ss_cold` selects another corner.
`make test` draws the slice (`make layout`), extracts it and merges each transistor's fingers into one
device for simulation speed (`make netlist`, build/netlist/kd1s_path.spice), runs pytest on the
measurement scripts, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
The single runs (`make convert` and the records below) build the netlist first when it is missing or
older than its sources. `make picture` redraws doc/kd1s_path_layout.png with KLayout's Python module. CI (.ci/run) installs the Python
packages and runs `make test`.

## Measurement

Over a window between two clock holds, charge balance on the integrator gives the corrected mean code
8/M·(ΣD + (CF/Cs)·ΔVF/VREF) for the M decisions strobed in the window, where VF is the voltage across
CF. The benches therefore stop CLK800 low for at least 5 ns at both ends of every window, read VF at
the end of each hold, and count exactly the decisions strobed in between. A hold is refused where SUM is
more than 10 mV off VCM, or where INT is within 0.1 V of a rail. The offset is the corrected code at a 0.45 V
input less 4, times VREF/8. Each run starts INT, SUM and the supplies at design values by .ic, and the
tracking paths' wells, gates and boost nodes too. The wells of the other four paths, which their
slices clamp to ground, are only guided there by .nodeset. The clock runs for one frame before the
first hold.

| Script | Purpose |
|---|---|
| measure/codeavg.py | clock holds, strobes, split-edge capture of D and the corrected code |
| measure/converter.py | figures of one whole-converter waveform file, with SUM − VCM as the paths leave SUM |
| measure/trimsearch.py | trim search at typical, then the trimmed converter at the corner |
| measure/switchres.py | input-switch resistance after D = 0 and D = 1, input current, gate stress, plate errors |
| measure/sndr.py | SNDR of a code stream from its spectrum |
| measure/speed.py | seconds per simulated ns of the convert deck (`make speed`) |
| measure/blocks.py | short block runs at the corner that set the model's parameters |
| measure/model.py | the model bench: block runs, the model in Icarus and Verilator, pooled SNDR |
| measure/logic.py, flowreport.py | the logic bench's counts and the flow's violations and slack |
| measure/datasheet.py | the datasheet's figures table and plots from a signoff run (`make datasheet`) |
| measure/startup.py, trimrange.py, convert.py | post scripts of their benches |

## Benches

| Bench | Form | Rows |
|---|---|---|
| convert | deck and post script, whole converter at 0.30 V, trim 16, two windows of 16 frames | convert_tt, convert, power |
| startup | deck, supplies and VREF ramped from 0 V, reset released at 30 ns, VIN 0.15 and 0.75 V | startup |
| accuracy | command, trim search at tt, 1.2 V, 27 °C, then 64 frames at the corner after a two-frame run-in; at ss also the model at the same input and code | accuracy, model_agreement |
| trim | command, the same search with the mismatch sample, then 32 frames at the corner | offset_untrimmed, residual_offset |
| trim_range | deck, TEST mode at trim codes 0, 15, 16, 17 and 31 | trim_range |
| switch | deck and post script, one slice, switch current read from a sensing copy | switch_ron |
| integrator | deck, AC loop gain in two frozen states | integrator_ugf, integrator_pm |
| noise | deck, .noise (on the sparse solver, since KLU has no noise analysis) | sampling_noise |
| model | command at ss, block runs then the model, 64 pooled records of 2^14 frames | sndr, sndr_stretch |
| logic | command, no corner, kd1s_logic around the model in Icarus and Verilator, reset test in Icarus | logic_failures, logic_reset_unknowns |
| flow | command, no corner, stock OpenROAD flow and one OpenSTA run per Liberty corner | flow_violations, flow_setup_slack, flow_hold_slack |

The trim search reads the offset in TEST mode at code 16 at typical with the corner's mismatch seed,
sets the code from the 2.25 mV step, reads again and corrects once where the second reading is more
than half a step off. Each reading is two windows of two frames. Block benches under benches/blocks
are design aids run with `signoff sim` and gate nothing. signoff/kd1s_path.toml checks the drawn slice
alone (DRC, LVS, extraction and switch_ron on the extracted slice at tt, ss_cold and ff).

Four faults are planted, each a patch applied to a copy: tests/faults/half_tail.patch draws the OTA's
tail with half its fingers and must fail integrator_ugf, tests/faults/wide_bias_diode.patch draws the
OTA's reference diode with two fingers, which halves every bias current, and must fail integrator_ugf
while the model's SNDR moves with the measured gm, tests/faults/late_capture_edge.patch captures D[7:4]
on the rising edge of CK100 and must fail logic_failures, and tests/faults/thin_via_pads.patch draws
the slice's via pads too small and must fail DRC.

## Simulation

Every run uses the kit's PSP models through ngspice on one thread, with Gear integration at
reltol=2e-3, KLU and rshunt=1e12 (1 TΩ from every node to ground, which keeps floating capacitor plates
defined at the operating point). The trim search reruns a converter run once at reltol=1e-3 when it
stops with a time step too small, and prints a note when it does.

The whole converter has 707 MOS devices: 416 in the eight extracted slices (107 fingers each in the
layout, merged into 52 devices with their wiring capacitance kept), 176 in the clock generator, 86 in
the trim array and 29 in the rest. CI simulates 19,825 ns of whole converter in all: twelve accuracy
runs of 819 ns, twelve trim runs of 489 ns and three TEST readings of 70 ns, four convert runs of
350 ns, four startup runs of twice 140 ns and twenty trim_range readings of 70 ns. Every one of these
decks caps the time step at 0.2 ns (doc/failures.md, "Time step ceiling of the converter decks"). The
model bench, the logic bench and the flow add about 2, 0.3 and 3.5 CPU minutes. The local CI run of
commit 58a65de took 2617 s (43.6 minutes) on this 8-core machine, and `make speed` on the same machine,
idle, right after it reported 0.927 CPU seconds per simulated ns for the convert deck at tt, where the
same deck read 0.670 to 0.702 s/ns on the same kind of machine after the CI run of 6be2042 (2021 s,
before the model, logic and flow). The machine was therefore about 1.3 times slower than then, and
the run would take about 33 minutes where `make speed` reads 0.7 s/ns. At 2.2 times 0.7 s/ns per core,
CI would need about 72 minutes. The earlier local CI runs, of 63f2c3a and ad354a6, took 2917 s
(with `make speed` at 1.011 s/ns after it) and 2443 s.

The simulator's own charge error bounds what the figures can resolve. blk_charge counts the charge one
slice delivers to SUM over eight frames at reltol 2e-3 and again at 1e-4; the difference is 0.071,
0.044, 0.041 and 0.078 fC per frame at tt, ss, ss_cold and ff, or 0.71, 0.44, 0.41 and 0.78 mV
input-referred (`signoff sim signoff/zappathsense.toml blk_charge` on commit f450e9b). Offsets and
single trim steps are therefore good to about ±0.8 mV, and the 0.5 mV dead-zone bar of the design
review cannot be resolved at this tolerance.

## Records outside CI

These runs are make targets and gate nothing.

| Target | Run | Result |
|---|---|---|
| `make speed` | convert deck at tt, idle machine, right after the local CI run of 58a65de | 0.927 CPU s per simulated ns (349.75 ns in 324.1 s); 1.011 s/ns after the local CI run of 63f2c3a; 0.702 and 0.670 s/ns on 6be2042, the same deck, on a faster spell of the machine; 0.629 s/ns on f76f042 with the 0.5 ns step ceiling |
| `make crossings` | each block's shortest bench (switch, blk_comparator, blk_ota, integrator, blk_divider, blk_trim, blk_testmux, blk_clkgen) at ff with 1.08 V and 125 °C, at sf and fs with 1.08 V at −40 and 125 °C, at ss with 1.08 V and −40 °C and bcs passives, and at ff with 1.32 V and −40 °C and wcs passives; the slice's and the OTA's benches on commit 2bd8938 with the extracted slice, the others on f76f042, whose divider, trim array, mux and clock generator are those of 2bd8938 | no miss. The switch stays at or below 1019.5 Ω (sf, 125 °C), the comparator decides within 241.6 ps, the integrator keeps at least 238.3 MHz and 60.9°, the OTA's output covers 0.287 to 0.745 V at its narrowest with 44.1 to 45.9 dB of gain, the trim array reaches at least 31.6 mV with steps of 2.19 to 2.28 mV, phase edges stay within 74 ps, the divider draws at most 134 µA and the mux at most 35.4 Ω |
| `make mismatch` | trim bench, ten seeds at every corner (sweeps/mismatch.toml), commit f830c06, extracted slices with the release-order change that was later reverted, its command run with five cores (`signoff run sweeps/mismatch.toml -j 5`) | SIGNOFF FAIL: residual_offset holds within ±4 mV in 39 of 40 runs (−2.55 to +4.55 mV), but seed 3 reads +4.55 mV at ss_cold after +2.21 mV at tt; untrimmed offset −6.19 to +1.14 mV over the ten seeds; the ±2 mV stretch is missed in 18 of 40 runs. 4315 s on five cores. On the schematic slices (commit 6e3cde8) 39 of 40 runs held and seed 8 read +5.76 mV at ss_cold. It has not been run on the current slice |
| `make comparator` | blk_comparator at ss_cold, 10 mV input, extracted slice, commit 2bd8938 | 243.0 ps, against at most 250 ps (179.3 ps at tt, 128.6 ps at ff) |
| `make stress` | switch at ff, schematic slice, commit 6e3cde8 | largest gate-to-terminal voltage 1.227 V, against 1.65 V; on resistance at most 366 Ω |
| `make timing` | convert at 0.30 V at ss_cold and ff | the convert bench at 0.30 V of the pre-release signoff run of 86965e9 printed the same figures at every corner: least setup 2.31 ns (D7, ss_cold), least hold 3.78 ns (D0, ff) |
| `make convert16` | the 16-path version at 200 MHz, 0.45 V at tt, commit ef5e485 | code 7.9562 against 8 (−0.274 %FS, −2.46 mV), 1.257 mW, INT 0.539 to 0.705 V, 298 CPU s; its trim step is 1.125 mV, so its reach is about half the eight-path converter's (doc/sixteen.md) |
| `make model-lengths` | model bench at ss with 2^13, 2^14 and 2^15 frames a record, commit b055944 | 42.51, 42.64 and 42.78 dB (doc/model.md) |
| `make deadzone` | convert at 0.449, 0.450 and 0.451 V at tt | last run on commit c47a01f, before this revision: steps of 0.60 and 1.61 mV with windows that spread by up to 2.0 mV; not run again |

## Open items

signoff/pending lists every row of the specification that is not met yet, with its reason and best
figure, and every part not finished: residual_offset at ss_cold, the model's SNDR, the 16-path
version's corners and trim reach, the ten-seed sweep and the speed bar. doc/design_review.rst keeps the review findings and
their status, and doc/failures.md every design failure with its cause and fix.
