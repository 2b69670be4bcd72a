# Upset campaign, ff (-40 C, 1.95 V)

Made by `make seu` (`seu/campaign.py full ff`) on the Magic R+C extractions of every Stoicell flip-flop with a storage-node list (`tests/cases/<cell>.seu`) and on the kit netlist of sky130_fd_sc_hd__dfxtp_1. Strike: Eq. 1 of the HRLPFF paper, 20 fC, tau1 0.1 ps, tau2 3 ps, charge drawn to ground from a node at 1, from VPWR into a node at 0; injected charge measured 20.030 / 20.030 fC (must be within 1 %). Every storage node singly and every pair of nodes within one latch, struck at 2.5 ns (master holds) and 3.5 ns (slave holds), stored 0 and 1. A strike fails when Q is wrong at 3.9 ns (the next active edge is at 4 ns) or at 5 ns (the state held after that edge); an active edge at 0.2 ns initialises both latches, the one at 2 ns stores D.

One ngspice session (libngspice, KLU, one thread) for all cells: model and netlist load 14 s; 984 campaign strikes and 1081 Qcrit bisection strikes in 279 transient runs (every cell struck in each run; copies in the bench, to share a cell's work: stoicell__diceff_1 1, stoicell__drrhff_1 1, stoicell__hrlpff_1 2, stoicell__hrlpffb_1 2, stoicell__tgff_1 1, stoicell__tmrff_1 2, sky130_fd_sc_hd__dfxtp_1 1; a copy starts its bisections when its strikes are done) in 5637 s: 0.37 strikes/s (20.2 s per run); 0 runs did not finish within the time limit; total 5681 s including the extraction check and strike-free runs.

| cell | nodes | pairs | strikes | failing strikes | single-node failures | pair failures | longest Q glitch, failing strike (ps) | longest Q glitch, surviving strike (ps) |
|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 | 8 | 12 | 80 | 12 | 0 | 12 | 1606 | 172 |
| stoicell__drrhff_1 | 9 | 16 | 100 | 10 | 0 | 10 | 1632 | 727 |
| stoicell__hrlpff_1 | 15 | 49 | 256 | 0 | 0 | 0 | - | 110 |
| stoicell__hrlpffb_1 | 15 | 49 | 256 | 0 | 0 | 0 | - | 109 |
| stoicell__tgff_1 | 7 | 9 | 64 | 25 | 7 | 18 | 1759 | 209 |
| stoicell__tmrff_1 | 21 | 27 | 192 | 0 | 0 | 0 | - | 0 |
| sky130_fd_sc_hd__dfxtp_1 | 5 | 4 | 36 | 13 | 6 | 7 | 1610 | 140 |

### stoicell__diceff_1

Tried: MX1 MX2 MX3 MX4 SX1 SX2 SX3 SX4; pairs: every pair within master (MX1 MX2 MX3 MX4), slave (SX1 SX2 SX3 SX4).

Failures (phase, stored value):
- <MX1, MX2>: CLK=1 (master holds) stored 1
- <MX1, MX4>: CLK=1 (master holds) stored 0
- <MX2, MX3>: CLK=1 (master holds) stored 0
- <MX3, MX4>: CLK=1 (master holds) stored 1
- <SX1, SX2>: CLK=0 (slave holds) stored 0
- <SX1, SX3>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <SX1, SX4>: CLK=0 (slave holds) stored 1
- <SX2, SX3>: CLK=0 (slave holds) stored 1
- <SX2, SX4>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <SX3, SX4>: CLK=0 (slave holds) stored 0

### stoicell__drrhff_1

Tried: M1A M1B M2A M2B S1 S2 X1 X2 Q; pairs: every pair within master (M1A M1B M2A M2B), slave (S1 S2 X1 X2 Q).

Failures (phase, stored value):
- <M1A, M2A>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <M1A, M2B>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <S1, S2>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S1, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S2, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): M1A: 4, M1B: 4, M2A: 9, M2B: 9, S1: 11, X1: 11, S2: 11, X2: 11, Q: 3.

### stoicell__hrlpff_1

