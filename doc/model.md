# kd1s_model

kd1s_model (model/kd1s_model.sv) is the real-number SystemVerilog model of kd1s_top. It follows the
converter's charge equations on the edges of its clock, so it runs the long records that the SNDR row
needs, and it stands in for the converter in the logic bench. Every analog parameter enters as a real
plusarg, and the model bench sets each of them from block simulations at the corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | bench clock, 800 MHz for 8 paths, 200 MHz for 16 |
| rst_n | in | active low, holds the Johnson counter at zero |
| test | in | high selects VTEST as the input |
| trim[4:0] | in | offset binary, 16 is no shift |
| vin | in, real | input in volts |
| d[PATHS-1:0] | out | path decisions, each held for one frame after its strobe |
| ck100 | out | frame clock, rising one clock period after P0 rises |

The parameter PATHS is 8 or 16. The timescale is 1 ns / 1 ps. The model draws its noise from its own
xorshift generator with Box-Muller, so Icarus (`iverilog -g2012`) and Verilator 5 (`--binary --timing`)
write identical codes.

## Timing

A Johnson counter of PATHS/2 stages advances on every rising clock edge, and phase Pk is high for PATHS/2
periods from edge k. Path k tracks while Pk is high and samples on its falling edge, where the comparator
strobes INT. D[k] changes comp_delay_ns after the strobe. The transfer's charge reaches the integrator
as one step at its half-charge time, which depends on the decision and the input. The path leaves SUM
on the edge where Pk rises, the same edge on which path k + PATHS/2 strobes. The trim array injects its
charge once per frame, on the edge where P0 falls. ck100 rises on edge 1 and falls on edge
1 + PATHS/2, so the first half of the decisions is captured on its rising edge and the second half on
its falling edge, as in the transistor converter.

## Equations

Between edges the plate of every tracking path settles towards VS through the input switch:

    v_plate(t + T) = VS + (v_plate(t) − VS)·exp(−T / (Ron·Cs))

and each track starts from the plate's last DAC level (VREF or 0). VS is VIN, or VTEST while test is
high. At the strobe the plate takes a Gaussian sample of sqrt(kT/Cs), and the decision is

    D = 1 when INT + Vos > VTH.

The transfer moves the settled integrator output INT* by

    ΔINT* = (Cs/CF)·(v_plate − VDAC + Vos) − (q_D + s_D·v_plate)/CF − (Cs/CF)·(INT* − VCM)/A

where VDAC is VREF for D = 1 and 0 for D = 0, q_D and s_D are the slice's excess charge per transfer
(offset and slope in the input), Vos is the OTA's input offset (SUM − VCM with INT at VCM) and A is the
OTA's DC gain. The plate of Cs tracks VCM and leaves SUM at VCM + Vos, so Vos reads as an input offset
of its own sign. The trim adds (code − 16)·Cu·VHALF/CF to INT* once per frame.

The step is taken at

    t_D = t0_D + t1_D·v_plate

after the strobe, where t0_D and t1_D are the transfer's half-charge time and its slope in the input.
INT follows INT* as a single pole of time constant 1/(2π·f_u), where f_u is the loop's unity-gain
frequency, and its slope is limited to I_tail/C_L. The comparator therefore sees the four transfers in
flight only partly settled. INT is clipped at the OTA's output range and INT* is not, because charge
beyond the range stays on SUM.

While INT lags INT*, SUM sits β·(INT − INT*) off its static level, where β = CF/(CF + C_SUM) is the
loop's feedback factor. A path that leaves SUM keeps that charge on its plate, so every departure moves
INT* by

    ΔINT* = (Cs/CF)·β·(INT − INT*).

This term has no mean in a linear loop whose kicks all arrive at the same time. The D = 0 transfer
at a high input arrives later than the others (t1_0 > 0), so the kick of the path that strobed one
edge before a departure is settled less after a zero, and SUM is below VCM on average as the paths
leave.

## Parameters

Every value is measured by measure/blocks.py at the corner through the corner's header and netlist.
The values are those of the ss corner (1.08 V, 125 °C, wcs passives), printed by the model bench at ss on
commit 1dfc043.

