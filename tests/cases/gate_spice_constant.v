module tiny(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sg13g2_nand2_1 _1_ (
    .A(a),
    .B(1'b1),
    .Y(y)
  );
endmodule
