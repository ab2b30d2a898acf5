Design review
=============

The architecture (zappathsense architecture) was reviewed before design work by reviewers who had no
part in it and who worked concrete cases through it by hand and with small behavioural calculations.
A second reading of it added R13, and the review of the first whole converter added R14 to R24. Each
finding below was checked against the architecture, which carries its fix. The last column says what
covers the finding now and what that run showed. Figures name the run that made them: CI means the
local CI run of commit c47a01f on a clean clone, and CI 6e3cde8 the local CI run of commit 6e3cde8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - VHALF fed both the trim array and the TEST input. Through the 2.25 kΩ tap each switching
       4 fF unit pulled VHALF down 0.4 mV, so the TEST reading jumped 12.6 mV between codes 15 and 16
       and was scaled by 1.18 by the loop's own current.
     - serious
     - VTEST is a separate low-resistance string, on only in TEST mode, at most 100 Ω with the mux.
       VHALF serves the trim alone. The residual is measured in normal mode at 0.45 V through
       50 Ω, with the TEST-mode residual beside it.
     - trim_range prints each step and VHALF; the trim bench prints both residuals. Open. In CI the reach is 28.9 mV at ss and 36.0 mV at tt, but the 2+2-frame TEST readings scatter by about 3 mV, so single steps read 1.0 to 7.7 mV and VHALF is not the limit. At tt the TEST-mode residuals differ from the normal-mode ones by up to 2.4 mV, against 0.5 mV.
   * - R2
     - The integrator budget left out the trim array, the wcs capacitors and the input pair, so
       gm = 1.0 mS gave 160 to 183 MHz against 200 MHz.
     - serious
     - gm at least 1.3 mS at ss and ss_cold, tail at least 150 µA, every capacitor on SUM counted
       at wcs, folding pole placed against the highest-β state at ff.
     - integrator bench, two frozen states at every corner, β and load printed beside each UGF.
       Met at every corner in CI: UGF at least 213.1 MHz (ss) and PM at least 58.8° (ff), with β 0.31 to 0.33 in the speed state and 0.37 to 0.39 in the margin state, and 406 fF of speed-state load at ff.
   * - R3
     - The trim bottom plates stepped on the edge on which path 4 leaves SUM, so path 4 could carry
       part of the trim charge away (reach 28.7 mV at code 31), and the trim's release left a dead
       zone of ±2.3 mV around 0.45 V.
     - serious
     - Only the abs(code − 16) active units switch, and their step follows path 4's release.
     - trim_range at codes 0 and 31 at every corner; `make deadzone` runs 0.449, 0.450 and 0.451 V
       at tt. Open. trim_range runs at every corner in CI (reach above). `make deadzone` on commit c47a01f read 446.65, 447.25 and 448.86 mV for 449, 450 and 451 mV, steps of 0.60 and 1.61 mV against 1 mV, with windows that spread by up to 2.0 mV, so the 0.5 mV bar is not shown.
   * - R4
     - 20 pF of decap behind 2 to 3 kΩ took 40 to 66 ns per time constant, so VCM reached only
       0.47 V at 100 ns at ss.
     - serious
     - A low-resistance rsil precharge string sets VCM, VTH and VHALF while RST_N is low. The
       startup deck ramps VDD and VREF together from 0 V.
     - startup bench at every corner, VIN 0.15 and 0.75 V, printing VCM, VTH and VHALF at reset
       release. Open. In CI the converter is ready at 73.6 and 79.7 ns at tt but 112.3 and 117.0 ns at ss, where VTH is still 0.44 V at release behind its filter, and the ss_cold and ff runs stop with a time step too small. The precharge has since given way to decaps split in the string's ratio (R19), which holds the taps within 2 mV of their ratio at release.
   * - R5
     - INT read while four transfers were in flight carried 26 to 84 % of a recent step, 0.9 to
       3 mV over 32 frames.
     - serious
     - The benches stop CLK800 low for at least 5 ns at both ends of each window, read the voltage
       across CF at the end of each hold and count exactly the decisions strobed in between.
     - tests/test_codeavg.py (pending charge, swapped sign, swapped edge); every converter run
       computes two windows and prints their spread. The two 16-frame windows of convert agree within 0.073 mV at tt, 1.04 mV at ss, 3.11 mV at ss_cold and 0.35 mV at ff (CI), so the 0.2 mV bar holds at tt only.
   * - R6
     - Each bootstrap turn-on draws about 4 fF·(VIN + VDD) from VS, which a series resistance turns
       into an input-dependent error (6 to 20 mV through a 2 kΩ mux).
     - serious
     - The average VS current times the mux and VTEST resistance stays below 0.5 mV in both modes.
     - switch bench prints the VS current at 0.1, 0.45 and 0.8 V; blk_testmux prints the mux
       resistance. Open. One slice with D held at 0 draws 1.60, 5.80 and 9.39 µA from VS at 0.1, 0.45 and 0.8 V at ss_cold (switch bench, run while the slice was designed), most of it the Cs charge that nets to zero in the loop. The mux is 58 Ω at ss_cold (blk_testmux). The loop's net VS current has not been extracted from a converter run yet.
   * - R7
     - CI time was underestimated: 400 to 480 core-minutes at 0.5 s per simulated ns.
     - serious
     - Runs start from design values by .ic, TEST readings are short with the exact correction,
       the search is one reading, one step and at most one correction.
     - the first whole-converter runs report seconds per simulated ns; the README records it and
       the CI wall time. 1.43 s per simulated ns at tt under CI load, against the 0.35 s/ns target; CI took 100.6 minutes. The search was cut to one TEST reading and one step.
   * - R8
     - D[4] had 0.325 ns of setup at CK100.
     - minor
     - D[0] to D[3] are captured on CK100 rising and D[4] to D[7] on its falling edge.
     - convert prints the least setup and hold of each bit; `make timing` runs it at ss_cold and ff.
       In CI the least setup is 1.62 ns (D7 at ss_cold) and the least hold 4.46 ns (D0 at ff).
   * - R9
     - The boosted gate can reach 2.1 V while the bottom plate sits at VSS, beyond 1.65 V.
     - minor
     - Two-step turn-on: gate to VDD first, boost after the bottom plate has followed VIN.
     - switch bench prints the largest gate-to-terminal voltage; `make stress` runs it at ff.
       Met: at most 1.114 V at ff (`make stress` on commit c47a01f).
   * - R10
     - The comparator's speed target was set at ss, but its input pair is slowest at ss_cold.
     - minor
     - Decision at most 250 ps for 10 mV at ss_cold.
     - blk_comparator at ss_cold (`make comparator`). Met: 239.8 ps (`make comparator` on commit c47a01f).
   * - R11
     - The divider current target ignored rsil's temperature coefficient (147 µA at ff, bcs,
       −40 °C).
     - minor
     - The 100 µA target holds at tt, and the 3100 ppm/K TC enters every divider budget.
     - blk_divider prints the VREF current at each corner. blk_divider gave 90.6 µA at tt and 133 µA at ff (run while the divider was designed).
   * - R12
     - A 4 fF unit sized by area alone is 4.26 fF with its perimeter.
     - minor
     - The unit is drawn 1.58 µm square for 4.0 fF.
     - kd1s_trim uses w = l = 1.58 µm. Done.
   * - R13
     - The architecture left open what the logic does after the first TEST total. A tester that keeps TEST
       high and moves TRIM 500 frames later either reads a second total partly summed at the old
       code (about 8.5 mV of offset that was already removed) or never gets a second total.
     - serious
     - One total per rise of TEST, and TRIM changes only while TEST is low (doc/logic.md).
     - The logic bench takes totals at TRIM 16, 24 and 8 with TEST low across each change, holds TEST
       high for 1100 frames after the first total while TRIM moves, and checks that no second total
       appears there and that each total moves by the new code alone. 0 failed checks in Icarus and
       Verilator (signoff sim of the logic bench on commit 9484958). Done.
   * - R14
     - The top-plate switches were PMOS only. A plate kicked below 0.6 V had 0.6 V of gate drive at
       ss_cold, so it ended 82.9 mV off VCM after tracking, and every seed read 3 to 7 mV higher at
       ss_cold than at tt.
     - serious
     - A 1/0.5 µm NMOS beside each PMOS, driven from `on` and from a `done` inverter.
     - switch bench, D held at 1 and at 0 at 0.15 and 0.75 V, plate errors at the end of tracking and
       transfer at every corner. Mended except one case: at ss_cold the worst tracking error is
       −0.50 mV, but a D = 1 transfer at 0.15 V still ends 3.3 mV off SUM (F5 below). convert at ss_cold
       reads 0.039 %FS against 1.15 %FS before (CI 6e3cde8).
   * - R15
     - The isolated p-well's junction was not modelled. With about 16 fF of junction the switch read
       1274 Ω at ss_cold.
     - serious
     - The well is a port of kd1s_path, and kd1s_top and every slice bench place the kit's isolbox
       (5.38 by 7.0 µm) beside each slice. The boost tie is 0.3/0.3 µm and Cb 80 fF.
     - switch_ron at ss_cold with the junction: 692 Ω on the schematic (CI 6e3cde8). Cb is now 155 fF
       for the drawn gate wiring, and the extracted slice reads 732.6 Ω at ss_cold in the converter's
       configuration (pre-release signoff run of 86965e9). Done.
   * - R16
     - The comparator held D with a weak keeper, not the specified NAND set-reset latch with buffers.
     - serious
     - The double-tail latch drives two inverters (dac_high_bar and reset_bar), which set and clear a
       NAND set-reset latch that holds D. PH is already the complement of PS, so no clock buffer was
       added.
     - blk_comparator: 245.3 ps at ss_cold for 10 mV, 168.9 ps at tt, both signs correct at every
       corner (run while the slice was designed). The extracted slice took 348.4 ps at ss_cold
       (commit 136be50) until the latch and its output loads were drawn in one row with wider latch
       and tail devices: now 243.0 ps at ss_cold, 179.3 ps at tt and 128.6 ps at ff, and at most
       241.6 ps at every crossing of `make crossings` (blk_comparator on commit 2bd8938). Done.
   * - R17
     - SUM is never settled when a path leaves it: up to 29, 46, 29 and 15 mV at tt, ss, ss_cold and
       ff, so short windows scatter by about 3 mV.
     - serious
     - The convert bench prints the mean and worst SUM − VCM at the departures.
     - Open. On the extracted slices the worst is +21.9, +38.2, +26.8 and +5.5 mV at tt, ss, ss_cold
       and ff, the mean −1.1, −3.0, −2.2 and −0.7 mV (convert, pre-release signoff run of 86965e9). SUM
       is kicked by another path's transfer about 0.6 ns before each departure, and the loop's time
       constant is about half a path slot, so about an eighth of each kick remains. The two-frame TEST
       readings of trim_range still spread by up to 4 mV between their windows, so a one-frame reading
       within 0.5 mV is not shown.
   * - R18
     - The OTA swung 0.37 to 0.645 V at ss against an INT range of about 0.41 to 0.79 V, and the
       averaging accepted holds with SUM off VCM.
     - serious
     - Wide-swing cascode bias (triode PMOS under a replica cascode). The averaging refuses a hold where
       SUM is more than 10 mV off VCM (tests/test_codeavg.py).
     - Mended as far as a folded cascode reaches at 1.08 V. blk_ota: 0.285 to 0.770 V at ss, 0.193 to
       0.854 V at ss_cold. The averaging refuses INT only near a rail, because holds at 0.276 and
       0.893 V kept SUM within 3.6 mV of VCM. accuracy: at most 0.613 %FS at every point and corner
       on the extracted slices (ff, 0.15 V; pre-release signoff run of 86965e9). Done.
   * - R19
     - The reset precharge sagged VREF and left a slow tail: 117 ns at ss, and stops at ss_cold and ff.
     - serious
     - The precharge is gone. Each tap's decaps are split between VREF and VSS in the string's ratio,
       so the taps follow the supply ramp.
     - Done. The OTA's bias replica now runs at three times the pin current, since its slow start held
       INT near 0.3 V for 35 ns after release, and the bench reads INT against the settled loop's range.
       startup: 53.8 to 70.4 ns at every corner on the extracted slices (pre-release signoff run of 86965e9).
   * - R20
     - The trim search had lost its second reading.
     - serious
     - The search reads at code 16, steps, reads again and corrects once beyond half a step. Each
       reading is two windows of two frames.
     - trim bench: on the schematic slices the residual offsets of the three seeds lay between −2.03
       and +3.18 mV at every corner (CI 6e3cde8). On the extracted slices they lie between −1.29 and
       +4.44 mV, and seed 1 misses ±4 mV at ss_cold (pre-release signoff run of 86965e9). The search
       itself works: at tt the normal-mode residuals are −1.29 to +0.44 mV. Open on that row
       (signoff/pending).
   * - R21
     - CI took 6547 s of its 7200 s.
     - serious
     - `klu`, a four-flop clock generator (176 MOS, CK100 from P1), a ones' complement trim decode (86
       MOS), a one-frame run-in, three seeds in CI and ten in `make mismatch`.
     - Local CI run of 6be2042 on a clean clone: 2021 s on 8 cores. `make speed` right after it:
       0.702 and 0.670 CPU s per simulated ns in two runs, at the 0.7 s/ns bar, since the 0.2 ns step
       ceiling of the converter decks costs about 10 % (signoff/pending, speed_bar).
   * - R22
     - Charge is conserved to about 0.7 fC per period at reltol 2e-3.
     - minor
     - Quoted as an error bar.
     - blk_charge: the charge into SUM per frame at reltol 2e-3 against 1e-4, figures in the README.
   * - R23
     - TEST mode draws 5.5 to 8 mA from VREF.
     - minor
     - Stated in the README. The taps and VTEST are ratios of the same pin, so the drop does not move
       the reading.
     - blk_divider prints the TEST-mode current and pin drop at every corner.
   * - R24
     - The main job's printout did not serve a user, and the README's set-up text was wrong.
     - minor
     - `make convert` prints a short summary (input, mean code, error, offset, power) and stops with a
       message on a bad corner. The README lists what must already be installed.
     - Done.