Tried: N1 N2 N3 N4 N5 N6 M N7 N8 N9 N10 N11 N12 Q Qb; pairs: every pair within master (N1 N2 N3 N4 N5 N6 M), slave (N7 N8 N9 N10 N11 N12 Q Qb).

No failing strike.

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): N1: 14, N2: 14, N3: 14, N4: 14, N7: 16, N8: 16, N9: 16, N10: 16, N5: 6, N6: 6, N11: 6, N12: 6.

### stoicell__hrlpffb_1

Tried: N1 N2 N3 N4 N5 N6 M N7 N8 N9 N10 N11 N12 Q Qb; pairs: every pair within master (N1 N2 N3 N4 N5 N6 M), slave (N7 N8 N9 N10 N11 N12 Q Qb).

No failing strike.

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): N1: 14, N2: 14, N3: 14, N4: 14, N7: 16, N8: 16, N9: 16, N10: 16, N5: 6, N6: 6, N11: 6, N12: 6.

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

### stoicell__tmrff_1

Tried: A_M1 A_M2 A_M3 A_S1 A_S2 A_S3 A_Q B_M1 B_M2 B_M3 B_S1 B_S2 B_S3 B_Q C_M1 C_M2 C_M3 C_S1 C_S2 C_S3 C_Q; pairs: every pair within A_master (A_M1 A_M2 A_M3), A_slave (A_S1 A_S2 A_S3 A_Q), B_master (B_M1 B_M2 B_M3), B_slave (B_S1 B_S2 B_S3 B_Q), C_master (C_M1 C_M2 C_M3), C_slave (C_S1 C_S2 C_S3 C_Q).

