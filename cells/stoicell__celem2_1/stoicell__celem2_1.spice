* stoicell__celem2_1: 2-input Muller C-element, static and ratio-free, Y = C(A,B)
* Hand-written from the topology (not from the layout).
* YN = !MAJ(A,B,Y): the series stacks set YN when A == B; the feedback network
* (Y in series with A || B) holds YN while A != B and turns itself off whenever
* both inputs switch, so no device fights another (no keeper ratio).
.subckt stoicell__celem2_1 A B VGND VNB VPB VPWR Y
* set/reset stacks
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP2 YN B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN2 YN B n1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* hold network: YN <- Y . (A + B)
XMP3 YN Y kp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 kp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 kp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 YN Y k VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 k B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 k A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XMP6 Y YN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN6 Y YN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