Review of the changed design
----------------------------

The repairs above changed six parts of the architecture: CK100 follows P1 through two inverters instead
of a fifth flop, the trim decode is ones' complement with one extra unit, the divider's reset precharge
gave way to decaps split between VREF and VSS in the string's ratio, the test mux's input PMOS sits in a
well on VIN, the slice gained NMOS top-plate halves, a NAND set-reset latch and a port for its well, and
the OTA a wide-swing cascode bias. A reviewer who had no part in them worked cases through each, with
block runs at the corners and three whole-converter runs (convert at ss at 0.15 and 0.75 V, startup at
ss). The clock generator, the trim decode and the divider were found sound: CK100 gives at least 2.17 ns
of setup and 3.79 ns of hold at ss, the decode enables exactly abs(code − 16) units for all 32 codes, and
the taps stay ratiometric through the TEST-mode drop of VREF.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - F1
     - Start-up at ss: 102.8 ns at 0.15 V and 139.3 ns at 0.75 V. The references are ready at release,
       but INT peaks at 0.856 to 0.888 V in steady state at 0.75 V and falls to 0.14 V while the loop
       settles at 0.15 V, outside the 0.35 to 0.85 V range the startup bench requires.
     - serious
     - An OTA whose output range covers the swing INT really has, about 0.33 to 0.90 V at 1.08 V.
     - The OTA reaches 0.285 to 0.770 V at ss, and INT's steady swing is judged through the virtual
       ground instead of a fixed window. startup row met at every corner (pre-release signoff run of 86965e9).
   * - F2
     - The OTA's DC gain is 45.1 to 48.0 dB against the 50 dB target, and its range at ss ends at 0.752 V,
       so INT sits above it 36 % of the time at 0.75 V. At ss the untrimmed error moves by 4.9 mV between
       0.15 and 0.75 V, most of the ±4 mV gain and nonlinearity budget.
     - serious
     - More cascode-branch current, or longer sources under a lower-Vdsat cascode bias.
     - Peak gain stays at 44 to 46 dB. accuracy at ss reads at most 0.386 %FS (pre-release signoff run of 86965e9). Open on the 50 dB
       target.
   * - F3
     - With the well junction modelled, each slice draws 2.32 µA at 0.8 V from VS beyond its Cs charge
       (switch bench, ss_cold), about 19 µA for eight paths, which the loop never returns. Through the
       mux that is 0.66 mV, and through the VTEST string and mux in TEST mode 1.0 mV, against the
       0.5 mV budget of R6.
     - serious
     - A smaller drawn well, or a VTEST string of about 35 Ω, and R6 budgeted again with the measured
       current.
     - Open; the switch bench prints the VS current at 0.1, 0.45 and 0.8 V.
   * - F4
     - With TEST high and VIN grounded by the tester, the input PMOS's drain junction to its well on VIN
       conducts 4.06 µA at 125 °C (ss), which moves the TEST reading by 0.32 mV.
     - minor
     - The tester keeps VIN at 0.2 V or more while TEST is high (README), or the well is biased from the
       higher of VIN and VS.
     - Stated in the README.
   * - F5
     - A D = 1 transfer at 0.15 V still ends 3.30 mV off SUM at ss_cold (1.42 mV at ss), because the
       plate settles from above 0.6 V, where the NMOS half has 0.48 V of gate drive.
     - minor
     - A wider PMOS half for this direction.
     - switch bench, transfer_error_mv_d1_0p15. Open.
   * - F6
     - blk_trim still measured a bottom plate of the old group of 16, so its ordering figure for R3 was
       lost.
     - minor
     - It measures the group of 8 at code 0.
     - blk_trim prints bottom_delay_ns again (0.35 ns at tt). Done.

