// The same module's ports in the order of its source
module tiny(clk, rst_n, a, b, c, y, z, q);
  input clk, rst_n, a, b, c;
  output y, z, q;
endmodule
