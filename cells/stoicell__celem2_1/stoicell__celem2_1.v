// stoicell__celem2_1: 2-input Muller C-element, Y = C(A,B)
// Y follows A and B when they agree and holds its value while they differ.
`timescale 1ns/1ps
`celldefine
module stoicell__celem2_1 (Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A, B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    reg state;
    always @(A or B)
        if (A === B && (A === 1'b0 || A === 1'b1)) state = A;
    buf (Y, state);
    specify
        (A => Y) = (0.242, 0.363);
        (B => Y) = (0.250, 0.375);
    endspecify
endmodule
`endcelldefine
