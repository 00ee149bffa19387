// Reference watchdog in the feedback domain, with its handshake into the reference domain.
module bsc_ref_watchdog #(
  parameter int QUIET_EDGES = 4
) (
  input  logic ref_clk,
  input  logic reset_n,       // reference domain
  input  logic fb_clk,
  input  logic fb_reset,      // asynchronous, high while the divider is held
  input  logic arm,           // reference domain
  input  logic outputs_on,    // reference domain, the sequencer's out_en, which its lock follows
  output logic stalled,       // feedback domain
  output logic lost           // reference domain, one cycle a loss
);

  // REFERENCE TOGGLE
  // The toggle changes on the falling reference edge. In lock the feedback edges sit on the rising
  // reference edges, so the feedback side samples the toggle half a period away from its change.
  logic toggle;

  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) toggle <= 1'b0;
    else          toggle <= ~toggle;

  // FEEDBACK SIDE
  logic       toggle_meta, toggle_sync, toggle_last;
  logic       arm_meta, arm_sync;
  logic       on_meta, on_sync;
  logic       ack_meta, ack_sync;
  logic [2:0] quiet;
  logic       seen;
  logic       stalled_meta, lost_seen;

  assign seen = toggle_sync ^ toggle_last;

  // stalled is set after QUIET_EDGES feedback edges without a toggle, and cleared only once the
  // reference runs again, the reference side has taken the loss and the sequencer has dropped
  // out_en and lock. Otherwise out_en could rise again before the sequencer reacts.
  always_ff @(posedge fb_clk or posedge fb_reset)
    if (fb_reset) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
      arm_meta    <= 1'b0;
      arm_sync    <= 1'b0;
      on_meta     <= 1'b0;
      on_sync     <= 1'b0;
      ack_meta    <= 1'b0;
      ack_sync    <= 1'b0;
      quiet       <= '0;
      stalled     <= 1'b0;
    end else begin
      toggle_meta <= toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
      arm_meta    <= arm;
      arm_sync    <= arm_meta;
      on_meta     <= outputs_on;
      on_sync     <= on_meta;
      ack_meta    <= lost_seen;
      ack_sync    <= ack_meta;
      if (seen || !arm_sync)            quiet <= '0;
      else if (quiet != 3'(QUIET_EDGES)) quiet <= quiet + 3'd1;
      if (arm_sync && !seen && quiet == 3'(QUIET_EDGES - 1))
        stalled <= 1'b1;
      else if (seen && ack_sync && !on_sync)
        stalled <= 1'b0;
    end

  // REFERENCE SIDE
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      stalled_meta <= 1'b0;
      lost_seen    <= 1'b0;
      lost         <= 1'b0;
    end else begin
      stalled_meta <= stalled;
      lost_seen    <= stalled_meta;
      lost         <= stalled_meta && !lost_seen;
    end

endmodule
