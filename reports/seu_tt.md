# Upset campaign, tt (25 C, 1.8 V)

Made by `make seu` (`seu/campaign.py full tt`) on the Magic R+C extractions of every Stoicell flip-flop with a storage-node list (`tests/cases/<cell>.seu`) and on the kit netlist of sky130_fd_sc_hd__dfxtp_1. Strike: Eq. 1 of the HRLPFF paper, 20 fC, tau1 0.1 ps, tau2 3 ps, charge drawn to ground from a node at 1, from VPWR into a node at 0; injected charge measured 20.030 / 20.030 fC (must be within 1 %). Every storage node singly and every pair of nodes within one latch, struck at 2.5 ns (master holds) and 3.5 ns (slave holds), stored 0 and 1. A strike fails when Q is wrong at 3.9 ns (the next active edge is at 4 ns) or at 5 ns (the state held after that edge); an active edge at 0.2 ns initialises both latches, the one at 2 ns stores D.

One ngspice session (libngspice, KLU, one thread) for all cells: model and netlist load 13 s; 984 campaign strikes and 1123 Qcrit bisection strikes in 279 transient runs (every cell struck in each run; copies in the bench, to share a cell's work: stoicell__diceff_1 1, stoicell__drrhff_1 1, stoicell__hrlpff_1 2, stoicell__hrlpffb_1 2, stoicell__tgff_1 1, stoicell__tmrff_1 2, sky130_fd_sc_hd__dfxtp_1 1; a copy starts its bisections when its strikes are done) in 5530 s: 0.38 strikes/s (19.8 s per run); 0 runs did not finish within the time limit; total 5573 s including the extraction check and strike-free runs.

| cell | nodes | pairs | strikes | failing strikes | single-node failures | pair failures | longest Q glitch, failing strike (ps) | longest Q glitch, surviving strike (ps) |
|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 | 8 | 12 | 80 | 10 | 0 | 10 | 1080 | 574 |
| stoicell__drrhff_1 | 9 | 16 | 100 | 12 | 0 | 12 | 1771 | 1213 |
| stoicell__hrlpff_1 | 15 | 49 | 256 | 0 | 0 | 0 | - | 212 |
| stoicell__hrlpffb_1 | 15 | 49 | 256 | 0 | 0 | 0 | - | 211 |
| stoicell__tgff_1 | 7 | 9 | 64 | 25 | 7 | 18 | 1874 | 374 |
| stoicell__tmrff_1 | 21 | 27 | 192 | 0 | 0 | 0 | - | 0 |
| sky130_fd_sc_hd__dfxtp_1 | 5 | 4 | 36 | 13 | 6 | 7 | 1660 | 190 |

### stoicell__diceff_1

Tried: MX1 MX2 MX3 MX4 SX1 SX2 SX3 SX4; pairs: every pair within master (MX1 MX2 MX3 MX4), slave (SX1 SX2 SX3 SX4).

Failures (phase, stored value):
- <MX1, MX2>: CLK=1 (master holds) stored 1
- <MX3, MX4>: CLK=1 (master holds) stored 1
- <SX1, SX2>: CLK=0 (slave holds) stored 0
- <SX1, SX3>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <SX1, SX4>: CLK=0 (slave holds) stored 1
- <SX2, SX3>: CLK=0 (slave holds) stored 1
- <SX2, SX4>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <SX3, SX4>: CLK=0 (slave holds) stored 0

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): MX1: 2, MX2: 2, MX3: 2, MX4: 2, SX4: 1, SX2: 1.

### stoicell__drrhff_1

Tried: M1A M1B M2A M2B S1 S2 X1 X2 Q; pairs: every pair within master (M1A M1B M2A M2B), slave (S1 S2 X1 X2 Q).

Failures (phase, stored value):
- <M1A, M2A>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <M1A, M2B>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <S1, S2>: CLK=1 (master holds) stored 1, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S1, Q>: CLK=1 (master holds) stored 1, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S2, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): M1A: 4, M1B: 4, M2A: 10, M2B: 10, S1: 9, X1: 9, S2: 10, X2: 10, Q: 3.

### stoicell__hrlpff_1

Tried: N1 N2 N3 N4 N5 N6 M N7 N8 N9 N10 N11 N12 Q Qb; pairs: every pair within master (N1 N2 N3 N4 N5 N6 M), slave (N7 N8 N9 N10 N11 N12 Q Qb).

No failing strike.

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): N1: 14, N2: 14, N3: 14, N4: 14, N5: 15, N6: 14, N7: 16, N8: 16, N9: 16, N10: 16, N11: 11, N12: 6.

### stoicell__hrlpffb_1

Tried: N1 N2 N3 N4 N5 N6 M N7 N8 N9 N10 N11 N12 Q Qb; pairs: every pair within master (N1 N2 N3 N4 N5 N6 M), slave (N7 N8 N9 N10 N11 N12 Q Qb).

No failing strike.

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): N1: 14, N2: 14, N3: 14, N4: 14, N5: 15, N6: 14, N7: 16, N8: 16, N9: 16, N10: 16, N11: 10, N12: 6.

