# stoicell__hrlpff_1 — HRLPFF (Yan et al., HRLPFF paper, section III)

| pin | dir | |
|---|---|---|
| CLK | in | clock; Q changes only at the FALLING edge (master transparent while CLK = 1) |
| D | in | data |
| Q | out | Q takes D at the CLK 1 -> 0 edge |
| VPWR, VGND, VPB, VNB | supply | |

## Topology as read from the paper (Fig. 3 is not in the text)
Clocks as the paper: only CLK and NCK = !CLK (INV1). A switch "marked CLK" is a TG with its nfet on
CLK and its pfet on NCK; "marked NCK" the reverse. All C-elements (CE) are inverting 2-input CEs.
- Master, transparent while CLK = 1: four TGs (CLK) D -> N1, N2, N3, N4; CE1(N1,N2) -> N5,
  CE2(N4,N3) -> N6; CE3(N5,N6) -> M is clock-gated: it drives only while CLK = 0 (nfet clock NCK,
  pfet clock CLK). The fifth TG (CLK, "left-bottom switch") takes D straight to M: the fast path
  that decides M while CLK = 1 (drawn as two parallel fingers).
- Slave, transparent while CLK = 0: four TGs (NCK) M -> N7..N10 and the fifth TG M -> Q; CE4(N7,N8)
  -> N11, CE5(N9,N10) -> N12, CE6(N11,N12) -> Q clock-gated, drives only while CLK = 1 (nfet CLK,
  pfet NCK).
- Keeper: INVk Q -> Qb and a clocked inverter Qb -> Q (pfet NCK, nfet CLK) that closes the loop
  only while CLK = 1 ("an inverter as well as a switch"); no fight at Q while the slave is
  transparent.
- D = 1 stored: N1..N4 = 1, N5 = N6 = 0, M = 1, N7..N10 = 1, N11 = N12 = 0, Q = 1, Qb = 0.
N1..N4 (master hold) and N7..N10 (slave hold) are dynamic: nothing drives them while their latch
holds (the paper's design). Node names N1..N12, M, Q, Qb (and NCK) are li1 labels of the layout and
nodes of stoicell__hrlpff_1.spice; the campaign's storage-node list is tests/cases/stoicell__hrlpff_1.seu.

## What was wrong with the draft, and the fixes (measured on R+C extractions)
1. `sim tt` failed (Q 1.45 / 1.07 V in rows 1, 9, 22, all rising Q): at the falling edge M shares
   its charge with Q (5 fF + wiring) and N7..N10 through the opening slave TGs (M fell from 1.8 V
   to 0.5 V in the draft's extraction), and a single clock-gated CE3 (three series hvt pfets,
   enabled by CKR two inverters after the edge) then recharged M, Q and N7..N10: Q was still at
   1.07 V 1.8 ns after the edge. Fixes: CE3 in three parallel fingers; the paper's own clocks (CE3
   and slave pfets on CLK itself, no CKL/CKR buffers: in a hand-netlist bench this was both faster
   and gave a smaller Q glitch at the rising edge than CLK-gated masters with a CKR slave).
2. Campaign CLK = 0, D = 1 pairs (<N7,N8>, <N7,N11>, <N8,N11>, <N7,N12>): in the transparent phase
   N7..N10 hang on M through the slave TGs, so these strikes pull M and Q down, and the weak CE3 had
   not restored them when the slave closed. Same fix as 1.
3. Campaign CLK = 1, D = 1 pairs with Q (<N7,Q>, <N10,Q>, <N11,Q>, <N12,Q>): the keeper's nfet path
   (L = 1 um) out-pulls CE6's three series hvt pfets: 39.8 uA against 15.2 uA at Q = VDD/2, tt. Once
   a strike flips Qb, the loop Q = 0 / Qb = 1 is a stable state in hold (Q started at 0 with
   N11 = N12 = 0 never returned). Fix: CE6's data pfets 0.75 um and clock pfet 0.70 um (drawn
   outside the NCK poly line, see Layout), keeper devices L = 2.35 um.
4. (new engine check) the floating N10 was coupled above VDD by CLK's met1 line next to its
   track; N10 now leaves that track early and both lines keep more distance.

## Sizing for 1.8 V (the paper's 22 nm W/L are not targets)
70 transistors; l = 0.15 um unless stated; pfets sky130_fd_pr__pfet_01v8_hvt (row template).
| block | n w | p w | reason |
|---|---|---|---|
| INV1 (CLK -> NCK) | 0.60 | 0.70 | drives 19 gates and the NCK lines; p capped by the CLK poly line |
| master TGs, slave TGs 1-4 | 0.42 | 0.42 | pass into CE gates only |
| master TG5 (D -> M) | 2 x 0.42 | 2 x 0.42 | the fast path; also keeps M up at the edge |
| CE1, CE2, CE4, CE5 | 0.42 | 0.42 | drive one CE input each |
| CE3 (3 fingers) | 0.42 | 0.70 | recharges M + Q + N7..N10 at the falling edge (rise at ss) |
| slave TG5 (M -> Q) | 0.42 | 0.70 | Q's only driver while the slave is transparent |
| CE6 data / clock | 0.42 / 0.42 | 0.75 / 0.70 | must beat the keeper (below) |
| INVk | 0.42 | 0.42 | |
| keeper, Qb-gated | 0.42, l 2.35 | 0.42, l 2.35 | clearly weaker than CE6 (below) |
| keeper, clocked | 0.42 | 0.42 | |

