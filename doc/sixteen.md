# 16-path version

The 16-path version runs sixteen copies of the extracted kd1s_path slice from a 200 MHz clock. Each
path runs at 12.5 MHz, and a path-sum code from 0 to 16 is delivered every 80 ns, so the converter still
samples at 200 MS/s. The ideal mean code is 16·VIN/VREF. The OTA, the 400 fF CF, the divider, the test
mux and the trim array are those of the eight-path converter. kd1s_top16 (spice/kd1s_top16.spice) places
them with the sixteen slices, each with its own isolbox well junction, and kd1s_clkgen16
(spice/kd1s_clkgen16.spice) makes the phases.

kd1s_clkgen16 is a Johnson counter of eight sg13g2_dfrbp_1 with the input buffer, predrivers and inv_16
drivers of kd1s_clkgen. P0 to P7 come from Q1 to Q8 and P8 to P15 from QN1 to QN8. Wire loads assume runs
of about 240 µm across the sixteen slices, twice the eight-slice estimate, so every wire load on VS, SUM,
INT, VCM, VTH, VREF and the phases is doubled. The supply decaps are unchanged, because the converter
makes a quarter of the eight-path converter's transfers per ns.

## Ports of kd1s_top16

| Port | Direction | Function |
|---|---|---|
| VIN | in | input, 0.1 to 0.8 V |
| VREF | in | 0.9 V reference |
| IBIAS | in | 20 µA sunk into an NMOS diode |
| CLK200 | in | 200 MHz clock |
| RST_N | in | active low, holds the Johnson counter at zero |
| TEST | in | high selects VTEST (VREF/2) as the input |
| TRIM[4:0] | in | offset trim, offset binary, 16 is no shift, one code is 1.125 mV |
| D[15:0] | out | path decisions, each held for one frame after its strobe |
| CKF | out | frame clock for the logic, following P4 |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V |

## Timing

Pk is high for 40 ns from k·5 ns. Path k tracks while Pk is high and samples on its falling edge, where
its comparator, clocked by P(k+8), strobes INT against VTH. The transfer lasts until Pk rises again,
so eight paths are in transfer at any time. Reset leaves paths 0 to 7 in transfer and paths 8 to 15
tracking. The trim array samples VCM while P0 is high, joins SUM while P0 is low and steps its bottom
plates after path 8 has left SUM on the rise of P8.

D[0] to D[7] must be captured on the rising edge of CKF and D[8] to D[15] on its falling edge. CKF
follows P4 through two inverters, 0.12 ns behind it at tt, which places each edge between the last
strobe of one half and the first strobe of the next. The code of a frame is the population count of
the eight bits of one rising edge and the eight bits of the falling edge after it.

| Figure | tt, VIN 0.30 V |
|---|---|
| strobe to D | 0.15 to 0.24 ns |
| least setup | 24.93 ns (D15) |
| least hold | 20.08 ns (D8) |

## Integrator

Eight plates sit on SUM at once instead of four. At wcs this puts about 1.2 pF on SUM (eight Cs of
110 fF, up to 70 fF of active trim, the OTA input pair and twice the junctions and wiring) against CF of
440 fF, so the feedback factor falls from about 0.38 to 0.26. The loop's unity-gain frequency falls in
proportion, from the 262 MHz of the eight-path converter at ss to about 180 MHz, and its phase margin
rises. This estimate has not been simulated with an AC bench. In the two tt runs, the last transfer
before each hold (a step of 73 to 146 mV on INT) was within 1.6 mV of its final value 4.95 ns after its
strobe, where the next path would strobe, and within 0.25 mV after 10 ns. Each transfer has 40 ns.

The comparators therefore see INT settled, and the loop acts as a plain first-order modulator with a
step of 0.25·(VIN − VREF·D). INT stays within one step of VTH, from VTH + 0.25·(VIN − VREF) to
VTH + 0.25·VIN. That is 0.49 to 0.71 V at a 0.45 V input and 0.40 to 0.80 V over the input range, the
same span as the eight-path converter. A frame now holds sixteen steps, but the sign of the step
reverses whenever INT crosses VTH, so the bound holds for every decision and does not grow with the
frame.

## Trim

The trim array injects (code − 16)·4 fF·VHALF once per frame as before, but a frame now holds sixteen
decisions. One code is therefore 1.125 mV at the input and the reach is −18.0 to +16.9 mV, half the
eight-path reach and short of ±30 mV. The trim has not been run on this version.

## Testbench

The convert16 bench (benches/convert16.sp) feeds the converter as the convert bench does. Supplies are
driven through 0.5 Ω and 1 nH, VREF through 5 Ω and 1 nH, VIN through 50 Ω, and IBIAS has 1 MΩ and 1 pF
in parallel. CLK200 has 50 ps edges and a 50 Ω source. The clock runs for one frame, then for two windows
of two frames, and it stops low between them with its rises 15 ns apart. CLK200 is therefore low for
12.45 ns at every hold, and INT has settled for more than 14 ns when it is read.

The post script (`python3 -m measure.convert --paths 16`) reads INT − SUM at the end of each hold and
gives the corrected mean code 16/M·(ΣD + (CF/Cs)·ΔVF/VREF) for the M decisions strobed between the first
and the last hold. A gap of at least 10 ns between clock rises counts as a hold, because the clock's own
period is 5 ns. A hold where SUM is more than 10 mV off VCM or INT within 0.1 V of a rail is refused, as
in the eight-path benches. The offset is the corrected code at 0.45 V less 8, times VREF/16.

The bench is listed in benches/project.toml but no row of the specification reads it, so `signoff run`
does not run it and its figures (convert16.*) gate nothing. It runs with `make convert16`, which takes
VIN (0.45 V by default) and CORNER (tt by default). A run at tt took 298 s of CPU for 432 ns of
simulation, 0.67 s per simulated ns.

## Results

Both runs are extracted slices at tt, trim code 16, no mismatch, on commit ef5e485. The 0.45 V run is
`make convert16`, and the 0.30 V run is the same bench with `--at vin=0.30`.

| Figure | VIN 0.45 V | VIN 0.30 V |
|---|---|---|
| corrected code | 7.9562 | 5.3039 |
| ideal code | 8.0000 | 5.3333 |
| error | −0.274 %FS | −0.184 %FS |
| input-referred error | −2.46 mV (offset) | −1.66 mV |
| window codes | 7.9591, 7.9534 | 5.3063, 5.3015 |
| window spread | 0.32 mV | 0.27 mV |
| power | 1.257 mW | 1.270 mW |
| INT range | 0.539 to 0.705 V | 0.446 to 0.679 V |
| SUM − VCM as a path leaves SUM | −1.02 mV mean, −2.32 mV worst | −0.57 mV mean, −1.83 mV worst |
| path-sum codes | 8 8 8 | 5 5 5 |
| CPU time | 298 s | 332 s |

The version has been run at tt only. Other corners, mismatch seeds, the trim search, TEST mode and an
AC bench of the integrator with sixteen slices have not been run.