### stoicell__tgff_1

Tried: M1 M2 M3 S1 S2 S3 Q; pairs: every pair within master (M1 M2 M3), slave (S1 S2 S3 Q).

Failures (phase, stored value):
- M1: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- S1: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- S2: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- S3: CLK=0 (slave holds) stored 0
- <M1, M2>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <M1, M3>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <M2, M3>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <S1, S2>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S1, S3>: CLK=1 (master holds) stored 0, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S1, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S2, S3>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S2, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S3, Q>: CLK=0 (slave holds) stored 0

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): S3: 3.

### stoicell__tmrff_1

Tried: A_M1 A_M2 A_M3 A_S1 A_S2 A_S3 A_Q B_M1 B_M2 B_M3 B_S1 B_S2 B_S3 B_Q C_M1 C_M2 C_M3 C_S1 C_S2 C_S3 C_Q; pairs: every pair within A_master (A_M1 A_M2 A_M3), A_slave (A_S1 A_S2 A_S3 A_Q), B_master (B_M1 B_M2 B_M3), B_slave (B_S1 B_S2 B_S3 B_Q), C_master (C_M1 C_M2 C_M3), C_slave (C_S1 C_S2 C_S3 C_Q).

No failing strike.

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): A_M1: 14, A_M2: 15, A_M3: 14, A_S1: 29, A_S2: 29, A_S3: 28, A_Q: 21, B_M1: 11, B_M2: 14, B_M3: 12, B_S1: 27, B_S2: 27, B_S3: 27, B_Q: 24, C_M1: 12, C_M2: 14, C_M3: 13, C_S1: 27, C_S2: 27, C_S3: 27, C_Q: 27.

### sky130_fd_sc_hd__dfxtp_1

Tried: a_466_413# a_634_159# a_891_413# a_1059_315# Q; pairs: every pair within master (a_466_413# a_634_159#), slave (a_891_413# a_1059_315# Q).

Failures (phase, stored value):
- a_466_413#: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- a_634_159#: CLK=1 (master holds) stored 0
- a_891_413#: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- a_1059_315#: CLK=0 (slave holds) stored 1
- <a_466_413#, a_634_159#>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <a_891_413#, a_1059_315#>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <a_891_413#, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <a_1059_315#, Q>: CLK=0 (slave holds) stored 1

## Critical charge (fC)

Single node, Eq. 1 scaled, in the phase where its latch holds (master 2.5 ns, slave 3.5 ns), for each stored value, by bisection to 0.05 fC between 0 and 40 fC (> 40: not at 40 fC). *Q fails*: the smallest charge at which the strike fails as defined above. *node flips*: the smallest charge at which the struck node itself is on the wrong side of VDD/2 0.4 ns after the strike (2.9 or 3.9 ns, before its phase ends) (a hardened cell may survive it). Table I of the HRLPFF paper gives one number per flip-flop (22 nm, 0.8 V; a node-level critical charge, since it lists 1.02 fC for HRLPFF, which tolerates every single-node upset), shown for comparison only. The kit's dfxtp_1 netlist has no diffusion areas, so no junction capacitance: it is not an extraction.

