// =============================================================================
// sapdet_mode.sv                      test-mode decoder for the input mux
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

  // mode decode
  // tm1 tm0 = 00 and 11 select the detector, 01 the replica, 10 the tap.
  always_comb begin
    sel_det = ~(tm0 ^ tm1);
    sel_rep = tm0 & ~tm1;
    sel_tap = tm1 & ~tm0;
  end

  // complements
  // Each polarity is a separate gate output because both drive switch gates.
  always_comb begin
    sel_det_b = tm0 ^ tm1;
    sel_rep_b = ~tm0 | tm1;
    sel_tap_b = ~tm1 | tm0;
  end

endmodule
