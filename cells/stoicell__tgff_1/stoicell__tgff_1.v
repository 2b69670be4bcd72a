// stoicell__tgff_1: unhardened master-slave transmission-gate D flip-flop (TUFF)
// Rising edge: Q takes D at the rising CLK edge (as sky130_fd_sc_hd__dfxtp_1).
// Path delays and checks are placeholders until characterisation.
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
        (posedge CLK => (Q +: D)) = (0.394, 0.427);
        $setup(D, posedge CLK, 0.163);
        $hold(posedge CLK, D, 0.073);
    endspecify
endmodule
`endcelldefine
