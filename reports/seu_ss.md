# Upset campaign, ss (100 C, 1.6 V)

Made by `make seu` (`seu/campaign.py full ss`) on the Magic R+C extractions of every Stoicell flip-flop with a storage-node list (`tests/cases/<cell>.seu`) and on the kit netlist of sky130_fd_sc_hd__dfxtp_1. Strike: Eq. 1 of the HRLPFF paper, 20 fC, tau1 0.1 ps, tau2 3 ps, charge drawn to ground from a node at 1, from VPWR into a node at 0; injected charge measured 20.030 / 20.030 fC (must be within 1 %). Every storage node singly and every pair of nodes within one latch, struck at 2.5 ns (master holds) and 3.5 ns (slave holds), stored 0 and 1. A strike fails when Q is wrong at 3.9 ns (the next active edge is at 4 ns) or at 5 ns (the state held after that edge); an active edge at 0.2 ns initialises both latches, the one at 2 ns stores D.

One ngspice session (libngspice, KLU, one thread) for all cells: model and netlist load 18 s; 472 campaign strikes and 699 Qcrit bisection strikes in 254 transient runs (every cell struck in each run; copies in the bench, to share a cell's work: stoicell__diceff_1 1, stoicell__drrhff_1 1, stoicell__tgff_1 1, stoicell__tmrff_1 2, sky130_fd_sc_hd__dfxtp_1 1; a copy starts its bisections when its strikes are done) in 2178 s: 0.54 strikes/s (8.6 s per run); 0 runs did not finish within the time limit; total 2278 s including the extraction check and strike-free runs.

| cell | nodes | pairs | strikes | failing strikes | single-node failures | pair failures | longest Q glitch, failing strike (ps) | longest Q glitch, surviving strike (ps) |
|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 | 8 | 12 | 80 | 9 | 1 | 8 | 1191 | 639 |
| stoicell__drrhff_1 | 9 | 16 | 100 | 14 | 1 | 13 | 2599 | 759 |
| stoicell__tgff_1 | 7 | 9 | 64 | 27 | 7 | 20 | 2205 | 829 |
| stoicell__tmrff_1 | 21 | 27 | 192 | 0 | 0 | 0 | - | 0 |
| sky130_fd_sc_hd__dfxtp_1 | 5 | 4 | 36 | 11 | 4 | 7 | 1741 | 300 |
| stoicell__hrlpff_1 | not struck at this corner: the strike-free bench is not settled (below) | | | | | | | |
| stoicell__hrlpffb_1 | not struck at this corner: the strike-free bench is not settled (below) | | | | | | | |

### stoicell__diceff_1

Tried: MX1 MX2 MX3 MX4 SX1 SX2 SX3 SX4; pairs: every pair within master (MX1 MX2 MX3 MX4), slave (SX1 SX2 SX3 SX4).

Failures (phase, stored value):
- SX2: CLK=0 (slave holds) stored 0
- <SX1, SX2>: CLK=0 (slave holds) stored 0
- <SX1, SX3>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <SX1, SX4>: CLK=0 (slave holds) stored 1
- <SX2, SX3>: CLK=0 (slave holds) stored 1
- <SX2, SX4>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <SX3, SX4>: CLK=0 (slave holds) stored 0

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): MX1: 8, MX2: 8, MX3: 8, MX4: 8, SX1: 3, SX4: 3, SX2: 4, SX3: 3.

### stoicell__drrhff_1

Tried: M1A M1B M2A M2B S1 S2 X1 X2 Q; pairs: every pair within master (M1A M1B M2A M2B), slave (S1 S2 X1 X2 Q).

Failures (phase, stored value):
- Q: CLK=0 (slave holds) stored 1
- <S1, S2>: CLK=1 (master holds) stored 1, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S1, Q>: CLK=1 (master holds) stored 1, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S2, Q>: CLK=1 (master holds) stored 1, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <X1, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <X2, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): M1A: 8, M1B: 12, M2A: 14, M2B: 19, X1: 14, S1: 9, X2: 14, S2: 9, Q: 9.

### stoicell__tgff_1

Tried: M1 M2 M3 S1 S2 S3 Q; pairs: every pair within master (M1 M2 M3), slave (S1 S2 S3 Q).

