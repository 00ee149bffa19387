// Replay of a loop-bench run on the real-number model: the same band, code and ratio steps from a measured state.
`timescale 1ns/1fs
module loop_replay;

  // RUN SETTINGS
  integer band, code, cycles;
  real    first_ns, stop_ns;

  logic       ref_clk = 1'b0;
  logic [2:0] ratio_m;
  logic [1:0] ratio_s;
  logic       fb_clk, far_up, far_dn, clk_i, clk_ib, clk_q, clk_qb;

  bsc_model model (
    .ref_clk, .band(band[3:0]), .code(code[5:0]), .ratio_m, .ratio_s,
    .pump_en(1'b1), .preset_en(1'b0), .preset_sel(2'd0),
    .analog_pd(1'b0), .vco_settle(1'b0), .div_rst(1'b0), .out_en(1'b0), .bypass(1'b0),
    .fb_clk, .far_up, .far_dn, .clk_i, .clk_ib, .clk_q, .clk_qb
  );

  task automatic set_ratio(input integer ratio);
    ratio_m = ratio / 4;
    ratio_s = ratio % 4;
  endtask

  initial begin
    if (!$value$plusargs("band=%d", band) || !$value$plusargs("code=%d", code) ||
        !$value$plusargs("first=%f", first_ns) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "loop_replay: give +band, +code, +first (ns) and +cycles");
    if (!$value$plusargs("stop=%f", stop_ns)) stop_ns = first_ns + 20.0 * cycles + 5.0;
    set_ratio(25);
  end

  // REFERENCE AND RATIO STEPS
  // N = 25 for feedback cycle 1 and 23 for cycle 4, each change at a falling reference edge.
  initial begin
    integer k;
    #0.001;
    for (k = 0; k <= cycles; k++) begin
      #(first_ns + 20.0 * k - $realtime) ref_clk = 1'b1;
      // vctrl is published by the model on the same edge, so it is read 1 ps later
      #0.001 $display("ref %.6f %.9f", $realtime - 0.001, model.vctrl);
      #9.999 ref_clk = 1'b0;
      if (k == 0) set_ratio(24);
      if (k == 2) set_ratio(23);
      if (k == 3) set_ratio(24);
    end
  end

  always @(posedge fb_clk) $display("fb %.6f", $realtime);

  initial begin
    #0.001;
    #(stop_ns - $realtime) $finish;
  end

endmodule
