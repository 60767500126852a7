module rieva_ctrl #(
  parameter int CLEAR_PERIODS = 4,
  parameter int SETTLE_1K = 256,
  parameter int SETTLE_250 = 1024
) (
  input  logic clk,
  input  logic rst_n,
  input  logic range_req,
  output logic range_sel,
  output logic clear,
  output logic ready
);

  localparam int CLEAR_BITS = $clog2(CLEAR_PERIODS);
  localparam int SETTLE_BITS = $clog2(SETTLE_250);

  logic reset_meta, reset_n;
  logic req_meta, req_sync, req_last;
  logic target;
  logic [CLEAR_BITS-1:0] clear_left;
  logic [SETTLE_BITS-1:0] settle;

  // reset: asserted at once, released on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // request synchroniser
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {req_last, req_sync, req_meta} <= 3'b000;
    else          {req_last, req_sync, req_meta} <= {req_sync, req_meta, range_req};

  // clear of four periods after reset and after every change of the request
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      clear <= 1'b1;
      clear_left <= CLEAR_BITS'(CLEAR_PERIODS - 1);
      target <= 1'b0;
    end else if (req_sync != req_last) begin
      clear <= 1'b1;
      clear_left <= CLEAR_BITS'(CLEAR_PERIODS - 1);
      target <= req_sync;
    end else if (clear) begin
      if (clear_left == 0) clear <= 1'b0;
      else clear_left <= clear_left - 1'b1;
    end

  // range_sel moves half a period into clear, so it never changes outside it
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)   range_sel <= 1'b0;
    else if (clear) range_sel <= target;

  // ready once the filter has settled after clear
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      settle <= '0;
      ready <= 1'b0;
    end else if (clear || req_sync != req_last) begin
      settle <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      settle <= settle + 1'b1;
      if (settle == SETTLE_BITS'((target ? SETTLE_250 : SETTLE_1K) - 1)) ready <= 1'b1;
    end

endmodule
