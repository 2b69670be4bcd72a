// stoicell__diceff_1: rising-edge D flip-flop whose master and slave latches are each a
// DICE (dual interlocked storage cell). Q takes D at the rising CLK edge (as
// sky130_fd_sc_hd__dfxtp_1). Delays and checks: extracted R+C, tt, 5 fF (README), to be
// replaced by characterisation.
`timescale 1ns/1ps
`celldefine
module stoicell__diceff_1 (Q, CLK, D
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
        (posedge CLK => (Q +: D)) = (0.274, 0.463);
        $setup(D, posedge CLK, 0.721);
        $hold(posedge CLK, D, 0.000);
    endspecify
endmodule
`endcelldefine
