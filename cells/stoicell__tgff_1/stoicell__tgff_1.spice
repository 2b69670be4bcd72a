* stoicell__tgff_1: unhardened master-slave transmission-gate D flip-flop (TUFF),
* rising edge, Q takes D at the rising CLK edge.
* Hand-written from the topology (README.md), not from the layout.
* CLKN = !CLK, CLKP = !CLKN.
* Master (transparent while CLK=0): TG1 D<->M1 (n CLKN, p CLKP), INVM M1->M2,
*   INVF M2->M3, TG2 M3<->M1 (n CLKP, p CLKN) closes the loop while CLK=1.
* Slave (transparent while CLK=1): TG3 M2<->S1 (n CLKP, p CLKN), INVS S1->S2,
*   INVSF S2->S3, TG4 S3<->S1 (n CLKN, p CLKP) closes the loop while CLK=0.
* Output: INVQ S1->Q (Q = !S1 = D sampled).
.subckt stoicell__tgff_1 CLK D VGND VNB VPB VPWR Q
* clock inverters
XN1 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 CLKP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP2 CLKP CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* master latch
XNTG1 D CLKN M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTG1 D CLKP M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNM M2 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPM M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF M3 M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPF M3 M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNTG2 M3 CLKP M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTG2 M3 CLKN M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave latch
XNTG3 M2 CLKP S1 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPTG3 M2 CLKN S1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNSF S3 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPSF S3 S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNTG4 S3 CLKN S1 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPTG4 S3 CLKP S1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XNQ Q S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XPQ Q S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
.ends
