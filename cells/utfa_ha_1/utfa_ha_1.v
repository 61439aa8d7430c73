// utfa_ha_1: half adder on the Utfa double-height template: SUM = A ^ B, COUT = A & B.
// The specify delays are written from lib/utfa__tt_025C_1v80.lib at the datasheet point.
`timescale 1ns/1ps
`celldefine
module utfa_ha_1 (
    input  A,
    input  B,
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
    and (COUT, A, B);
    xor (SUM, A, B);
    specify
        // BEGIN specify (generated)
        (A => COUT) = (0.193, 0.183);
        (A => SUM) = (0.276, 0.227);
        (B => COUT) = (0.193, 0.196);
        (B => SUM) = (0.295, 0.227);
        // END specify
    endspecify
endmodule
`endcelldefine
