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
        (CIN => CARRY) = (0.261, 0.392);
        (CIN => SUM) = (0.524, 0.451);
        (X1 => CARRY) = (0.725, 0.744);
        (X1 => COUT) = (0.258, 0.397);
        (X1 => SUM) = (0.869, 0.872);
        (X2 => CARRY) = (0.725, 0.753);
        (X2 => COUT) = (0.261, 0.392);
        (X2 => SUM) = (0.878, 0.881);
        (X3 => CARRY) = (0.688, 0.784);
        (X3 => COUT) = (0.252, 0.362);
        (X3 => SUM) = (0.908, 0.912);
        (X4 => CARRY) = (0.259, 0.397);
        (X4 => SUM) = (0.524, 0.442);
        // END specify
    endspecify
endmodule
`endcelldefine
