* stoicell__cgcelem2_1: clock-gated 2-input C-element (HRLPFF Fig. 1(b))
* Hand-written from the topology (not from the layout).
* Y = !A when A == B and CK = 1, CKN = 0; else Y is high impedance.
* pmos stack VPWR-A-B-CKN-Y, nmos stack VGND-A-B-CK-Y (clock devices at the output).
* pfets are HVT to slow the leakage of the floating Y (see README).
.subckt stoicell__cgcelem2_1 A B CK CKN VGND VNB VPB VPWR Y
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP2 p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP3 Y CKN p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n2 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y CK n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
