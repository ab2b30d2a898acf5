# kd1s_logic

kd1s_logic is the converter's digital back end. It is written in SystemVerilog (rtl/kd1s_logic.sv) and
has not been built yet, so it stands in signoff/pending under the key `logic`. This page fixes its
behaviour so that the register-transfer code, its self-checking bench and the tester agree.

## Ports

| Port | Direction | Function |
|---|---|---|
| CK100 | in | frame clock from kd1s_clkgen |
| RST_N | in | active low, asynchronous reset |
| TEST | in | high selects VTEST as the converter's input and starts a trim reading |
| D[7:0] | in | path decisions, each held for one frame after its strobe |
| CODE[3:0] | out | path-sum code, 0 to 8, one per frame |
| SDO | out | serial total, most significant bit first |
| SDO_VALID | out | high while SDO carries a bit of the total |

## Normal operation

D[0] to D[3] are captured on the rising edge of CK100 and D[4] to D[7] on its falling edge, which gives
every bit more than 1.3 ns of setup and 4 ns of hold. CODE is the population count of the eight bits
of one frame, the four early bits of one rising edge and the four late bits of the falling edge after it.

## Trim reading

One total is produced for each rising edge of TEST. After the rise the logic waits 16 frames, adds 1024
codes into a 14-bit total (at most 8192) and shifts the total out on SDO, most significant bit first,
one bit per frame while SDO_VALID is high. It then stays idle until TEST has been low for at least one
frame and rises again. TRIM may be changed only while TEST is low.

The rule exists because a tester that keeps TEST high after the last bit and moves TRIM later would,
with a repeating accumulator, receive a second total that is partly summed at the old code. If TRIM
moves 500 frames after the last bit for an 18 mV correction, 484 of the 1024 codes of that total are
summed at the old code, so by hand calculation it carries about 8.5 mV of offset that has already been
removed, and the search walks away from a correct code. With one total per rise of TEST, the tester
drops TEST, sets TRIM and raises TEST again for every reading.

The logic bench must take two totals with a TRIM change between them, with TEST low across the change,
and check that the second total reflects only the new code.
