// =============================================================================
// sapdet_mode_tb.sv                   self-checking bench of the mode decoder
// =============================================================================

`timescale 1ns/1ps

module sapdet_mode_tb;

  localparam time STEP   = 2ns;
  localparam time SETTLE = 1ns;
  localparam time LIMIT  = 1us;

  // one-hot select of the amplifier input, {det, rep, tap}
  localparam logic [2:0] DETECTOR = 3'b100;
  localparam logic [2:0] REPLICA  = 3'b010;
  localparam logic [2:0] TAP      = 3'b001;

  logic tm0;
  logic tm1;
  wire  sel_det, sel_det_b;
  wire  sel_rep, sel_rep_b;
  wire  sel_tap, sel_tap_b;

  int   checks   = 0;
  int   failures = 0;
  logic armed    = 1'b0;

  bit   entered [4][4];
  int   previous = -1;

  sapdet_mode dut (
    .tm0       (tm0),
    .tm1       (tm1),
    .sel_det   (sel_det),
    .sel_det_b (sel_det_b),
    .sel_rep   (sel_rep),
    .sel_rep_b (sel_rep_b),
    .sel_tap   (sel_tap),
    .sel_tap_b (sel_tap_b)
  );

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  function automatic logic [2:0] expected_select(input logic [1:0] code);
    case (code)
      2'b00:   return DETECTOR;
      2'b01:   return REPLICA;
      2'b10:   return TAP;
      2'b11:   return DETECTOR;
      default: return 3'bxxx;
    endcase
  endfunction

  function automatic string mode_name(input logic [1:0] code);
    case (code)
      2'b00:   return "normal (00)";
      2'b01:   return "offset (01)";
      2'b10:   return "gain (10)";
      2'b11:   return "normal (11)";
      default: return "unknown";
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $time, message);
  endtask

  task automatic check_select(input string name, input logic actual,
                              input logic expected, input logic [1:0] code);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s is %b in %s, expected %b", name, actual, mode_name(code),
                     expected));
  endtask

  // The XOR is x when either side is unknown, so an x pair never passes.
  task automatic check_complement(input string name, input logic actual,
                                  input logic complement, input logic [1:0] code);
    checks++;
    if ((actual ^ complement) !== 1'b1)
      fail($sformatf("%s_b is %b against %s = %b in %s, not its inverse", name,
                     complement, name, actual, mode_name(code)));
  endtask

  task automatic check_outputs(input logic [1:0] code);
    logic [2:0] select;
    select = expected_select(code);

    check_select("sel_det", sel_det, select[2], code);
    check_select("sel_rep", sel_rep, select[1], code);
    check_select("sel_tap", sel_tap, select[0], code);

    check_complement("sel_det", sel_det, sel_det_b, code);
    check_complement("sel_rep", sel_rep, sel_rep_b, code);
    check_complement("sel_tap", sel_tap, sel_tap_b, code);
  endtask

  task automatic apply(input logic [1:0] code);
    {tm1, tm0} = code;
    if (previous >= 0)
      entered[previous][code] = 1'b1;
    previous = code;
    #(SETTLE);
    check_outputs(code);
  endtask

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------

  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is
  // known, so the outputs are gathered into one vector first.
  wire [5:0] outputs = {sel_det, sel_det_b, sel_rep, sel_rep_b, sel_tap, sel_tap_b};

  // Armed once the inputs have been known for SETTLE, and never disarmed.
  always @(armed or outputs)
    if (armed && $isunknown(outputs))
      fail($sformatf("unknown output after reset: det %b%b rep %b%b tap %b%b",
                     sel_det, sel_det_b, sel_rep, sel_rep_b, sel_tap, sel_tap_b));

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  initial begin
    int transitions;

    $timeformat(-9, 1, " ns", 0);

    // power-up, pins floating or unknown
    tm0 = 1'bx;
    tm1 = 1'bz;
    #(STEP);
    tm0 = 1'bz;
    tm1 = 1'bx;
    #(STEP);
    tm0 = 1'b0;
    tm1 = 1'bz;
    #(STEP);
    tm0 = 1'bx;
    tm1 = 1'b1;
    #(STEP);

    // inputs known
    {tm1, tm0} = 2'b00;
    #(SETTLE);
    armed = 1'b1;
    check_outputs(2'b00);
    previous = 0;

    // every code entered from every other code
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (to != from) begin
          apply(from[1:0]);
          apply(to[1:0]);
        end

    transitions = 0;
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (to != from && entered[from][to])
          transitions++;

    #(STEP);
    $display("sapdet_mode_tb: transitions %0d checks %0d failures %0d",
             transitions, checks, failures);
    if (failures != 0)
      $fatal(1, "%0d failures", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(LIMIT);
    $fatal(1, "bench still running at %0t", $time);
  end

endmodule
