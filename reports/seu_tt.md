# Upset campaign, tt (25 C, 1.8 V)

Made by `make seu` (seu/campaign.py) on the Magic R+C extractions of every Stoicell flip-flop and on the kit netlist of sky130_fd_sc_hd__dfxtp_1. Eq. 1 of the HRLPFF paper, 20 fC, tau1 0.1 ps, tau2 3 ps (injected charge measured 20.107 fC). Every storage node singly and every pair of nodes within one latch, strikes at 1.5 ns and 2.5 ns (both clock phases), stored 0 and 1. Fail: Q wrong at the next sampling point or after the next active edge. One ngspice session: 114 transient runs, 36 strikes in 6 s (6.2 strikes/s); Qcrit bisection 114 runs in 4 s.

| cell | nodes | pairs | strikes | failing strikes | single-node failures | pair failures | longest Q glitch (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 5 | 4 | 36 | 13 | 6 | 7 | 1659 |

### sky130_fd_sc_hd__dfxtp_1: failures

- a_466_413#: CLK=1 D=0, CLK=1 D=1
- a_634_159#: CLK=1 D=0
- a_891_413#: CLK=0 D=0, CLK=0 D=1
- a_1059_315#: CLK=0 D=1
- <a_466_413#, a_634_159#>: CLK=1 D=0, CLK=1 D=1
- <a_891_413#, a_1059_315#>: CLK=0 D=0, CLK=0 D=1
- <a_891_413#, Q>: CLK=0 D=0, CLK=0 D=1
- <a_1059_315#, Q>: CLK=0 D=1

## Critical charge (fC), bisection to 0.05 fC in the phase where the node's latch holds, smaller of stored 0 and 1 (> 60: no failure at 60 fC)

| cell | node | Qcrit (fC) | worst stored value | paper, Table I (22 nm, comparison only) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | a_466_413# | 4.66 | 0 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_634_159# | 16.64 | 0 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_891_413# | 4.57 | 1 |  |
| sky130_fd_sc_hd__dfxtp_1 | a_1059_315# | 13.33 | 1 |  |
| sky130_fd_sc_hd__dfxtp_1 | Q | >60 | 0 |  |
