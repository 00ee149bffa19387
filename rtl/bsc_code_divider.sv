// Restoring divider for the pump code, one quotient bit per reference cycle.
module bsc_code_divider (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic [12:0] numerator,
  input  logic [10:0] denominator,
  output logic        busy,
  output logic [12:0] quotient
);

  logic [10:0] remainder;
  logic [10:0] divisor;
  logic [3:0]  bits_left;
  logic [11:0] trial;

  assign trial = {remainder, quotient[12]};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      bits_left <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      remainder <= '0;
      divisor   <= denominator;
      quotient  <= numerator;
      bits_left <= 4'd13;
      busy      <= 1'b1;
    end else if (busy) begin
      if (trial >= {1'b0, divisor}) begin
        remainder <= 11'(trial - {1'b0, divisor});
        quotient  <= {quotient[11:0], 1'b1};
      end else begin
        remainder <= trial[10:0];
        quotient  <= {quotient[11:0], 1'b0};
      end
      bits_left <= bits_left - 4'd1;
      busy      <= (bits_left != 4'd1);
    end

endmodule
