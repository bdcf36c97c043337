`timescale 1ns/1ps
// ------------------------------------------------------------------
// logic_model_trace.sv    Reference model trace for its known answer
// ------------------------------------------------------------------

module logic_model_trace;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] sel   = 2'd1;

  sequencer_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .sel   (sel)
  );

  // Two reset edges, the first at sel 1 and the second at sel 2, then 38
  // edges with rst_n high while sel moves to 3.
  initial begin
    #1 $display("start %b", model.known);
    for (int cycle = 0; cycle < 40; cycle++) begin
      if (cycle == 1)
        sel = 2'd2;
      if (cycle == 2)
        rst_n = 1'b1;
      if (cycle == 10)
        sel = 2'd3;
      #4 clk = 1'b1;
      #2 $display("%0d %b %b %b %b %b", cycle, model.known, model.reset_en, model.hold,
                  model.capen, model.therm_n);
      #2 clk = 1'b0;
    end
    $finish;
  end

endmodule
