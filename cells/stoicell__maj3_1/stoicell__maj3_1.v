// stoicell__maj3_1: 3-input majority, X = AB + BC + AC
// Transistor level: mirror inverting majority MJN = !(AB + C(A+B)) and an output inverter.
`timescale 1ns/1ps
`celldefine
module stoicell__maj3_1 (X, A, B, C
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
        (A +=> X) = (0.219, 0.332);
        (B +=> X) = (0.218, 0.323);
        (C +=> X) = (0.206, 0.286);
    endspecify
endmodule
`endcelldefine
