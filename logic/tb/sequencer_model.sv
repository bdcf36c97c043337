`timescale 1ns/1ps
// ------------------------------------------------------------------
// sequencer_model.sv    Cycle-level reference model of the sequencer
// ------------------------------------------------------------------

module sequencer_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  sel
);

  localparam int WINDOW = 32;
  localparam int HOLD   = WINDOW + 1;

  logic [4:0] codes [0:WINDOW-1];
  int         high_edges = -1;
  int         selected   = -1;

  // ----------------------------------------------------------------
  // Coefficient table
  // ----------------------------------------------------------------

  string table_file;

  initial begin
    if ($value$plusargs("coefficients=%s", table_file))
      $readmemh(table_file, codes);
    else
      $fatal(1, "no +coefficients=FILE given");
  end

  // ----------------------------------------------------------------
  // Frame position
  // ----------------------------------------------------------------

  // high_edges counts the rising edges that have seen rst_n high since the
  // last edge that saw it low. Edge 0 is reset, edges 1 to 32 show table
  // entries 0 to 31, and every later edge is hold. It is -1 until the first
  // reset edge, and the expected outputs mean nothing while known is low.
  always @(posedge clk) begin
    if (rst_n === 1'b0) begin
      high_edges <= 0;
      selected   <= sel;
    end else if (rst_n !== 1'b1) begin
      high_edges <= -1;
    end else if (high_edges >= 0 && high_edges < HOLD) begin
      high_edges <= high_edges + 1;
    end
  end

  // ----------------------------------------------------------------
  // Expected outputs
  // ----------------------------------------------------------------

  function automatic logic [30:0] units_off(input int code);
    return 31'(~((32'd1 << code) - 32'd1));
  endfunction

  function automatic logic [2:0] banks(input int count);
    return 3'((1 << count) - 1);
  endfunction

  logic        known;
  logic        reset_en;
  logic        hold;
  logic [4:0]  code;
  logic [30:0] therm_n;
  logic [2:0]  capen;

  always_comb begin
    known    = high_edges >= 0;
    reset_en = high_edges == 0;
    hold     = high_edges >= HOLD;
    code     = (high_edges >= 1 && high_edges <= WINDOW) ? codes[high_edges - 1] : codes[0];
    therm_n  = units_off(code);
    capen    = banks(selected);
  end

endmodule
