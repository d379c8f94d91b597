// =============================================================================
// mode_latched.sv                     decoder that leaves normal mode out
// =============================================================================

module sapdet_mode (
  input  logic tm0,
  input  logic tm1,
  output logic sel_det,
  output logic sel_det_b,
  output logic sel_rep,
  output logic sel_rep_b,
  output logic sel_tap,
  output logic sel_tap_b
);

  // Code 00 has no entry, so the outputs hold their last value there and are
  // unknown after power-up.
  always @* begin
    case ({tm1, tm0})
      2'b01: {sel_det, sel_rep, sel_tap} = 3'b010;
      2'b10: {sel_det, sel_rep, sel_tap} = 3'b001;
      2'b11: {sel_det, sel_rep, sel_tap} = 3'b100;
    endcase
  end

  assign sel_det_b = ~sel_det;
  assign sel_rep_b = ~sel_rep;
  assign sel_tap_b = ~sel_tap;

endmodule
