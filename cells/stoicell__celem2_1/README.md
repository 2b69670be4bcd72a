# stoicell__celem2_1 — 2-input C-element with keeper

| pin | dir | |
|---|---|---|
| A, B | in | data |
| Y | out | Y = C(A,B): Y follows A when A == B, holds while A != B |
| VPWR, VGND, VPB, VNB | supply | as the hd cells |

**Topology** (Muller C-element, static by a weak keeper; the 4-transistor core is the C-element
of Fig. 1(a) of the HRLPFF paper, which on its own leaves YN in high impedance while A != B):

- series stacks drive the storage node YN = !A when A == B: MP1 (A) VPWR-p1, MP2 (B) p1-YN;
  MN1 (A) VGND-n1, MN2 (B) n1-YN;
- output inverter MP3/MN3: Y = !YN;
- keeper (it has one): a weak inverter MPK/MNK from Y back to YN, so YN is static while A != B.

Node names in netlist and layout labels: YN (storage), p1, n1 (stack midpoints), Y.

**Sizing for 1.8 V.** Stacks and output inverter: nfet 0.50/0.15, pfet 0.75/0.15 (the widest the row
template takes; pfet/nfet 1.5: SKY130 pfets are ~2.5x weaker per um, so rise is slower than fall —
an accepted trade for the 2.72 um row). Keeper 0.42/0.80 both: with L = 0.35 the keeper nfet
(0.42/0.35) beat the series pfet stack and YN could not rise (measured: the extracted simulation
failed rows 9, 10, 13); at L = 0.8 the stack wins at tt and ss.

**Layout.** 9 sites (4.14 x 2.72 um = 11.26 um2), columns A | B | inverter | keeper, YN joined
on met1, Y on li1 through the gate band.