| cell | node | latch | Qcrit, Q fails (min) | Q fails, stored 0 | Q fails, stored 1 | node flips, stored 0 | node flips, stored 1 | node flips (min) | paper, Table I |
|---|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 | MX1 | master | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | MX2 | master | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | MX3 | master | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | MX4 | master | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | SX1 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | SX2 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | SX3 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | SX4 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__drrhff_1 | M1A | master | >40 | >40 | >40 | 10.98 | 9.53 | 9.53 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M1B | master | >40 | >40 | >40 | 23.28 | 25.20 | 23.28 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M2A | master | >40 | >40 | >40 | 10.35 | 9.34 | 9.34 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M2B | master | >40 | >40 | >40 | 18.09 | 18.55 | 18.09 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | S1 | slave | >40 | >40 | >40 | 5.98 | 6.76 | 5.98 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | S2 | slave | >40 | >40 | >40 | 5.00 | 6.48 | 5.00 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | X1 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | X2 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__hrlpff_1 | N1 | master | >40 | >40 | >40 | 2.73 | 2.66 | 2.66 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N2 | master | >40 | >40 | >40 | 3.59 | 3.55 | 3.55 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N3 | master | >40 | >40 | >40 | 4.41 | 4.45 | 4.41 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N4 | master | >40 | >40 | >40 | 5.04 | 4.49 | 4.49 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N5 | master | >40 | >40 | >40 | 22.30 | >40 | 22.30 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N6 | master | >40 | >40 | >40 | 21.05 | >40 | 21.05 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | M | master | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N7 | slave | >40 | >40 | >40 | 4.49 | 4.10 | 4.10 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N8 | slave | >40 | >40 | >40 | 4.38 | 4.14 | 4.14 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N9 | slave | >40 | >40 | >40 | 4.73 | 4.61 | 4.61 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N10 | slave | >40 | >40 | >40 | 4.49 | 4.80 | 4.49 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N11 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N12 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | Q | slave | 30.23 | >40 | 30.23 | >40 | 30.23 | 30.23 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | Qb | slave | >40 | >40 | >40 | 38.91 | >40 | 38.91 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N1 | master | >40 | >40 | >40 | 2.73 | 2.70 | 2.70 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N2 | master | >40 | >40 | >40 | 3.59 | 3.59 | 3.59 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N3 | master | >40 | >40 | >40 | 4.41 | 4.49 | 4.41 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N4 | master | >40 | >40 | >40 | 5.04 | 4.53 | 4.53 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N5 | master | >40 | >40 | >40 | 22.23 | >40 | 22.23 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N6 | master | >40 | >40 | >40 | 21.05 | >40 | 21.05 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | M | master | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N7 | slave | >40 | >40 | >40 | 4.57 | 4.06 | 4.06 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N8 | slave | >40 | >40 | >40 | 4.45 | 4.10 | 4.10 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N9 | slave | >40 | >40 | >40 | 4.77 | 4.57 | 4.57 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N10 | slave | >40 | >40 | >40 | 4.53 | 4.77 | 4.53 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N11 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N12 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | Q | slave | 29.84 | >40 | 29.84 | >40 | 29.84 | 29.84 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | Qb | slave | >40 | >40 | >40 | 37.19 | >40 | 37.19 | HRLPFF 1.02 |
| stoicell__tgff_1 | M1 | master | 11.13 | 11.13 | 16.68 | 11.13 | 15.55 | 11.13 | TUFF 3.23 |
| stoicell__tgff_1 | M2 | master | 21.99 | 21.99 | 26.05 | 21.56 | 26.17 | 21.56 | TUFF 3.23 |
| stoicell__tgff_1 | M3 | master | 24.34 | >40 | 24.34 | >40 | 22.93 | 22.93 | TUFF 3.23 |
| stoicell__tgff_1 | S1 | slave | 11.80 | 14.02 | 11.80 | 13.83 | 11.80 | 11.80 | TUFF 3.23 |
| stoicell__tgff_1 | S2 | slave | 9.69 | 15.66 | 9.69 | 15.47 | 8.59 | 8.59 | TUFF 3.23 |
| stoicell__tgff_1 | S3 | slave | 17.07 | 17.07 | 25.98 | 16.84 | 25.98 | 16.84 | TUFF 3.23 |
| stoicell__tgff_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 | TUFF 3.23 |
| stoicell__tmrff_1 | A_M1 | A_master | >40 | >40 | >40 | 9.06 | 11.95 | 9.06 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_M2 | A_master | >40 | >40 | >40 | 16.99 | 18.91 | 16.99 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_M3 | A_master | >40 | >40 | >40 | 34.84 | 18.05 | 18.05 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S1 | A_slave | >40 | >40 | >40 | 11.25 | 9.61 | 9.61 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S2 | A_slave | >40 | >40 | >40 | 23.09 | 8.24 | 8.24 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S3 | A_slave | >40 | >40 | >40 | 15.16 | 39.34 | 15.16 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_Q | A_slave | >40 | >40 | >40 | >40 | 33.28 | 33.28 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M1 | B_master | >40 | >40 | >40 | 9.34 | 12.34 | 9.34 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M2 | B_master | >40 | >40 | >40 | 17.85 | 21.37 | 17.85 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M3 | B_master | >40 | >40 | >40 | 37.70 | 19.02 | 19.02 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S1 | B_slave | >40 | >40 | >40 | 11.33 | 9.88 | 9.88 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S2 | B_slave | >40 | >40 | >40 | 23.16 | 8.40 | 8.40 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S3 | B_slave | >40 | >40 | >40 | 15.43 | 35.59 | 15.43 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_Q | B_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M1 | C_master | >40 | >40 | >40 | 9.84 | 12.38 | 9.84 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M2 | C_master | >40 | >40 | >40 | 17.93 | 20.27 | 17.93 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M3 | C_master | >40 | >40 | >40 | 32.07 | 19.22 | 19.22 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S1 | C_slave | >40 | >40 | >40 | 11.13 | 9.80 | 9.80 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S2 | C_slave | >40 | >40 | >40 | 24.80 | 8.40 | 8.40 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S3 | C_slave | >40 | >40 | >40 | 16.02 | >40 | 16.02 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_Q | C_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| sky130_fd_sc_hd__dfxtp_1 | a_466_413# | master | 4.73 | 4.73 | 4.96 | 4.73 | 4.96 | 4.73 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_634_159# | master | 16.99 | 16.99 | >40 | 16.99 | >40 | 16.99 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_891_413# | slave | 4.65 | 5.55 | 4.65 | 5.55 | 4.65 | 4.65 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_1059_315# | slave | 13.09 | >40 | 13.09 | >40 | 13.09 | 13.09 |  |
| sky130_fd_sc_hd__dfxtp_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 |  |
