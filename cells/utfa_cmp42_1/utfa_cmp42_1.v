// utfa_cmp42_1: 4:2 compressor on the Utfa double-height template:
// X1 + X2 + X3 + X4 + CIN = SUM + 2 * (CARRY + COUT); COUT = majority(X1, X2, X3) does not
// depend on CIN, so it feeds the next column's CIN without a ripple.
// The specify delays are written from lib/utfa__tt_025C_1v80.lib at the datasheet point.
`timescale 1ns/1ps
`celldefine
module utfa_cmp42_1 (
    input  X1,
    input  X2,
    input  X3,
    input  X4,
    input  CIN,
    output SUM,
    output CARRY,
    output COUT
`ifdef USE_POWER_PINS
    ,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR
`endif
);
    wire s1;
    xor (s1, X1, X2, X3);
    assign COUT = (X1 & X2) | (X1 & X3) | (X2 & X3);
    xor (SUM, s1, X4, CIN);
    assign CARRY = (s1 & X4) | (s1 & CIN) | (X4 & CIN);
    specify
        // BEGIN specify (generated)
        (CIN => CARRY) = (0.242, 0.353);
        (CIN => SUM) = (0.515, 0.409);
        (X1 => CARRY) = (0.698, 0.666);
        (X1 => COUT) = (0.236, 0.358);
        (X1 => SUM) = (0.821, 0.819);
        (X2 => CARRY) = (0.699, 0.678);
        (X2 => COUT) = (0.242, 0.354);
        (X2 => SUM) = (0.832, 0.821);
        (X3 => CARRY) = (0.666, 0.705);
        (X3 => COUT) = (0.232, 0.328);
        (X3 => SUM) = (0.859, 0.822);
        (X4 => CARRY) = (0.237, 0.358);
        (X4 => SUM) = (0.514, 0.397);
        // END specify
    endspecify
endmodule
`endcelldefine
