| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole converter, untrimmed corrected mean code error at 0.30 V over 32 clocks, typical | at most 5 | 0.4710 | %FS | tt | 0.4710 | 0.4710 | met on the schematic |
| Power drawn from VDD, VREF and IBIAS while converting | at most 2.5 | 2.1990 | mW | tt | 2.1990 | 2.1990 | met on the schematic |
| Residual offset, stretch goal, the short fixed-seed run | -2 to 2 | 4.4400 | mV | ss_cold sample 1 | -1.2900 | 4.4400 | missed (stretch) |