| Plusarg | Meaning | Block run | Value at ss | Default |
|---|---|---|---|---|
| cs, cf, trim_unit | Cs, CF and one trim unit | cap_cmim at their drawn sizes, AC at 1 MHz | 109.86, 439.54 and 4.373 fF | 100, 400 and 4 fF |
| vcm, vth, vhalf, vtest | divider taps, scaled to the bench's VREF | kd1s_divider operating point with its loads, TEST low and high | 0.600, 0.600, 0.450 and 0.450 V | the same |
| vref | reference | the bench's VREF | 0.9 V | 0.9 V |
| ugf_mhz, cload_ff | loop unity-gain frequency and OTA load | integrator deck, speed state (four paths in transfer) | 262.1 MHz, 436.2 fF | 262 MHz, 370 fF |
| beta | feedback factor, SUM over INT at 20 MHz | the same deck | 0.3214 | 0 |
| tail_ua, gain_db | OTA tail current and peak DC gain | kd1s_ota operating point and DC sweep | 402.5 µA, 44.3 dB | 150 µA, 45 dB |
| int_min, int_max | OTA output range (gain within 6 dB of its peak) | the same sweep | 0.282 and 0.771 V | 0.29 and 0.75 V |
| ota_offset_mv | SUM − VCM where the OTA's output crosses 0.6 V | the same sweep | −1.296 mV | 0 |
| comp_delay_ns | strobe to D, slower edge at 10 mV | comparator deck with a capture flop | 0.273 ns | 0.3 ns |
| comp_offset_mv | comparator input offset | the same deck, INT stepped ±8 to ±0.25 mV about VTH | +1.5 mV | 0 |
| ron | largest input-switch resistance over 0.1 to 0.8 V | switch deck and measure/switchres.py | 938.8 Ω | 733 Ω |
| qerr0_fc, qslope0_fc, qerr1_fc, qslope1_fc | slice charge beyond Cs·(VDAC − VS), for D = 0 and 1 | charge deck with SUM held by a source (Charge run) | −0.115 fC, −1.764 fC/V, +1.853 fC, −2.335 fC/V | 0 |
| transfer0_ns, transfer_slope0_ns, transfer1_ns, transfer_slope1_ns | strobe to half of the transfer's charge on SUM, for D = 0 and 1 | the same run | 0.827 ns, +0.340 ns/V, 0.910 ns, −0.045 ns/V | 0.3 ns, 0, 0.3 ns, 0 |
| noise_uv | sqrt(kT/Cs) at the corner's temperature | from cs | 223.7 µV | 0 |
| seed, int_start | noise seed and starting INT | set by the bench for each record | | 1, 0.6 V |

The default values in the model serve the logic bench only. The model bench passes every plusarg.

### Charge run

The slice's transfer charge depends on its own decisions over the previous few frames. At 0.15 V with
SUM held at VCM, a D = 0 transfer that follows a one carries about 0.65 fC less than one that follows a
long run of zeros, and the difference decays over about five frames (charge deck by hand at ss with
0.02 ns steps). The earlier charge run, which gave
each level and decision a group of five equal transfers, read −1.02 fC for the D = 0 group at 0.15 V
after a group of ones and −0.23 fC after a group of zeros (charge deck of commit e4c72cb by hand at
ss), so its figures were set by the order of the groups. The charge run therefore gives each input
level the decision pattern that the loop makes there, a one wherever the running sum of VS/VREF passes
a whole count (001000 at 0.15 V, 111011 at 0.75 V). Each level runs 12 frames to
settle and then 18 frames in which every transfer is read alone, from 0.1 ns before the path joins
SUM to 4.9 ns after it has left. INT is set against VTH at each strobe to the middle of where the
ideal loop puts it, half a D = 0 step above VTH for a one and half a D = 1 step below it for a zero,
because the comparator's speed sets when the DAC moves. The half-charge time is read from the current
into SUM over the 4.9 ns after the strobe. The errors and the half-charge times of each decision are
averaged at each level, and the line through 0.15 and 0.75 V gives the offset and slope.

## SNDR procedure

The stream is the path-sum code of every frame, formed as the logic forms it. The input is a sine of
VREF/4 amplitude (−6 dBFS) about VREF/2. measure/sndr.py takes a Hann window over the record, counts the
tone bin and three bins either side as signal, and every other bin up to 3.125 MHz, less the lowest
three, as noise and distortion. Signal and noise powers are summed over 64 records before the ratio.

Every record holds 2^14 frames and is coherent: its tone has an odd whole number of cycles in the
record. The cycle counts are every odd count whose tone lies within ±10 % of 1 MHz (149 to 179 cycles,
0.91 to 1.09 MHz), each with four records. Each record has its own seed, which sets the tone's phase,
the integrator's start within ±0.1 V of VTH and the sampling noise, and 16 frames run before the record
starts. The pooled figure comes from Verilator. The first record is run in Icarus as well, and the bench
fails unless the two write identical codes and give SNDR within 0.01 dB.

