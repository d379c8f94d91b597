// =============================================================================
// mode_broken.sv                      decoder that does not compile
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

  always_comb begin
    sel_det = ~(tm0 ^ tm1)
    sel_rep = tm0 & ~tm1;
    sel_tap = tm1 & ~tm0;
  end

endmodule
