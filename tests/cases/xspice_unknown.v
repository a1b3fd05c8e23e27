// The conversion case with u5 as sg13g2_nand2b_9, which the Liberty does not hold
module tiny (a,
    b,
    c,
    clk,
    q,
    rst_n,
    y,
    z);
 input a;
 input b;
 input c;
 input clk;
 output q;
 input rst_n;
 output y;
 output z;

 wire na;
 wire nd;
 wire oai;

 sg13g2_inv_1 u1 (.Y(na),
    .A(a));
 sg13g2_nand2_1 u2 (.A(na),
    .B(b),
    .Y(nd));
 sg13g2_a21oi_1 u3 (.B1(b),
    .A1(nd),
    .A2(c),
    .Y(y));
 sg13g2_o21ai_1 u4 (.A1(a),
    .A2(b),
    .B1(c),
    .Y(oai));
 sg13g2_nand2b_9 u5 (.A_N(a),
    .B(c),
    .Y(z));
 sg13g2_dfrbpq_1 \q_reg$_DFF_PN0_  (.RESET_B(rst_n),
    .D(oai),
    .Q(q),
    .CLK(clk));
endmodule
