# Sensitivity: Eq. 5 average slope of delay and power over supply and temperature

Written by `char/sensitivity.py` (`make sensitivity`). Eq. 5 of the HRLPFF paper: AS = 1/(i-1) sum |D_k - D_(k-1)| over i samples. Bench: char/ffbench.py (every flip-flop side by side; ours from the Magic R+C extraction, dfxtp_1 from the kit netlist), tt models, clock slew 50 ps (20-80 %), 5 fF on Q. Delay: Eq. 2 (CLK->Q rise + fall) / 2. Power: (dynamic at 100 MHz with D toggling every cycle + static over the 8 states) / 2, as the paper.

- Supply sweep: 1.60, 1.65, 1.70, 1.75, 1.80, 1.85, 1.90, 1.95, 2.00 V (25 C): AS per 0.05 V step.
- Temperature sweep: -40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125 C (1.80 V): AS per 15 C step.
- Routine check: the ten slopes of Table IV (tests/fixtures/hrlpff_table4_slopes.txt) give AS = 0.237, which rounds to the paper's 0.24.

| cell | supply vs delay (ps / 0.05 V) | supply vs power (uW / 0.05 V) | temperature vs delay (ps / 15 C) | temperature vs power (nW / 15 C) |
|---|---|---|---|---|
| stoicell__tgff_1 | 23.56 | 0.2802 | 2.27 | 14.15 |
| sky130_fd_sc_hd__dfxtp_1 | 10.53 | 0.1399 | 0.33 | 13.47 |

## Samples

| cell | 1.6 V | 1.65 V | 1.7 V | 1.75 V | 1.8 V | 1.85 V | 1.9 V | 1.95 V | 2.0 V |
|---|---|---|---|---|---|---|---|---|---|
| stoicell__tgff_1 delay (ps) | 529.9 | 492.9 | 461.3 | 434.0 | 410.4 | 389.8 | 371.6 | 355.6 | 341.4 |
| stoicell__tgff_1 power (uW) | 3.906 | 4.155 | 4.413 | 4.679 | 4.954 | 5.238 | 5.531 | 5.834 | 6.148 |
| sky130_fd_sc_hd__dfxtp_1 delay (ps) | 256.1 | 239.8 | 225.9 | 213.8 | 203.3 | 194.0 | 185.7 | 178.4 | 171.8 |
| sky130_fd_sc_hd__dfxtp_1 power (uW) | 1.855 | 1.979 | 2.107 | 2.238 | 2.375 | 2.516 | 2.664 | 2.816 | 2.974 |

| cell | -40 C | -25 C | -10 C | 5 C | 20 C | 35 C | 50 C | 65 C | 80 C | 95 C | 110 C | 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stoicell__tgff_1 delay (ps) | 422.1 | 419.3 | 416.5 | 413.8 | 411.2 | 408.8 | 406.5 | 404.3 | 402.3 | 400.4 | 398.7 | 397.1 |
| stoicell__tgff_1 power (uW) | 4.907 | 4.917 | 4.927 | 4.938 | 4.950 | 4.962 | 4.976 | 4.991 | 5.007 | 5.025 | 5.043 | 5.063 |
| sky130_fd_sc_hd__dfxtp_1 delay (ps) | 205.5 | 204.9 | 204.4 | 203.8 | 203.4 | 203.0 | 202.7 | 202.4 | 202.2 | 202.0 | 201.9 | 201.8 |
| sky130_fd_sc_hd__dfxtp_1 power (uW) | 2.323 | 2.334 | 2.346 | 2.358 | 2.371 | 2.384 | 2.397 | 2.411 | 2.425 | 2.440 | 2.455 | 2.471 |

