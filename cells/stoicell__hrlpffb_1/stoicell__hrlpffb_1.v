// stoicell__hrlpffb_1: HRLPFF (Yan et al.), radiation-hardened D flip-flop.
// FALLING edge: Q takes D at the CLK 1->0 edge (the master is transparent while
// CLK = 1, the slave while CLK = 0), as the paper's Fig. 5 describes.
// Specify numbers: the tt Liberty at 0.05 ns slew, 5 fF (written and checked by char/specify.py).
`timescale 1ns/1ps
`celldefine
module stoicell__hrlpffb_1 (Q, CLK, D
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input CLK, D;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    reg q;
    always @(negedge CLK) q <= D;
    buf (Q, q);
    specify
        (negedge CLK => (Q +: D)) = (0.479, 0.473);
        $setup(D, negedge CLK, 0.378);
        $hold(negedge CLK, D, 0.103);
    endspecify
endmodule
`endcelldefine
