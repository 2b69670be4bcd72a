# stoicell__maj3_1 — 3-input majority voter

| pin | dir | |
|---|---|---|
| A, B, C | in | votes |
| X | out | X = AB + BC + AC |
| VPWR, VGND, VPB, VNB | supply | as the hd cells |

## Topology

The papers use a 3-input voter in the TMR flip-flop they compare against (HRLPFF paper,
000_eb2abac362fcaaee.txt, Section II, line 72: "The TMR-FF consists of three TUFFs as well as one
3-input voter that comprises three AND gates and one OR gate"). The AND/OR description is the logic
function, not a transistor netlist; the cell uses the usual compact CMOS form instead:

- mirror inverting majority (10 transistors), MJN = !(AB + C(A+B)) = !MAJ(A,B,C). Majority is
  self-dual, so the pull-up is the same series/parallel network as the pull-down (a "mirror"):
  - pull-down: VGND -MN1(A)- na -MN2(B)- MJN, and MJN -MN3(C)- nc, nc -MN4(A)- VGND, nc -MN5(B)- VGND;
  - pull-up: VPWR -MP1(A)- pa -MP2(B)- MJN, and MJN -MP3(C)- pc, pc -MP4(A)- VPWR, pc -MP5(B)- VPWR;
  - every path is at most two devices high;
- output inverter MN6/MP6: X = !MJN (the output is buffered: the load never slows the voter node).

12 transistors. Node names (netlist and layout labels): MJN, na, nc, pa, pc, X.

## Transistors (W/L in um)

| device | W/L |
|---|---|
| MN1..MN5 (voter), MN6 (inverter) | 0.50/0.15 nfet_01v8 |
| MP1..MP5 (voter), MP6 (inverter) | 0.75/0.15 pfet_01v8_hvt (the row template's pfet, as the hd kit) |

Sizing for 1.8 V: the voter stacks are two high on both sides, so the same 1.5 pfet/nfet ratio as the
inverter gives the same rise/fall balance in both stages (as in stoicell__celem2_1). 0.75 is nearly
the widest pfet of the row template (0.755); all devices of a diffusion row must share one width
because they share (or merge) contacts. HVT pfets (the library default) make the rise edges the
slower ones in the inverter:

Measured on the extracted R+C netlist, tt 25 C 1.8 V, 50 ps edges, A switching with B = 1, C = 0
(build/dev/bench):

| load | A rise -> X rise | A fall -> X fall | X rise 20-80 | X fall 80-20 |
|---|---|---|---|---|
| 5 fF | 206 ps | 313 ps | 104 ps | 78 ps |
| 20 fF | 363 ps | 410 ps | 319 ps | 165 ps |

For orientation only (same bench, kit netlist without layout parasitics): sky130_fd_sc_hd__maj3_1
gives 121 / 268 ps at 5 fF and 235 / 339 ps at 20 fF. The slower edge (X fall = MJN rise through
two 0.75 um pfets in series) is the same as the kit's.

## Layout

9 sites: 4.14 x 2.72 um = 11.26 um2 (the kit maj3_1 is 8 sites).

Both rows have the same gate order, so each column is one poly shared by its nfet and pfet:

    n row: nc -B'- VGND -A'- nc -C- MJN -B- na -A- VGND -INV- X
    p row: pc -B'- VPWR -A'- pc -C- MJN -B- pa -A- VPWR -INV- X
    gate x: 0.58  1.02  1.46 | 2.24  2.68 | 3.46
    pads  :  L     C     R   |  L     R   |  L

- Gate pads need 0.48 between centres but gates with a shared contact are 0.44 apart, so a run of
  shared-contact gates carries at most three pads (L, C, R). The chain is split at two contacts that
  are doubled into a 0.78 gap and merged on diffusion and li: MJN (x 1.68 + 2.02) and the rail contact
  between A and the inverter (2.90 + 3.24).
- X crosses the band on li at x 3.68 (the inverter pad is on its left); X is the pin.
- nc (and pc) appear twice in the chain (the Euler path of the mirror network must start or end on
  them): linked on met1 at y 0.55 (n row) and y 2.225 (p row) over the rail tie between B' and A'.
- A' -> A on met1 along y 0.95, B' -> B along y 1.71 (vias on the pads).
- MJN: a met1 loop from the n-row MJN contact (y 0.55) to x 3.34, up through the inverter pad, and
  back along y 2.225 to the p-row MJN contact; it goes round the A/B links, so MJN needs no band
  crossing of its own.
- Pins on li: A (pad at 2.80), B (pad at 2.12), C (pad at 1.58), X (strip at 3.68).

An 8-site version was tried on paper: with only one gap the inverter pad must sit right of its gate,
which blocks the X crossing; the met1 replacement for X then needs about 0.45 um right of the inverter
pad, and the pad would break the 0.455 um pad-to-edge rule by 0.015 um.

## Verilog model

`stoicell__maj3_1.v`: three ANDs and an OR (the paper's description), buffered; specify 0.15 ns
placeholders, positive unate A, B, C -> X.

## Checks

`scripts/check_cell.sh`: Magic DRC 0, KLayout 0, LVS match. `flow.py sim` PASS at tt, ss and ff
(17 vectors: all eight combinations in Gray order, then multi-input changes).
