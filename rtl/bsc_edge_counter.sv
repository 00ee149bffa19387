// Feedback edge counter of the calibration windows, clocked by fb_clk.
module bsc_edge_counter (
  input  logic       fb_clk,
  input  logic       clear,       // asynchronous, from the reference domain
  input  logic       enable,      // reference domain
  output logic [9:0] count_gray
);

  logic       enable_meta;
  logic       enable_sync;
  logic [9:0] count_binary;
  logic [9:0] next_binary;

  // GRAY TO BINARY
  always_comb
    for (int i = 0; i < 10; i++)
      count_binary[i] = ^(count_gray >> i);

  assign next_binary = (count_binary == 10'h3ff) ? count_binary : count_binary + 10'd1;

  // The count is kept in Gray code because a feedback slower than 25 MHz can still
  // step it when the reference side reads it, and such a read must land on one of two
  // neighbouring values. The clear is released only while enable is low, so no flop
  // changes state on its release.
  always_ff @(posedge fb_clk or posedge clear)
    if (clear) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
      count_gray  <= '0;
    end else begin
      enable_meta <= enable;
      enable_sync <= enable_meta;
      if (enable_sync)
        count_gray <= next_binary ^ (next_binary >> 1);
    end

endmodule
