module tiny(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(y)
  );
  sg13g2_buf_1 _2_ (
    .A(a),
    .X(y)
  );
endmodule
