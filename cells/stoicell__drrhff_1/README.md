# stoicell__drrhff_1 — DRRH-FF (dual-redundancy radiation-hardened flip-flop)

The DRRH-FF of Jaya et al. ([10] in the HRLPFF paper), as reviewed in section II of the HRLPFF
paper (Yan et al., `/work/shared/references/000_eb2abac362fcaaee.txt`, Fig. 2(c)). The figure is
missing from our copy, so this cell is our reading of the text (below).

## Pins and function

| pin | dir | |
|---|---|---|
| CLK | input | clock; Q takes D at the **rising** edge |
| D | input | data |
| Q | output | driven by the output-level C-element CE3 |
| VPWR, VGND, VPB, VNB | power | as the kit |

Logically a positive-edge D flip-flop: `always @(posedge CLK) Q <= D`. The master copies are
transparent while CLK = 0, the slave while CLK = 1.

## Reading of the paper

Sources in the text:

- Section II, paragraph on Fig. 2(c): "Its master latch consists of dual parallel traditional
  unhardened D-latches but the slave latch mainly comprises three 2-input CEs as well as two
  inverters."
- Same paragraph: "if the slave latch is impacted by a DNU (e.g., the outputs of the internal CEs are
  impacted), the error will be kept and the output-level CE cannot intercept the kept error", and
  "the node Q may float to an uncertain value when the inputs of the output-level CE change to
  different values due to a DNU".
- Section I, Fig. 1: a C-element "works as an inverter when its inputs ... have an identical
  value"; "if its input values become different, its output will enter into the high impedance
  state (HIS)"; the clock-gating-based CE (Fig. 1(b)) is the same with CLK / NCK devices.
- Section IV, Table I: the DRRH-FF tolerates SNUs, not DNUs, and is HIS-sensitive. (The section II
  sentence says "insensitive to the HIS since the node Q may float"; with Table I and the
  summary of section IV ("DRRH-FF ... can tolerate SNUs but they are sensitive to the HIS") we read
  "insensitive" as a slip for "sensitive".)

Our reading (each choice is ours where the text is silent):

- **Master**: two identical, independent TG D-latches (the "dual parallel traditional unhardened
  D-latches"). Latch k (k = 1, 2): transmission gate D -> MkA (nfet gate CKB, pfet gate CLK,
  transparent while CLK = 0), inverter MkA -> MkB, and a clocked inverter MkB -> MkA that closes the
  loop while CLK = 1 (nfet stack MkA-[MkB]-mkn-[CLK]-VGND, pfet stack MkA-[MkB]-mkp-[CKB]-VPWR).
  MkB = !D is the master output.
- **Slave, "three 2-input CEs"**: two internal clock-gated C-elements CE1 and CE2 (Fig. 1(b) type:
  two input devices plus one clock device per stack, 6 transistors), both fed by the two master
  copies (M1B, M2B) and enabled only while CLK = 1; CE1 drives S1, CE2 drives S2. The
  output-level CE3 is the plain 4-transistor C-element of Fig. 1(a): Q = !X when X1 = X2 = X,
  high impedance when X1 != X2.
- **"two inverters"**: IS1 (S1 -> X1) and IS2 (S2 -> X2) between the internal CEs and CE3.
- While CLK = 0 the internal CEs are gated off, so S1 and S2 hold their value dynamically; this is
  what makes "the error will be kept" literal: an upset of an internal CE output stays until the next
  transparent phase, and when both S1 and S2 are hit CE3 passes the error; an upset of one of them
  makes X1 != X2 and Q floats (holds its charge) — the HIS sensitivity the paper criticises. An
  upset of one master copy during CLK = 1 is filtered by CE1/CE2 (their inputs disagree, they go to
  HIS), which is the dual redundancy.
- Polarity: S = !MkB = D, X = !S, Q = !X = D.

We first drew a variant with static slave storage (CE1/CE2 fed back from X1/X2 while CLK = 0 and
written through slave transmission gates); its cross-coupled feedback wiring did not route in one
row with li1 and met1 only, and the text does not ask for it. The variant drawn here is the one the
text describes most directly (dynamic internal CE outputs, as the "kept" error implies).

