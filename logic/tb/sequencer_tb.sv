`timescale 1ns/1ps
// ------------------------------------------------------------------
// sequencer_tb.sv    Self-checking bench of the window sequencer
// ------------------------------------------------------------------

module sequencer_tb;

  localparam int  WINDOW       = 32;
  localparam int  HOLD         = WINDOW + 1;
  localparam int  RESET_CYCLES = 40;
  localparam int  HIGH_CYCLES  = 40;
  localparam int  STOP_PERIODS = 5;
  localparam int  SHOWN        = 20;
  localparam real FAST_PERIOD  = 7.8125;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  sel   = 2'd0;
  logic [30:0] therm_n;
  logic [2:0]  capen;
  logic        reset_en;
  logic        hold;
  wire  [35:0] outputs = {hold, reset_en, capen, therm_n};

  real period = FAST_PERIOD;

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
  // Failure count
  // ----------------------------------------------------------------

  int failures = 0;
  int checks   = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  // ----------------------------------------------------------------
  // Coefficient table
  // ----------------------------------------------------------------

  task automatic check_table();
    for (int k = 0; k < WINDOW; k++)
      if ($isunknown(model.codes[k]))
        fail($sformatf("table[%0d] was not read", k));

    for (int k = 0; k < WINDOW / 2; k++)
      if (model.codes[k] !== model.codes[WINDOW - 1 - k])
        fail($sformatf("table[%0d] = %0d but table[%0d] = %0d, so the window is not symmetric",
                       k, model.codes[k], WINDOW - 1 - k, model.codes[WINDOW - 1 - k]));

    for (int k = 0; k < WINDOW / 2 - 1; k++)
      if (model.codes[k + 1] < model.codes[k])
        fail($sformatf("table falls from %0d to %0d at index %0d before the middle",
                       model.codes[k], model.codes[k + 1], k + 1));

    if (!(model.codes[WINDOW / 2 - 1] > model.codes[0]))
      fail($sformatf("table has no peak (%0d at the edge, %0d in the middle)",
                     model.codes[0], model.codes[WINDOW / 2 - 1]));
  endtask

  // ----------------------------------------------------------------
  // Output comparison
  // ----------------------------------------------------------------

  int previous      = -1;
  int window_resets = 0;
  int sel_moves     = 0;
  int stops         = 0;
  int frames [0:3]  = '{0, 0, 0, 0};

  task automatic compare();
    checks++;
    if (!model.known)
      return;

    if (reset_en !== model.reset_en)
      fail($sformatf("edge %0d: reset_en %b, expected %b", model.high_edges, reset_en, model.reset_en));
    if (hold !== model.hold)
      fail($sformatf("edge %0d: hold %b, expected %b", model.high_edges, hold, model.hold));
    if (therm_n !== model.therm_n)
      fail($sformatf("edge %0d: therm_n %b, expected %b (code %0d)",
                     model.high_edges, therm_n, model.therm_n, model.code));
    if (capen !== model.capen)
      fail($sformatf("edge %0d: capen %b, expected %b (sel %0d taken in reset)",
                     model.high_edges, capen, model.capen, model.selected));

    if (model.high_edges != previous) begin
      if (model.high_edges == HOLD && previous == WINDOW)
        frames[model.selected]++;
      if (model.high_edges == 0 && previous >= 1 && previous <= WINDOW)
        window_resets++;
      previous = model.high_edges;
    end
    if (rst_n && sel != model.selected)
      sel_moves++;
  endtask

  // Registered outputs move on a rising clk edge and at no other time.
  realtime last_rise = -1.0;

  always @(posedge clk)
    last_rise = $realtime;

  always @(outputs)
    if ($realtime != last_rise)
      fail($sformatf("outputs moved to %h without a rising clk edge", outputs));

  // ----------------------------------------------------------------
  // Stimulus tasks
  // ----------------------------------------------------------------

  // Every task starts and ends on a falling clk edge, where the inputs change.
  task automatic cycle(input int count = 1);
    repeat (count) begin
      #(period / 2) clk = 1'b1;
      #(period / 4) compare();
      #(period / 4) clk = 1'b0;
    end
  endtask

  task automatic frame(input int low, input int high);
    rst_n = 1'b0;
    cycle(low);
    rst_n = 1'b1;
    cycle(high);
  endtask

  task automatic moving_sel(input int low, input int high);
    rst_n = 1'b0;
    repeat (low) begin
      sel = sel + 2'd1;
      cycle();
    end
    rst_n = 1'b1;
    repeat (high) begin
      sel = sel + 2'd1;
      cycle();
    end
  endtask

  task automatic stopped_clock(input int periods);
    logic [35:0] held;
    stops++;

    // held high
    #(period / 2) clk = 1'b1;
    #(period / 4) compare();
    held = outputs;
    repeat (periods) begin
      sel = sel + 2'd1;
      #(period) compare();
      if (outputs !== held)
        fail($sformatf("outputs moved from %h to %h with clk held high", held, outputs));
    end
    #(period / 4) clk = 1'b0;

    // held low
    repeat (periods) begin
      sel = sel + 2'd1;
      #(period) compare();
      if (outputs !== held)
        fail($sformatf("outputs moved from %h to %h with clk held low", held, outputs));
    end
  endtask

  // ----------------------------------------------------------------
  // Test sequence
  // ----------------------------------------------------------------

  initial begin
    #0 check_table();

    // every sel through a whole frame at its own window clock
    for (int choice = 0; choice < 4; choice++) begin
      period = FAST_PERIOD * (choice + 1);
      sel    = 2'(choice);
      frame(RESET_CYCLES, HIGH_CYCLES);
    end
    period = FAST_PERIOD;

    // reset at every position of the window and early in the hold
    for (int high = 1; high <= HOLD + 2; high++)
      frame(2, high);
    frame(1, 10);
    frame(1, HIGH_CYCLES);
    frame(RESET_CYCLES, 12);
    frame(RESET_CYCLES, 36);

    // sel moving in reset, in the window and in the hold
    moving_sel(RESET_CYCLES, HIGH_CYCLES);
    moving_sel(3, 20);

    // clock stopped in reset, in the window and in the hold
    rst_n = 1'b0;
    cycle(3);
    stopped_clock(STOP_PERIODS);
    cycle(2);
    rst_n = 1'b1;
    cycle(5);
    stopped_clock(STOP_PERIODS);
    cycle(30);
    stopped_clock(STOP_PERIODS);
    cycle(2);
    frame(RESET_CYCLES, HIGH_CYCLES);

    // cases the sequence must have reached
    for (int choice = 0; choice < 4; choice++)
      if (frames[choice] == 0)
        fail($sformatf("no complete window was checked at sel %0d", choice));
    if (window_resets == 0)
      fail("no reset inside the window was checked");
    if (sel_moves == 0)
      fail("no sel change outside reset was checked");
    if (stops == 0)
      fail("no stopped clock was checked");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