Review of the drawn converter
-----------------------------

A review of the converter with eight extracted slices split the untrimmed offset at 0.45 V with no
mismatch (−6.48 mV at tt, −2.36 mV at ss_cold, commit 553a2ee) into one slice alone with SUM held by
100 pF (−2.31 and −0.01 mV), the OTA's input offset (−1.04 and −0.73 mV) and a remainder that follows
SUM's error at the instant each path really leaves it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R25
     - done_bar's 2 µm pull-up lost its ratio fight with a deciding comparator output, so xsumn held the
       top plate on SUM until 0.27 ns (tt) to 0.45 ns (ss_cold) after PH while the comparator cleared
       and released the bottom plate.
     - serious
     - The top plate leaves first at every corner, by order rather than by device speed.
     - Open. A 6 µm pull-up and a 2 µm NMOS in the done inverter moved the untrimmed offset to
       −4.97 mV at tt and −2.92 mV at ss_cold, a drift of 2.1 mV against 4.1 mV (convert at 0.45 V on
       f830c06), but trim_range's two-frame TEST readings then read 29.48 mV at ss_cold (local CI run
       of ad354a6), so the change was reverted until the readings repeat (R29).
   * - R26
     - A path leaves SUM on the edge where the next path strobes and joins, so SUM is −2.39 mV (tt) and
       −2.84 mV (ss_cold) off VCM on average at the true departures.
     - serious
     - Leave, then strobe and join, or remove the kick.
     - Open.
   * - R27
     - The departure figure is read at the phase edge, 0.27 to 0.45 ns before the NMOS half opens.
     - serious
     - Read at each path's real turn-off.
     - Open.
   * - R28
     - At ff the VSS DAC switch pulls the bottom plate 60 mV below VS while the input switch is still on.
     - serious
     - Enable the DAC only after the input switch is off.
     - Open.
   * - R29
     - Two-frame TEST readings spread by up to 4 mV and differ from the normal-mode reading by up to
       2.4 mV at tt, against a 2.25 mV step.
     - serious
     - R25 to R27 first, then readings long enough to repeat.
     - Open. With R25's trial fix the TEST and normal-mode residuals at tt still differed by up to
       3.0 mV (seed 10, ten-seed sweep on f830c06), and the two windows of one trim_range reading by
       up to 8.8 mV at ss_cold (local CI run of ad354a6).
   * - R30
     - xvcmn has 0.48 V of gate drive at VCM at ss_cold, so the sample and the release inject unlike
       charges over the corners.
     - minor
     - Drives or sizes whose charge terms cancel at every corner.
     - Open.
   * - R31
     - The merged-finger netlist reads switch_ron 2 % below signoff's own extraction (732.6 against
       748.0 Ω at ss_cold).
     - minor
     - Find the cause in the merge (ng, junction areas).
     - Open.
   * - R32
     - The setup margin of D at the CK100 capture edges was read at 0.30 V alone. At other inputs a
       late comparator decision leaves less.
     - minor
     - State the margin with its input.
     - Stated in the README and flow document.