### Clock phases

| | CLK = 0 | CLK = 1 |
|---|---|---|
| master TGs (D -> M1A, M2A) | on (transparent) | off |
| master feedback (clocked inverters) | off | on (hold) |
| CE1, CE2 (clock devices CLK on n, CKB on p) | off: S1, S2 dynamic | on: S1 = S2 = D |
| CE3 | drives Q when X1 = X2 | same |

CKB = !CLK from the internal clock inverter ICK. At the rising edge the master TGs close (CLK on
their pfets at once, CKB on their nfets one inverter later) while the CE nfet clock devices open with
CLK; D must not change around the rising edge (setup/hold in the Verilog model).

## Node names (labels in the layout, names in the reference netlist)

| node | meaning |
|---|---|
| M1A, M2A | master storage nodes (TG output / inverter input), = D while transparent |
| M1B, M2B | master outputs (= !D), inputs of CE1 and CE2 |
| S1, S2 | outputs of the internal clock-gated CEs (dynamic while CLK = 0) |
| X1, X2 | inverter outputs, inputs of CE3 |
| Q | output pin (CE3 output) |
| CKB | internal inverted clock |
| m1n, m1p, m2n, m2p, c1n1, c1n2, c1p1, c1p2, c2n1, c2n2, c2p1, c2p2, c3n, c3p | series-stack midpoints |

## Transistors (38), L = 0.15 um everywhere

| devices | W n / p (um) | reason |
|---|---|---|
| ICK (CLK -> CKB) | 0.42 / 0.42 | drives the CKB poly line (4 gate pairs + 2 pfets); the pfet must stay 0.42 (below) |
| master TGs MN_Tk / MP_Tk | 0.42 / 0.42 | minimum: they charge one inverter gate and a feedback drain |
| master inverters MN_Ik / MP_Ik | 0.42 / 0.42 | minimum: load is one feedback gate pair, CE gates and wire |
| master feedback stacks MN_FkA/B, MP_FkA/B | 0.42 / 0.42 | minimum: clocked off while the TG writes, so no ratio fight |
| CE1, CE2 stacks (3 nfets, 3 pfets each) | 0.42 / 0.42 | the pfets sit under the CKB poly line at the top of the cell, which leaves no room for an endcap above a wider pfet; the nfets share their diffusion width |
| IS1, IS2 | 0.42 / 0.42 | minimum gate load on the dynamic nodes S1/S2 (keeps them light and the S rise short) |
| CE3 (2 nfets, 2 pfets) | 0.60 / 0.75 | output stage: two-high stacks driving Q (5 fF + wire); the widest nfet/pfet of the row template, to shorten the slow Q rise (series HVT pfets) |

pfets are `sky130_fd_pr__pfet_01v8_hvt`, as every cell of the row template. With 1.8 V HVT pfets
two- and three-high pfet stacks are the slow side: measured rise/fall below.

## Layout

- 40 sites: **18.40 um x 2.72 um = 50.05 um2** (the project's DICE-FF is 19.32 um, the HRLPFF
  29.44 um wide: reports/cells.md).
- One row, columns on a 0.72 um pitch (contact strips at +-0.36 um, breaks 1.08 um), each column one
  nfet and/or one pfet on one poly. The master cores share the D contact (M1 left, M2 mirrored
  right, their CLK columns joined in poly); each clock-gated CE has its clock devices alone in a
  half column (CLK nfet, CKB pfet); ICK sits between the CE1 and CE2 CLK columns, all three joined
  by a poly bridge in the gate band, its pad is the CLK pin.
- **CKB runs in poly along the top of the cell** (y 2.445..2.615) from the master CKB columns to the
  CE clock pfets, contacted once above the ICK output; this is why every pfet under it is 0.42 wide.
- All other nets: li1 (contact strips, stubs into the gate band, gate pads, n/p joins through the
  band) and met1 (0.14 um wires on tracks y = 0.50, 0.87, 1.33, 1.79, 2.16).
