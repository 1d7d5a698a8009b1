module tiny(a, y);
  input a;
  output y;
  wire a;
  wire y;
  nokit_inv_1 _1_ (
    .A(a),
    .Y(y)
  );
endmodule
