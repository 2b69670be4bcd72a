# Sensitivity: Eq. 5 average slope of delay and power over supply and temperature

Written by `char/sensitivity.py` (`make sensitivity`). Eq. 5 of the HRLPFF paper: AS = 1/(i-1) sum |D_k - D_(k-1)| over i samples. Bench: char/ffbench.py (every flip-flop side by side; ours from the Magic R+C extraction, dfxtp_1 from the kit netlist), tt models, clock slew 50 ps (20-80 %), 5 fF on Q. Delay: Eq. 2 (CLK->Q rise + fall) / 2. Power: (dynamic at 100 MHz with D toggling every cycle + static over the 8 states) / 2, as the paper.

- Supply sweep: 1.60, 1.65, 1.70, 1.75, 1.80, 1.85, 1.90, 1.95, 2.00 V (25 C): AS per 0.05 V step.
- Temperature sweep: -40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125 C (1.80 V): AS per 15 C step.
- Routine check: the ten slopes of Table IV (tests/fixtures/hrlpff_table4_slopes.txt) give AS = 0.237, which rounds to the paper's 0.24.

| cell | supply vs delay (ps / 0.05 V) | supply vs power (uW / 0.05 V) | temperature vs delay (ps / 15 C) | temperature vs power (nW / 15 C) |
|---|---|---|---|---|
| stoicell__diceff_1 | 19.83 | 0.7811 | 2.04 | 147.42 |
| stoicell__drrhff_1 | 35.43 | 0.3300 | 4.56 | 19.40 |
| stoicell__hrlpff_1 | 33.98 | 0.5851 | 9.44 | 39.02 |
| stoicell__hrlpffb_1 | 29.79 | 0.5877 | 8.05 | 39.85 |
| stoicell__tgff_1 | 23.73 | 0.2787 | 2.33 | 14.10 |
| stoicell__tmrff_1 | 49.58 | 0.8386 | 2.48 | 45.28 |
| sky130_fd_sc_hd__dfxtp_1 | 10.53 | 0.1399 | 0.34 | 13.49 |

## Samples

| cell | 1.6 V | 1.65 V | 1.7 V | 1.75 V | 1.8 V | 1.85 V | 1.9 V | 1.95 V | 2.0 V |
|---|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 delay (ps) | 467.4 | 437.2 | 411.2 | 388.5 | 368.5 | 350.9 | 335.3 | 321.3 | 308.8 |
| stoicell__diceff_1 power (uW) | 11.616 | 12.325 | 13.054 | 13.803 | 14.573 | 15.364 | 16.176 | 17.010 | 17.865 |
| stoicell__drrhff_1 delay (ps) | 747.8 | 691.6 | 643.8 | 602.8 | 567.4 | 536.5 | 509.4 | 485.5 | 464.4 |
| stoicell__drrhff_1 power (uW) | 4.490 | 4.784 | 5.088 | 5.402 | 5.726 | 6.061 | 6.407 | 6.763 | 7.130 |
| stoicell__hrlpff_1 delay (ps) | 710.7 | 655.9 | 609.6 | 570.1 | 536.2 | 506.8 | 481.2 | 458.7 | 438.9 |
| stoicell__hrlpff_1 power (uW) | 7.882 | 8.407 | 8.950 | 9.509 | 10.085 | 10.678 | 11.289 | 11.917 | 12.563 |
| stoicell__hrlpffb_1 delay (ps) | 630.5 | 582.6 | 542.1 | 507.5 | 477.8 | 451.9 | 429.4 | 409.6 | 392.1 |
| stoicell__hrlpffb_1 power (uW) | 7.974 | 8.502 | 9.046 | 9.608 | 10.186 | 10.782 | 11.395 | 12.026 | 12.676 |
| stoicell__tgff_1 delay (ps) | 534.9 | 497.6 | 465.8 | 438.4 | 414.6 | 393.8 | 375.5 | 359.4 | 345.0 |
| stoicell__tgff_1 power (uW) | 3.895 | 4.143 | 4.399 | 4.664 | 4.937 | 5.219 | 5.511 | 5.813 | 6.124 |
| stoicell__tmrff_1 delay (ps) | 1142.4 | 1065.2 | 999.0 | 944.5 | 892.2 | 851.8 | 810.2 | 776.2 | 745.8 |
| stoicell__tmrff_1 power (uW) | 11.476 | 12.219 | 12.987 | 13.779 | 14.603 | 15.457 | 16.332 | 17.242 | 18.185 |
| sky130_fd_sc_hd__dfxtp_1 delay (ps) | 256.0 | 239.9 | 225.9 | 213.8 | 203.3 | 194.0 | 185.7 | 178.4 | 171.8 |
| sky130_fd_sc_hd__dfxtp_1 power (uW) | 1.855 | 1.979 | 2.107 | 2.238 | 2.375 | 2.516 | 2.664 | 2.816 | 2.974 |

