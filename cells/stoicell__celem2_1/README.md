# stoicell__celem2_1 — 2-input C-element, static (ratio-free hold network)

| pin | dir | |
|---|---|---|
| A, B | in | data |
| Y | out | Y = C(A,B): Y follows A when A == B, holds while A != B |
| VPWR, VGND, VPB, VNB | supply | as the hd cells |

**Topology.** The 4-transistor core is the C-element of Fig. 1(a) of the HRLPFF paper (series pfets
and series nfets on A and B; alone it leaves its output in high impedance while A != B). For a library
cell the held value must not depend on leakage, so the cell is made static with a hold network
instead of a weak keeper (Sutherland's static C-element, YN = !MAJ(A, B, Y)):

- set/reset stacks: MP1 (A) VPWR-p1, MP2 (B) p1-YN; MN1 (A) VGND-n1, MN2 (B) n1-YN;
- hold network: MP3 (Y) YN-kp, MP4 (B) / MP5 (A) kp-VPWR in parallel; MN3 (Y) YN-k, MN4 (B) / MN5 (A)
  k-VGND in parallel: it holds YN while A != B and switches itself off as soon as both inputs agree,
  so nothing fights the stacks (no keeper ratio; a keeper of any strength would be a ratio);
- output inverter MP6/MN6: Y = !YN.

Has a keeper? Not a weak one: the hold network is the state keeper, and it is ratio-free.
Node names in netlist and layout labels: YN (storage), k, kp, n1, p1, Y.

**Why not a weak keeper.** The first drawing used a weak feedback inverter Y -> YN. Measured on the
extracted netlist: with keeper L = 0.35 um the keeper nfet beat the series pfet stack at tt (YN could
not rise); with L = 1.0 um it passed tt and ss but failed ff (-40 C, 1.95 V). A ratioed keeper is
fragile across corners, so it was replaced.

**Sizing for 1.8 V.** Stacks and output inverter: nfet 0.50/0.15, pfet 0.75/0.15 (pfet/nfet 1.5;
SKY130 pfets are about 2-2.5x weaker per um at 1.8 V, and 0.755 um is the widest pfet of the row
template, so the output rise is slower than its fall). Hold network at minimum size 0.42/0.15: it only
holds, it never switches the node against the stacks.

**Layout.** 11 sites, 5.06 x 2.72 um = 13.76 um2, 12 transistors. Columns: output inverter |
hold chain Y-B-A | stack A-B. YN on met1; Y and A on li1 through the gate band; B on met1 in the band;
A and B pins are li1 stubs below the met1.
