module small (clk, rst_n, d, q, code);
 input clk;
 input rst_n;
 input d;
 output q;
 output [1:0] code;

 wire _0_;
 wire \hold[1] ;
 wire tie;

 sg13g2_inv_1 _1_ (.A(d),
    .Y(_0_));
 sg13g2_dfrbpq_1 \hold[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(\hold[1] ),
    .CLK(clk));
 sg13g2_buf_1 _2_ (.A(\hold[1] ),
    .X(q));
 sg13g2_tiehi _3_ (.L_HI(tie));
 sg13g2_nand2_1 _4_ (.A(tie),
    .B(1'b1),
    .Y(code[1]));
 sg13g2_nor2_1 _5_ (.A(\hold[1] ),
    .B(1'b0),
    .Y(code[0]));
endmodule
