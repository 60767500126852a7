`timescale 1ns / 1ps

module ctrl_bench;

  localparam real PERIOD_NS = 25000.0;
  localparam real VCM = 0.65;
  localparam real AMPLITUDE = 0.05;
  localparam int CLEAR_PERIODS = 4;
  localparam int SETTLE_1K = 256;
  localparam int SETTLE_250 = 1024;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic range_req = 1'b0;
  logic range_sel, clear, ready;
  real vin = VCM;
  real tone_hz = 1000.0;
  real out_bp, out_lp;
  logic p2_out;

  rieva_ctrl dut (
    .clk(clk), .rst_n(rst_n), .range_req(range_req), .range_sel(range_sel), .clear(clear), .ready(ready)
  );

  rieva_model filter (
    .vdd(1.2), .vss(0.0), .vcm(VCM), .iref(100.0e-9), .clk(clk), .vin(vin),
    .range_sel(range_sel), .clear(clear), .out_bp(out_bp), .out_lp(out_lp), .p2_out(p2_out)
  );

  int failures = 0;
  int checks = 0;
  int edges = 0;
  int max_cycles;
  string step = "power-up reset";

  function automatic string at_now();
    return $sformatf("%.3f us, after rising edge %0d, %s", $realtime / 1000.0, edges, step);
  endfunction

  function automatic string us(input realtime value);
    return $sformatf("%.3f us", value / 1000.0);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int settle_periods(input logic range);
    return range ? SETTLE_250 : SETTLE_1K;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %s: %s", at_now(), what);
    end
  endtask

  task automatic check_time(input string what, input realtime seen, input realtime expected);
    check(magnitude(seen - expected) < 1.0,
          $sformatf("%s at %s, expected at %s", what, us(seen), us(expected)));
  endtask

  // clock
  initial begin
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 4000;
    forever begin
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
    end
  end

  // stimulus of the filter
  initial forever begin
    vin = VCM + AMPLITUDE * $sin(2.0 * 3.141592653589793 * tone_hz * $realtime * 1.0e-9);
    #500;
  end

  // reference, counted in rising edges of clk
  logic [3:0] sampled = 4'b0000;
  int release_edges = 0;
  int last_start = 0;
  realtime last_start_time = 0.0;
  logic target = 1'b0;
  int captured = 0;
  logic pulse_level = 1'bx;
  bit started = 1'b0;

  // reset clears the synchroniser at once and holds it for two edges after rst_n rises
  always @(negedge rst_n) begin
    started = 1'b1;
    release_edges = 0;
    sampled = 4'b0000;
    last_start = edges;
    last_start_time = $realtime;
    target = 1'b0;
  end

  always @(posedge clk) begin
    edges++;
    if (edges > max_cycles) $fatal(1, "ctrl_bench: time-out after %0d clock cycles", max_cycles);

    if (rst_n !== 1'b1) release_edges = 0;
    else if (release_edges < 3) release_edges++;

    // sampled[k] is range_req k edges before this one, 0 while the synchroniser is held
    sampled = {sampled[2:0], release_edges < 3 ? 1'b0 : range_req};
    if (range_req === pulse_level) captured++;

    // clear restarts one edge after the second flop shows a new level
    if (release_edges < 3 || sampled[2] !== sampled[3]) begin
      last_start = edges;
      last_start_time = $realtime;
      target = sampled[2];
    end
  end

  // comparison 10 ns ahead of every rising edge, when every output has settled
  logic clear_at_fall;
  real bp_peak = 0.0;

  task automatic compare();
    int since_start;
    logic expected_clear, expected_ready;
    since_start = edges - last_start;
    expected_clear = since_start < CLEAR_PERIODS;
    expected_ready = since_start >= CLEAR_PERIODS + settle_periods(target);
    check(clear === expected_clear, $sformatf("clear expected %b, seen %b", expected_clear, clear));
    check(ready === expected_ready, $sformatf("ready expected %b, seen %b", expected_ready, ready));
    check(range_sel === target, $sformatf("range_sel expected %b, seen %b", target, range_sel));

    // the model empties its integrators at every clock edge that sees clear high
    if (clear_at_fall === 1'b1 && clear === 1'b1)
      check(magnitude(out_bp - VCM) <= 1.0e-3,
            $sformatf("out_bp within 1 mV of vcm while clear is high, seen %.3f mV from vcm", 1.0e3 * (out_bp - VCM)));
  endtask

  always @(negedge clk) begin
    clear_at_fall = clear;
    #(PERIOD_NS / 2.0 - 10.0);
    if (started) compare();
    if (magnitude(out_bp - VCM) > bp_peak) bp_peak = magnitude(out_bp - VCM);
  end

  // edge times of the outputs
  realtime clear_rose, clear_fell, ready_rose, ready_fell, sel_moved;
  int clear_rises = 0;

  always @(posedge clear) begin
    clear_rose = $realtime;
    clear_rises++;
  end

  always @(negedge clear) clear_fell = $realtime;
  always @(posedge ready) ready_rose = $realtime;
  always @(negedge ready) ready_fell = $realtime;

  always @(range_sel) begin
    sel_moved = $realtime;
    if (started && rst_n === 1'b1)
      check(clear === 1'b1, $sformatf("clear 1 when range_sel moved to %b, seen %b", range_sel, clear));
  end

  // waits, bounded in clock edges
  task automatic wait_clear_low(input int limit);
    int count = 0;
    while (clear !== 1'b0 && count < limit) begin
      @(posedge clk);
      #1;
      count++;
    end
    check(clear === 1'b0, $sformatf("clear low within %0d periods, seen %b", limit, clear));
  endtask

  task automatic wait_ready(input int limit);
    int count = 0;
    while (ready !== 1'b1 && count < limit) begin
      @(posedge clk);
      #1;
      count++;
    end
    check(ready === 1'b1, $sformatf("ready high within %0d periods, seen %b", limit, ready));
  endtask

  // inputs move a fraction of a period after a rising edge, never on an edge
  task automatic after_edge(input real fraction, output realtime edge_time);
    @(posedge clk);
    edge_time = $realtime;
    #(fraction * PERIOD_NS);
  endtask

  task automatic reset_for(input int periods, input logic request_in_reset, output realtime released);
    realtime edge_time;
    after_edge(1.0 / 3.0, edge_time);
    rst_n = 1'b0;
    range_req = request_in_reset;
    #1;
    check(clear === 1'b1 && ready === 1'b0 && range_sel === 1'b0,
          $sformatf("clear, ready, range_sel 1, 0, 0 at once when rst_n falls, seen %b, %b, %b", clear, ready, range_sel));
    repeat (periods - 1) @(posedge clk);
    after_edge(1.0 / 3.0, edge_time);
    rst_n = 1'b1;
    released = edge_time;
  endtask

  // clear falls four periods after the second edge that sees rst_n high, or after the change that
  // follows it when the request is high
  task automatic check_release(input realtime released);
    logic level;
    level = range_req;
    wait_clear_low(12);
    check_time($sformatf("clear fell after reset with range_req %b", level), clear_fell,
               released + PERIOD_NS * (level ? 9 : 6));
    check(range_sel === level, $sformatf("range_sel %b after reset, seen %b", level, range_sel));
  endtask

  task automatic check_ready(input logic range);
    wait_ready(settle_periods(range) + 2);
    check_time($sformatf("ready rose in range %b", range), ready_rose, clear_fell + PERIOD_NS * settle_periods(range));
  endtask

  // range_sel must end at the last synchronised request, with a full clear after its last change
  task automatic check_settled(input bit until_ready);
    repeat (4) @(posedge clk);
    wait_clear_low(40);
    check(range_sel === sampled[1],
          $sformatf("range_sel ends at the synchronised request %b, seen %b", sampled[1], range_sel));
    check_time("clear fell after the last change", clear_fell, last_start_time + PERIOD_NS * CLEAR_PERIODS);
    if (until_ready) check_ready(sampled[1]);
  endtask

  task automatic check_signal(input int periods);
    bp_peak = 0.0;
    repeat (periods) @(posedge clk);
    check(bp_peak > 0.8 * AMPLITUDE && bp_peak < 1.2 * AMPLITUDE,
          $sformatf("out_bp peak from %.0f to %.0f mV at %.0f Hz in range %b, seen %.2f mV",
                    800.0 * AMPLITUDE, 1200.0 * AMPLITUDE, tone_hz, range_sel, 1.0e3 * bp_peak));
  endtask

  task automatic move_request(input logic level, output realtime edge_time);
    after_edge(1.0 / 3.0, edge_time);
    range_req = level;
  endtask

  // one range change with nothing else pending: every edge of every output in time
  task automatic change_range(input logic level);
    realtime edge_time;
    logic was_ready;
    int rises;
    check(bp_peak > 0.5 * AMPLITUDE,
          $sformatf("out_bp peak above %.0f mV before clear, seen %.2f mV", 500.0 * AMPLITUDE, 1.0e3 * bp_peak));
    was_ready = ready;
    rises = clear_rises;
    tone_hz = level ? 250.0 : 1000.0;
    move_request(level, edge_time);

    repeat (4) @(posedge clk);
    wait_clear_low(12);
    check(clear_rises == rises + 1, $sformatf("one clear pulse, seen %0d", clear_rises - rises));
    check_time("clear rose (third rising edge after range_req moved)", clear_rose, edge_time + 3.0 * PERIOD_NS);
    check_time($sformatf("range_sel moved to %b", level), sel_moved, clear_rose + PERIOD_NS / 2.0);
    check(range_sel === level, $sformatf("range_sel %b, seen %b", level, range_sel));
    if (was_ready) check_time("ready fell", ready_fell, clear_rose);
    check_time("clear fell", clear_fell, clear_rose + PERIOD_NS * CLEAR_PERIODS);
    check_ready(level);
  endtask

  // a pulse on range_req that starts a fraction of a period after a rising edge
  task automatic pulse(input real start, input real width, input int edges_inside);
    realtime edge_time;
    logic level;
    level = range_req;
    after_edge(start, edge_time);
    captured = 0;
    pulse_level = !level;
    range_req = !level;
    #(width * PERIOD_NS);
    range_req = level;
    pulse_level = 1'bx;
    check(captured == edges_inside,
          $sformatf("pulse of %.1f periods inside %0d rising edges, seen %0d", width, edges_inside, captured));
  endtask

  initial begin
    realtime released, edge_time;
    int rises;

    repeat (2) @(posedge clk);
    reset_for(3, 1'b0, released);
    check_release(released);
    check_ready(1'b0);
    check_signal(80);

    step = "1 kHz to 250 Hz";
    change_range(1'b1);
    check_signal(160);

    step = "250 Hz to 1 kHz";
    change_range(1'b0);
    check_signal(80);

    step = "reset in the middle of clear, request back low during reset";
    move_request(1'b1, edge_time);
    repeat (4) @(posedge clk);
    check(clear === 1'b1, $sformatf("clear high one period into clear, seen %b", clear));
    reset_for(2, 1'b0, released);
    check_release(released);

    step = "reset in the middle of the settle count, request raised during reset";
    repeat (128) @(posedge clk);
    check(ready === 1'b0, $sformatf("ready low 128 periods into the settle count, seen %b", ready));
    reset_for(3, 1'b1, released);
    check_release(released);
    check_settled(1'b0);

    step = "low pulse that one edge captures, during the settle count";
    repeat (20) @(posedge clk);
    rises = clear_rises;
    pulse(0.6, 1.2, 1);
    check_settled(1'b0);
    check(clear_rises == rises + 1, $sformatf("one clear pulse, seen %0d", clear_rises - rises));

    step = "250 Hz to 1 kHz, requested during the settle count";
    repeat (20) @(posedge clk);
    tone_hz = 1000.0;
    move_request(1'b0, edge_time);
    check_settled(1'b1);

    step = "request that changes again during clear";
    rises = clear_rises;
    move_request(1'b1, edge_time);
    repeat (2) @(posedge clk);
    move_request(1'b0, edge_time);
    check_settled(1'b1);
    check(clear_rises == rises + 1, $sformatf("one clear pulse, seen %0d", clear_rises - rises));

    step = "pulse that no edge captures";
    rises = clear_rises;
    pulse(0.2, 0.6, 0);
    repeat (8) @(posedge clk);
    check(clear_rises == rises, $sformatf("no clear pulse after a pulse between edges, seen %0d", clear_rises - rises));
    check(ready === 1'b1 && range_sel === 1'b0, $sformatf("ready 1, range_sel 0, seen %b, %b", ready, range_sel));

    step = "pulse that one edge captures";
    rises = clear_rises;
    pulse(0.6, 1.2, 1);
    check_settled(1'b1);
    check(clear_rises == rises + 1, $sformatf("one clear pulse, seen %0d", clear_rises - rises));

    step = "pulse that two edges capture";
    rises = clear_rises;
    pulse(0.6, 1.8, 2);
    check_settled(1'b1);
    check(clear_rises == rises + 1, $sformatf("one clear pulse, seen %0d", clear_rises - rises));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
