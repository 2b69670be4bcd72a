* stoicell__celem2_1: 2-input Muller C-element with weak keeper, Y = C(A,B)
* Hand-written from the topology (not from the layout).
* YN = !Y is driven by the series stacks when A == B, held by the keeper
* (inverter from Y, L = 0.8 um) when A != B. Y = !YN (output inverter).
.subckt stoicell__celem2_1 A B VGND VNB VPB VPWR Y
* series stacks
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP2 YN B p1 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN2 YN B n1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* output inverter
XMP3 Y YN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMN3 Y YN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* weak keeper Y -> YN
XMPK YN Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.8
XMNK YN Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
.ends