- Where two devices share a diffusion at the 0.72 pitch their contacts are joined by one drawn
  ndiffc/pdiffc area (two separate contact columns 0.11 apart would break licon.2).
- The column, strip and route tables in the .tcl were produced by a placement and negotiated-
  congestion maze router written for this cell (scratch scripts in `build/dev/drrh/`: `pl2.py`
  placement, `pf.py` router, `mkpf.py` + `cell_template.tcl` writer); the .tcl draws them with the
  shared procedures only (`sc::nfet/pfet/gate/li/strip/via/node/pin/finish`, plus the one-line
  cell-local `stoicell__drrhff_1::box`).
- Pins: D on the left master's D contact strip (li1, no met1 on the pin), CLK on the ICK gate pad,
  Q on the CE3 output strip joining its nfet and pfet drains through the band.

## Checks (scripts/check_cell.sh, scripts/flow.py)

- Magic DRC between two kit taps: 0. KLayout deck (feol, beol, offgrid): 0. LVS: match (netgen:
  circuits match uniquely, pin lists equivalent, no property errors).
- `flow.py sim` (R+C extraction vs the Verilog model, `tests/cases/stoicell__drrhff_1.stim`):
  PASS at tt, ss and ff.
- CLK->Q (`make timing`, `reports/timing.md`: char/ffbench.py bench, extracted R+C, 5 fF on Q,
  50 ps clock slew, 50 %): tt 25 C 1.8 V rise 781.1 ps, fall 353.7 ps.
  The rise is slow: S rises through three series 0.42 um HVT pfets (CE p-stack, held at 0.42 by the
  CKB poly line), then Q through CE3's two series pfets. At ss 100 C 1.6 V: rise 1329.7 ps, fall
  602.7 ps (`flow.py sim ss`: Q is within 10 % of the rail at the 1.8 ns sample point of the stimulus).
- Dynamic slave nodes: with the clock stopped low and D changed (so that M1B = M2B disagree with
  S), S1 leaked below VDD/2 after 13 ms at tt 25 C (Q had not yet flipped at 20 ms: S2 leaks
  separately and CE3 holds Q until both X change). Keep the clock running (or stop it high) for
  longer holds; this is the dynamic-retention limit of this reading of the DRRH-FF.

## Upset behaviour

Storage nodes (`tests/cases/stoicell__drrhff_1.seu`, from the topology above):

    edge: rising
    latch master: M1A M1B M2A M2B
    latch slave: S1 S2 X1 X2 Q

Expected: a single node anywhere is filtered (one master copy wrong: CE1/CE2 see different inputs
and float, S1/S2 keep their charge; one of S1/S2 wrong: X1 != X2, CE3 floats and Q keeps its
charge; X or Q alone: driven back). Two copies hit together pass the error: both master copies
while CLK = 1 (CE1, CE2 are open), S1 and S2 (the "kept error" of the paper). HIS: with one of
S1/S2 wrong, CE3 is high impedance, so a second hit on Q itself is not restored.

Measured by the upset campaign (`make seu`, `seu/campaign.py`; `reports/seu_tt.md`,
`reports/seu_ss.md`, `reports/seu_ff.md`) on the R+C extraction, 20 fC, every single node and every
pair within a latch, both phases (tt/ff: strikes at 2.5 ns, master holds, and 3.5 ns, slave holds;
ss: 6 ns and 8.4 ns), stored 0 and 1; a strike fails when Q is wrong just before the next active
edge or 1 ns after it (tt/ff; 2.4 ns after it at ss):

| corner | strikes | failing strikes | single-node failures | pair failures | longest Q glitch, failing strike (ps) |
|---|---|---|---|---|---|
| tt 25 C 1.8 V | 100 | 12 | 0 | 12 | 1771 |
| ss 100 C 1.6 V | 100 | 10 | 0 | 10 | 3955 |
| ff -40 C 1.95 V | 100 | 10 | 0 | 10 | 1632 |

