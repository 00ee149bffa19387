// Feedback divider: 4/5 prescaler with pulse-swallow counters, N = 4*M + S ring cycles a frame.
`timescale 1ns/1fs
module bsc_model_divider (
  input  logic       ring,
  input  real        ring_hz,
  input  logic       div_rst,
  input  logic [2:0] ratio_m,
  input  logic [1:0] ratio_s,
  output logic       fb_clk
);

  // PARAMETERS, SET BY BSC_MODEL
  real delay_ns;
  real fmax_hz;
  logic started = 1'b0;

  task automatic start();
    started = 1'b1;
  endtask

  // FRAME COUNTER
  // After reset the counters sit at their reload state, so the first frame ends at the first
  // prescaler cycle. The ratio is taken when fb_clk rises, where the transistor counters reload.
  integer count = 0;
  integer frame = 4;
  integer high_cycles = 8;
  logic skip = 1'b0;

  function automatic integer first_two(input logic [1:0] s);
    return (s > 0 ? 5 : 4) + (s > 1 ? 5 : 4);
  endfunction

  initial fb_clk = 1'b0;

  // OUTPUT EDGES
  // fb_clk follows the counters by delay_ns. An edge still on its way when div_rst rises is dropped,
  // so the first frame after reset starts from fb_clk low and reloads the ratio on its rising edge.
  integer epoch = 0;

  task automatic drive(input logic level);
    fork
      begin
        automatic integer issued = epoch;
        #(delay_ns);
        if (issued == epoch) fb_clk = level;
      end
    join_none
  endtask

  always @(posedge div_rst) begin
    epoch++;
    count = 0;
    frame = 4;
    skip = 1'b0;
    fb_clk <= 1'b0;
  end

  // Above the divider's limit the prescaler drops every other ring cycle, so the count reads low.
  always @(posedge ring)
    if (started && div_rst !== 1'b1) begin
      skip = (ring_hz > fmax_hz) ? ~skip : 1'b0;
      if (!skip) begin
        count++;
        if (count == frame) begin
          count = 0;
          frame = 1 << 30;
          drive(1'b1);
        end
        if (count == high_cycles) drive(1'b0);
      end
    end

  always @(posedge fb_clk)
    if (div_rst !== 1'b1) begin
      frame = 4 * ratio_m + ratio_s;
      high_cycles = first_two(ratio_s);
    end

endmodule
