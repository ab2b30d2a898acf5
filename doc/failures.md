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

## Benches

**ngspice measures inside .control.** The comparator bench used `max()`, which ngspice lacks, and read
`.meas` results as vectors, which they are not inside `.control`. The measures moved into `.control`
and the slower edge is taken with abs().

## Whole converter

**Integrator at the rail after the first hold.** The first converter run started from an operating point
with four paths in transfer and metastable comparators. When they resolved, INT fell from 0.6 V to
0.04 V within 3 ns and stayed there through the first hold, so the first window read 2.04 codes against
2.67 (smoke run at tt, 0.30 V, outside CI). The bench now runs the clock for two frames before the first
hold, and the code averaging refuses a window whose holds find INT outside 0.35 to 0.85 V.