Failures (phase, stored value):
- M1: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- M2: CLK=1 (master holds) stored 0
- S1: CLK=1 (master holds) stored 0, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- S3: CLK=0 (slave holds) stored 0
- <M1, M2>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <M1, M3>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <M2, M3>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <S1, S2>: CLK=1 (master holds) stored 0, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S1, S3>: CLK=1 (master holds) stored 0, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S1, Q>: CLK=1 (master holds) stored 0, CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S2, S3>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S2, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <S3, Q>: CLK=0 (slave holds) stored 0

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): M3: 5, M1: 1, S1: 2, S2: 2, S3: 4.

### stoicell__tmrff_1

Tried: A_M1 A_M2 A_M3 A_S1 A_S2 A_S3 A_Q B_M1 B_M2 B_M3 B_S1 B_S2 B_S3 B_Q C_M1 C_M2 C_M3 C_S1 C_S2 C_S3 C_Q; pairs: every pair within A_master (A_M1 A_M2 A_M3), A_slave (A_S1 A_S2 A_S3 A_Q), B_master (B_M1 B_M2 B_M3), B_slave (B_S1 B_S2 B_S3 B_Q), C_master (C_M1 C_M2 C_M3), C_slave (C_S1 C_S2 C_S3 C_Q).

No failing strike.

Surviving strikes that left storage nodes wrong 0.4 ns after the strike (node: strikes): A_M1: 10, A_M2: 14, A_M3: 18, A_S1: 26, A_S2: 30, A_S3: 26, A_Q: 17, B_M1: 10, B_M2: 13, B_M3: 20, B_S1: 26, B_S2: 27, B_S3: 26, B_Q: 23, C_M1: 14, C_M2: 13, C_M3: 21, C_S1: 26, C_S2: 25, C_Q: 27, C_S3: 27.

### sky130_fd_sc_hd__dfxtp_1

Tried: a_466_413# a_634_159# a_891_413# a_1059_315# Q; pairs: every pair within master (a_466_413# a_634_159#), slave (a_891_413# a_1059_315# Q).

Failures (phase, stored value):
- a_466_413#: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- a_891_413#: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <a_466_413#, a_634_159#>: CLK=1 (master holds) stored 0, CLK=1 (master holds) stored 1
- <a_891_413#, a_1059_315#>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <a_891_413#, Q>: CLK=0 (slave holds) stored 0, CLK=0 (slave holds) stored 1
- <a_1059_315#, Q>: CLK=0 (slave holds) stored 1

### Not struck at ss

The settling check (every storage node within 10 % of VDD of a rail at both strike times in the strike-free runs) stopped the bench on these cells, which were then left out of it; no result of theirs at this corner is claimed:
- stoicell__hrlpff_1: storage node N4 at the strike time 2.5 ns (D=0) is -0.168 V, not within 10 % of a rail: the bench is not settled
- stoicell__hrlpffb_1: storage node N4 at the strike time 2.5 ns (D=0) is -0.161 V, not within 10 % of a rail: the bench is not settled

## Critical charge (fC)

Single node, Eq. 1 scaled, in the phase where its latch holds (master 2.5 ns, slave 3.5 ns), for each stored value, by bisection to 0.05 fC between 0 and 40 fC (> 40: not at 40 fC). *Q fails*: the smallest charge at which the strike fails as defined above. *node flips*: the smallest charge at which the struck node itself is on the wrong side of VDD/2 0.4 ns after the strike (2.9 or 3.9 ns, before its phase ends) (a hardened cell may survive it). Table I of the HRLPFF paper gives one number per flip-flop (22 nm, 0.8 V; a node-level critical charge, since it lists 1.02 fC for HRLPFF, which tolerates every single-node upset), shown for comparison only. The kit's dfxtp_1 netlist has no diffusion areas, so no junction capacitance: it is not an extraction.

