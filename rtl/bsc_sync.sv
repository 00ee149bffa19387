// Two-flop synchroniser into the reference clock domain.
module bsc_sync (
  input  logic clk,
  input  logic reset_n,
  input  logic data,
  output logic synced
);

  logic meta;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      meta   <= 1'b0;
      synced <= 1'b0;
    end else begin
      meta   <= data;
      synced <= meta;
    end

endmodule
