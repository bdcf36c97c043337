`timescale 1ns/1ps
// ------------------------------------------------------------------
// sequencer_reset_tb.sv    Sequencer reset from an unknown state
// ------------------------------------------------------------------

module sequencer_reset_tb;

  localparam int  RESET_CYCLES  = 3;
  localparam int  FRAME_CYCLES  = 40;
  localparam int  RANDOM_TRIALS = 32;
  localparam int  SHOWN         = 20;
  localparam real PERIOD        = 7.8125;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [1:0]  sel   = 2'd0;
  logic [30:0] therm_n;
  logic [2:0]  capen;
  logic        reset_en;
  logic        hold;
  wire  [35:0] outputs = {hold, reset_en, capen, therm_n};

  bhanu_sequencer dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .sel      (sel),
    .therm_n  (therm_n),
    .capen    (capen),
    .reset_en (reset_en),
    .hold     (hold)
  );

  sequencer_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .sel   (sel)
  );

  // ----------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------

  int          failures        = 0;
  int          unknown_outputs = 0;
  logic [35:0] unknown_bits;

  task automatic fail(input int trial, input string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL trial %0d at %0.3f ns: %s", trial, $realtime, message);
  endtask

  task automatic check(input int trial);
    for (int bit_index = 0; bit_index < 36; bit_index++)
      if ($isunknown(outputs[bit_index]) && !unknown_bits[bit_index]) begin
        unknown_bits[bit_index] = 1'b1;
        if (unknown_outputs + $countones(unknown_bits) <= SHOWN)
          $display("UNKNOWN trial %0d at %0.3f ns: output bit %0d is %b",
                   trial, $realtime, bit_index, outputs[bit_index]);
      end

    if (!model.known)
      fail(trial, "the reference model saw no reset");
    else if (outputs !== {model.hold, model.reset_en, model.capen, model.therm_n})
      fail(trial, $sformatf("edge %0d: outputs %h, expected %h", model.high_edges, outputs,
                            {model.hold, model.reset_en, model.capen, model.therm_n}));
  endtask

  // ----------------------------------------------------------------
  // Random start state
  // ----------------------------------------------------------------

  // Icarus has no option that starts registers at random values, so the
  // bench writes a random value into each register of the RTL by name.
  int seed = 1;

  task automatic scramble();
    dut.count    = 5'($random(seed));
    dut.hold     = 1'($random(seed));
    dut.reset_en = 1'($random(seed));
    dut.therm_n  = 31'($random(seed));
    dut.capen    = 3'($random(seed));
  endtask

  // ----------------------------------------------------------------
  // One trial
  // ----------------------------------------------------------------

  // Reset for a few cycles, then a whole window and hold. Every register
  // loads a constant or a function of sel on a rising edge with rst_n low,
  // so every output bit must be 0 or 1 from the first reset edge on, and
  // is checked at that edge and every later one.
  task automatic trial(input int number);
    unknown_bits = '0;
    sel = 2'(number);
    rst_n = 1'b0;

    for (int cycle = 0; cycle < RESET_CYCLES + FRAME_CYCLES; cycle++) begin
      if (cycle == RESET_CYCLES)
        rst_n = 1'b1;
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) check(number);
      #(PERIOD / 4) clk = 1'b0;
    end

    unknown_outputs += $countones(unknown_bits);
  endtask

  // ----------------------------------------------------------------
  // Test sequence
  // ----------------------------------------------------------------

  initial begin
    // trial 0 starts from the unknown state that Icarus gives every register
    trial(0);

    for (int number = 1; number <= RANDOM_TRIALS; number++) begin
      scramble();
      #(PERIOD);
      trial(number);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
