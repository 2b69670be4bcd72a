# Upset campaign, ss (100 C, 1.6 V)

Made by `make seu` (`seu/campaign.py full ss`) on the Magic R+C extractions of every Stoicell flip-flop with a storage-node list (`tests/cases/<cell>.seu`) and on the kit netlist of sky130_fd_sc_hd__dfxtp_1. Strike: Eq. 1 of the HRLPFF paper, 20 fC, tau1 0.1 ps, tau2 3 ps, charge drawn to ground from a node at 1, from VPWR into a node at 0; injected charge measured 20.030 / 20.030 fC (must be within 1 %). Every storage node singly and every pair of nodes within one latch, struck at 6 ns (master holds) and 8.4 ns (slave holds), stored 0 and 1. A strike fails when Q is wrong at 9.36 ns (the next active edge is at 9.6 ns) or at 12 ns (the state held after that edge); an active edge at 0.2 ns initialises both latches, the one at 4.8 ns stores D.

One ngspice session (libngspice, KLU, one thread) for all cells: model and netlist load 15 s; 984 campaign strikes and 1060 Qcrit bisection strikes in 276 transient runs (every cell struck in each run; copies in the bench, to share a cell's work: stoicell__diceff_1 1, stoicell__drrhff_1 1, stoicell__hrlpff_1 2, stoicell__hrlpffb_1 2, stoicell__tgff_1 1, stoicell__tmrff_1 2, sky130_fd_sc_hd__dfxtp_1 1; a copy starts its bisections when its strikes are done) in 5440 s: 0.38 strikes/s (19.7 s per run); 0 runs did not finish within the CPU-time limit; total 5493 s including the extraction check and strike-free runs.

| cell | nodes | pairs | strikes | failing strikes | single-node failures | pair failures | longest Q glitch, failing strike (ps) | longest Q glitch, surviving strike (ps) |
|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 | 8 | 12 | 80 | 14 | 0 | 14 | 3859 | 604 |
| stoicell__drrhff_1 | 9 | 16 | 100 | 10 | 0 | 10 | 3955 | 2272 |
| stoicell__hrlpff_1 | 15 | 49 | 256 | 0 | 0 | 0 | - | 472 |
| stoicell__hrlpffb_1 | 15 | 49 | 256 | 0 | 0 | 0 | - | 472 |
| stoicell__tgff_1 | 7 | 9 | 64 | 26 | 8 | 18 | 4237 | 902 |
| stoicell__tmrff_1 | 21 | 27 | 192 | 0 | 0 | 0 | - | 0 |
| sky130_fd_sc_hd__dfxtp_1 | 5 | 4 | 36 | 11 | 4 | 7 | 3812 | 309 |

### stoicell__diceff_1

Tried: MX1 MX2 MX3 MX4 SX1 SX2 SX3 SX4; pairs: every pair within master (MX1 MX2 MX3 MX4), slave (SX1 SX2 SX3 SX4).

Failures (phase, stored value):
- <MX1, MX2>: CLK=1 (master holds) stored 1
- <MX1, MX4>: CLK=1 (master holds) stored 0
- <MX2, MX3>: CLK=1 (master holds) stored 0
- <MX2, MX4>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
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

Surviving strikes that left storage nodes wrong 0.96 ns after the strike (node: strikes): M1A: 4, M1B: 4, M2A: 10, M2B: 10, S1: 11, X1: 11, S2: 11, X2: 11, Q: 3.

### stoicell__hrlpff_1

Tried: N1 N2 N3 N4 N5 N6 M N7 N8 N9 N10 N11 N12 Q Qb; pairs: every pair within master (N1 N2 N3 N4 N5 N6 M), slave (N7 N8 N9 N10 N11 N12 Q Qb).

No failing strike.

Surviving strikes that left storage nodes wrong 0.96 ns after the strike (node: strikes): N1: 14, N2: 14, N3: 14, N4: 14, N6: 13, N7: 16, N8: 16, N9: 16, N10: 16, N5: 8, N11: 6, N12: 6.

### stoicell__hrlpffb_1

Tried: N1 N2 N3 N4 N5 N6 M N7 N8 N9 N10 N11 N12 Q Qb; pairs: every pair within master (N1 N2 N3 N4 N5 N6 M), slave (N7 N8 N9 N10 N11 N12 Q Qb).

No failing strike.

Surviving strikes that left storage nodes wrong 0.96 ns after the strike (node: strikes): N1: 14, N2: 14, N3: 14, N4: 14, N6: 13, N7: 16, N8: 16, N9: 16, N10: 16, N5: 8, N11: 6, N12: 6.

### stoicell__tgff_1

Tried: M1 M2 M3 S1 S2 S3 Q; pairs: every pair within master (M1 M2 M3), slave (S1 S2 S3 Q).

Failures (phase, stored value):
- M1: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- M2: CLK=1 (master holds) stored 0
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

Surviving strikes that left storage nodes wrong 0.96 ns after the strike (node: strikes): S3: 3, S2: 1, Q: 1.

### stoicell__tmrff_1

Tried: A_M1 A_M2 A_M3 A_S1 A_S2 A_S3 A_Q B_M1 B_M2 B_M3 B_S1 B_S2 B_S3 B_Q C_M1 C_M2 C_M3 C_S1 C_S2 C_S3 C_Q; pairs: every pair within A_master (A_M1 A_M2 A_M3), A_slave (A_S1 A_S2 A_S3 A_Q), B_master (B_M1 B_M2 B_M3), B_slave (B_S1 B_S2 B_S3 B_Q), C_master (C_M1 C_M2 C_M3), C_slave (C_S1 C_S2 C_S3 C_Q).

No failing strike.

Surviving strikes that left storage nodes wrong 0.96 ns after the strike (node: strikes): A_M1: 15, A_M2: 15, A_M3: 15, A_S1: 30, A_S2: 30, A_S3: 30, A_Q: 30, B_M1: 15, B_M2: 15, B_M3: 15, B_S1: 31, B_S2: 31, B_S3: 31, B_Q: 31, C_M1: 15, C_M2: 15, C_M3: 15, C_S1: 31, C_S2: 31, C_S3: 31, C_Q: 31.

### sky130_fd_sc_hd__dfxtp_1

Tried: a_466_413# a_634_159# a_891_413# a_1059_315# Q; pairs: every pair within master (a_466_413# a_634_159#), slave (a_891_413# a_1059_315# Q).

Failures (phase, stored value):
- a_466_413#: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- a_891_413#: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <a_466_413#, a_634_159#>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <a_891_413#, a_1059_315#>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <a_891_413#, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <a_1059_315#, Q>: CLK=0 (slave holds) stored 1

## Critical charge (fC)

Single node, Eq. 1 scaled, in the phase where its latch holds (master 6 ns, slave 8.4 ns), for each stored value, by bisection to 0.05 fC between 0 and 40 fC (> 40: not at 40 fC). *Q fails*: the smallest charge at which the strike fails as defined above. *node flips*: the smallest charge at which the struck node itself is on the wrong side of VDD/2 0.96 ns after the strike (6.96 or 9.36 ns, before its phase ends) (a hardened cell may survive it). Table I of the HRLPFF paper gives one number per flip-flop (22 nm, 0.8 V; a node-level critical charge, since it lists 1.02 fC for HRLPFF, which tolerates every single-node upset), shown for comparison only. The kit's dfxtp_1 netlist has no diffusion areas, so no junction capacitance: it is not an extraction.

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
| stoicell__drrhff_1 | M1A | master | >40 | >40 | >40 | 9.30 | 8.48 | 8.48 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M1B | master | >40 | >40 | >40 | 21.37 | 22.97 | 21.37 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M2A | master | >40 | >40 | >40 | 8.91 | 8.36 | 8.36 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M2B | master | >40 | >40 | >40 | 16.33 | 16.68 | 16.33 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | S1 | slave | >40 | >40 | >40 | 5.20 | 6.02 | 5.20 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | S2 | slave | >40 | >40 | >40 | 4.38 | 5.78 | 4.38 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | X1 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | X2 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__hrlpff_1 | N1 | master | >40 | >40 | >40 | 2.50 | 2.38 | 2.38 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N2 | master | >40 | >40 | >40 | 3.32 | 3.20 | 3.20 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N3 | master | >40 | >40 | >40 | 4.02 | 3.98 | 3.98 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N4 | master | >40 | >40 | >40 | 4.65 | 4.02 | 4.02 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N5 | master | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N6 | master | >40 | >40 | >40 | 36.88 | >40 | 36.88 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | M | master | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N7 | slave | >40 | >40 | >40 | 4.02 | 3.59 | 3.59 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N8 | slave | >40 | >40 | >40 | 3.95 | 3.63 | 3.63 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N9 | slave | >40 | >40 | >40 | 4.22 | 4.02 | 4.02 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N10 | slave | >40 | >40 | >40 | 4.02 | 4.26 | 4.02 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N11 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | N12 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | Q | slave | 33.79 | >40 | 33.79 | >40 | 33.79 | 33.79 | HRLPFF 1.02 |
| stoicell__hrlpff_1 | Qb | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N1 | master | >40 | >40 | >40 | 2.50 | 2.42 | 2.42 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N2 | master | >40 | >40 | >40 | 3.32 | 3.20 | 3.20 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N3 | master | >40 | >40 | >40 | 4.02 | 4.02 | 4.02 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N4 | master | >40 | >40 | >40 | 4.65 | 4.02 | 4.02 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N5 | master | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N6 | master | >40 | >40 | >40 | 34.84 | >40 | 34.84 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | M | master | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N7 | slave | >40 | >40 | >40 | 4.06 | 3.59 | 3.59 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N8 | slave | >40 | >40 | >40 | 3.98 | 3.63 | 3.63 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N9 | slave | >40 | >40 | >40 | 4.22 | 4.02 | 4.02 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N10 | slave | >40 | >40 | >40 | 4.06 | 4.26 | 4.06 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N11 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | N12 | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | Q | slave | 32.34 | >40 | 32.34 | >40 | 32.34 | 32.34 | HRLPFF 1.02 |
| stoicell__hrlpffb_1 | Qb | slave | >40 | >40 | >40 | >40 | >40 | >40 | HRLPFF 1.02 |
| stoicell__tgff_1 | M1 | master | 9.30 | 9.30 | 14.45 | 9.34 | 13.87 | 9.34 | TUFF 3.23 |
| stoicell__tgff_1 | M2 | master | 19.18 | 19.18 | 23.55 | 19.18 | 23.52 | 19.18 | TUFF 3.23 |
| stoicell__tgff_1 | M3 | master | 22.38 | >40 | 22.38 | >40 | 21.68 | 21.68 | TUFF 3.23 |
| stoicell__tgff_1 | S1 | slave | 10.59 | 12.70 | 10.59 | 12.62 | 10.62 | 10.62 | TUFF 3.23 |
| stoicell__tgff_1 | S2 | slave | 7.23 | 13.79 | 7.23 | 13.71 | 7.07 | 7.07 | TUFF 3.23 |
| stoicell__tgff_1 | S3 | slave | 16.09 | 16.09 | 27.38 | 16.02 | 27.38 | 16.02 | TUFF 3.23 |
| stoicell__tgff_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 | TUFF 3.23 |
| stoicell__tmrff_1 | A_M1 | A_master | >40 | >40 | >40 | 8.16 | 10.66 | 8.16 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_M2 | A_master | >40 | >40 | >40 | 15.47 | 16.88 | 15.47 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_M3 | A_master | >40 | >40 | >40 | 33.05 | 17.03 | 17.03 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S1 | A_slave | >40 | >40 | >40 | 11.09 | 9.14 | 9.14 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S2 | A_slave | >40 | >40 | >40 | 17.70 | 6.99 | 6.99 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S3 | A_slave | >40 | >40 | >40 | 15.35 | >40 | 15.35 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_Q | A_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M1 | B_master | >40 | >40 | >40 | 8.40 | 10.98 | 8.40 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M2 | B_master | >40 | >40 | >40 | 16.25 | 18.32 | 16.25 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M3 | B_master | >40 | >40 | >40 | 34.88 | 17.77 | 17.77 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S1 | B_slave | >40 | >40 | >40 | 11.29 | 9.49 | 9.49 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S2 | B_slave | >40 | >40 | >40 | 16.37 | 7.03 | 7.03 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S3 | B_slave | >40 | >40 | >40 | 15.82 | 35.16 | 15.82 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_Q | B_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M1 | C_master | >40 | >40 | >40 | 8.48 | 10.90 | 8.48 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M2 | C_master | >40 | >40 | >40 | 16.17 | 18.48 | 16.17 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M3 | C_master | >40 | >40 | >40 | 31.80 | 18.32 | 18.32 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S1 | C_slave | >40 | >40 | >40 | 11.13 | 9.41 | 9.41 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S2 | C_slave | >40 | >40 | >40 | 16.64 | 7.03 | 7.03 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S3 | C_slave | >40 | >40 | >40 | 16.25 | 38.87 | 16.25 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_Q | C_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| sky130_fd_sc_hd__dfxtp_1 | a_466_413# | master | 3.87 | 3.87 | 3.87 | 3.87 | 3.87 | 3.87 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_634_159# | master | >40 | >40 | >40 | >40 | >40 | >40 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_891_413# | slave | 3.87 | 4.34 | 3.87 | 4.34 | 3.87 | 3.87 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_1059_315# | slave | 26.84 | >40 | 26.84 | >40 | 26.84 | 26.84 |  |
| sky130_fd_sc_hd__dfxtp_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 |  |
