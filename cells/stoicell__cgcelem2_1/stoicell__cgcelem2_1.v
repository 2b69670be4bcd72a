// stoicell__cgcelem2_1: clock-gated 2-input C-element (HRLPFF Fig. 1(b))
// Y is driven to !A when A == B and the clock pair enables the cell (CK = 1, CKN = 0).
// Otherwise the transistor-level cell leaves Y in high impedance and Y keeps its
// last value on its capacitance; this model holds the last driven value instead
// (a reg updated only while driving), so Y is never Z here. Y is X until first driven.
// Not modelled: CK/CKN not complementary (CK=0,CKN=0 enables only the pull-up,
// CK=1,CKN=1 only the pull-down); callers keep CK and CKN complementary.
// Not modelled either: the transistor cell's held Y shares its charge with the stack nodes when
// the clock comes back on with A != B after A = B took the other value while the clock was off;
// repeated, that loses Y (README "Known limits", tests/cases/known_limits.txt). This model holds
// the ideal value there.
`timescale 1ns/1ps
`celldefine
module stoicell__cgcelem2_1 (Y, A, B, CK, CKN
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A, B, CK, CKN;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    reg state;
    always @(A or B or CK or CKN)
        if (CK === 1'b1 && CKN === 1'b0 && A === B && (A === 1'b0 || A === 1'b1))
            state = ~A;
    buf (Y, state);
    specify
        (A => Y) = (0.309, 0.139);
        (B => Y) = (0.324, 0.147);
        (CK => Y) = (0.261, 0.113);
        (CKN => Y) = (0.261, 0.113);
    endspecify
endmodule
`endcelldefine
