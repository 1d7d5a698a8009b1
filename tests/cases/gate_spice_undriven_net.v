module tiny(a, y);
  input a;
  output y;
  wire a;
  wire y;
  wire loose;
  sg13g2_nand2_1 _1_ (
    .A(a),
    .B(loose),
    .Y(y)
  );
endmodule
