# stoicell__cgcelem2_1 — clock-gated 2-input C-element (HRLPFF Fig. 1(b))

| pin | dir | |
|---|---|---|
| A, B | in | data |
| CK | in | clock, gate of the nfet next to Y: the pull-down is enabled when CK = 1 |
| CKN | in | inverted clock, gate of the pfet next to Y: the pull-up is enabled when CKN = 0 |
| Y | out | Y = !A when A == B and CK = 1, CKN = 0; otherwise high impedance (Y keeps its charge) |
| VPWR, VGND, VPB, VNB | supply | as the hd cells |

Truth table (CK/CKN complementary, as the stimulus and every user must keep them):

| CK CKN | A B | Y |
|---|---|---|
| 1 0 | 0 0 | 1 |
| 1 0 | 1 1 | 0 |
| 1 0 | 0 1 / 1 0 | Z (holds) |
| 0 1 | any | Z (holds) |

CK = 0, CKN = 0 enables only the pull-up (Y = 1 if A = B = 0, else Z); CK = 1, CKN = 1 only the
pull-down (Y = 0 if A = B = 1, else Z). These states are outside the cell's intended use.

## Topology as read from the paper (HRLPFF, Yan et al., file 000_eb2abac362fcaaee.txt)

The figure is missing; the topology comes from the text:

- Section I, line 41: "Figure 1 shows the transistor-level schematic of two types of CEs, i.e., a
  2-input CE as well as a clock-gating (CG)-based 2-input CE. The operation principle of a CG-based CE
  is that it works as an inverter when its inputs, including the system clock (CLK) and the negative
  system clock (NCK) signals, have an identical value. However, if its input values become different,
  its output will enter into the high impedance state (HIS) [7], thus keeping its previous output value
  for a period of time."
- Fig. 1 caption, line 44: "(b) Clock-gating-based 2-input."
- Abstract, line 31: the master latch has "two 2-input C-elements as well as one 2-input
  clock-controlled C-element"; Section III (3), line 118: "if the inputs of CE6 become different due to
  a soft error, Q can still have its previous correct value through the constructed feedback loop in
  the keeper" (the output C-element floats, hence the keeper in the slave).
- Section III, line 93 (TG convention used throughout): "the gate-terminal of the NMOS transistor is
  connected to the CLK signal and the gate-terminal of the PMOS transistor is connected to the NCK
  signal."

My reading: the sentence "works as an inverter when its inputs, including CLK and NCK, have an
identical value" cannot be taken literally (CLK and NCK are never equal). Read with the TG convention,
the CG-based CE is the 4-transistor C-element of Fig. 1(a) (series pfets and series nfets on the two
data inputs) with one more series device in each stack: an nfet gated by the clock in the pull-down
and a pfet gated by the inverted clock in the pull-up. It inverts (Y = !A = !B) when the data inputs
agree AND the clock pair enables it (CK = 1, CKN = 0); when the data inputs differ, or the clock pair
disables it, Y floats (HIS) and keeps its previous value on its capacitance. In the flip-flop the
cell is used with its clock pair connected either way round (CLK/NCK or NCK/CLK) to pick the phase;
this library cell names the pins by function (CK enables the nfet, CKN the pfet).

Stack order (my choice): the clock devices sit next to the output, the data devices next to the rails:

- pull-up: VPWR -MP1(A)- p1 -MP2(B)- p2 -MP3(CKN)- Y
- pull-down: VGND -MN1(A)- n1 -MN2(B)- n2 -MN3(CK)- Y

With the clock devices at the output, a disabled cell isolates Y from the internal nodes p2/n2
while the clock is off (only the small gate-drain overlap of MN3/MP3 couples the clock edges into
Y). It does not keep them apart when the clock comes back on: see "Known limits" below.

Node names (netlist and layout labels): p1, p2, n1, n2 (internal), Y. No keeper: the brief asks for
the bare Fig. 1(b) element (in HRLPFF the keeper is a separate part of the slave latch).

## Known limits

**Charge sharing (issue 14).** The cell is dynamic (Fig. 1(b), no keeper): a held Y is joined to
the stack nodes by every later "hold" row that turns on the clock device and one data device, and
those nodes may sit at the other rail. Measured by `make test` (`flow.py limits`, the list
`tests/cases/known_limits.txt`; ngspice on the R+C extraction, 5 fF on Y, 2 ns per row):

- Held 1 (A = B = 0 drove it), clock off, A = B = 1 (discharges n1, n2 through MN1, MN2; MN3 off
  keeps Y apart), then A = 0 and the clock back on with B = 1: Y joins n1, n2 through MN2 and MN3
  and drops to 1.600 V at tt (outside the 10 % band, 1.62 V) and 1.414 V at ss (band 1.44 V)
  (`../shared/cases/c-cgcelem2-hold`). The mirror for a held 0 goes through the pull-up nodes p1, p2
  (A = B = 0 with the clock off, then A = 1, B = 0 with the clock on).
- Repeated, every such clock-on takes another share: the held 1 is read as 0 after the fifth
  (row 21 of `tests/cases/stoicell__cgcelem2_1.pump.stim`: 0.748 V at tt), the held 0 as 1 after
  the third (row 35), at tt and at ss.