| cell | -40 C | -25 C | -10 C | 5 C | 20 C | 35 C | 50 C | 65 C | 80 C | 95 C | 110 C | 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 delay (ps) | 360.8 | 362.4 | 364.1 | 365.9 | 367.9 | 369.9 | 372.0 | 374.2 | 376.4 | 378.7 | 380.9 | 383.3 |
| stoicell__diceff_1 power (uW) | 13.897 | 14.057 | 14.215 | 14.370 | 14.523 | 14.673 | 14.820 | 14.965 | 15.107 | 15.247 | 15.384 | 15.518 |
| stoicell__drrhff_1 delay (ps) | 593.8 | 590.4 | 586.5 | 572.3 | 568.6 | 564.9 | 561.3 | 557.8 | 554.4 | 551.2 | 548.1 | 543.6 |
| stoicell__drrhff_1 power (uW) | 5.655 | 5.670 | 5.685 | 5.703 | 5.720 | 5.739 | 5.759 | 5.779 | 5.801 | 5.822 | 5.845 | 5.868 |
| stoicell__hrlpff_1 delay (ps) | 586.2 | 573.4 | 561.4 | 549.9 | 539.5 | 529.7 | 520.5 | 511.9 | 503.8 | 496.2 | 489.0 | 482.3 |
| stoicell__hrlpff_1 power (uW) | 9.910 | 9.951 | 9.992 | 10.031 | 10.072 | 10.112 | 10.152 | 10.191 | 10.231 | 10.268 | 10.305 | 10.339 |
| stoicell__hrlpffb_1 delay (ps) | 519.8 | 509.2 | 499.1 | 489.4 | 480.6 | 472.3 | 464.4 | 457.1 | 450.1 | 443.5 | 437.2 | 431.3 |
| stoicell__hrlpffb_1 power (uW) | 10.011 | 10.051 | 10.092 | 10.132 | 10.172 | 10.213 | 10.254 | 10.295 | 10.335 | 10.375 | 10.413 | 10.449 |
| stoicell__tgff_1 delay (ps) | 426.6 | 423.7 | 420.8 | 418.1 | 415.5 | 412.9 | 410.6 | 408.3 | 406.2 | 404.3 | 402.5 | 400.9 |
| stoicell__tgff_1 power (uW) | 4.891 | 4.900 | 4.910 | 4.921 | 4.933 | 4.946 | 4.959 | 4.974 | 4.990 | 5.007 | 5.026 | 5.046 |
| stoicell__tmrff_1 delay (ps) | 903.1 | 900.8 | 898.9 | 898.0 | 893.0 | 890.6 | 888.1 | 885.6 | 883.1 | 880.6 | 878.1 | 875.7 |
| stoicell__tmrff_1 power (uW) | 14.454 | 14.484 | 14.516 | 14.550 | 14.590 | 14.630 | 14.674 | 14.722 | 14.773 | 14.829 | 14.888 | 14.952 |
| sky130_fd_sc_hd__dfxtp_1 delay (ps) | 205.5 | 204.9 | 204.4 | 203.9 | 203.4 | 203.0 | 202.7 | 202.4 | 202.2 | 202.0 | 201.9 | 201.9 |
| sky130_fd_sc_hd__dfxtp_1 power (uW) | 2.323 | 2.334 | 2.346 | 2.358 | 2.371 | 2.384 | 2.397 | 2.411 | 2.425 | 2.440 | 2.455 | 2.471 |

