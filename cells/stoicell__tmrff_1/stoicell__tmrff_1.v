// stoicell__tmrff_1: TMR flip-flop (the papers' TMR-FF): three TG flip-flops
// sampling D at the rising CLK edge and a majority voter, Q = MAJ(qa, qb, qc).
// Without upsets the three copies agree, so Q takes D at the rising edge
// (as sky130_fd_sc_hd__dfxtp_1).
// Specify numbers: the tt Liberty at 0.05 ns slew, 5 fF (written and checked by char/specify.py).
`timescale 1ns/1ps
`celldefine
module stoicell__tmrff_1 (Q, CLK, D
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input CLK, D;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    reg qa, qb, qc;
    always @(posedge CLK) begin
        qa <= D;
        qb <= D;
        qc <= D;
    end
    // voter: three AND gates and one OR gate
    wire vab, vbc, vca, v;
    and (vab, qa, qb);
    and (vbc, qb, qc);
    and (vca, qc, qa);
    or  (v, vab, vbc, vca);
    buf (Q, v);
    specify
        (posedge CLK => (Q +: D)) = (0.953, 0.838);
        $setup(D, posedge CLK, 0.000);
        $hold(posedge CLK, D, 0.134);
    endspecify
endmodule
`endcelldefine
