# stoicell__hrlpffb_1 — HRLPFF, balanced CLK->Q (variant of stoicell__hrlpff_1)

Same function, pins, topology, node names (N1..N12, M, Q, Qb, NCK), floorplan and layout procedure
as stoicell__hrlpff_1 (see its README.md; the .tcl sources stoicell__hrlpff_1.tcl and changes only
sizes). Q takes D at the FALLING edge of CLK. Storage-node list: tests/cases/stoicell__hrlpffb_1.seu.

## What differs from stoicell__hrlpff_1, and why
hrlpff_1's fall is slower than its rise (tt 463.7 / 608.6 ps, difference 144.9 ps): after the falling
edge Q is driven only through slave TG5 (M -> Q); a rising Q passes its pfet, gated by CLK itself,
a falling Q its nfet, gated by NCK, one INV1 delay later. So the variant makes NCK earlier and
TG5's nfet stronger, and gives up the row space this needs from the keeper's length.
| device | hrlpff_1 | hrlpffb_1 | reason |
|---|---|---|---|
| INV1 (CLK -> NCK) | 1 finger n 0.60 / p 0.70 | 2 fingers n 0.60 / p 0.62 | NCK edge earlier: fall faster |
| slave TG5 nfet (M -> Q) | 0.42 | 0.46 | Q's pull-down while the slave opens |
| keeper Qb-gated n, p length | 2.35 | 1.90 | the second INV1 finger took the 0.46 um of row |
72 transistors (INV1's second finger adds 2 to hrlpff_1's 70); everything else as hrlpff_1.

## Measured (R+C extraction)
- CLK->Q (`make timing`, `reports/timing.md`: char/ffbench.py bench, 5 fF, 50 ps, D settled a
  whole open phase before the edge): tt 478.5 ps rise / 477.0 ps fall (difference 1.4 ps); ss
  702.4 / 746.5 ps (difference 44.2 ps). hrlpff_1 in the same bench: tt 463.7 / 608.6 (144.9 ps),
  ss 680.5 / 962.0 ps (281.5 ps): use case 2's acceptance (smaller difference at tt and ss) holds.
- `sim tt`, `sim ss` pass; tightest ss sample a rising Q at 1.458 V against the 1.44 V limit (row 22).
- Upset strikes at 20 fC, tt, every storage node singly and the paper's Case A and Case B slave
  pairs, both phases, both stored values (`make test`'s acceptance rules): 0 of 144 fail. The
  copy with N11 cut (damaged.txt cut_inner_N11_b), struck with the slave's nodes singly and every
  slave pair with Q (56 runs), fails 7 (Q alone and <N7..N12,Q>, Q stored 1, slave holding; the
  full 144 gave the same 7). Full campaign (`make seu`): 0 of 256 at tt, ss and ff (at ss with
  2.4 ns phases; N4, below VGND, counts as a held 0).
- Keeper margin (`python3 seu/keeper.py margin stoicell__hrlpffb_1`, hand netlist, held 1; see
  hrlpff_1's README for the method): tt 1.30x, ss 1.50x, ff 1.05x, fs 1.25x, sf 1.40x (held 0:
  above 3x). Thinner than hrlpff_1 (tt 1.60x, ff 1.30x) because of the shorter keeper: at ff the
  keeper is only just weaker than CE6's pull-up.
- Keeper check (`make keeper`: CE6's inputs forced apart 5 ns in, Q must stay within 10 % of VDD of
  its rail for 1 ms): holds, Q at most 0.085 V (tt) / 0.074 V (ss) from its rail; the copy without
  the keeper (damaged.txt no_keeper_b) leaves the band 0.34 ms (tt) / 0.26 ms (ss) after CE6 floats.
- Leakage hold (`python3 seu/keeper.py leak stoicell__hrlpffb_1`, clock stopped, D flipped): at 25 C
  the dynamic nodes leave their rail after 0.23-0.33 ms and Q changes after 4.3-5.3 ms for a stored 0,
  not within 50 ms for a stored 1; at 125 C after 40-50 us and 0.38-0.79 ms.

## Layout
64 sites, 29.44 x 2.72 um = 80.08 um2 (as hrlpff_1; 4.0x sky130_fd_sc_hd__dfxtp_1). DRC Magic 0,
KLayout 0; LVS match; OpenROAD pin access pass.