So "Z (holds)" in the truth table holds for a clock-on hold and for a clock-off hold with no data
change; across a clock-off interval in which A = B takes the opposite value of Y's driving value,
the next clock-on with A != B loses part of Y, and repeated sequences of this kind lose Y. The
Verilog model and the Liberty `statetable` (N, hold) describe the ideal hold only: they do not
model this loss, and a user that can produce the sequence must not rely on the held value (or must
add a keeper, as HRLPFF's slave latch does). Not mended in this cell: the bare clock-gated element
of Fig. 1(b) has no device that could restore Y, and any stack order shares Y with one internal
node or another.

## Transistors (W/L in um)

| device | net | W/L | type |
|---|---|---|---|
| MP1 | VPWR-p1, gate A | 0.75/0.15 | pfet_01v8_hvt |
| MP2 | p1-p2, gate B | 0.75/0.15 | pfet_01v8_hvt |
| MP3 | p2-Y, gate CKN | 0.75/0.15 | pfet_01v8_hvt |
| MN1 | VGND-n1, gate A | 0.42/0.15 | nfet_01v8 |
| MN2 | n1-n2, gate B | 0.42/0.15 | nfet_01v8 |
| MN3 | n2-Y, gate CK | 0.42/0.15 | nfet_01v8 |

Sizing for 1.8 V: both stacks are three high. The nfets are at the minimum width of the row template
(0.42); the pfets at 0.75, near the widest single pfet of the row (0.755), so the pfet/nfet ratio is
1.8 and the rise is still the slower edge (SKY130 pfets are about 2-2.5x weaker per um). The papers'
22 nm sizes (90/22 nm p, 45/22 nm n) were not targets.

HVT pfets (since made the row template's default pfet for the whole library, for hvtp abutment;
this cell chose them first for retention): Y floats whenever the cell does not drive, so its retention time is set by leakage. On the
extracted R+C netlist, 5 fF on Y, clock off, inputs on the opposite value (the worst case), time for Y
to reach mid-rail (0.9 V):

| pfets | held 0, 25 C | held 0, 125 C | held 1, 25 C | held 1, 125 C |
|---|---|---|---|---|
| standard (pfet_01v8) | 0.107 ms | 0.63 us | > 20 ms | > 20 ms (drifts, no crossing) |
| HVT (pfet_01v8_hvt, as built) | > 20 ms (0.895 V at 19.9 ms) | 0.23 ms | 17 ms | > 20 ms (settles near 1.4 V) |

The off clock pfet MP3 dominates the leakage of a held 0; HVT pfets cut it by more than 300x at 125 C
at the cost of a slower rise (in that pfet-choice study, A and B falling together, 5 fF, scratch
bench build/dev/bench: 235 ps with standard pfets, 301 ps with HVT; the Liberty delays of the built
cell are in the table below). The floating output is dynamic: with the clock stopped it holds for the times above only. A user
that stops the clock for longer must add a keeper (as HRLPFF's slave latch does).

From the tt Liberty (`char/lib/stoicell__tt_025C_1v80.lib`, characterized on the extracted R+C
netlist, 25 C 1.8 V; arc A -> Y, B already at the new value, CK = 1, CKN = 0; input slew 0.05 ns
(20-80 %), at the table's 0.005 pF and 0.030 pF load points):

| load | A rise -> Y fall | A fall -> Y rise | Y fall time 80-20 | Y rise time 20-80 |
|---|---|---|---|---|
| 5 fF | 139.5 ps | 308.8 ps | 129.7 ps | 314.2 ps |
| 30 fF | 465.9 ps | 1101.0 ps | 569.2 ps | 1389.4 ps |

(Arc B -> Y at 5 fF: 147.2 ps fall, 324.2 ps rise.)

Clock feedthrough: in the flow's simulation the floating Y moves up to about 0.15 V past a rail on
clock and data edges (all samples stay within 10 % of a rail at tt, ss and ff).

## Layout

6 sites: 2.76 x 2.72 um = 7.51 um2, 6 transistors.

- Columns (gate x): A 0.58 (one poly for MP1/MN1, pad left), B 1.02 (one poly, pad centre), clock
  column 1.46 with two separate polys: MN3 (CK) and MP3 (CKN).
- Two pads cannot share one column of the band, so both clock polys turn right in the band (CK at
  y 0.965..1.115, CKN at y 1.45..1.60) and end in two pads stacked at x 2.16 (CK at y 1.04, CKN at
  y 1.64), 0.235 from the pfet diffusion (licon.9 + psdm.5a).
- Y is the shared contact strip right of the clock column (x 1.68), crossing the band on li over the
  two clock poly runs.
- Rails: contact strips left of the A column. Internal nodes p1, p2, n1, n2 are the shared contacts.
- Pins on li: A, B (pads), CK, CKN (pads), Y (strip). No met1 in the cell except the rails.

Width: the 0.455 um rule from the pad of A to the left edge and from the clock pads to the right edge
sets 6 sites; the devices alone would fit in 5.

## Verilog model

`stoicell__cgcelem2_1.v`: a reg updated only while the cell drives (CK = 1, CKN = 0, A == B, both
known) to !A; otherwise it keeps its value, so the model never outputs Z; Y is X until first driven.
It does not model the non-complementary clock states or the leakage time above. Specify: A, B, CK, CKN -> Y
from the tt Liberty (char/specify.py).

## Checks

`scripts/check_cell.sh`: Magic DRC 0, KLayout 0, LVS match. `flow.py sim` PASS at tt, ss and ff
(26 vectors: driving 1 and 0, re-driving, enabling the clock onto A == B, A != B with the clock on
for both held values, every A, B pair with the clock off for both held values; one input or the
clock pair changes per row).
