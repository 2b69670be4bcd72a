# stoicell__maj3_2 — 3-input majority voter, double output drive

| pin | dir | |
|---|---|---|
| A, B, C | in | votes |
| X | out | X = AB + BC + AC |
| VPWR, VGND, VPB, VNB | supply | as the hd cells |

## Topology

Same function and voter as stoicell__maj3_1 (see its README for the paper reference: HRLPFF paper,
Section II, line 72, the TMR-FF "3-input voter"): mirror inverting majority (10 transistors),
MJN = !(AB + C(A+B)), then an output inverter of two parallel fingers (MN6/MN7, MP6/MP7), i.e. twice
the output drive of maj3_1 with the same voter (the voter only sees twice the inverter gate load).

- pull-down: VGND -MN1(A)- na -MN2(B)- MJN, MJN -MN3(C)- nc, nc -MN4(A)- VGND, nc -MN5(B)- VGND;
- pull-up: VPWR -MP1(A)- pa -MP2(B)- MJN, MJN -MP3(C)- pc, pc -MP4(A)- VPWR, pc -MP5(B)- VPWR;
- output: X = !MJN, two fingers in parallel.

14 transistors. Node names (netlist and layout labels): MJN, na, nc, pa, pc, X.

## Transistors (W/L in um)

| device | W/L |
|---|---|
| MN1..MN5 (voter), MN6, MN7 (inverter fingers) | 0.50/0.15 nfet_01v8 |
| MP1..MP5 (voter), MP6, MP7 (inverter fingers) | 0.75/0.15 pfet_01v8_hvt (the row template's pfet) |

Sizing for 1.8 V: as maj3_1 (pfet/nfet 1.5 in both stages, 0.75 near the widest pfet of the row);
the inverter has two fingers of the maj3_1 inverter. From the tt Liberty
(`char/lib/stoicell__tt_025C_1v80.lib`, characterized on the extracted R+C netlist, 25 C 1.8 V; arc
A -> X, the worst sensitizing context; input slew 0.05 ns (20-80 %), at the table's 0.005 pF and
0.030 pF load points):

| load | A rise -> X rise | A fall -> X fall | X rise 20-80 | X fall 80-20 |
|---|---|---|---|---|
| 5 fF | 207.1 ps | 351.4 ps | 71.0 ps | 70.7 ps |
| 30 fF | 349.5 ps | 455.9 ps | 253.5 ps | 151.8 ps |

(maj3_1 at 30 fF, same Liberty: 479.3 / 481.5 ps, output edges 464.7 / 222.2 ps.) For orientation
only, from an earlier scratch bench (build/dev/bench, A switching with B = 1, C = 0; not a report,
not the Liberty bench; kit netlist without layout parasitics): sky130_fd_sc_hd__maj3_2 gave
132 / 241 ps at 5 fF, 194 / 289 ps at 20 fF.

## Layout

9 sites: 4.14 x 2.72 um = 11.26 um2 (the kit maj3_2 is also 9 sites). Same width as maj3_1: the
second inverter finger fits in the space maj3_1 spends on its second gap.

    n row: nc -B'- VGND -A'- nc -C- MJN -B- na -A- VGND -INV1- X -INV2- VGND
    p row: pc -B'- VPWR -A'- pc -C- MJN -B- pa -A- VPWR -INV1- X -INV2- VPWR
    gate x: 0.58  1.02  1.46 | 2.24  2.68  3.12  3.56
    pads  :  L     C     R   |  L     C   (bridge) R

- One gap (0.78) at MJN (contacts 1.68 + 2.02 merged on diffusion and li), because a run of gates
  0.44 apart carries at most three pads.
- INV1 and INV2 are joined by a poly bridge across the band (y 1.255..1.405) and share one pad right
  of INV2 (x 3.68); the shared X contact (x 3.34) crosses the band on li over the bridge and is the pin.
- nc/pc links on met1 at y 0.55 / 2.225 over the rail tie between B' and A'; A' -> A on met1 along
  y 0.92, B' -> B along y 1.76; MJN is a met1 loop n-row contact (y 0.55) -> x 3.785 (through the
  inverter pad, whose li is widened right to 3.87 so that its mcon keeps away from X) -> p-row
  contact (y 2.225), as in maj3_1.
- Pin access (OpenROAD's detailed router must be able to drop an mcon with its met1 pad on each pin
  and leave on met1 with 0.14 spacing to our met1, which is OBS in the LEF): the band li of the pads
  is widened along the band so that every pin has a spot free of met1 besides the mcon of its own
  link. Band li (y 1.165..1.495) and mcons:

      B' 0.17..0.765   free 0.23 (exits north/west), link mcon 0.60
      A' 0.935..1.145  link mcon 1.03
      C  1.315..1.665  free 1.40 (exits east)
      B  2.035..2.235  link mcon 2.15
      A  2.435..2.975  link mcon 2.52, free 2.89 (exits north/south)
      X  strip 3.34    free in the band (exits north/south); INV pad mcon 3.785

- Pins on li (the whole band li of the net): A (2.435..2.975, pad at 2.68) plus the A' pad, B
  (pad at 2.12) plus the B' li 0.17..0.765 (pad at 0.46), C (1.315..1.665, pad at 1.58), X (strip
  at 3.34). `flow.py pinaccess` passes, as drawn and flipped; preferred access points A 2.89,
  B 0.23, C 1.40, X 3.34.

## Verilog model

`stoicell__maj3_2.v`: three ANDs and an OR, buffered; specify from the tt Liberty (char/specify.py), positive unate.

## Checks

`scripts/check_cell.sh`: Magic DRC 0, KLayout 0, LVS match. `flow.py sim` PASS at tt, ss and ff
(17 vectors, the maj3_1 stimulus).