Keeper margin (`python3 seu/keeper.py margin`, on the hand netlist: hold, N11 = N12 at the held
value's complement, Q started at the wrong rail with Qb matching; the largest width factor on the
keeper's Qb-gated device for which Q still returns): tt 1.60x, ss 1.75x, ff 1.30x, fs 1.55x, sf 1.65x for a
held 1 (the pull-up side: CE6's pull-down recovers with the keeper 4x as wide in every corner).
Static currents at Q = VDD/2: CE6 pull-up 27.2 uA vs keeper pull-down 19.5 uA (tt), 16.4 vs 9.1 uA
(ss); CE6 pull-down 69.7 uA vs keeper pull-up 3.8 uA (tt). The keeper is weaker than CE6 but not
by much in the pull-up direction: an nfet of any length that fits the row is strong against three
series hvt pfets; the remaining width went to that margin.

## Measured (R+C extraction)
- CLK->Q (`make timing`, `reports/timing.md`: char/ffbench.py bench, 5 fF, 50 ps, D settled a
  whole open phase before the edge): tt 463.7 ps rise / 608.6 ps fall; ss 680.5 / 962.0 ps
  (dfxtp_1 kit netlist in the same bench: 219.3 / 187.3, 346.7 / 296.2 ps).
- `sim ss`: the tightest sample is a rising Q at 1.454 V against the 1.44 V limit (row 22);
  rise t90 at ss is about 1.66 ns of the 1.8 ns step: the cell has little timing margin at ss.
- Upset strikes at 20 fC, tt, every storage node singly and the paper's Case A and Case B slave
  pairs, both phases, both stored values (`make test`'s acceptance rules, `tests/cases/
  seu_acceptance.txt`): 0 of 144 fail. The copy with N11 cut (damaged.txt cut_inner_N11), struck
  with the slave's nodes singly and every slave pair with Q (56 runs), fails 8, all with Q: Q alone
  and <N7..N12,Q>, Q stored 1 with the slave holding, and <N12,Q> stored 0 (struck alone in a
  bench of its own; the full 144 gave the same 8).
  The full campaign (`make seu`, `reports/seu_tt.md`, `seu_ss.md`, `seu_ff.md`: every node and
  every pair within a latch, 256 strikes): 0 fail at tt, ss and ff. At ss the bench runs 2.4 ns
  phases (with 1 ns phases Q was still at 0.33 V at the first strike) and master node N4, left
  below VGND by the closing TG's charge (-0.165 V), counts as a held 0.
- Keeper check (`make keeper`, seu/keeper.py: data captured, slave holding, then CE6's inputs N11
  and N12 forced apart so CE6 floats; Q must stay within 10 % of VDD of its rail for 1 ms): holds,
  Q at most 0.084 V (tt) / 0.073 V (ss) from its rail; the copy without the keeper (damaged.txt
  no_keeper_1) leaves the band 0.34 ms (tt) / 0.27-0.32 ms (ss) after CE6 floats.
- Leakage hold (`python3 seu/keeper.py leak`, clock stopped, D flipped): at 25 C the dynamic nodes
  (N1..N4 or N7..N10) leave their rail after 0.23-0.33 ms and Q changes after 4.3-5.1 ms for a
  stored 0, not within 50 ms for a stored 1; at 125 C after 41-51 us and 0.38-0.78 ms.

## Layout
64 sites, 29.44 x 2.72 um = 80.08 um2 = 4.0x sky130_fd_sc_hd__dfxtp_1; the 2.5x target (50 um2) is
missed by 30 um2 (60 %). What holds it back: the three CE3 fingers needed for the rise at ss,
the CE6/keeper sizing, one row of li1/met1 routing (clock lines run in poly over the rows and
need pad gaps to be fed), and the width itself: beyond about 29.5 um a cell's middle diffusion
is more than 15 um from the taps on both sides (LU.2/LU.3 between taps), so 64 sites is the most
this cell can have; 29.44 um is also wider than the 28 um a sky130hd tap row leaves, as tmrff_1.
Left to right: CLK pin bar, master TGs, CE1/CE2, INV1, CE3 fingers 1-2, CE3 finger 3, slave TGs,
CE4/CE5, CE6, CE6/keeper clocks, keeper, INVk; see the header of stoicell__hrlpff_1.tcl.