The spread of tones is needed because the first-order loop's idle tones move the figure by up to 1.5 dB
between neighbouring tone bins. With 32 records at a single cycle count the figure moved by 0.43 dB
between 2^13 and 2^15 frames (block values of the ss corner, commit c09d374). With the tones spread it
moves by 0.13 and 0.14 dB from one record length to the next (Results).

The bench writes spectrum.csv into its run folder for the datasheet. It holds the spectrum of the
first 8-path record of the plan (149 cycles, 0.909 MHz, seed 9490), not the pooled one, because the
pooled records each put their tone in a different bin. The file has the header line
`frequency_hz,power_dbfs` and one line for every FFT bin from DC to 50 MHz (8193 lines). The window and
mean removal are those of the SNDR, and the power is given against a full-scale sine (4 codes of
amplitude), so the −6 dBFS tone reads −6.0 dB in its bin. A bin with no power is floored at −300 dBFS.

The 16-path version runs the same model with PATHS = 16 at a 200 MHz clock, so a code from 0 to 16
comes every 80 ns. Its records hold 2^12 frames, with 33 cycle counts within ±10 % of 1 MHz, two records
each, in the same band.

## Results

| Figure | Value | Run |
|---|---|---|
| sndr_db (8 paths) | 40.71 dB | local CI run of 63f2c3a |
| sndr_db (8 paths) with the slice's trial release order | 40.46 dB | model bench at ss on commit 1dfc043 |
| sndr16_db (16 paths at 200 MHz) | 23.73 dB | the same run |
| Icarus against Verilator, 8 and 16 paths | identical codes, 0.000 dB | the same run |
| sndr_db and sndr16_db before the transfer timing and departure charge | 42.06 and 23.54 dB | model bench at ss on commit 74589f3 |
| sndr_db before the OTA offset entered the model | 42.64 dB | `make model-lengths` on commit b055944 |
| sndr16_db before the OTA offset | 23.55 dB | the same run |
| sndr_db at 2^13, 2^14 and 2^15 frames | 42.51, 42.64 and 42.78 dB | the same run |
| sndr_db with tests/faults/wide_bias_diode.patch | 42.24 dB against 42.37 dB without it (ugf 149.3 against 262.2 MHz, tail 211.3 against 402.5 µA) | model bench at ss on a patched copy of c09d374, with the earlier 32-record procedure |

The sndr row (at least 45 dB) and its 48 dB stretch are not met. The figure fell by 1.6 dB when the
transfers were timed and the departure charge entered the model. Each transfer now lands about 0.9 ns
after its strobe instead of 0.27 ns, so the comparator sees less of the last kick, and removing the
comparator delay alone was worth 0.26 dB under Ceiling. The drop is larger than the spread that DC
shifts give there, and its split between the two terms has not been measured. The Ceiling table below
was made with the earlier model.

## Ceiling

The loop is a first-order modulator at 800 MHz, and the path sum is a boxcar of eight decisions
decimated to 100 MHz. The boxcar passes the shaped noise near every multiple of 100 MHz into the band,
so the in-band noise is set by the loop and the frame rather than by the blocks. The table replaces the
block values of the ss corner one group at a time, on the 64 records of the figure (block values of the
`make model-lengths` run above, model run by hand).

| Model | SNDR |
|---|---|
| every block as measured | 42.64 dB |
| every block ideal (no delay, settling, leak, clip, offset, noise or charge error) | 42.43 dB |
| ideal blocks with the sampling noise | 42.52 dB |
| as measured, DC gain infinite | 42.54 dB |
| as measured, no clip | 42.64 dB |
| as measured, comparator delay removed | 42.90 dB |
| as measured, OTA infinitely fast | 43.12 dB |
| as measured, OTA and comparator both ideal | 43.12 dB |
| as measured, sampling noise 1 mV and 3 mV rms | 42.63 and 42.45 dB |
| as measured, trim codes 8, 12, 20, 24 and 28 (−18, −9, +9, +18 and +27 mV) | 43.76, 42.60, 42.54, 44.07 and 42.65 dB |

The blocks at ss cost nothing against ideal ones, and an ideal OTA and comparator gain less than 0.5 dB.
The figure sits at the ceiling of the architecture, which the ideal calculation puts at about 42 to
44 dB, below the 45 dB row. A DC shift of ±18 mV by the trim raises the figure by 1.1 to 1.4 dB, while
±9 and +27 mV leave it within 0.1 dB, so the gain follows the idle tones at particular levels and still
stays below 45 dB. Added noise lowers the figure. Reaching 45 dB needs another loop order or a longer
decimation than the 8-decision path sum, and neither is within this architecture.