| pair | failing at tt (phase, D) | at ss and ff | reading |
|---|---|---|---|
| {M1A, M2A}, {M1A, M2B} | CLK=1 D=0, CLK=1 D=1 | same | DNU on both master copies while the slave is open |
| {S1, S2} | CLK=0 D=0, CLK=0 D=1, CLK=1 D=1 | CLK=0 D=0, CLK=0 D=1 | DNU on the internal CE outputs (the paper's "kept error") |
| {S1, Q} | CLK=0 D=0, CLK=0 D=1, CLK=1 D=1 | CLK=0 D=0, CLK=0 D=1 | HIS: CE3 floats, the struck Q stays wrong |
| {S2, Q} | CLK=0 D=0, CLK=0 D=1 | same | HIS |
| {X1, Q}, {X2, Q} | none | none | survive at every corner |

The CLK=1 D=1 failures of {S1,S2} and {S1,Q} at tt: after the edge S rises through CE1/CE2's three
series 0.42 um HVT pfets and then Q through CE3's two series pfets (CLK->Q rise 781.1 ps at tt from
a clean state in `reports/timing.md`, longer from a struck, undershooting Q), so Q can still be
wrong at the sample although the cell recovers later. (An earlier scratch campaign, build/devB/camp.py
with an older bench, also saw a struck floating Q swing past the rails; its per-strike voltages are
superseded by the reports above.)

Single nodes: no failure at tt, ss or ff. But a single strike on S1 or S2 (in either phase:
CE1/CE2's three-high pfet stack does not restore it before CLK falls) leaves that node (and X1/X2)
wrong until the next active edge (dynamic node, CE3 floats), so for the rest of that phase the cell
has no redundancy left; the campaign lists these as nodes left wrong by a surviving strike.
Critical charge (the reports' "Critical charge (fC)" tables, bisection in the node's hold phase,
both stored values, cap 40 fC): "Qcrit, Q fails" is > 40 fC for every node at tt, ss and ff; the
struck node itself flips ("node flips (min)") from 5.00 fC (S2) at tt, 4.38 fC (S2) at ss and
5.43 fC (S2) at ff, while X1, X2 and Q do not flip at 40 fC.

Acceptance (`tests/cases/seu_acceptance.txt`, `make test`, tt): `survive` on the nine single nodes
(36 strikes, pass), `some-fail` on {S1,S2} ; {M1A,M2A} (5 of 8 fail, pass) and `some-fail` on
{S1,Q} (3 of 4 fail, pass). Turned round, each rule fails: `survive` on those pairs reports the
failures, `some-fail` on the single nodes M1A ; S1 reports no failure in 8 strikes.

## Pin access, LEF, damaged copy

- `flow.py pinaccess` (OpenROAD DRT): every pin reached, as drawn and flipped; also at 17 x
  offsets (0.46 um steps, every met1/li1 track phase) in a scratch run. D had no access point while
  char/lef.py put the met1 of a pin's net in OBS (D's li1 pieces are hemmed in by met1 on every
  side); since the LEF carries the pin's met1 as PORT geometry (as the kit does, aa2eea9) the
  router lands on D's met1 strap. No layout change was needed.
- LEF: `cells/stoicell__drrhff_1/stoicell__drrhff_1.lef` (`char/lef.py gen`); `char/lef.py compare`
  PASS.
- Damaged copy `cut_X2_CE3` (tests/cases/damaged.txt): the mcon of CE3's X2 gate pad erased, so
  X2 no longer reaches CE3. LVS: no match. Simulation at tt: 2 rows wrong (Q at 0.97 and 1.00 V,
  outside 10 % of a rail): caught, with a margin of two rows only (the cut gate floats).

## Files

`stoicell__drrhff_1.tcl` (layout), `stoicell__drrhff_1.spice` (reference netlist, hand-written),
`stoicell__drrhff_1.v` (model with specify: CLK->Q, setup and hold from the tt Liberty, char/specify.py),
`../../tests/cases/stoicell__drrhff_1.stim` (captures of 0 and 1, holds while CLK = 0 and while
CLK = 1, repeated captures; D never changes in a step where CLK rises).
