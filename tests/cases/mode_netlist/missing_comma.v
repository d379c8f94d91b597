/* tiny mapped netlist */
module tiny(a, b, y, y_b);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output y_b;
  wire y_b;
  wire n1;
  // pins in another order than the cell ports
  sg13g2_nand2b_1 g1 (
    .B(b),
    .A_N(a)
    .Y(n1)
  );
  sg13g2_inv_1 g2 (
    .A(n1),
    .Y(y)
  );
  sg13g2_buf_1 \g3$buf  (
    .X(y_b),
    .A(n1)
  );
endmodule