| cell | node | latch | Qcrit, Q fails (min) | Q fails, stored 0 | Q fails, stored 1 | node flips, stored 0 | node flips, stored 1 | node flips (min) | paper, Table I |
|---|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 | MX1 | master | >40 | >40 | >40 | 39.41 | >40 | 39.41 | DICE-FF 2.47 |
| stoicell__diceff_1 | MX2 | master | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | MX3 | master | >40 | >40 | >40 | 30.20 | >40 | 30.20 | DICE-FF 2.47 |
| stoicell__diceff_1 | MX4 | master | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | SX1 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | SX2 | slave | 19.96 | 19.96 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | SX3 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__diceff_1 | SX4 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DICE-FF 2.47 |
| stoicell__drrhff_1 | M1A | master | >40 | >40 | >40 | 9.26 | 7.73 | 7.73 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M1B | master | >40 | >40 | >40 | 19.73 | 22.93 | 19.73 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M2A | master | >40 | >40 | >40 | 8.91 | 7.81 | 7.81 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | M2B | master | >40 | >40 | >40 | 15.43 | 16.60 | 15.43 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | S1 | slave | >40 | >40 | >40 | 5.00 | 5.82 | 5.00 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | S2 | slave | >40 | >40 | >40 | 4.26 | 5.62 | 4.26 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | X1 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | X2 | slave | >40 | >40 | >40 | >40 | >40 | >40 | DRRH-FF 3.80 |
| stoicell__drrhff_1 | Q | slave | 17.15 | >40 | 17.15 | >40 | 17.15 | 17.15 | DRRH-FF 3.80 |
| stoicell__tgff_1 | M1 | master | 9.02 | 9.02 | 16.80 | 8.95 | 11.72 | 8.95 | TUFF 3.23 |
| stoicell__tgff_1 | M2 | master | 18.83 | 18.83 | 26.45 | 17.85 | 25.70 | 17.85 | TUFF 3.23 |
| stoicell__tgff_1 | M3 | master | 27.07 | >40 | 27.07 | >40 | 20.27 | 20.27 | TUFF 3.23 |
| stoicell__tgff_1 | S1 | slave | 9.92 | 11.45 | 9.92 | 10.04 | 10.00 | 10.00 | TUFF 3.23 |
| stoicell__tgff_1 | S2 | slave | 20.16 | 20.16 | >40 | 16.95 | 7.03 | 7.03 | TUFF 3.23 |
| stoicell__tgff_1 | S3 | slave | 16.56 | 16.56 | 30.98 | 15.35 | 31.05 | 15.35 | TUFF 3.23 |
| stoicell__tgff_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 | TUFF 3.23 |
| stoicell__tmrff_1 | A_M1 | A_master | >40 | >40 | >40 | 6.17 | 7.89 | 6.17 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_M2 | A_master | >40 | >40 | >40 | 17.42 | >40 | 17.42 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_M3 | A_master | >40 | >40 | >40 | 34.57 | 17.89 | 17.89 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S1 | A_slave | >40 | >40 | >40 | 7.30 | 8.87 | 7.30 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S2 | A_slave | >40 | >40 | >40 | >40 | 8.52 | 8.52 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_S3 | A_slave | >40 | >40 | >40 | 16.25 | >40 | 16.25 | TMR-FF 3.76 |
| stoicell__tmrff_1 | A_Q | A_slave | >40 | >40 | >40 | >40 | 22.54 | 22.54 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M1 | B_master | >40 | >40 | >40 | 6.37 | 8.24 | 6.37 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M2 | B_master | >40 | >40 | >40 | 17.19 | >40 | 17.19 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_M3 | B_master | >40 | >40 | >40 | 36.48 | 19.06 | 19.06 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S1 | B_slave | >40 | >40 | >40 | 7.66 | 8.98 | 7.66 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S2 | B_slave | >40 | >40 | >40 | >40 | 9.73 | 9.73 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_S3 | B_slave | >40 | >40 | >40 | 17.03 | >40 | 17.03 | TMR-FF 3.76 |
| stoicell__tmrff_1 | B_Q | B_slave | >40 | >40 | >40 | >40 | 20.47 | 20.47 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M1 | C_master | >40 | >40 | >40 | 7.30 | 9.53 | 7.30 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M2 | C_master | >40 | >40 | >40 | 14.69 | 29.06 | 14.69 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_M3 | C_master | >40 | >40 | >40 | 34.57 | 19.34 | 19.34 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S1 | C_slave | >40 | >40 | >40 | 7.81 | 8.55 | 7.81 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S2 | C_slave | >40 | >40 | >40 | >40 | 9.73 | 9.73 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_S3 | C_slave | >40 | >40 | >40 | 17.66 | >40 | 17.66 | TMR-FF 3.76 |
| stoicell__tmrff_1 | C_Q | C_slave | >40 | >40 | >40 | >40 | >40 | >40 | TMR-FF 3.76 |
| sky130_fd_sc_hd__dfxtp_1 | a_466_413# | master | 3.87 | 3.87 | 3.87 | 3.87 | 3.87 | 3.87 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_634_159# | master | >40 | >40 | >40 | >40 | >40 | >40 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_891_413# | slave | 3.87 | 4.38 | 3.87 | 4.38 | 3.83 | 3.83 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_1059_315# | slave | 25.16 | >40 | 25.16 | >40 | 26.29 | 26.29 |  |
| sky130_fd_sc_hd__dfxtp_1 | Q | slave | >40 | >40 | >40 | >40 | >40 | >40 |  |
