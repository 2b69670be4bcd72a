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

From the tt Liberty (`char/lib/stoicell__tt_025C_1v80.lib`, characterized on the extracted R+C
netlist, 25 C 1.8 V; arc A -> X, the worst sensitizing context; input slew 0.05 ns (20-80 %), at
the table's 0.005 pF and 0.030 pF load points):

| load | A rise -> X rise | A fall -> X fall | X rise 20-80 | X fall 80-20 |
|---|---|---|---|---|
| 5 fF | 219.4 ps | 332.5 ps | 104.0 ps | 79.1 ps |
| 30 fF | 479.3 ps | 481.5 ps | 464.7 ps | 222.2 ps |

For orientation only, from an earlier scratch bench (build/dev/bench, A switching with B = 1, C = 0;
not a report, not the Liberty bench; kit netlist without layout parasitics): sky130_fd_sc_hd__maj3_1
gave 121 / 268 ps at 5 fF and 235 / 339 ps at 20 fF. The slower edge (X fall = MJN rise through
two 0.75 um pfets in series) is the same as the kit's.

## Layout

9 sites: 4.14 x 2.72 um = 11.26 um2 (the kit maj3_1 is 8 sites).

Both rows have the same gate order, so each column is one poly shared by its nfet and pfet:

    n row: nc -B'- VGND -A'- nc -C- MJN -B- na -A- VGND -INV- X
    p row: pc -B'- VPWR -A'- pc -C- MJN -B- pa -A- VPWR -INV- X
    gate x: 0.58  1.02  1.46 | 2.24  2.68 | 3.64
    pads  :  L     C     R   |  L     R   |  L

- Gate pads need 0.48 between centres but gates with a shared contact are 0.44 apart, so a run of
  shared-contact gates carries at most three pads (L, C, R). The chain is split at two contacts that
  are doubled and merged on diffusion and li: MJN (x 1.68 + 2.02) and the rail contact between A and
  the inverter (2.90 + 3.42; the inverter sits at the right end of the row, diffusion 0.135 from the
  edge, to leave room in the band for pin A's free spot).
- X crosses the band on li at x 3.86 (the inverter pad is on its left); X is the pin. In the band
  its li is widened to the right (to x 4.00) for the router's access point (x 3.91).
- nc (and pc) appear twice in the chain (the Euler path of the mirror network must start or end on
  them): linked on met1 at y 0.55 (n row) and y 2.225 (p row) over the rail tie between B' and A'.
- Pin access (OpenROAD's detailed router must be able to drop an mcon with its met1 pad on each pin
  and leave on met1 with 0.14 spacing to our met1, which is OBS in the LEF): the band li of each pad
  is widened along the band so that every input has a spot free of met1 besides the mcon of its
  own link. Band li (y 1.165..1.495) and mcons:

      B' 0.215..0.545  link mcon 0.30        A' 0.715..1.105  link mcon 0.80
      C  1.275..1.665  free (router exits east)
      B  1.835..2.40   free 1.92 (exits west), link mcon 2.30
      A  2.57..3.145   link mcon 2.67, free 3.06 (exits north)
      INV pad 3.52 (MJN mcon)               X  3.775..4.00, free 3.91

- A' -> A on met1 along y 0.92 (mcons 0.80 and 2.67), B' -> B along y 1.76 (mcons 0.30 and 2.30);
  the two lines keep 0.14 from the band mcon pads, so the free spots can be left vertically too.
- MJN: a met1 loop from the n-row MJN contact (y 0.55) to x 3.52, up through the inverter pad, and
  back along y 2.225 to the p-row MJN contact; it goes round the A/B links, so MJN needs no band
  crossing of its own.
- Pins on li (the whole band li of the net): A (2.57..3.145, pad at 2.80) plus the A' pad, B
  (1.835..2.40, pad at 2.12) plus the B' pad, C (1.275..1.665, pad at 1.58), X (strip at 3.86).
  `flow.py pinaccess` passes, as drawn and flipped; every pin has a preferred access point
  (A 3.06, B 1.92, C 1.38, X 3.91).

An 8-site version was tried on paper: with only one gap the inverter pad must sit right of its gate,
which blocks the X crossing; the met1 replacement for X then needs about 0.45 um right of the inverter
pad, and the pad would break the 0.455 um pad-to-edge rule by 0.015 um.

## Verilog model

`stoicell__maj3_1.v`: three ANDs and an OR (the paper's description), buffered; specify from
the tt Liberty (char/specify.py), positive unate A, B, C -> X.

## Checks

`scripts/check_cell.sh`: Magic DRC 0, KLayout 0, LVS match. `flow.py sim` PASS at tt, ss and ff
(17 vectors: all eight combinations in Gray order, then multi-input changes). `flow.py pinaccess`
PASS (after the pin-access rework of the band li and met1; the timing table above is from the
Liberty characterized after it).