No failing strike.

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): A_M1: 12, A_M2: 12, A_M3: 12, A_S1: 27, A_S2: 27, A_S3: 27, A_Q: 27, B_M1: 11, B_M2: 11, B_M3: 11, B_S1: 25, B_S2: 25, B_S3: 25, B_Q: 25, C_M1: 11, C_M2: 11, C_M3: 11, C_S1: 25, C_S2: 25, C_S3: 24, C_Q: 25.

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
| stoicell__drrhff_1 | M1A | master | >40 | >40 | >40 | 12.38 | 10.66 | 10.66 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M1B | master | >40 | >40 | >40 | 25.39 | 26.56 | 25.39 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M2A | master | >40 | >40 | >40 | 11.45 | 10.31 | 10.31 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M2B | master | >40 | >40 | >40 | 19.69 | 19.96 | 19.69 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | S1 | slave | >40 | >40 | >40 | 6.48 | 7.38 | 6.48 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | S2 | slave | >40 | >40 | >40 | 5.43 | 7.11 | 5.43 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | X1 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | X2 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__hrlpff_1 | N1 | master | >40 | >40 | >40 | 2.89 | 2.85 | 2.85 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N2 | master | >40 | >40 | >40 | 3.79 | 3.79 | 3.79 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N3 | master | >40 | >40 | >40 | 4.69 | 4.77 | 4.69 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N4 | master | >40 | >40 | >40 | 5.31 | 4.88 | 4.88 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N5 | master | >40 | >40 | >40 | 31.33 | >40 | 31.33 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N6 | master | >40 | >40 | >40 | 29.14 | >40 | 29.14 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | M | master | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N7 | slave | >40 | >40 | >40 | 4.80 | 4.41 | 4.41 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N8 | slave | >40 | >40 | >40 | 4.65 | 4.45 | 4.45 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N9 | slave | >40 | >40 | >40 | 5.08 | 5.00 | 5.00 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N10 | slave | >40 | >40 | >40 | 4.80 | 5.16 | 4.80 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N11 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N12 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | Q | slave | 37.15 | >40 | 37.15 | >40 | 37.15 | 37.15 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | Qb | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N1 | master | >40 | >40 | >40 | 2.89 | 2.89 | 2.89 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N2 | master | >40 | >40 | >40 | 3.79 | 3.83 | 3.79 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N3 | master | >40 | >40 | >40 | 4.69 | 4.80 | 4.69 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N4 | master | >40 | >40 | >40 | 5.31 | 4.88 | 4.88 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N5 | master | >40 | >40 | >40 | 30.78 | >40 | 30.78 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N6 | master | >40 | >40 | >40 | 28.91 | >40 | 28.91 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | M | master | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N7 | slave | >40 | >40 | >40 | 4.88 | 4.41 | 4.41 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N8 | slave | >40 | >40 | >40 | 4.73 | 4.45 | 4.45 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N9 | slave | >40 | >40 | >40 | 5.12 | 4.96 | 4.96 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N10 | slave | >40 | >40 | >40 | 4.88 | 5.16 | 4.88 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N11 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N12 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | Q | slave | 35.82 | >40 | 35.82 | >40 | 35.82 | 35.82 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | Qb | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__tgff_1 | M1 | master | 12.42 | 12.42 | 17.73 | 12.42 | 17.58 | 12.42 | TUFF 3.23 |
| stoicell__tgff_1 | M2 | master | 24.18 | 24.18 | 28.24 | 24.06 | 28.24 | 24.06 | TUFF 3.23 |
| stoicell__tgff_1 | M3 | master | 24.96 | >40 | 24.96 | >40 | 24.80 | 24.80 | TUFF 3.23 |
| stoicell__tgff_1 | S1 | slave | 12.97 | 15.35 | 12.97 | 15.35 | 12.97 | 12.97 | TUFF 3.23 |
| stoicell__tgff_1 | S2 | slave | 11.25 | 17.15 | 11.25 | 17.15 | 11.21 | 11.21 | TUFF 3.23 |
| stoicell__tgff_1 | S3 | slave | 17.85 | 17.85 | 24.57 | 17.85 | 24.57 | 17.85 | TUFF 3.23 |
| stoicell__tgff_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 | TUFF 3.23 |
| stoicell__tmrff_1 | A_M1 | A_master | >40 | >40 | >40 | 10.55 | 13.32 | 10.55 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_M2 | A_master | >40 | >40 | >40 | 18.63 | 19.69 | 18.63 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_M3 | A_master | >40 | >40 | >40 | 31.99 | 18.16 | 18.16 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S1 | A_slave | >40 | >40 | >40 | 13.52 | 10.86 | 10.86 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S2 | A_slave | >40 | >40 | >40 | 19.61 | 9.34 | 9.34 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S3 | A_slave | >40 | >40 | >40 | 15.78 | 34.61 | 15.78 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_Q | A_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M1 | B_master | >40 | >40 | >40 | 10.86 | 13.71 | 10.86 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M2 | B_master | >40 | >40 | >40 | 19.57 | 21.21 | 19.57 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M3 | B_master | >40 | >40 | >40 | 34.26 | 19.10 | 19.10 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S1 | B_slave | >40 | >40 | >40 | 13.79 | 11.17 | 11.17 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S2 | B_slave | >40 | >40 | >40 | 20.27 | 9.61 | 9.61 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S3 | B_slave | >40 | >40 | >40 | 16.37 | 32.66 | 16.37 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_Q | B_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M1 | C_master | >40 | >40 | >40 | 11.02 | 13.67 | 11.02 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M2 | C_master | >40 | >40 | >40 | 19.53 | 21.09 | 19.53 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M3 | C_master | >40 | >40 | >40 | 30.27 | 19.45 | 19.45 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S1 | C_slave | >40 | >40 | >40 | 13.52 | 11.13 | 11.13 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S2 | C_slave | >40 | >40 | >40 | 21.02 | 9.53 | 9.53 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S3 | C_slave | >40 | >40 | >40 | 17.19 | 37.42 | 17.19 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_Q | C_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| sky130_fd_sc_hd__dfxtp_1 | a_466_413# | master | 5.43 | 5.43 | 5.90 | 5.43 | 5.90 | 5.43 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_634_159# | master | 13.83 | 13.83 | >40 | 13.83 | >40 | 13.83 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_891_413# | slave | 5.31 | 6.45 | 5.31 | 6.45 | 5.31 | 5.31 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_1059_315# | slave | 13.01 | >40 | 13.01 | >40 | 13.01 | 13.01 |  |
| sky130_fd_sc_hd__dfxtp_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 |  |
