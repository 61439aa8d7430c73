// utfa_fa_hybb_1: hybrid full adder (XOR/XNOR sum, Shannon carry) on the Utfa double-height template:
// SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN).
// The specify delays are written from lib/utfa__tt_025C_1v80.lib at the datasheet point.
`timescale 1ns/1ps
`celldefine
module utfa_fa_hybb_1 (
    input  A,
    input  B,
    input  CIN,
    output COUT,
    output SUM
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    xor (SUM, A, B, CIN);
    specify
        // BEGIN specify (generated)
        (A => COUT) = (0.231, 0.351);
        (A => SUM) = (0.507, 0.386);
        (B => COUT) = (0.232, 0.341);
        (B => SUM) = (0.503, 0.402);
        (CIN => COUT) = (0.224, 0.316);
        (CIN => SUM) = (0.470, 0.431);
        // END specify
    endspecify
endmodule
`endcelldefine
