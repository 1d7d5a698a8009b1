module tiny(a, y);
  input a;
  output y;
  wire a;
  wire y;
  assign y = a;
endmodule
