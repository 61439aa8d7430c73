// utfa_fa_hyba_1: hybrid full adder (10T sum, modified-Shannon carry) on the Utfa double-height template:
// SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN).
// The specify delays are written from lib/utfa__tt_025C_1v80.lib at the datasheet point.
`timescale 1ns/1ps
`celldefine
module utfa_fa_hyba_1 (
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
        (A => COUT) = (0.542, 0.385);
        (A => SUM) = (0.539, 0.627);
        (B => COUT) = (0.656, 0.441);
        (B => SUM) = (0.560, 0.706);
        (CIN => COUT) = (0.317, 0.329);
        (CIN => SUM) = (0.437, 0.364);
        // END specify
    endspecify
endmodule
`endcelldefine
