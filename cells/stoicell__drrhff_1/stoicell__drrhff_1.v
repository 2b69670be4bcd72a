// stoicell__drrhff_1: DRRH-FF, dual-redundancy radiation-hardened D flip-flop (rising edge).
// Two master latches (copies of D, transparent while CLK=0), clock-gated C-elements and an
// output C-element (see README.md). Logically: Q takes D at the rising edge of CLK.
`timescale 1ns/1ps
`celldefine
module stoicell__drrhff_1 (Q, CLK, D
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input CLK, D;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    reg state;
    reg notifier;
    always @(posedge CLK) state <= D;
    always @(notifier) state <= 1'bx;
    buf (Q, state);
    specify
        (posedge CLK => (Q +: D)) = (0.781, 0.354);
        $setup(D, posedge CLK, 0.386, notifier);
        $hold(posedge CLK, D, 0.000, notifier);
    endspecify
endmodule
`endcelldefine
