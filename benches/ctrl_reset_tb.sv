`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD_NS = 25000.0;
  localparam int RESET_PERIODS = 4;
  localparam int RUN_PERIODS = 300;
  localparam int LISTED = 20;

  // copy 0 sees an unknown request, copy 1 a toggling one, copy 2 an unknown one and no clock
  // until reset has been asserted
  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'bx;
  logic [2:0] range_req = 3'bx0x;
  logic [2:0] range_sel, clear, ready;
  logic toggling = 1'b1;

  rieva_ctrl unknown_request (
    .clk(clk), .rst_n(rst_n), .range_req(range_req[0]),
    .range_sel(range_sel[0]), .clear(clear[0]), .ready(ready[0])
  );

  rieva_ctrl toggling_request (
    .clk(clk), .rst_n(rst_n), .range_req(range_req[1]),
    .range_sel(range_sel[1]), .clear(clear[1]), .ready(ready[1])
  );

  rieva_ctrl stopped_clock (
    .clk(clk & clock_on), .rst_n(rst_n), .range_req(range_req[2]),
    .range_sel(range_sel[2]), .clear(clear[2]), .ready(ready[2])
  );

  int max_cycles;
  int edges = 0;
  int unknowns = 0;
  int asserted_samples = 0;
  int released_samples = 0;

  initial begin
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 400;
    forever begin
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
    end
  end

  always @(posedge clk) begin
    edges++;
    if (edges > max_cycles) $fatal(1, "ctrl_reset_tb: time-out after %0d clock cycles", max_cycles);
  end

  // toggles at no fixed phase to clk
  initial while (toggling) begin
    #9100;
    range_req[1] = !range_req[1];
  end

  task automatic note(input string when, input string name, input int copy, input logic value);
    if ($isunknown(value)) begin
      unknowns++;
      if (unknowns <= LISTED)
        $display("UNKNOWN at %.3f us, %s: %s of copy %0d is %b", $realtime / 1000.0, when, name, copy, value);
    end
  endtask

  task automatic count(input string when, inout int samples);
    samples++;
    for (int copy = 0; copy < 3; copy++) begin
      note(when, "range_sel", copy, range_sel[copy]);
      note(when, "clear", copy, clear[copy]);
      note(when, "ready", copy, ready[copy]);
    end
  endtask

  initial begin
    int powered_up;

    repeat (2) @(posedge clk);
    #(PERIOD_NS / 3.0);
    powered_up = 0;
    for (int copy = 0; copy < 3; copy++)
      powered_up += $isunknown(range_sel[copy]) + $isunknown(clear[copy]) + $isunknown(ready[copy]);
    $display("ctrl_reset_tb: %0d of 9 outputs unknown before reset", powered_up);

    rst_n = 1'b0;
    #1 count("at once after rst_n fell", asserted_samples);
    for (int period = 0; period < RESET_PERIODS; period++) begin
      @(negedge clk);
      if (period == 1) clock_on = 1'b1;
      #1 count("while rst_n is low", asserted_samples);
      @(posedge clk);
      #1 count("while rst_n is low", asserted_samples);
    end

    // requests become known as rst_n rises, a third of a period after a rising edge
    #(PERIOD_NS / 3.0 - 1.0);
    rst_n = 1'b1;
    range_req[0] = 1'b0;
    range_req[2] = 1'b1;
    #1 count("at once after rst_n rose", released_samples);
    for (int period = 0; period < RUN_PERIODS; period++) begin
      if (period == 10) toggling = 1'b0;
      @(negedge clk);
      #1 count("after release", released_samples);
      @(posedge clk);
      #1 count("after release", released_samples);
    end

    if (asserted_samples == 0 || released_samples == 0)
      $fatal(1, "ctrl_reset_tb: %0d samples in reset and %0d after release", asserted_samples, released_samples);
    if (unknowns > LISTED) $display("ctrl_reset_tb: %0d more unknowns not listed", unknowns - LISTED);
    $display("samples = %0d", asserted_samples + released_samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