## Agreement with the transistors

At ss the accuracy bench runs the model beside the transistors. After the transistor run it makes the
same block runs in a folder of its own, builds the model in Icarus, and converts the same input with
the trim code that the transistor search chose. The model's corrected mean code is counted over 64
frames after 16 settling frames with the charge-balance correction of measure/codeavg.py, using the
settled INT* at the window's ends. The bench prints model_code, transistor_code and model_error_pct,
the difference of the two codes in percent of the 8-code full scale.

| Input | Trim code | Transistors | Model | model_error_pct | Run |
|---|---|---|---|---|---|
| 0.15, 0.45 and 0.75 V | 19 | 1.3653, 4.0070 and 6.6562 | 1.3728, 4.0185 and 6.6813 | 0.093, 0.143 and 0.313 %FS | local CI run of 63f2c3a |
| 0.15 V | 19 | 1.3699 | 1.3910 | 0.264 %FS | accuracy at ss, commit 1dfc043 |
| 0.45 V | 19 | 4.0188 | 4.0332 | 0.180 %FS | the same run |
| 0.75 V | 19 | 6.6677 | 6.6668 | 0.010 %FS | the same run |
| 0.15, 0.45 and 0.75 V, charge run only | 19 | the same | 1.3891, 4.0513 and 6.7137 | 0.241, 0.406 and 0.576 %FS | accuracy at ss, commit fc68b59 |
| 0.15 and 0.45 V, grouped charge run | 19 | 1.3684 and 4.0183 | 1.4338 and 4.0485 | 0.817 and 0.378 %FS | accuracy at ss, commit 74589f3 |

The row model_agreement (at most 0.5 %FS at 0.15, 0.45 and 0.75 V) is met at all three inputs. The
runs of 1dfc043, fc68b59 and 74589f3 simulated the slice with a trial release order (6 µm done_bar
pull-up) that was later reverted, and the CI run of 63f2c3a the current slice. The transistor codes of
fc68b59 and 1dfc043 are the same, because neither commit changed the converter.

Two terms carry the agreement. The charge run with the loop's own decision pattern moved the model at
0.15 V from 7.4 to 2.2 mV above the transistors. The rest was the charge that the paths take away as
they leave SUM. The transistor waveforms of the fc68b59 run give SUM − VCM at every departure, and the
static part of it follows from the OTA sweep at the INT of each departure:

| Input | SUM − VCM at departures | static part | dynamic part |
|---|---|---|---|
| 0.15 V | −1.50 mV | −0.55 mV | −0.95 mV |
| 0.45 V | −4.47 mV | −1.29 mV | −3.18 mV |
| 0.75 V | −4.24 mV | −2.30 mV | −1.93 mV |

The model already held the static part (Vos and the finite gain). The dynamic part has a mean
because the D = 0 transfer at 0.45 and 0.75 V reaches half its charge 0.1 to 0.2 ns later than the
D = 1 transfer, so a departure that follows a zero finds more of that kick unsettled. The departure
equation with the measured half-charge times and β gives this term without a fitted value. It moves the
model's code by +0.3, −2.0 and −6.1 mV at 0.15, 0.45 and 0.75 V (model by hand with the block values
of the 1dfc043 run, with and without β). At 0.45 V it carries most of the measured −3.18 mV, and at
0.75 V it is three times the measured −1.93 mV, so the agreement at 0.75 V rests in part on errors of
opposite sign, and the single-step transfer is the likely cause.

A model whose OTA slews with its measured current limits (208 µA sourced and 149 µA sunk at INT =
0.6 V) with the same departure equation, but with every transfer at the comparator delay, moved the
codes by less than 0.3 mV. The OTA's large-signal asymmetry is therefore not the carrier. Clipping INT*
at the OTA's range lost charge at 0.75 V once the transfers were timed, and the model then read 15 mV
low there, so only INT is clipped.

## Cost

The model bench at ss takes 105 CPU seconds (model bench at ss on commit 1dfc043, 1 min 41 s wall),
10 s more than on 74589f3 because the charge run now simulates 60 frames instead of 21. The feedback
factor comes from the integrator deck and the half-charge times from the charge run's current, so
neither adds a block run. At ss the agreement adds about 70 s to each accuracy run, the block runs and
one Icarus conversion (block runs by hand with the ss header of the 1dfc043 accuracy run). The accuracy
bench skips the model at every other corner.
