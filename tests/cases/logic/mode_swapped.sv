// =============================================================================
// mode_swapped.sv                     decoder with normal and offset swapped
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

  // 00 selects the replica and 01 the detector
  always_comb begin
    sel_det = tm0;
    sel_rep = ~tm0 & ~tm1;
    sel_tap = tm1 & ~tm0;
  end

  always_comb begin
    sel_det_b = ~tm0;
    sel_rep_b = tm0 | tm1;
    sel_tap_b = ~tm1 | tm0;
  end

endmodule
