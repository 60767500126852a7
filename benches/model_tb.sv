`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD_NS = 25000.0;
  localparam real VDD = 1.2;
  localparam real VCM = 0.65;

  real vin;
  real out_bp, out_lp;
  logic clk = 1'b0;
  logic range_sel = 1'b0;
  logic clear = 1'b1;
  logic p2_out;

  rieva_model #(
`include "model_params.svh"
  ) dut (
    .vdd(VDD), .vss(0.0), .vcm(VCM), .iref(100.0e-9), .clk(clk), .vin(vin),
    .range_sel(range_sel), .clear(clear), .out_bp(out_bp), .out_lp(out_lp), .p2_out(p2_out)
  );

  string stimulus, path;
  real amplitude, frequency, pulse_start_ns, pulse_end_ns;
  int cycles, file, range_setting;

  function automatic real input_at(input real time_ns);
    if (stimulus == "impulse")
      return VCM + ((time_ns >= pulse_start_ns && time_ns < pulse_end_ns) ? amplitude : 0.0);
    if (stimulus == "sine")
      return VCM + amplitude * $sin(2.0 * 3.141592653589793 * frequency * time_ns * 1.0e-9);
    return VCM;
  endfunction

  task automatic record();
    $fdisplay(file, "%.12e %.9e %.3f %.9e %.6f %.3f", $realtime * 1.0e-9, out_bp, p2_out ? VDD : 0.0,
              vin, VCM, range_sel ? VDD : 0.0);
  endtask

  // rows on both sides of every clock edge, so that the samples read exactly as in ngspice
  task automatic clock_edge(input logic level);
    vin = input_at($realtime + 1.0);
    #1 record();
    clk = level;
    vin = input_at($realtime + 1.0);
    #1 record();
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "impulse";
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.15;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 1000.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 211;
    if (!$value$plusargs("range_sel=%d", range_setting)) range_setting = 0;
    if (!$value$plusargs("out=%s", path)) path = "samples.txt";
    pulse_start_ns = 255000.0;
    pulse_end_ns = 270000.0;
    range_sel = range_setting[0];
    vin = input_at(0.0);

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "time v(out_bp) v(p2_out) v(vin) v(vcm) v(range_sel)");
    record();

    // clear for the first four periods, as in the transistor benches
    for (int n = 0; n < cycles; n++) begin
      if (n > 0) #(PERIOD_NS * n - $realtime - 1.0);
      clock_edge(1'b1);
      if (n == 4) clear = 1'b0;
      #(PERIOD_NS * n + PERIOD_NS / 2.0 - $realtime - 1.0);
      clock_edge(1'b0);
    end
    $fclose(file);
    $finish;
  end

endmodule
