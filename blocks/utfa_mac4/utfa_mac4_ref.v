// Behavioural reference of utfa_mac4: acc <= acc + a*b (mod 2^10), synchronous active-high reset.
module utfa_mac4_ref (input clk, input rst, input [3:0] a, input [3:0] b, output reg [9:0] acc);
    always @(posedge clk)
        if (rst) acc <= 10'd0;
        else     acc <= acc + a * b;
endmodule
