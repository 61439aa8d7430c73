// utfa_fa_mirror_1: 28T mirror full adder on the Utfa double-height template:
// SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN).
// The specify delays are written from lib/utfa__tt_025C_1v80.lib at the datasheet point.
`timescale 1ns/1ps
`celldefine
module utfa_fa_mirror_1 (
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
        (A => COUT) = (0.257, 0.397);
        (A => SUM) = (0.524, 0.442);
        (B => COUT) = (0.261, 0.392);
        (B => SUM) = (0.524, 0.451);
        (CIN => COUT) = (0.252, 0.362);
        (CIN => SUM) = (0.487, 0.482);
        // END specify
    endspecify
endmodule
`endcelldefine
