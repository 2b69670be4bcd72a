# stoicell__diceff_1 — DICE flip-flop (DICE-FF)

Rising-edge D flip-flop whose master and slave latch are each a DICE (dual interlocked storage
cell). Pins as `sky130_fd_sc_hd__dfxtp_1`: `CLK`, `D` inputs, `Q` output, `VPWR VGND VPB VNB`.
Q takes D at the rising CLK edge.

## Topology as read from the paper

HRLPFF paper (000_eb2abac362fcaaee.txt), Section II, the paragraph on Fig. 2-(f):

> "Figure 2-(f) presents the structure of the *dual-interlocked-storage-cell flip-flop (DICE-FF)*
> [14] that respectively uses one DICE cell as its master/slave latch. Note that, a DICE cell can
> provide complete self-recovery from any SNU but it cannot provide complete DNU-tolerance. This
> means that, in the worst case, if one node-pair of a DICE is flipped by a DNU, the DICE-FF will
> output a flipped value."

and Section IV: "The DICE-FF has the smallest delay because the path between D and Q only
includes a few inverters", "the DICE-FF consumes the smallest area because it mainly employs some
inverters". Fig. 2-(f) itself is missing from the text, so the DICE cell is the standard
Calin/Nicolaidis one (the brief's reading), and the way each DICE is written is our choice
(below). The QCCFF study does not describe the DICE-FF.

**DICE ring** (both latches, nodes X1..X4): node Xi is pulled up by a pmos gated by X(i-1) and
pulled down by an nmos gated by X(i+1) (indices mod 4). Stored states: X1 = X3 = v, X2 = X4 = !v.

**Write** (our choice): every storage node has its own clocked pull-down stack
`Xi - clock nmos - Mi - data nmos - VGND`. The two nodes that must become 0 are pulled down,
each against one ring pmos; the ring then pulls the other two up (an SRAM-like write: no
transmission gate, no pull-up fight, the 1-side is never driven). Writing all four nodes (not
just X1/X3) is what guarantees that the write overpowers the interlocked ring. A first version
with nmos access devices fed by data inverters failed to write: the driver of the 1-side was
pulled low by the ring (the stack form avoids any such ratio).

| latch  | nodes | clock of the stacks | written (transparent) | holds | data gates |
|---|---|---|---|---|---|
| master | MX1 MX2 MX3 MX4 | CKN = !CLK (inverter IC1) | CLK = 0 | CLK = 1 | D on MX1, MX3; DB = !D on MX2, MX4 |
| slave  | SX1 SX2 SX3 SX4 | CLK | CLK = 1 | CLK = 0 | MXk on SXk (one master node per slave node) |

Result: MX1 = MX3 = !D, MX2 = MX4 = D, SX1 = SX3 = D, SX2 = SX4 = !D, Q = !SX2 (inverter IQ).
Internal stack nodes: MM1..MM4 (master), SM1..SM4 (slave); also CKN, DB.

The slave is clocked by CLK itself, the master by CKN one inverter later: at the rising edge the
slave starts writing while the master closes ~40 ps later (a D change inside that window would be
a hold violation; the master write takes far longer, so the measured hold is negative), at the
falling edge the slave closes before the master opens (no race through). Each slave node is
written by its own master node, so a single strike on a master node during the slave's transparent
phase disturbs one slave node only, which the slave DICE restores even at the closing edge.

## Upset behaviour

Storage nodes (`tests/cases/stoicell__diceff_1.seu`, written from the topology): master
`MX1 MX2 MX3 MX4`, slave `SX1 SX2 SX3 SX4` (layout labels, kept by the R+C extraction). The stack
midpoints MM1..4 / SM1..4, CKN and DB store nothing.

    edge: rising
    latch master: MX1 MX2 MX3 MX4
    latch slave: SX1 SX2 SX3 SX4

Expected from the DICE structure, in the latch that holds:
* any single node: recovers (DICE).
* the two nodes that hold the same value, {X1,X3} and {X2,X4}: upset (both remaining nodes are then
  driven the wrong way);
* ring-adjacent pairs {X(i-1), Xi} where X(i-1) holds 0 and Xi holds 1 (the 0 node gates the 1
  node's pmos): upset. With X1=X3=1 these are {X4,X1} and {X2,X3}; with X1=X3=0 they are
  {X1,X2} and {X3,X4};
* the other two adjacent pairs (X(i-1) = 1, Xi = 0): survive (both struck nodes end in
  contention, the stronger nmos pulls them back).

Measured by the upset campaign (`make seu`, `seu/campaign.py`; `reports/seu_tt.md`,
`reports/seu_ss.md`, `reports/seu_ff.md`) on the R+C extraction, 20 fC, every single node and every
pair within a latch, strikes at 2.5 ns (CLK = 1, master holds) and 3.5 ns (CLK = 0, slave holds)
at tt/ff, 6 ns and 8.4 ns at ss, stored 0 and 1 (= D):

| corner | strikes | failing strikes | single-node failures | pair failures | longest Q glitch, failing strike (ps) |
|---|---|---|---|---|---|
| tt 25 C 1.8 V | 80 | 10 | 0 | 10 | 1080 |
| ss 100 C 1.6 V | 80 | 14 | 0 | 14 | 3859 |
| ff -40 C 1.95 V | 80 | 12 | 0 | 12 | 1606 |

| phase | D | failing pairs at tt | at ss | at ff |
|---|---|---|---|---|
| CLK = 0, slave holds | 0 (SX1=SX3=0) | {SX1,SX3} {SX2,SX4} {SX1,SX2} {SX3,SX4} | same | same |
| CLK = 0, slave holds | 1 (SX1=SX3=1) | {SX1,SX3} {SX2,SX4} {SX1,SX4} {SX2,SX3} | same | same |
| CLK = 1, master holds | 1 (MX1=MX3=0) | {MX1,MX2} {MX3,MX4} | {MX1,MX2} {MX3,MX4} {MX2,MX4} | {MX1,MX2} {MX3,MX4} |
| CLK = 1, master holds | 0 (MX1=MX3=1) | none | {MX1,MX4} {MX2,MX3} {MX2,MX4} | {MX1,MX4} {MX2,MX3} |

The slave failures are exactly the DICE rule. The master fails less often than the rule: at tt its
strike comes 0.5 ns before the falling edge, where the master is rewritten from D, and a slowly
developing master upset has not always reached the slave when the slave closes (tt: 2 of the 8
rule pairs fail, ff: 4, ss, with its longer phases: 6; {MX1,MX3} never does).
Pairs hit in the latch that is transparent recover (it is being written).

Single nodes: no single strike fails at tt, ss or ff. A strike on SX2 (IQ's input) can glitch Q
(SET through IQ) while every DICE node is right. Critical charge (the reports' "Critical charge
(fC)" tables, bisection in the node's hold phase, both stored values, cap 40 fC): every node
> 40 fC at tt, ss and ff, both for "Q fails" and for "node flips".

Acceptance (`tests/cases/seu_acceptance.txt`, `make test`, tt): `survive` on the eight single
nodes (32 strikes, pass) and `some-fail` on {SX1,SX3} ; {MX1,MX2} (3 of 8 strikes fail, pass). Each
rule was shown to fail when turned round: `survive` on those two pairs reports the 3 failures,
`some-fail` on the single nodes MX1 ; SX1 reports no failure in 8 strikes.

## Transistors (38), W/L in um, all L = 0.15

| devices | W | reason |
|---|---|---|
| ring nfets MN1-4, SN1-4 | 0.42 | hold only; minimum |
| ring pfets MP1-4, SP1-4 (hvt) | 0.55 | restore the 1-side after a write (the slow edge of a DICE write); kept well below the 2-nfet stack (0.60 each) so the stack always wins the write |
| stack nfets MCk/MDk, SCk/SDk | 0.60 | two in series must beat one ring pfet at sf/ss (writes checked at tt, ss, sf, fs, ff); near WNMAX |
| IC1 (CLK -> CKN) n/p | 0.42 / 0.42 | 4 stack gates + poly lane (~9 fF); the p is held at 0.42 so the poly contact that feeds the clock lane keeps licon.9 from its diffusion |
| I1 (D -> DB) n/p | 0.42 / 0.42 | 2 stack gates |
| IQ (SX2 -> Q) n/p | 0.50 / 0.75 | output, equal-ish rise/fall into the 5 fF bench load |

The papers' 22 nm sizes are not targets. Reference netlist: stoicell__diceff_1.spice.

## Layout (42 sites, 19.32 x 2.72 um = 52.55 um2)

Left to right: IQ | slave latch (mirrored) | IC1 | master latch. A latch is, from the clock
inverter outwards: stack run of the even nodes | (I1 in the master) | stack run of the odd nodes |
ring pair GX2/GX4 | li1 vertical V1 | ring pair GX3/GX1 | li1 vertical V2.
* Stack run: 4 nfets on one diffusion, `X | clock | M | data | VGND | data | M | clock | X`; the clock
  gates rise straight into a poly line above the p row (y 2.445..2.595): CKN over the master runs
  (fed from IC1 through a poly contact on the li1 track above the p row), CLK over the slave runs
  (IC1's own gate). Data pads: master merged on the middle strip (D, DB); slave one pad in the
  band and one at y 1.90.
* Ring pair: two P-over-N columns sharing the VPWR/VGND strip; each outer strip carries two
  different nodes in the p and n rows (the DICE cross). The odd stack run sits against pair GX2/GX4:
  X1 joins by an li1 bar under the rows, X3 over the run on the li1 track above the p row (y
  2.295..2.465). V1 joins GX2/GX4's far n strip (X3) and GX3/GX1's near pad (gate X3); V2 carries
  X2 from GX3/GX1's far p strip (over the p row) - in the slave V2 also feeds IQ's gate across the
  band. DB reaches the master's even run across the band.
* met1 (0.14 lines, 0.23 x 0.29 via pads): the remaining ten nets (D, MX1-4, SX1-4) were routed
  by a small negotiated-congestion grid router written for this cell (scratch tool, not part of the
  flow: build/dev/diceff_tools/pf.py + post.py, which also closes same-net gaps below 0.14) and
  the result pasted into the .tcl as plain `sc::via` / `sc::m1` lines; the .tcl is self-contained.
* Pin access (OpenROAD DRT, `flow.py pinaccess`): the router drops an L1M1 via (met1 pad 0.29 x
  0.23, 0.14 from every other met1) on the li1 of each pin. IC1's gate pad (CLK) sat between MX4
  met1 lines 0.33 apart and had no access point. Rework: SX4's end strip of the slave's even stack
  run stops at y 0.985 (under the band), CLK's li1 runs left along the band from IC1's pad to
  x 8.515 (over the slave's first clock gate; CLK pin li1 8.515..9.525 x 1.165..1.415 plus the pad),
  and MX4's slave branch was moved up and right (y 1.55..1.69, vertical at x 9.60..9.74) so the
  band at x 8.6..9.3 is free of met1. D and Q were reachable once the pin LEF carries the pin's
  met1 (char/lef.py since aa2eea9). OpenROAD's preferred access points: D on its met1 strap,
  CLK in the freed band at x 9.2, Q on its strip at x 0.23. Also checked at 17 x offsets (0.46
  steps, every met1/li1 track phase), as drawn and flipped: no DRT-0073.
* Procedures local to the cell that could move to tcl/stoicell.tcl: `ppad` (poly pad at any y),
  `col`, `nbar` (li1 bar joining n-row strips across a diffusion gap), `up`/`t2` (li1 track above
  a 0.42..0.55 p row), the stack run and the poly clock lane with its li1-track poly contact.

## Checks and measurements

* `scripts/check_cell.sh`: Magic DRC 0, KLayout (feol, beol, offgrid) 0, LVS match.
* `python3 scripts/flow.py sim stoicell__diceff_1 tt|ss`: PASS (36 vectors, extracted R+C = model).
* `flow.py pinaccess`: every pin reached, as drawn and flipped. `char/lef.py compare`: PASS
  (cells/stoicell__diceff_1/stoicell__diceff_1.lef, Magic `lef write` arranged by char/lef.py).
* Damaged copy `cut_SX2_IQ` (tests/cases/damaged.txt: the only mcon joining IQ's gate to SX2
  erased): LVS no match, simulation at tt 16 wrong rows (Q stuck low). Both caught.
* CLK->Q, extracted R+C, 5 fF on Q, 50 ps clock slew: tt and ss from `make timing`
  (`reports/timing.md`, char/ffbench.py bench, with the kit dfxtp_1 netlist in the same bench), ff
  from the ff Liberty (`char/lib/stoicell__ff_n40C_1v95.lib`, cell_rise / cell_fall at 0.05 ns,
  0.005 pF):

| | tt 1.8 V | ss 1.6 V | ff 1.95 V |
|---|---|---|---|
| CLK->Q rise / fall (ps) | 273.9 / 463.2 | 444.4 / 745.6 | 190.1 / 315.5 (Liberty) |
| kit dfxtp_1, same bench (ps) | 219.3 / 187.3 | 346.7 / 296.2 | |

  (An earlier scratch bench, build/dev/diceff_pre/delay2.sp, before the pin-access rework, also
  ran sf and fs: 325 / 589 ps and 398 / 627 ps. No current report holds those two corners.)
* Setup and hold (Liberty, CLK and D slew 0.15 ns; criterion: CLK->Q no more than 10 % above its
  value with D settled early): setup 0.582875 ns for D rising, 0.713896 ns for D falling at tt; 0.991083 /
  1.1705 ns at ss; 0.396875 / 0.488875 ns at ff. Hold: negative at tt, ss and ff (tt -0.083104 /
  -0.184083 ns for D rising / falling).
* Power (`reports/timing.md`, tt, 100 MHz clock, D toggling every cycle): dynamic 29.146 uW,
  static 0.021 nW, power (dynamic + static) / 2 = 14.573 uW; kit dfxtp_1 in the same bench:
  dynamic 4.750 uW, power 2.375 uW. (An earlier scratch bench with a 4 ns clock measured the clock
  alone at 3.7 uW.) The write is a fight of the stacks against the hvt ring
  pfets until the ring flips, and the storage nodes carry 5-9 fF of wiring (MX nodes run from the
  master pairs to the slave stack gates), which also makes the fall of Q (passive pull-up of SX2)
  the slow edge.
* No dynamic node: both latches are static while they hold (the ring holds, the stacks are off).

## Notes

* All pfets are sky130_fd_pr__pfet_01v8_hvt (row template).
* The clock lanes are poly: CLK ~5 um, CKN ~5 um, a few hundred ohm; included in the R+C
  extraction used for all numbers above.
