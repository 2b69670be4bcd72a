# stoicell__tmrff_1 — TMR flip-flop (the papers' TMR-FF)

| pin | dir | |
|---|---|---|
| CLK | in | clock, rising edge |
| D | in | data |
| Q | out | Q takes D at the rising CLK edge (as sky130_fd_sc_hd__dfxtp_1 and stoicell__tgff_1) |
| VPWR, VGND, VPB, VNB | supply | |

**Width: 64 sites, 29.44 x 2.72 um = 80.08 um2 (4.0x sky130_fd_sc_hd__dfxtp_1). This is above the
57-site hard limit (26.22 um) for OpenROAD's sky130hd tap rows; see "Why not 57 sites" below.**

## Topology

HRLPFF paper (000_eb2abac362fcaaee.txt), section II, line 72: "The TMR-FF consists of three TUFFs as
well as one 3-input voter that comprises three AND gates and one OR gate." The paper's flip-flops
capture on the falling edge; this cell captures on the rising edge, like stoicell__tgff_1.

- Three flip-flops A, B, C, each the topology of stoicell__tgff_1 (TUFF), all sampling D. Nodes of
  flip-flop X (labels in the layout and the netlist, prefix A_, B_, C_):
  - master, transparent while CLK=0: TG1 D -> X_M1 (n CLKN, p CLKP), INVM X_M1 -> X_M2,
    INVF X_M2 -> X_M3, TG2 X_M3 -> X_M1 (n CLKP, p CLKN) closes the loop while CLK=1;
  - slave, transparent while CLK=1: TG3 X_M2 -> X_S1 (n CLKP, p CLKN), INVS X_S1 -> X_S2,
    INVSF X_S2 -> X_S3, TG4 X_S3 -> X_S1 (n CLKN, p CLKP) closes the loop while CLK=0;
  - output inverter INVQ X_S1 -> X_Q (the flip-flop's output before the voter).
- Voter, as NAND-NAND (the AND/OR of the paper, De Morgan): YAB = !(A_Q B_Q), YBC = !(B_Q C_Q),
  YCA = !(C_Q A_Q) (three NAND2), Q = !(YAB YBC YCA) (NAND3) = MAJ(A_Q, B_Q, C_Q).
  Series stacks as drawn (output to VGND): YBC: B_Q, C_Q; YCA: A_Q, C_Q; YAB: B_Q, A_Q;
  Q: YCA, YAB, YBC.
- Clocks: one INV1 (CLK -> CLKN) is shared by all three flip-flops; CLKP = !CLKN is made by three
  INV2 (same logic, separate nets, because no single met1 net can reach every CLKP gate, see the
  floorplan): CLKPA drives A and B's master, CLKPB drives B's slave and C's master, CLKPC drives
  C's slave.
- Storage nodes for the upset campaign (tests/cases/stoicell__tmrff_1.seu): X_M1 X_M2 X_M3 (master),
  X_S1 X_S2 X_S3 X_Q (slave) for X = A, B, C. Voter nodes: YAB, YBC, YCA.

80 transistors: 3 x 18 (flip-flops with INVQ) + 2 (INV1) + 6 (3 INV2) + 18 (voter).

## Transistors (W/L in um, all L = 0.15)

| devices | nfet W | pfet W (hvt) | reason |
|---|---|---|---|
| INV1 (CLK -> CLKN) | 0.60 | 0.75 | drives the CLKN poly line and 12 TG gates + 3 INV2 gates |
| everything else: TGs, latch inverters, INVQ, INV2, voter | 0.42 | 0.42 | see below |

Sizing for 1.8 V: in a TG latch nothing fights (the feedback TG is off while the input TG is on),
so minimum devices are enough for function and keep the stored nodes small. Devices that share
a contact strip must have one width (the generator's diffusion), and every pfet under the CLKN poly
line (y 2.445..2.595) is limited to 0.42 um: a wider pfet's gate end cap (0.13 above the
diffusion) comes within 0.21 um of the line. That holds for INVQ too, which is why the voter inputs
rise slowly (below).

## Layout (left to right, x in um)

| x | block |
|---|---|
| 0.50 | INV1 (CLK pad = pin, CLKN on met1 to a pad on INV2_A's gate, which runs up to the CLKN poly line) |
| 1.50 / 1.94 | INV2_A (CLKPA) and INVQ_A sharing a rail strip |
| 3.06 .. 7.81 | flip-flop A, mirrored (tail left, head right) |
| 8.325 | J: the D strips of A and B, the D pin (li bar) and the riser for both c1 n gates |
| 8.84 .. 13.59 | flip-flop B |
| 14.71 / 15.15 | INVQ_B and INV2_B (CLKPB) |
| 15.665 | riser for C's head |
| 16.18 .. 20.93 | flip-flop C |
| 22.05 / 22.49 | INVQ_C and INV2_C (CLKPC) |
| 23.07 .. 28.9 | voter: [NAND2(B,C) G NAND2(C,A)] - NAND2(A,B) - NAND3; Q pin at 28.57 |

One flip-flop body (tmr::ff in the .tcl; local x from c1): both rows follow one Euler path with the
same net on every contact strip, D |TG1| M1 |TG2| M3 |INVF| rail |INVM| M2 |TG3| S1 |TG4| S3 ~ S3
|INVSF| rail |INVS| S2, so the four TG columns carry different clocks on their n and p gates:
- p gates of TG2 and TG3 (CLKN) run up to a CLKN poly line over the p row (as in tgff_1);
- TG1 p and TG2 n (CLKP) are one poly "Z" in the band with a low CLKP pad (licon at y 1.08..1.25);
  the same for TG4 p and TG3 n;
- TG1 n (CLKN) leaves to the left just above the n diffusion to a riser from the CLKN line at the
  head; TG4 n leaves to the right to a riser in a p-diffusion gap inside the S3 strip (n row
  continuous, the two p S3 contacts joined by li above the p row);
- INVS and INVQ share one S1 poly with the S1 pad in the diffusion break after the body.
met1 levels: T0 (y 0.45) and T2 (2.22) cross every body free; inside a body L (0.82) carries
M2 -> INVF and the CLKP taps, H (1.89) M1 -> INVM and S1 -> S1 pad. Through nets: over A CLKPA
(T2) and A_Q (T0); over B D (T2) and A_Q (T0); over C B_Q (T2) and A_Q (T0). CLKN is poly only.
Each CLKP pad pair is tapped from both ends of a body (L from the head, L or H from the tail),
which is why three INV2 are needed. The cell draws with the shared procedures of tcl/stoicell.tcl
(sc::col, sc::pad, sc::hline/vline, through the mirrored frame tmr::g/tmr::r); tmr::fillc (merged
contact strip between two generated devices 0.61..0.78 apart, whose contacts would otherwise be
0.11 um apart) and tmr::padlow stay local: no other cell uses them.

## Why not 57 sites

- 80 transistors = 40 n/p columns; 57 sites (26.22 um) leave 0.655 um per column including every
  diffusion break, i.e. about the density of sky130_fd_sc_hd__dfxtp_1 (24 devices in 7.36 um).
- With shared n/p gate polys (the tgff_1 style) a TG master-slave flip-flop needs at least four
  diffusion breaks per flip-flop (exhaustive search over all n/p column pairings of the 9 columns):
  the TG pair's rows are mirrored (D|M1|M3 over M3|M1|D). tgff_1's body is 7.4 um per flip-flop;
  three of them plus a voter are ~29 um before routing. The split-gate body used here has no
  break but pays for its clocking: the Z (0.72 instead of 0.44) twice, the tail riser (1.03), the
  S1 pad break (1.12): c1..c8 = 4.75 um, 7.3 um with INVQ and INV2.
- Routing is the binding limit: with li and met1 only, a row has five met1 levels (T0, L, band
  pads, H, T2); a flip-flop body uses L, H and the band itself, leaving two through levels. D must
  reach three heads (two can share a strip), the voter must collect three Q's, and CLKP must reach
  six pads: in any single-row order one flip-flop carries D and a voter input over it, so CLKP
  cannot pass it (hence three INV2), and the voter must sit at the row end (a voter between two
  flip-flops has five nets over it). The voter then needs four separate diffusion chunks and two
  pad breaks (6.4 um).
- Counting devices and breaks only, the tightest floorplan I found (voter between B and C, one
  INV2 fewer) comes to about 26.9 um (59 sites), and it does not route; the routable layout drawn
  is 64 sites. Ways to 57: two-row (double height)
  cell, a layer above met1, or a voter fed from S1 with one output inverter instead of three INVQ
  (fewer devices, but then there is no X_Q node).

## Why not 58 sites (26.68 um, the issue-6 target with margin) either

Positions from the drawn cell (build, x in um): the flip-flop part (INV1 through INV2_C's
diffusion edge) ends at 22.855; the voter takes 22.855 .. 29.44 = 6.585 um. Lower bounds below are
geometry only (diffusion pitch 0.44 on a shared strip, 1.00 across a break, 0.365 from an end gate
to its diffusion edge, 0.27 diffusion spacing, 0.135 to the cell edge), before any routing:
- NAND-NAND voter (as drawn, 9 columns): its n network has four odd nodes (YAB, YBC, YCA, Q), so
  no single diffusion holds it; an exhaustive search over n/p column pairings with one gate per
  column finds 0 orders without a break and 32 with one. Span >= 8 x 0.44 + 0.56 + 2 x 0.365 =
  4.81, plus 0.27 + 0.135: the cell is >= 28.07 um = 62 sites with the present flip-flops.
- The same three ANDs and one OR as one complex gate (AOI222 + inverter, 14 devices) has 8 break-free
  orders of its 6 columns (same search), the inverter after a break: span >= 3.93, cell >= 27.19 um
  = 60 sites. Not drawn: each input sits on two columns that are never adjacent in a break-free
  order (6 gate runs; at least 5 with one break), i.e. 4 to 6 band pads in 6 columns at 0.44
  where at most 3 fit, so the real figure is higher.
- One CLKP net instead of three INV2 would save 2 x 0.44 more (-> 58 sites with the AOI222 bound,
  0.37 um to spare), but it does not route with li1 + met1: a body leaves two through levels (T0,
  T2), and in every single-row order of A, B, C and the voter one flip-flop has three through nets
  (D to the third head, a flip-flop output to the voter, CLKP). Inside a master the nets M1 and M2
  overlap over INVF/INVM, so L and H are both taken there.
So with li1 + met1 and these flip-flop bodies the cell stays >= 60 sites (>= 62 with the
NAND-NAND voter drawn): 2 to 4 sites (0.92 to 1.84 um) over 58. Ways out, for the lead to choose:
(1) one met2 track inside the cell for CLKP (breaks the "nothing above met1" rule of issue 2) plus
the AOI222 voter; (2) a double-height cell (two 2.72 um rows, shared VPWR in the middle, about 15 um
wide), if the block's placer accepts it; (3) new flip-flop bodies that free a third through level
(none found here).

## Measured (extracted R+C, `make timing`, `reports/timing.md`: char/ffbench.py bench, 5 fF load, 50 ps clock slew)

| | tt 25 C 1.8 V | ss 100 C 1.6 V |
|---|---|---|
| CLK -> Q rise / fall | 946.0 / 838.4 ps | 1576.7 / 1413.2 ps |

The delay is long (kit dfxtp_1 in the same bench: 219.3 / 187.3 ps at tt; the paper also
reports the TMR-FF as the slowest cell): CLK -> S1 is 0.34..0.39 ns, then A_Q (~23 um of met1,
driven by a 0.42 um hvt pfet) rises in 0.6 ns (10-90 %), B_Q (8 um) in ~0.3 ns, and the NAND-NAND
adds ~0.2 ns; Q follows the second-fastest flip-flop. The sim passes at tt and ss with the 2 ns
step (sample at 1.8 ns), but at ss the margin is 0.2 ns.

## Checks

`scripts/check_cell.sh`: Magic DRC 0, KLayout 0, LVS match (Circuits match uniquely).
`flow.py sim` PASS at tt and ss (32 vectors). LEF (char/lef.py) written and checked; OpenROAD pin
access passes for CLK, D, Q as drawn and flipped.
