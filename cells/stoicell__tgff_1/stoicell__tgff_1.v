// stoicell__tgff_1: unhardened master-slave transmission-gate D flip-flop (TUFF)
// Rising edge: Q takes D at the rising CLK edge (as sky130_fd_sc_hd__dfxtp_1).
// Specify numbers: the tt Liberty at 0.05 ns slew, 5 fF (written and checked by char/specify.py).
`timescale 1ns/1ps
`celldefine
module stoicell__tgff_1 (Q, CLK, D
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
    always @(posedge CLK) q <= D;
    buf (Q, q);
    specify
        (posedge CLK => (Q +: D)) = (0.401, 0.429);
        $setup(D, posedge CLK, 0.164);
        $hold(posedge CLK, D, 0.076);
    endspecify
endmodule
`endcelldefine
