module alias(a, y);
  input a;
  output y;
  wire [1:0] n;
  sg13g2_inv_1 g1 (.A(a), .Y(n[0]));
  sg13g2_inv_1 g2 (.A(n[0]), .Y(n[1]));
  assign y = n[1];
endmodule
