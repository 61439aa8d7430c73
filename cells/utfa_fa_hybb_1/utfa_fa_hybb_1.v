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
        (A => COUT) = (0.402, 0.453);
        (A => SUM) = (0.410, 0.525);
        (B => COUT) = (0.576, 0.509);
        (B => SUM) = (0.420, 0.561);
        (CIN => COUT) = (0.240, 0.230);
        (CIN => SUM) = (0.256, 0.331);
        // END specify
    endspecify
endmodule
`endcelldefine
