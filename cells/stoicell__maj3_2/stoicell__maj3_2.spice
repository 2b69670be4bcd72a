* stoicell__maj3_2: 3-input majority, X = AB + BC + AC, double output drive
* Hand-written from the topology (not from the layout).
* Mirror inverting majority: MJN = !(A.B + C.(A+B)); output inverter X = !MJN.
.subckt stoicell__maj3_2 A B C VGND VNB VPB VPWR X
* pull-down: A-B series branch, C in series with A||B
XMN1 na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN2 MJN B na VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN3 MJN C nc VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN4 nc A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN5 nc B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* pull-up: the mirror of the pull-down
XMP1 pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP2 MJN B pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP3 MJN C pc VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP4 pc A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP5 pc B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* output inverter, two parallel fingers (double drive)
XMN6 X MJN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN7 X MJN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP6 X MJN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP7 X MJN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
.ends
