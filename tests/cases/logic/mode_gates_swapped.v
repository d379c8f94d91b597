// =============================================================================
// mode_gates_swapped.v                mapped decoder, one gate's inputs swapped
// =============================================================================
// Written by Yosys 0.69 from rtl/sapdet_mode.sv through rtl/sapdet_mode.tcl,
// then the inputs of _1_ swapped by hand so that sel_tap_b follows sel_rep_b.

module sapdet_mode(tm0, tm1, sel_det, sel_det_b, sel_rep, sel_rep_b, sel_tap, sel_tap_b);
  input tm0;
  wire tm0;
  input tm1;
  wire tm1;
  output sel_det;
  wire sel_det;
  output sel_det_b;
  wire sel_det_b;
  output sel_rep;
  wire sel_rep;
  output sel_rep_b;
  wire sel_rep_b;
  output sel_tap;
  wire sel_tap;
  output sel_tap_b;
  wire sel_tap_b;
  sg13g2_nor2b_1 _0_ (
    .A(tm0),
    .B_N(tm1),
    .Y(sel_tap)
  );
  sg13g2_nand2b_1 _1_ (
    .A_N(tm1),
    .B(tm0),
    .Y(sel_tap_b)
  );
  sg13g2_nor2b_1 _2_ (
    .A(tm1),
    .B_N(tm0),
    .Y(sel_rep)
  );
  sg13g2_nand2b_1 _3_ (
    .A_N(tm1),
    .B(tm0),
    .Y(sel_rep_b)
  );
  sg13g2_xnor2_1 _4_ (
    .A(tm1),
    .B(tm0),
    .Y(sel_det)
  );
  sg13g2_xor2_1 _5_ (
    .A(tm1),
    .B(tm0),
    .X(sel_det_b)
  );
endmodule
