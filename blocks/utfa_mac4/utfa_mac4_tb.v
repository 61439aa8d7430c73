// Drives a netlist (module DUT, set with -DDUT=...) and the reference with the same random
// vectors (fixed seed); prints "MISMATCH ..." per differing cycle and "RESULT cycles errors".
`timescale 1ns/1ps
module tb;
    reg clk = 0, rst = 1;
    reg [3:0] a = 0, b = 0;
    wire [9:0] acc, expect_acc;
    integer seed = `SEED, i, errors = 0, checked = 0;
    `DUT dut (.clk(clk), .rst(rst), .a(a), .b(b), .acc(acc));
    utfa_mac4_ref r (.clk(clk), .rst(rst), .a(a), .b(b), .acc(expect_acc));
    always #10 clk = ~clk;
    initial begin
        for (i = 0; i < `CYCLES; i = i + 1) begin
            @(negedge clk);
            if (i > 1) begin
                checked = checked + 1;
                if (acc !== expect_acc) begin
                    errors = errors + 1;
                    $display("MISMATCH cycle %0d acc=%b expect=%b", i, acc, expect_acc);
                end
            end
            a = $random(seed); b = $random(seed);
            // reset at the start and now and then (1 in 64) so the wrap and the reset both occur
            rst = (i < 2) || (($random(seed) & 63) == 0);
        end
        $display("RESULT %0d %0d", checked, errors);
        $finish;
    end
endmodule
