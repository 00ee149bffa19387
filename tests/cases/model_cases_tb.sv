// Known-answer cases of the real-number models, chosen by +case=NAME.
`timescale 1ns/1fs
module model_cases_tb;

  // WHOLE MODEL
  logic       ref_clk = 1'b0;
  logic [3:0] band = 4'd3;
  logic [5:0] code = 6'd22;
  logic [2:0] ratio_m = 3'd3;
  logic [1:0] ratio_s = 2'd1;
  logic       pump_en = 1'b0, preset_en = 1'b1, analog_pd = 1'b0, vco_settle = 1'b0, div_rst = 1'b0;
  logic       out_en = 1'b0, bypass = 1'b0;
  logic [1:0] preset_sel = 2'd2;
  logic       fb_clk, far_up, far_dn, clk_i, clk_ib, clk_q, clk_qb;

  bsc_model dut (
    .ref_clk, .band, .code, .ratio_m, .ratio_s, .pump_en, .preset_en, .preset_sel, .analog_pd, .vco_settle,
    .div_rst, .out_en, .bypass, .fb_clk, .far_up, .far_dn, .clk_i, .clk_ib, .clk_q, .clk_qb
  );

  // FILTER ALONE
  real    current = 0.0;
  real    t0, level, slope, amp0, amp1, amp2, rate0, rate1, rate2;
  integer segment;

  bsc_model_filter filter_alone (
    .current, .preset_en(1'b0), .preset_sel(2'd0),
    .vtune_t0(t0), .vtune_level(level), .vtune_slope(slope), .vtune_amp0(amp0), .vtune_amp1(amp1),
    .vtune_amp2(amp2), .vtune_rate0(rate0), .vtune_rate1(rate1), .vtune_rate2(rate2), .segment
  );

  // OSCILLATOR ALONE
  real    step_t0 = 0.0, step_level = 0.85;
  integer step_segment = 0;
  logic   ring_alone;
  real    ring_alone_hz, pole_alone;

  bsc_model_vco vco_alone (
    .analog_pd(1'b0), .band(4'd3), .freq_scale(1.0),
    .vtune_t0(step_t0), .vtune_level(step_level), .vtune_slope(0.0), .vtune_amp0(0.0), .vtune_amp1(0.0),
    .vtune_amp2(0.0), .vtune_rate0(0.0), .vtune_rate1(0.0), .vtune_rate2(0.0), .segment(step_segment),
    .ring(ring_alone), .ring_hz(ring_alone_hz), .vpole(pole_alone)
  );

  // DETECTOR ALONE
  logic reference = 1'b0, feedback = 1'b0;
  real  pump_current;
  logic up, dn, flag_up, flag_dn;

  bsc_model_pump pump_alone (
    .ref_clk(reference), .fb_clk(feedback), .code(6'd22), .pump_en(1'b1), .analog_pd(1'b0), .vctrl(0.85),
    .current(pump_current), .up, .dn, .far_up(flag_up), .far_dn(flag_dn)
  );

  // PUMP ABOVE ITS RAIL
  real  high_current;
  logic high_up, high_dn, high_far_up, high_far_dn;

  bsc_model_pump pump_high (
    .ref_clk(reference), .fb_clk(feedback), .code(6'd22), .pump_en(1'b1), .analog_pd(1'b0), .vctrl(1.9),
    .current(high_current), .up(high_up), .dn(high_dn), .far_up(high_far_up), .far_dn(high_far_dn)
  );

  // MEASURES
  real    last_ring = 0.0, last_fb = 0.0, charge = 0.0, charge_t = 0.0, charge_i = 0.0;
  integer ring_edges = 0, between = 0, clk_edges = 0;
  real    i_rise = 0.0, i_previous = 0.0, q_rise = 0.0;

  integer between_last = 0;
  always @(posedge dut.ring) begin
    ring_edges++;
    between++;
  end
  integer fb_edges = 0;
  always @(posedge fb_clk) begin
    between_last = between;
    between = 0;
    fb_edges++;
  end
  always @(posedge clk_i) begin
    clk_edges++;
    i_previous = i_rise;
    i_rise = $realtime;
  end
  always @(posedge clk_q) q_rise = $realtime;
  always @(pump_current) begin
    charge += charge_i * ($realtime - charge_t) * 1e-9;
    charge_t = $realtime;
    charge_i = pump_current;
  end
  real high_charge = 0.0, high_t = 0.0, high_i = 0.0;
  always @(high_current) begin
    high_charge += high_i * ($realtime - high_t) * 1e-9;
    high_t = $realtime;
    high_i = high_current;
  end
  always @(posedge ring_alone) $display("edge %.9f", $realtime);

  task automatic show(input string name, input real value);
    $display("%s = %.12g", name, value);
  endtask

  task automatic count_frame(input integer ratio, input string name);
    ratio_m = ratio / 4;
    ratio_s = ratio % 4;
    repeat (3) @(posedge fb_clk);
    @(negedge fb_clk);
    @(posedge fb_clk);
    show(name, between_last);
  endtask

  task automatic pulse_pair(input real late_ns);
    // The reference rises at 0 and the feedback late_ns after it (negative: before it).
    fork
      begin
        if (late_ns < 0) #(-late_ns);
        reference = 1'b1;
        #5 reference = 1'b0;
      end
      begin
        if (late_ns > 0) #(late_ns);
        feedback = 1'b1;
        #5 feedback = 1'b0;
      end
    join
    #30;
  endtask

  // CASES
  string  which;
  real    start, rise_up, rise_dn, fall_up, fall_dn;
  integer i;

  initial begin
    if (!$value$plusargs("case=%s", which)) $fatal(1, "give +case=NAME");
    #0.001;
    if (which == "filter") begin
      filter_alone.r2 = 10e3;
      filter_alone.c2 = 40e-12;
      filter_alone.c1 = 2e-12;
      filter_alone.r3 = 5e3;
      filter_alone.c3 = 1e-12;
      filter_alone.preset_r = 1e3;
      filter_alone.start(0.5, 0.5, 0.5);
      #10 current = 100e-6;
      #2 current = 0.0;
      #3;
      show("vctrl", filter_alone.node_at(0, $realtime));
      show("vnz", filter_alone.node_at(1, $realtime));
      show("vtune", filter_alone.node_at(2, $realtime));
      #15000;
      show("vctrl_late", filter_alone.node_at(0, $realtime));
    end else if (which == "ring") begin
      #3000;
      show("ring_hz", dut.ring_hz);
      ring_edges = 0;
      #1000;
      show("counted_hz", ring_edges * 1e6);
      for (i = 0; i < 16; i++) vco_alone.volts[i] = dut.vco.volts[i];
      for (i = 0; i < 256; i++) vco_alone.hz[i] = dut.vco.hz[i];
      vco_alone.points = dut.vco.points;
      vco_alone.pole_hz = dut.vco.pole_hz;
      vco_alone.start(0.85, 0.0);
      #100 step_t0 = $realtime;
      step_level = 0.90;
      step_segment++;
      $display("step %.9f", $realtime);
      show("step_hz", vco_alone.table_hz(3, 0.90) - vco_alone.table_hz(3, 0.85));
      #200;
    end else if (which == "divider") begin
      #3000;
      count_frame(12, "count_n12");
      count_frame(15, "count_n15");
      count_frame(19, "count_n19");
      count_frame(24, "count_n24");
      dut.freq_scale = 3.0;
      count_frame(13, "count_fast");
    end else if (which == "divider_reset") begin
      #3000;

      // div_rst rises while the rising fb_clk edge that ends a frame is on its way
      @(posedge fb_clk);
      wait (dut.divider.count == 0 && dut.divider.frame == (1 << 30));
      #0.5;
      div_rst = 1'b1;
      #20;
      show("fb_in_reset", fb_clk);
      div_rst = 1'b0;
      fb_edges = 0;
      #2000;
      show("fb_edges_after_reset", fb_edges);
      show("count_after_reset", between_last);
    end else if (which == "detector") begin
      pump_alone.unit_up = 2.5e-6;
      pump_alone.unit_dn = 2.4e-6;
      pump_alone.reset_ns = 0.4;
      pump_alone.delay_ns = 0.15;
      pump_alone.rail_v = 1.8;
      pump_alone.start();
      pump_high.unit_up = 2.5e-6;
      pump_high.unit_dn = 2.4e-6;
      pump_high.reset_ns = 0.4;
      pump_high.delay_ns = 0.15;
      pump_high.rail_v = 1.8;
      pump_high.start();
      #10;
      charge = 0.0;
      start = $realtime;
      fork
        pulse_pair(0.0);
        begin
          @(posedge up) rise_up = $realtime;
          @(negedge up) fall_up = $realtime;
        end
        begin
          @(posedge dn) rise_dn = $realtime;
          @(negedge dn) fall_dn = $realtime;
        end
      join
      show("delay_ps", (rise_up - start) * 1e3);
      show("charge_fc", charge * 1e15);
      show("overlap_ps", ((fall_up < fall_dn ? fall_up : fall_dn) - (rise_up > rise_dn ? rise_up : rise_dn)) * 1e3);
      charge = 0.0;
      high_charge = 0.0;
      pulse_pair(2.0);
      show("late_charge_fc", charge * 1e15);
      show("late_charge_above_rail_fc", high_charge * 1e15);
      high_charge = 0.0;
      pulse_pair(2.0);
      show("far_up_late2", flag_up);
      show("far_dn_late2", flag_dn);
      pulse_pair(1.0);
      pulse_pair(1.0);
      show("far_up_late1", flag_up);
      show("far_dn_late1", flag_dn);
      high_charge = 0.0;
      pulse_pair(-2.0);
      show("early_charge_above_rail_fc", high_charge * 1e15);
      pulse_pair(-2.0);
      show("far_up_early2", flag_up);
      show("far_dn_early2", flag_dn);
    end else if (which == "outputs") begin
      #3000;
      clk_edges = 0;
      #200;
      show("edges_gated", clk_edges);
      out_en = 1'b1;
      #300;
      show("ring_hz", dut.ring_hz);
      show("period_ns", i_rise - i_previous);
      show("q_after_i_ns", q_rise >= i_rise ? q_rise - i_rise : q_rise - i_previous);
      out_en = 1'b0;
      #100 bypass = 1'b1;
      #200;
      show("bypass_period_ns", i_rise - i_previous);
      bypass = 1'b0;
      analog_pd = 1'b1;
      #200 clk_edges = 0;
      #200;
      show("edges_pd", clk_edges);
    end else $fatal(1, "no case %s", which);
    $finish;
  end

  always #10 ref_clk = ~ref_clk;

endmodule
