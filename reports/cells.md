# Stoicell cells: area

Measured on the cells built from source by `make` (FIXED_BBOX of the Magic layout). Height 2.72 um; site 0.46 um. Ratio to sky130_fd_sc_hd__dfxtp_1 (7.36 x 2.72 = 20.02 um2). Transistors counted in the hand reference netlist (equal to the layout: LVS).

| cell | width (um) | area (um2) | sites | transistors | area / dfxtp_1 |
|---|---|---|---|---|---|
| stoicell__celem2_1 | 5.06 | 13.76 | 11 | 12 | 0.69 |
| stoicell__cgcelem2_1 | 2.76 | 7.51 | 6 | 6 | 0.37 |
| stoicell__diceff_1 | 19.32 | 52.55 | 42 | 38 | 2.62 |
| stoicell__drrhff_1 | 18.40 | 50.05 | 40 | 38 | 2.50 |
| stoicell__hrlpff_1 | 29.44 | 80.08 | 64 | 70 | 4.00 |
| stoicell__hrlpffb_1 | 29.44 | 80.08 | 64 | 72 | 4.00 |
| stoicell__maj3_1 | 4.14 | 11.26 | 9 | 12 | 0.56 |
| stoicell__maj3_2 | 4.14 | 11.26 | 9 | 14 | 0.56 |
| stoicell__tgff_1 | 9.20 | 25.02 | 20 | 22 | 1.25 |
| stoicell__tmrff_1 | 29.44 | 80.08 | 64 | 80 | 4.00 |
