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
comparator (double-tail latch, set-reset latch and driver) whose decision switches that capacitor's
bottom plate to VREF or to ground. The shared integrator is a single-stage folded-cascode OTA with a
400 fF feedback capacitor, for a gain of 0.25. An rsil divider on VREF sets the virtual ground, the
comparator threshold and the trim reference. A Johnson counter of four sg13g2_dfrbp_1 makes the eight
phases from the 800 MHz clock. A 5-bit offset-binary MIM array with a 4 fF unit trims the offset in
2.25 mV steps.

RESULTS_TABLE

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
built yet; doc/logic.md fixes the logic's behaviour, and signoff/pending lists every part still open.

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

SPEED_NOTE

## Records outside CI

RECORDS_NOTE

## Open items

signoff/pending lists every row of the specification that is not met yet, with its reason and best
figure, and every part not built yet: the real-number model and its agreement bench, kd1s_logic with
its bench and flow, the slice layout, the four planted faults, the 16-path version, the datasheet and
the crossing runs. CI prints the list at the end of every run.
