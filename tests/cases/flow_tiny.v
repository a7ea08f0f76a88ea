// A three-cell block (two reset flops through a buffer) for the test of flow/sta.tcl: routed by flow_tiny_block.tcl.
module tiny (input clk, input rst_n, input d, output q);
  wire a, b;
  sg13g2_dfrbpq_1 r1 (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(a));
  sg13g2_buf_1 u1 (.A(a), .X(b));
  sg13g2_dfrbpq_1 r2 (.CLK(clk), .RESET_B(rst_n), .D(b), .Q(q));
endmodule
