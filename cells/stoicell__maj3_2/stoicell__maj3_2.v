// stoicell__maj3_2: 3-input majority, X = AB + BC + AC, double output drive (two inverter fingers)
// Transistor level: mirror inverting majority MJN = !(AB + C(A+B)) and an output inverter.
`timescale 1ns/1ps
`celldefine
module stoicell__maj3_2 (X, A, B, C
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A, B, C;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    wire ab, bc, ac, maj;
    and (ab, A, B);
    and (bc, B, C);
    and (ac, A, C);
    or  (maj, ab, bc, ac);
    buf (X, maj);
    specify
        (A +=> X) = (0.207, 0.351);
        (B +=> X) = (0.204, 0.341);
        (C +=> X) = (0.193, 0.303);
    endspecify
endmodule
`endcelldefine
