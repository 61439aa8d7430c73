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
        (A => COUT) = (0.236, 0.358);
        (A => SUM) = (0.514, 0.397);
        (B => COUT) = (0.242, 0.354);
        (B => SUM) = (0.515, 0.409);
        (CIN => COUT) = (0.232, 0.328);
        (CIN => SUM) = (0.482, 0.436);
        // END specify
    endspecify
endmodule
`endcelldefine
