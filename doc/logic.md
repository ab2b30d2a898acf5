# kd1s_logic

kd1s_logic is the converter's digital back end (rtl/kd1s_logic.sv, SystemVerilog). It captures the
eight path decisions of every frame, delivers their sum as CODE, and in TEST mode adds 1024 codes into
a 14-bit total that the tester reads serially to set TRIM. It holds 44 flip-flops and runs on CK100
alone, using both of its edges. A frame is one period of CK100 (10 ns).

## Ports

| Port | Direction | Function |
|---|---|---|
| CK100 | in | frame clock from kd1s_clkgen |
| RST_N | in | active low, asynchronous reset |
| TEST | in | high selects VTEST as the converter's input and starts a trim reading |
| D[7:0] | in | path decisions, each held for one frame after its strobe |
| CODE[3:0] | out | path-sum code, 0 to 8, one per frame |
| SDO | out | serial total, most significant bit first, low while SDO_VALID is low |
| SDO_VALID | out | high while SDO carries a bit of the total |

## Normal operation

D[0] to D[3] are captured on the rising edge of CK100 and D[4] to D[7] on its falling edge. The four
early bits of one rising edge and the four late bits of the falling edge after it are the decisions of
eight consecutive strobes, and their population count is registered into CODE on the next rising edge.
The converter's setup and hold margins at the two capture edges are given in the README (Ports of
kd1s_top).

## Registers

| Register | Bits | Clock edge | Function |
|---|---|---|---|
| reset_sync | 2 | rising | releases the internal reset on the second rising edge after RST_N rises |
| early | 4 | rising | D[3:0] |
| late | 4 | falling | D[7:4] |
| CODE | 4 | rising | population count of early and late |
| test_sync | 3 | rising | two synchroniser stages for TEST and the previous level for the rise detect |
| state | 2 | rising | idle, settle, sum, shift |
| count | 10 | rising | frames of the settle, sum and shift states |
| total | 14 | rising | accumulator, then shift register |
| SDO_VALID | 1 | rising | high during the shift state |

Every register is cleared by the internal reset, which RST_N asserts at once.

## Timing

The logic is constrained at 100 MHz with a 5 % derate at the slow and fast Liberty corners.

| Path | From | To | Time available |
|---|---|---|---|
| early capture | D[3:0] | early, rising edge | set by the converter's strobes |
| late capture | D[7:4] | late, falling edge | set by the converter's strobes |
| late to CODE | falling edge | rising edge | 5 ns (half a frame) |
| every other register path | rising edge | rising edge | 10 ns |
| TEST | pin | first synchroniser stage | asynchronous |
| RST_N release | pin | reset_sync | asynchronous |
| outputs | rising edge | CODE, SDO_VALID (registers), SDO (one AND gate) | one frame, sampled by the tester |

The falling-edge register feeds the popcount adder of the next rising edge, so the late bits cross from
one clock edge to the other inside the logic and nowhere else. TEST and RST_N are asynchronous to CK100
and are used only after two register stages, so their pin paths need no timing beyond the first stage.

## Trim reading

One total is produced for each rising edge of TEST. TEST passes through two synchroniser stages, so the
reading starts on the third rising edge of CK100 after TEST rises (edge 0 below). The logic then waits 16
frames while the converter settles on VTEST, adds 1024 codes into the total and shifts it out.

| Rising edges after the start | Action |
|---|---|
| 1 to 16 | settle |
| 17 to 1040 | add the CODE value that was registered on the edge before (the codes of edges 16 to 1039) |
| 1040 to 1053 | SDO_VALID is high after each of these edges, and SDO carries bit 13 down to bit 0 |
| 1054 | SDO_VALID falls, and the logic is idle |

The largest total is 8192. After the last bit the logic stays idle until TEST has been low for at least
one frame and rises again. TRIM may be changed only while TEST is low.

The rule exists because a tester that keeps TEST high after the last bit and moves TRIM later would,
with a repeating accumulator, receive a second total that is partly summed at the old code. If TRIM
moves 500 frames after the last bit for an 18 mV correction, 484 of the 1024 codes of that total are
summed at the old code, so by hand calculation it carries about 8.5 mV of offset that has already been
removed, and the search walks away from a correct code. With one total per rise of TEST, the tester
drops TEST, sets TRIM and raises TEST again for every reading.

## Special cases

If TEST falls before the last bit has been shifted out, the reading is abandoned on the third rising
edge of CK100 after the fall, SDO_VALID falls and no total is delivered. A total therefore never
contains codes converted after TEST has dropped, when TRIM may have moved.

RST_N clears every register at once. The internal reset is released on the second rising edge of CK100
after RST_N rises, and the first code of real decisions appears on the fourth. CODE is zero until then.
A TEST that is already high when reset is released counts as a rise and starts a reading.

## Verification

`signoff sim signoff/zappathsense.toml logic` runs the logic bench (`python3 -m measure.logic`), which
builds and runs two testbenches from source and prints the figures below.

tb/kd1s_logic_tb.sv connects kd1s_logic to the real-number model (kd1s_model) at its default parameters
and is run in Icarus and in Verilator. The testbench samples every decision 4 ns after its strobe, counts
the decisions of each frame and checks every CODE against that count. It also checks SDO_VALID in every
frame against the schedule above. The input is held at 0.15, 0.45 and 0.75 V for 200 frames each and
then ramped from 0.1 to 0.8 V over 700 frames. Three totals are taken at 0.45 V, and each is checked
against the sum of the 1024 frame counts that it must cover and against the TEST and TRIM of each of
those frames. The first total is taken at TRIM 16. TEST then stays high for 1100 frames while TRIM moves
to 24, 500 frames after the last bit, and no second total may appear. TEST is dropped for four frames and
the second total is taken at TRIM 24. A reading at TRIM 8 is then abandoned after 400 frames, and the
third total is taken at TRIM 8. The totals must differ by 20.48 counts for each TRIM code (2.25 mV
against 0.9 V over 8192 decisions) within 10 %, which a total partly summed at the old code misses. A
failed check counts once, and the figure `failures` adds the counts of both simulators.

tb/kd1s_logic_reset_tb.sv drives kd1s_logic alone in Icarus with pseudo-random decisions. It holds
RST_N low from the start with D and TEST unknown for five frames while CK100 runs, releases it, takes a
whole reading, and asserts RST_N again in the middle of a second reading. CODE, SDO and SDO_VALID are
looked at 0.5 ns after every edge of CK100 and as RST_N falls, and each output that is unknown counts
once in `reset_unknowns`.

| Figure | Limit | Result |
|---|---|---|
| logic_failures | 0 | 0 of 21119 checks in each simulator |
| logic_reset_unknowns | 0 | 0 in 2887 looks at the outputs |
| CPU time | | 14 s for the whole bench, Verilator's build included |

The results are from `signoff sim signoff/zappathsense.toml logic --corner tt` on commit 9484958, with
the model of commit 0e6c4da. The totals were 4096, 4253 and 3932 at TRIM 16, 24 and 8 in both simulators.

The planted fault tests/faults/late_capture_edge.patch captures D[7:4] on the rising edge. On the same
run it fails logic_failures with 1527 failed checks in each simulator.
