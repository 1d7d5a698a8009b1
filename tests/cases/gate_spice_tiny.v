module tiny(a, clk, y, q);
  input a;
  input clk;
  output y;
  output q;
  wire a;
  wire clk;
  wire y;
  wire q;
  wire \mid[0] ;
  wire one;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(\mid[0] )
  );
  sg13g2_nand2_1 _2_ (
    .B(one),
    .A(\mid[0] ),
    .Y(y)
  );
  sg13g2_tiehi _3_ (
    .L_HI(one)
  );
  sg13g2_dfrbp_1 _4_ (
    .CLK(clk),
    .D(y),
    .Q(q),
    .Q_N(),
    .RESET_B(one)
  );
  sg13g2_fill_2 _5_ ();
endmodule
