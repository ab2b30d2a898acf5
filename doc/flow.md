# Logic flow

kd1s_logic is synthesised, placed and routed by the stock OpenROAD-flow-scripts of the ihp-sg13g2
platform ($FLOW_HOME), driven by flow/run_flow.sh with the design settings in flow/config.mk and the
constraints in flow/constraint.sdc. The script reads rtl/kd1s_logic.sv, runs the flow to its final
stage and then times the routed design once at each corner in its own OpenROAD session. The bench
`flow` prints its figures, and the flow rows of the specification judge them at tt only, because the
flow times its own slow and fast Liberty corners.

    make flow                                            # by hand, in build/flow
    signoff sim signoff/zappathsense.toml flow           # as the bench, in the run folder

The work folder is emptied at the start of every run, so every figure comes from reports of that run.
FLOW_CORES sets the flow's NUM_CORES (2 unless set, at most 4). Note that the platform's Liberty
copies are revision 0.1.3, while the PDK's own are 0.1.4.

## Settings

| Variable | Value | Purpose |
|---|---|---|
| PLATFORM | ihp-sg13g2 | stock platform |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog read by Yosys' read_slang |
| CORNERS | slow fast | both corners repaired |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | slow corner |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | fast corner |
| HOLD_SLACK_MARGIN | 0.05 ns | hold repair margin |
| CORE_UTILIZATION | 20 % | floorplan |
| PLACE_DENSITY | 0.6 | global placement |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree leaves |
| CTS_BUF_DISTANCE | 100 µm | clock tree root |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| MAKE_TRACKS | flow/tracks.tcl | Metal2 and Metal4 tracks on the 0.48 µm site pitch |
| FASTROUTE_TCL | flow/fastroute.tcl | global layer adjustment 0.3 on Metal2 to Metal5 |

## Constraints

CK100 is a 10 ns clock (100 MHz) on its port. D[3:0] are captured on its rising edge and D[7:4] on
its falling edge. The input delays take the margins that the convert bench finds at 0.30 V, 2.31 ns
of setup and 3.78 ns of hold at those edges (zappathsense, "Ports of kd1s_top"). At other inputs a
comparator decision that resolves late arrives later than these delays allow. Each group's delays
count from its own capture edge, with the latest arrival at the period less the setup margin and the
earliest at the hold margin.

| Ports | Clock edge | Max delay | Min delay |
|---|---|---|---|
| D[3:0] | CK100 rising | 7.69 ns | 3.78 ns |
| D[7:4] | CK100 falling | 7.69 ns | 3.78 ns |
| RST_N, TEST | CK100 rising | 2.0 ns | 0 |
| CODE[3:0], SDO, SDO_VALID (output delay) | CK100 rising | 2.0 ns | 0 |

Every input is driven by an sg13g2_buf_1 and every output drives 10 fF. A timing derate of 0.95 early
and 1.05 late is set in the constraints, and the flow carries it into the final SDC that the corner
timing reads.

## Figures

The bench prints the figures below. Routing violations are those left by the detailed router, read
from the route stage's metric `detailedroute__route__drc_errors` and from the last `DRT-0199` line of
its log, which must both be present and agree. Each corner is timed by its own OpenROAD session with only that corner's
Liberty, the final ODB, SDC and SPEF, and `report_checks -format slack_only` for setup and hold. The
worst group of the two corners is the figure. A missing report, an unreadable line, a missing CK100
group or a failed stage stops the bench with a non-zero exit.

| Figure | Row | Limit |
|---|---|---|
| flow.violations | flow_violations | at most 0 |
| flow.setup_slack_ns | flow_setup_slack | at least 0 ns |
| flow.hold_slack_ns | flow_hold_slack | at least 0 ns |

Setup and hold slack of each corner are also printed (setup_slack_slow_ns and so on) and gate nothing.
measure/flowreport.py reads the reports, and tests/test_flowreport.py tests it.

The routed logic is not checked by KLayout DRC or LVS here. The flow's own `make lvs` fails as
installed and is never called, and the routing figure covers only what the detailed router checks.

## Results

Figures are from `signoff sim signoff/zappathsense.toml flow` on commit 6f51623 with the
rtl/kd1s_logic.sv of 44 registers, on 2 cores. After routing the design has 316 standard cells
(4812 µm², 22.8 % of a 21098 µm² core).

| Figure | Slow | Fast | Bench |
|---|---|---|---|
| routing violations | | | 0 |
| setup slack | 2.258 ns | 2.305 ns | 2.258 ns |
| hold slack | 0.288 ns | 0.123 ns | 0.123 ns |

The least setup slack is at the D[3:0] inputs, where it is the 2.31 ns setup margin of the convert
bench at 0.30 V less the input buffer and the setup time of the flip-flop, plus the clock tree
latency. The least hold slack is between the first two stages of the TEST synchroniser at the fast
corner. The run took 145 s of wall time and 206 CPU seconds (flow, both corner timings and signoff)
on a machine shared with other runs, and CI adds it once.
