* stoicell__tmrff_1: TMR flip-flop (the papers' TMR-FF), rising edge.
* Hand-written from the topology (README.md), not from the layout.
* Three TG flip-flops of the topology of stoicell__tgff_1 (TUFF) sampling the
* same D, and a NAND-NAND majority voter: Q = MAJ(A_Q, B_Q, C_Q).
* Clock: one INV1 (CLK -> CLKN) shared by all three flip-flops; CLKP = !CLKN is
* made by three INV2 (layout: one met1 net cannot reach every CLKP gate):
*   CLKPA: master and slave of A, master of B
*   CLKPB: slave of B, master of C
*   CLKPC: slave of C
* Flip-flop X (node prefix X_): master transparent while CLK=0:
*   TG1 D<->X_M1 (n CLKN, p CLKP), INVM X_M1->X_M2, INVF X_M2->X_M3,
*   TG2 X_M3<->X_M1 (n CLKP, p CLKN); slave transparent while CLK=1:
*   TG3 X_M2<->X_S1 (n CLKP, p CLKN), INVS X_S1->X_S2, INVSF X_S2->X_S3,
*   TG4 X_S3<->X_S1 (n CLKN, p CLKP); output inverter INVQ X_S1->X_Q.
* Voter (three AND gates and one OR gate as NAND-NAND):
*   YAB = !(A_Q B_Q), YBC = !(B_Q C_Q), YCA = !(C_Q A_Q), Q = !(YAB YBC YCA).
*   Series stacks are listed from the output node to VGND in drawn order.
.subckt stoicell__tmrff_1 CLK D VGND VNB VPB VPWR Q
* clock inverters
XN1 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP1 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XN2A CLKPA CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2A CLKPA CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2B CLKPB CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2B CLKPB CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2C CLKPC CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2C CLKPC CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* flip-flop A: master CLKP = CLKPA, slave CLKP = CLKPA
XANTG1 A_M1 CLKN D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPTG1 A_M1 CLKPA D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANTG2 A_M3 CLKPA A_M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPTG2 A_M3 CLKN A_M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANM A_M2 A_M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPM A_M2 A_M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANF A_M3 A_M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPF A_M3 A_M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANTG3 A_S1 CLKPA A_M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPTG3 A_S1 CLKN A_M2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANTG4 A_S3 CLKN A_S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPTG4 A_S3 CLKPA A_S1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANS A_S2 A_S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPS A_S2 A_S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANSF A_S3 A_S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPSF A_S3 A_S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANQ A_Q A_S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAPQ A_Q A_S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* flip-flop B: master CLKP = CLKPA, slave CLKP = CLKPB
XBNTG1 B_M1 CLKN D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPTG1 B_M1 CLKPA D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNTG2 B_M3 CLKPA B_M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPTG2 B_M3 CLKN B_M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNM B_M2 B_M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPM B_M2 B_M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNF B_M3 B_M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPF B_M3 B_M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNTG3 B_S1 CLKPB B_M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPTG3 B_S1 CLKN B_M2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNTG4 B_S3 CLKN B_S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPTG4 B_S3 CLKPB B_S1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNS B_S2 B_S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPS B_S2 B_S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNSF B_S3 B_S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPSF B_S3 B_S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNQ B_Q B_S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPQ B_Q B_S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* flip-flop C: master CLKP = CLKPB, slave CLKP = CLKPC
XCNTG1 C_M1 CLKN D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPTG1 C_M1 CLKPB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNTG2 C_M3 CLKPB C_M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPTG2 C_M3 CLKN C_M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNM C_M2 C_M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPM C_M2 C_M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNF C_M3 C_M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPF C_M3 C_M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNTG3 C_S1 CLKPC C_M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPTG3 C_S1 CLKN C_M2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNTG4 C_S3 CLKN C_S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPTG4 C_S3 CLKPC C_S1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNS C_S2 C_S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPS C_S2 C_S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNSF C_S3 C_S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPSF C_S3 C_S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNQ C_Q C_S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPQ C_Q C_S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* voter: NAND2 (B_Q, C_Q) -> YBC
XVN1 YBC B_Q nbc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVN2 nbc C_Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVP1 YBC B_Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XVP2 YBC C_Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND2 (C_Q, A_Q) -> YCA
XVN3 YCA A_Q nca VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVN4 nca C_Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVP3 YCA C_Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XVP4 YCA A_Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND2 (A_Q, B_Q) -> YAB
XVN5 YAB B_Q nab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVN6 nab A_Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVP5 YAB A_Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XVP6 YAB B_Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND3 (YAB, YBC, YCA) -> Q
XVN7 Q YCA nq2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVN8 nq2 YAB nq1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVN9 nq1 YBC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XVP7 Q YBC VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XVP8 Q YAB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XVP9 Q YCA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
