# stoicell__tgff_1 — unhardened master-slave TG flip-flop (the papers' TUFF)

| pin | dir | |
|---|---|---|
| CLK | in | clock, rising edge |
| D | in | data |
| Q | out | Q takes D at the rising CLK edge (as sky130_fd_sc_hd__dfxtp_1) |
| VPWR, VGND, VPB, VNB | supply | |

**Topology** (HRLPFF paper, section II, Fig. 2(a) "TUFF": the unhardened master-slave flip-flop of
transmission gates; the figure is missing from the text, this is the textbook form):
- clock inverters: CLKN = !CLK, CLKP = !CLKN;
- master, transparent while CLK = 0: TG1 D -> M1 (nfet gate CLKN, pfet gate CLKP), INVM M1 -> M2,
  INVF M2 -> M3, TG2 M3 -> M1 (nfet CLKP, pfet CLKN) closes the loop while CLK = 1;
- slave, transparent while CLK = 1: TG3 M2 -> S1 (nfet CLKP, pfet CLKN), INVS S1 -> S2, INVSF
  S2 -> S3, TG4 S3 -> S1 (nfet CLKN, pfet CLKP) closes the loop while CLK = 0;
- output inverter INVQ S1 -> Q (M1 = D, M2 = !D, S1 = M2, Q = !S1 = D).

Storage nodes (labels in layout and netlist; the upset campaign strikes them, tests/cases/stoicell__tgff_1.seu):
master M1, M2, M3; slave S1, S2, S3, Q.

**Sizing for 1.8 V**: 22 transistors; nfets 0.42-0.60/0.15, pfets (hvt, as the kit) 0.42-0.75/0.15:
minimum-size latch devices (the feedback only holds), wider nfets on the paths that must overpower
a held node through a TG, output inverter 0.60/0.75 for a fan-out of a few hd inputs. The pfet
widths of devices under the CLKN poly line are 0.42 (layout).

**Layout**: 20 sites, 9.20 x 2.72 um = 25.02 um2 (1.25x sky130_fd_sc_hd__dfxtp_1). Routing in
poly (CLKN over the p row), li1 and met1; see the header of stoicell__tgff_1.tcl. Pin access
(`flow.py pinaccess`, OpenROAD's detailed router, as drawn and flipped): the D link's band mcon sits
on a li stub 0.10 right of the D n strip (x 2.04), so the CLK pad (x 1.60) has a met1-free spot
for the router's mcon with a free exit; D and Q are reached on their strips.
Drawn by a helper session; checked DRC (Magic, KLayout), LVS and extracted simulation at tt/ss/ff.
