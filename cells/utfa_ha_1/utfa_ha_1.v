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
        (A => COUT) = (0.211, 0.204);
        (A => SUM) = (0.293, 0.297);
        (B => COUT) = (0.211, 0.218);
        (B => SUM) = (0.311, 0.289);
        // END specify
    endspecify
endmodule
`endcelldefine
