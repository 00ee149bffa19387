`timescale 1ns/1fs
// Self-checking bench of bsc_logic closed around bsc_model, one case a run.
module bsc_logic_tb;

  localparam real REF_PERIOD         = 20.0;
  localparam real OUTPUT_PULSE_MIN   = 0.8;
  localparam int  BAND_WINDOW        = 28;
  localparam int  GAIN_WINDOW        = 64;
  localparam int  CALK_RESET         = 186;
  localparam int  GAIN_REPEAT_LIMIT  = 4;
  localparam int  ACQUIRE_TIMEOUT    = 256;

  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_RATIO    = 4'h1;
  localparam logic [3:0] ADDR_BAND     = 4'h2;
  localparam logic [3:0] ADDR_CODE     = 4'h3;
  localparam logic [3:0] ADDR_CALK     = 4'h4;
  localparam logic [3:0] ADDR_STATUS   = 4'h5;
  localparam logic [3:0] ADDR_BAND_RD  = 4'h6;
  localparam logic [3:0] ADDR_CODE_RD  = 4'h7;
  localparam logic [3:0] ADDR_COUNT_RD = 4'h8;
  localparam logic [3:0] ADDR_STATE    = 4'h9;

  localparam logic [7:0] RUN         = 8'h01;
  localparam logic [7:0] BYPASS      = 8'h02;
  localparam logic [7:0] PD          = 8'h04;
  localparam logic [7:0] RELOCK_AUTO = 8'h08;

  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] IDLE    = 4'd2;
  localparam logic [3:0] PRESET  = 4'd3;
  localparam logic [3:0] BAND    = 4'd4;
  localparam logic [3:0] GAIN    = 4'd5;
  localparam logic [3:0] ACQUIRE = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
  localparam logic [3:0] HALT    = 4'd8;
  localparam logic [3:0] GATE    = 4'd9;

  // CLOCK AND BUS
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;

  // The reference can be held at either level and resumes on its own grid of edges.
  bit ref_held = 0;

  always #(REF_PERIOD / 2.0) if (!ref_held) ref_clk = ~ref_clk;

  // LOGIC TO MODEL
  logic [3:0] band;
  logic [5:0] code;
  logic [2:0] ratio_m;
  logic [1:0] ratio_s;
  logic       pump_en, preset_en, analog_pd, vco_settle, div_rst, out_en, bypass, lock;
  logic [1:0] preset_sel;
  logic       fb_model, fb_clk, far_up, far_dn;
  logic       clk_i, clk_ib, clk_q, clk_qb;

  bsc_logic dut (
    .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .fb_clk, .far_up, .far_dn, .lock, .band, .code, .ratio_m, .ratio_s,
    .pump_en, .preset_en, .preset_sel, .analog_pd, .vco_settle, .div_rst, .out_en, .bypass
  );

  bsc_model model (
    .ref_clk, .band, .code, .ratio_m, .ratio_s, .pump_en, .preset_en, .preset_sel,
    .analog_pd, .vco_settle, .div_rst, .out_en, .bypass,
    .fb_clk(fb_model), .far_up, .far_dn, .clk_i, .clk_ib, .clk_q, .clk_qb
  );

  // FEEDBACK TAMPERING
  // The bench can replace the feedback by counts of its own during GAIN, stop it,
  // insert one extra edge or swallow one edge of the model's feedback.
  logic fb_synthetic = 1'b0;
  logic fb_extra = 1'b0;
  logic fb_mask = 1'b0;
  bit   synthetic_enable = 0;
  bit   feedback_stopped = 0;
  bit   insert_armed = 0;
  bit   swallow_armed = 0;
  int   synthetic_low = 48;
  int   synthetic_high = 80;
  bit   synthetic_on;

  assign synthetic_on = synthetic_enable && (dut.state == GAIN);
  assign fb_clk = feedback_stopped ? 1'b0 :
                  synthetic_on     ? fb_synthetic :
                  ((fb_model && !fb_mask) || fb_extra);

  initial begin
    #7.3;
    forever begin
      wait (synthetic_on);
      #(GAIN_WINDOW * REF_PERIOD / (2.0 * ((preset_sel == 2'd3) ? synthetic_high : synthetic_low)));
      fb_synthetic = ~fb_synthetic;
    end
  end

  always @(negedge fb_model) begin
    if (swallow_armed && !fb_mask) begin
      fb_mask = 1'b1;
      swallow_armed = 0;
    end else if (fb_mask) begin
      fb_mask = 1'b0;
    end
    if (insert_armed) begin
      insert_armed = 0;
      #2.0 fb_extra = 1'b1;
      #1.0 fb_extra = 1'b0;
    end
  end

  // FAILURE COUNT
  string case_name;
  int    errors = 0;
  bit    monitors_on = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("check failed at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // REGISTER ACCESS
  logic [7:0] shadow_ctrl = 8'h04;
  logic [7:0] shadow_calk = 8'(CALK_RESET);
  logic [7:0] shadow_band = 8'h00;
  logic [7:0] shadow_code = 8'h00;
  realtime    last_write_time;

  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    last_write_time = $realtime - REF_PERIOD / 2.0;
    case (address)
      ADDR_CTRL: shadow_ctrl = data;
      ADDR_CALK: shadow_calk = data;
      ADDR_BAND: shadow_band = data;
      ADDR_CODE: shadow_code = data;
      default: ;
    endcase
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic reset_logic;
    monitors_on = 0;
    rst_n = 1'b0;
    shadow_ctrl = 8'h04;
    shadow_calk = 8'(CALK_RESET);
    shadow_band = 8'h00;
    shadow_code = 8'h00;
    cycles(3);
    @(negedge ref_clk) rst_n = 1'b1;
    cycles(3);
    monitors_on = 1;
  endtask

  // Waits for a state of the sequencer, at most the given number of reference cycles.
  task automatic wait_state(input logic [3:0] target, input int limit, output bit reached);
    reached = 0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge ref_clk);
      #0.1 reached = (dut.state == target);
    end
  endtask

  task automatic wait_lock(input real limit_us, output bit locked, output real lock_us);
    realtime start;
    start = last_write_time;
    locked = 0;
    fork
      begin
        wait (lock === 1'b1);
        locked = 1;
      end
      #(limit_us * 1000.0);
    join_any
    disable fork;
    lock_us = ($realtime - start) / 1000.0;
  endtask

  // MONITORS
  // Power-down order: out_en low for at least four reference cycles before analog_pd rises.
  realtime out_en_fall = 0.0;
  realtime pd_gap_ns = -1.0;

  always @(negedge out_en) out_en_fall = $realtime;

  always @(posedge analog_pd)
    if (monitors_on) begin
      pd_gap_ns = (out_en === 1'b1) ? 0.0 : $realtime - out_en_fall;
      check(out_en === 1'b0 && pd_gap_ns >= 4.0 * REF_PERIOD - 0.001,
            $sformatf("analog_pd rose %0.1f ns after out_en fell", pd_gap_ns));
    end

  // Ratio outputs move only on a falling reference edge.
  realtime ref_fall = 0.0;
  realtime ratio_change = 0.0;

  always @(negedge ref_clk) ref_fall = $realtime;

  // rst_n may move them at once, because it also holds the divider.
  always @(ratio_m or ratio_s)
    if (monitors_on && rst_n === 1'b1) begin
      ratio_change = $realtime;
      check(ref_clk === 1'b0 && $realtime == ref_fall,
            $sformatf("ratio changed to %0d away from a falling ref_clk edge", 4 * ratio_m + ratio_s));
    end

  // Every logic output known once out of reset.
  logic [35:0] logic_outputs;

  assign logic_outputs = {reg_rdata, lock, band, code, ratio_m, ratio_s, pump_en, preset_en,
                          preset_sel, analog_pd, vco_settle, div_rst, out_en, bypass};

  always @(posedge ref_clk)
    if (monitors_on) check((^logic_outputs) !== 1'bx, $sformatf("unknown logic output %b", logic_outputs));

  // Output periods and pulses.
  // At N = 24 the locked outputs run at 600 MHz, the limit itself, and out_en may rise while the
  // loop still settles inside its 1.5 ns lock window. A period is therefore held to 1/600 MHz
  // less 0.5%, while the runts this check is for are 15% short.
  real     output_period_min = 1.0e3 / 600.0 * 0.995;
  real     shortest_period = 1.0e9;
  real     shortest_pulse = 1.0e9;
  realtime output_rise [4];
  realtime output_fall [4];
  logic [3:0] outputs;

  assign outputs = {clk_qb, clk_q, clk_ib, clk_i};

  realtime last_output_edge = 0.0;
  int      output_rises = 0;

  always @(outputs) last_output_edge = $realtime;
  always @(posedge outputs[0] or posedge outputs[1] or posedge outputs[2] or posedge outputs[3]) output_rises++;

  for (genvar k = 0; k < 4; k++) begin : output_watch
    initial begin
      output_rise[k] = -1.0;
      output_fall[k] = -1.0;
    end

    always @(posedge outputs[k]) begin
      if (monitors_on && output_rise[k] >= 0.0) begin
        if ($realtime - output_rise[k] < shortest_period) shortest_period = $realtime - output_rise[k];
        check($realtime - output_rise[k] >= output_period_min,
              $sformatf("output %0d period %0.3f ns", k, $realtime - output_rise[k]));
      end
      if (monitors_on && output_fall[k] >= 0.0) begin
        if ($realtime - output_fall[k] < shortest_pulse) shortest_pulse = $realtime - output_fall[k];
        check($realtime - output_fall[k] >= OUTPUT_PULSE_MIN,
              $sformatf("output %0d low pulse %0.3f ns", k, $realtime - output_fall[k]));
      end
      output_rise[k] = $realtime;
    end

    always @(negedge outputs[k]) begin
      if (monitors_on && output_rise[k] >= 0.0) begin
        if ($realtime - output_rise[k] < shortest_pulse) shortest_pulse = $realtime - output_rise[k];
        check($realtime - output_rise[k] >= OUTPUT_PULSE_MIN,
              $sformatf("output %0d high pulse %0.3f ns", k, $realtime - output_rise[k]));
      end
      output_fall[k] = $realtime;
    end
  end

  // Lock only after 32 near cycles, and never held through a run of far cycles.
  int near_run = 0;
  int far_run = 0;

  always @(posedge ref_clk) begin
    #0.01;
    if (far_up === 1'b1 || far_dn === 1'b1) begin
      near_run = 0;
      far_run++;
    end else begin
      near_run++;
      far_run = 0;
    end
    if (monitors_on && lock === 1'b1)
      check(far_run <= 4 + 3, "lock held through far cycles");
  end

  // The watchdog never fires while the reference runs.
  always @(posedge dut.watchdog.stalled)
    if (monitors_on) check(ref_held, "reference watchdog fired with the reference running");

  int lock_rises = 0;
  int lock_falls = 0;

  always @(posedge lock)
    if (monitors_on) begin
      lock_rises++;
      check(near_run >= 30, $sformatf("lock after only %0d near cycles", near_run));
    end

  always @(negedge lock) if (monitors_on) lock_falls++;

  // CALIBRATION SCOREBOARD
  // The bench counts the feedback edges of every window itself and predicts the
  // band search, the GAIN repeats and the code from its own counts. The logic reads
  // a window four cycles after it closes, and a feedback slower than 25 MHz may still
  // have its last one or two edges in flight then. Windows with counts under half their
  // length therefore accept a count up to two below the bench's.
  int         queue_count [$];
  int         queue_model_count [$];
  int         queue_length [$];
  logic [1:0] queue_preset [$];
  logic [3:0] queue_band [$];
  int         now_count, now_model_count, now_length;
  logic [1:0] now_preset;
  logic [3:0] now_band;
  bit         window_open = 0;
  int         sb_band, sb_trial_bit, sb_low, sb_repeats;
  bit         sb_pending = 0;
  int         sb_code, sb_difference;
  bit         sb_cal_fail, sb_band_fail;
  int         last_low_model, last_high_model, last_low, last_high;
  int         calibrations = 0;

  always @(posedge fb_clk) if (window_open) now_count++;
  always @(posedge fb_model) if (window_open) now_model_count++;

  always @(dut.state)
    if (dut.state == PRESET) begin
      sb_band      = shadow_band[7] ? int'(shadow_band[3:0]) : 8;
      sb_trial_bit = 3;
      sb_repeats   = 0;
      sb_pending   = 0;
      queue_count.delete();
      queue_model_count.delete();
      queue_length.delete();
      queue_preset.delete();
      queue_band.delete();
    end

  always @(posedge dut.count_enable) begin
    now_count       = 0;
    now_model_count = 0;
    now_preset      = preset_sel;
    now_band        = band;
    now_length      = (preset_sel == 2'd1) ? BAND_WINDOW : GAIN_WINDOW;
    window_open     = 1;
    if (monitors_on)
      check(int'(band) == sb_band, $sformatf("window on band %0d, expected band %0d", band, sb_band));
  end

  always @(negedge dut.count_enable) begin
    window_open = 0;
    queue_count.push_back(now_count);
    queue_model_count.push_back(now_model_count);
    queue_length.push_back(now_length);
    queue_preset.push_back(now_preset);
    queue_band.push_back(now_band);
  end

  always @(posedge ref_clk)
    if (dut.sequencer.capture && queue_count.size() > 0) begin
      int         count, model_count, length, value;
      logic [1:0] preset;
      logic [3:0] window_band;
      count       = queue_count.pop_front();
      model_count = queue_model_count.pop_front();
      length      = queue_length.pop_front();
      preset      = queue_preset.pop_front();
      window_band = queue_band.pop_front();
      value       = int'(dut.sequencer.count_value);
      if (count * 2 >= length)
        check(value == count, $sformatf("logic read %0d edges, bench counted %0d", value, count));
      else
        check(value <= count && value >= count - 2,
              $sformatf("logic read %0d edges of a slow feedback, bench counted %0d", value, count));
      scoreboard_step(preset, window_band, model_count, value);
    end

  function automatic int expected_code(input int calk, input int difference);
    return int'($floor(GAIN_WINDOW * calk / (32.0 * difference) + 0.5));
  endfunction

  task automatic scoreboard_step(input logic [1:0] preset, input logic [3:0] window_band,
                                 input int model_count, input int value);
    bit too_fast, too_slow, at_end;
    case (preset)
      2'd1: begin
        if (value > BAND_WINDOW) sb_band = sb_band & ~(1 << sb_trial_bit);
        if (sb_trial_bit > 0) begin
          sb_trial_bit--;
          sb_band = sb_band | (1 << sb_trial_bit);
        end
      end
      2'd0: begin
        sb_low         = value;
        last_low       = value;
        last_low_model = model_count;
      end
      2'd3: begin
        last_high       = value;
        last_high_model = model_count;
        too_fast = sb_low > GAIN_WINDOW;
        too_slow = value < GAIN_WINDOW;
        at_end   = too_fast ? (window_band == 0) : (window_band == 15);
        if ((too_fast || too_slow) && !shadow_band[7] && !at_end && sb_repeats != GAIN_REPEAT_LIMIT) begin
          sb_band = too_fast ? window_band - 1 : window_band + 1;
          sb_repeats++;
        end else begin
          sb_band_fail  = too_fast || too_slow;
          sb_difference = value - sb_low;
          if (sb_difference <= 0) begin
            sb_code     = 22;
            sb_cal_fail = 1;
          end else begin
            sb_code     = expected_code(int'(shadow_calk), sb_difference);
            sb_cal_fail = (sb_code < 8) || (sb_code > 63);
            sb_code     = (sb_code < 8) ? 8 : (sb_code > 63) ? 63 : sb_code;
          end
          sb_pending = 1;
        end
      end
      default: ;
    endcase
  endtask

  always @(posedge pump_en)
    if (sb_pending && dut.state == ACQUIRE) begin
      int count_read;
      sb_pending = 0;
      calibrations++;
      count_read = (sb_difference < 0) ? 0 : (sb_difference > 255) ? 255 : sb_difference;
      check(int'(code) == (shadow_code[7] ? int'(shadow_code[5:0]) : sb_code),
            $sformatf("code %0d, expected %0d", code, shadow_code[7] ? shadow_code[5:0] : sb_code));
      check(dut.cal_fail == sb_cal_fail, $sformatf("cal_fail %0b, expected %0b", dut.cal_fail, sb_cal_fail));
      check(dut.band_fail == sb_band_fail, $sformatf("band_fail %0b, expected %0b", dut.band_fail, sb_band_fail));
      check(int'(dut.count_difference) == count_read,
            $sformatf("COUNT_RD %0d, expected %0d", dut.count_difference, count_read));
      check(int'(dut.repeat_count) == sb_repeats,
            $sformatf("%0d GAIN repeats, expected %0d", dut.repeat_count, sb_repeats));
      $display("calibration %0d: band %0d, c_lo %0d, c_hi %0d, code %0d, repeats %0d, cal_fail %0b, band_fail %0b",
               calibrations, band, last_low, last_high, code, sb_repeats, dut.cal_fail, dut.band_fail);
    end

  // CASE STEPS
  logic [7:0] data;
  bit         reached;
  bit         locked;
  real        lock_us;

  task automatic start_loop(input int ratio, input logic [7:0] ctrl_extra);
    reset_logic;
    write_reg(ADDR_RATIO, 8'(ratio));
    write_reg(ADDR_CTRL, RUN | ctrl_extra);
  endtask

  task automatic expect_lock(input string what, input real limit_us);
    wait_lock(limit_us, locked, lock_us);
    check(locked, $sformatf("%s: no lock within %0.1f us", what, limit_us));
  endtask

  task automatic expect_status(input logic [7:0] mask, input logic [7:0] value, input string what);
    read_reg(ADDR_STATUS, data);
    check((data & mask) == value, $sformatf("%s: STATUS 0x%02h", what, data));
  endtask

  // A ratio write drops lock one cycle after the write.
  task automatic restart_calibration(input int ratio);
    write_reg(ADDR_RATIO, 8'(ratio));
    cycles(2);
  endtask

  task automatic case_lock(input int ratio);
    start_loop(ratio, 8'h00);
    expect_lock($sformatf("N = %0d", ratio), 30.0);
    if (locked) $display("lock_us = %0.3f", lock_us);
    expect_status(8'h3f, 8'h01, "after lock");
    check(int'(dut.repeat_count) == 0, "GAIN repeated");
    check(4 * ratio_m + ratio_s == ratio, "ratio outputs");
    cycles(200);
    check(lock === 1'b1 && out_en === 1'b1, "lock held for 200 cycles");
    read_reg(ADDR_CODE_RD, data);
    check(data == {2'b00, code}, "CODE_RD");
    read_reg(ADDR_BAND_RD, data);
    check(data == {4'h0, band}, "BAND_RD");
  endtask

  // Calibrates on counts of the bench's own feedback and checks code and cal_fail.
  task automatic calibrate_on_counts(input int calk, input int low, input int high,
                                     input int want_code, input bit want_fail);
    synthetic_low  = low;
    synthetic_high = high;
    write_reg(ADDR_CALK, 8'(calk));
    restart_calibration(18);
    wait_state(ACQUIRE, 1500, reached);
    check(reached, "ACQUIRE not reached");
    wait (pump_en === 1'b1);
    check(last_high - last_low == high - low,
          $sformatf("bench feedback gave a difference of %0d, wanted %0d", last_high - last_low, high - low));
    check(int'(code) == want_code, $sformatf("CALK %0d, difference %0d: code %0d, expected %0d",
                                             calk, high - low, code, want_code));
    check(dut.cal_fail == want_fail, $sformatf("difference %0d: cal_fail %0b", high - low, dut.cal_fail));
    read_reg(ADDR_COUNT_RD, data);
    check(int'(data) == high - low, $sformatf("COUNT_RD %0d", data));
  endtask

  task automatic case_code_ends(input bit high_end);
    start_loop(18, 8'h00);
    synthetic_enable = 1;
    if (high_end) begin
      calibrate_on_counts(189, 61, 67, 63, 0);       // 63.0
      calibrate_on_counts(197, 61, 67, 63, 1);       // 65.7, clamped
      calibrate_on_counts(188, 61, 67, 63, 0);       // 62.7, rounded up
      calibrate_on_counts(186, 62, 67, 63, 1);       // 74.4, clamped
    end else begin
      calibrate_on_counts(184, 40, 86, 8, 0);        // 8.0
      calibrate_on_counts(186, 40, 88, 8, 0);        // 7.75, rounded up
      calibrate_on_counts(186, 40, 90, 8, 1);        // 7.44, clamped
      calibrate_on_counts(255, 34, 98, 8, 0);        // 7.97 at the largest CALK, rounded up
    end
    synthetic_enable = 0;
  endtask

  // Puts band 8 at 0.70 V on the target, then 5% above and 3% below it, so that the search
  // must keep band 7 and band 8 in turn. A band up to 1/28 fast may be kept, and band 9 runs
  // about 9.7% above band 8, so with band 8 3% slow band 9 is still 6% fast.
  task automatic case_between_bands;
    real band8_hz;
    real offsets [3] = '{0.0, 0.05, -0.03};
    int  expected_band [3] = '{-1, 7, 8};
    reset_logic;
    write_reg(ADDR_RATIO, 8'd18);
    write_reg(ADDR_BAND, 8'h88);
    write_reg(ADDR_CTRL, 8'h00);
    cycles(200);
    // The ring is down in IDLE, so band 8 is read from the model's table at the settled preset.
    band8_hz = model.freq_scale * model.vco.table_hz(8, model.vtune);
    write_reg(ADDR_BAND, 8'h00);
    write_reg(ADDR_CTRL, RUN);
    foreach (offsets[i]) begin
      model.freq_scale = 900.0e6 * (1.0 + offsets[i]) / band8_hz;
      restart_calibration(18);
      expect_lock($sformatf("target %+0.1f%% from band 8", 100.0 * offsets[i]), 30.0);
      check(band == 4'd7 || band == 4'd8, $sformatf("band %0d for a target at the band 7 to 8 boundary", band));
      check(expected_band[i] < 0 || int'(band) == expected_band[i],
            $sformatf("band %0d with band 8 %+0.0f%% off the target", band, 100.0 * offsets[i]));
      expect_status(8'h3f, 8'h01, "target between bands");
    end
  endtask

  task automatic case_unreachable;
    realtime pump_start;
    reset_logic;
    write_reg(ADDR_RATIO, 8'd24);
    write_reg(ADDR_BAND, 8'h80);
    write_reg(ADDR_CTRL, RUN);
    for (int attempt = 0; attempt < 2; attempt++) begin
      wait_state(ACQUIRE, 2000, reached);
      check(reached, "ACQUIRE not reached");
      wait (pump_en === 1'b1);
      pump_start = $realtime;
      wait (pump_en === 1'b0);
      check($realtime - pump_start == ACQUIRE_TIMEOUT * REF_PERIOD,
            $sformatf("ACQUIRE timed out after %0.1f cycles", ($realtime - pump_start) / REF_PERIOD));
      #1.0 check(dut.state == PRESET, "no restart from PRESET after the time-out");
      expect_status(8'h11, 8'h10, "after the time-out");
    end
    check(lock_rises == 0, "lock with band 0 at 1200 MHz");
  endtask

  task automatic case_count_error(input bit insert);
    int difference_model;
    int code_step;
    start_loop(24, 8'h00);
    wait_state(GAIN, 2000, reached);
    check(reached, "GAIN not reached");
    wait (dut.count_enable === 1'b1 && preset_sel == 2'd3);
    cycles(GAIN_WINDOW / 2);
    if (insert) insert_armed = 1;
    else        swallow_armed = 1;
    expect_lock(insert ? "edge inserted" : "edge swallowed", 30.0);
    difference_model = last_high_model - last_low_model;
    check(last_high - last_low == difference_model + (insert ? 1 : -1),
          $sformatf("logic difference %0d, model difference %0d", last_high - last_low, difference_model));
    code_step = int'(code) - expected_code(CALK_RESET, difference_model);
    $display("count_error_code_step = %0d", code_step);
    check(int'(code) == expected_code(CALK_RESET, difference_model + (insert ? 1 : -1)),
          $sformatf("code %0d is not the code of the model's difference %0d %s one count", code,
                    difference_model, insert ? "plus" : "less"));
  endtask

  // Counts that never bracket the target move the band up to the repeat limit, and an end band
  // sets band_fail at once.
  task automatic calibrate_unbracketed(input int low, input int high, input int move, input int end_band);
    int searched;
    synthetic_low  = low;
    synthetic_high = high;
    restart_calibration(18);
    wait_state(GAIN, 2000, reached);
    searched = int'(band);
    wait_state(ACQUIRE, 8000, reached);
    check(reached, "ACQUIRE not reached");
    wait (pump_en === 1'b1);
    if (end_band >= 0) begin
      check(searched == end_band, $sformatf("search ended on band %0d, not on band %0d", searched, end_band));
      move = 0;
    end
    check(int'(band) == searched + move,
          $sformatf("band %0d after the repeats from band %0d, expected %0d", band, searched, searched + move));
    read_reg(ADDR_STATE, data);
    check(int'(data[7:4]) == $abs(move), $sformatf("STATE reads %0d repeats", data[7:4]));
    expect_status(8'h26, (move != 0) ? 8'h24 : 8'h04, "unbracketed counts");
  endtask

  task automatic case_gain_repeat;
    start_loop(18, 8'h00);
    synthetic_enable = 1;
    calibrate_unbracketed(50, 60, GAIN_REPEAT_LIMIT, -1);
    calibrate_unbracketed(68, 80, -GAIN_REPEAT_LIMIT, -1);
    model.freq_scale = 3.0;
    calibrate_unbracketed(68, 80, 0, 0);
    model.freq_scale = 0.3;
    calibrate_unbracketed(50, 60, 0, 15);
    synthetic_enable = 0;
  endtask

  // The ring is held slow, first far below the target and then 2% below at its top.
  task automatic case_ring_slow;
    real top_hz;
    model.freq_scale = 0.5;
    start_loop(24, 8'h00);
    wait_state(ACQUIRE, 2000, reached);
    wait (pump_en === 1'b1);
    cycles(ACQUIRE_TIMEOUT - 8);
    top_hz = model.ring_hz / 0.5;
    $display("slow_ring_vctrl = %0.3f", model.vctrl);
    wait (pump_en === 1'b0);
    cycles(2);
    expect_status(8'h11, 8'h10, "ring at half speed");
    check(sb_band_fail, "no band_fail with the ring at half speed");
    model.freq_scale = 0.98 * 1200.0e6 / top_hz;
    restart_calibration(24);
    for (int attempt = 0; attempt < 3; attempt++) begin
      wait_state(ACQUIRE, 2000, reached);
      wait (pump_en === 1'b1);
      wait (pump_en === 1'b0);
    end
    expect_status(8'h11, 8'h10, "ring 2% slow");
    check(sb_band_fail, "no band_fail with the ring 2% slow");
    check(lock_rises == 0, "lock with the ring held slow");
    $display("slow_ring_top_mhz = %0.1f", top_hz * model.freq_scale / 1.0e6);
    check(calibrations >= 4, "ring held slow: too few calibrations");
  endtask

  task automatic case_ratio_step;
    realtime write_time;
    start_loop(12, 8'h00);
    expect_lock("N = 12", 30.0);
    cycles(100);
    write_reg(ADDR_RATIO, 8'd24);
    write_time = last_write_time;
    cycles(3);
    check(out_en === 1'b0 && lock === 1'b0, "out_en and lock still high after the ratio write");
    wait (4 * ratio_m + ratio_s == 24);
    check(ratio_change - out_en_fall >= 4.0 * REF_PERIOD,
          $sformatf("ratio changed %0.1f ns after out_en fell", ratio_change - out_en_fall));
    expect_lock("N = 24 after the write", 30.0);
    if (locked) $display("relock_us = %0.3f", ($realtime - write_time) / 1000.0);
    read_reg(ADDR_RATIO, data);
    check(data == 8'd24, "RATIO after the write");
  endtask

  task automatic case_ratio_range;
    int refused [4] = '{25, 11, 0, 31};
    int falls;
    start_loop(18, 8'h00);
    expect_lock("N = 18", 30.0);
    falls = lock_falls;
    foreach (refused[i]) begin
      write_reg(ADDR_RATIO, 8'(refused[i]));
      cycles(50);
      expect_status(8'h09, 8'h09, $sformatf("after writing %0d", refused[i]));
      read_reg(ADDR_RATIO, data);
      check(data == 8'd18, $sformatf("RATIO %0d after writing %0d", data, refused[i]));
      check(4 * ratio_m + ratio_s == 18, "ratio outputs moved");
    end
    check(lock_falls == falls && lock === 1'b1, "lock dropped by a refused ratio");
    restart_calibration(24);
    expect_lock("N = 24", 30.0);
    expect_status(8'h09, 8'h01, "after a good ratio");
  endtask

  // The complementary outputs carry the inverted reference in bypass.
  task automatic bypass_follows_ref(input string where);
    int wrong = 0;
    cycles(3);
    for (int i = 0; i < 6; i++) begin
      @(posedge ref_clk) #1.0;
      if ({clk_i, clk_ib, clk_q, clk_qb} !== 4'b1010) wrong++;
      @(negedge ref_clk) #1.0;
      if ({clk_i, clk_ib, clk_q, clk_qb} !== 4'b0101) wrong++;
    end
    check(wrong == 0, $sformatf("bypass in %s: outputs did not follow ref_clk", where));
  endtask

  task automatic outputs_held_low(input string where);
    int high = 0;
    repeat (200) begin
      #1.7;
      if ({clk_i, clk_ib, clk_q, clk_qb} !== 4'b0000) high++;
    end
    check(high == 0, $sformatf("pd in %s: outputs not held low", where));
  endtask

  task automatic reach_state(input logic [3:0] target);
    reset_logic;
    write_reg(ADDR_RATIO, 8'd24);
    case (target)
      OFF:  ;
      IDLE: write_reg(ADDR_CTRL, 8'h00);
      default: write_reg(ADDR_CTRL, RUN);
    endcase
    case (target)
      OFF:  reached = 1;
      HALT: begin
        wait_state(LOCKED, 2000, reached);
        model.freq_scale = 0.8;
        wait_state(HALT, 500, reached);
      end
      GATE: begin
        wait_state(LOCKED, 2000, reached);
        @(negedge ref_clk);
        reg_addr  = ADDR_RATIO;
        reg_wdata = 8'd24;
        reg_write = 1'b1;
        @(negedge ref_clk) reg_write = 1'b0;
        wait_state(GATE, 3, reached);
      end
      default: wait_state(target, 2000, reached);
    endcase
    check(reached, $sformatf("state %0d not reached", target));
  endtask

  // Bypass is taken from every state, with the analog blocks down before the reference is passed,
  // and pd with bypass still set holds the outputs low.
  task automatic case_pd_bypass;
    logic [3:0] states [10] = '{OFF, BIAS, IDLE, PRESET, BAND, GAIN, ACQUIRE, LOCKED, HALT, GATE};
    foreach (states[i]) begin
      string where;
      where = $sformatf("state %0d", states[i]);
      model.freq_scale = 1.0;
      reach_state(states[i]);

      // bypass
      if (states[i] == GATE) begin
        @(negedge ref_clk);
        reg_addr  = ADDR_CTRL;
        reg_wdata = RUN | BYPASS;
        reg_write = 1'b1;
        @(negedge ref_clk) reg_write = 1'b0;
        shadow_ctrl = RUN | BYPASS;
        check(dut.state == GATE, "GATE left before bypass was taken");
      end else begin
        write_reg(ADDR_CTRL, (shadow_ctrl & ~PD) | BYPASS);
      end
      bypass_engaged(where);
      bypass_follows_ref(where);

      // power-down with bypass still set
      write_reg(ADDR_CTRL, shadow_ctrl | PD | BYPASS);
      cycles(4);
      check(bypass === 1'b0 && analog_pd === 1'b1, $sformatf("pd in %s: bypass pin still high", where));
      outputs_held_low(where);
      read_reg(ADDR_STATE, data);
      check(data[3:0] == OFF, $sformatf("pd in %s: STATE %0d", where, data[3:0]));

      // release
      write_reg(ADDR_CTRL, RUN);
      wait_state(BIAS, 5, reached);
      check(reached && analog_pd === 1'b0, $sformatf("no BIAS after pd in %s", where));
      if (states[i] == LOCKED) expect_lock("after pd", 30.0);
    end
  endtask

  // The bypass pin rises only once the analog blocks are down and the ring has stopped.
  task automatic bypass_engaged(input string where);
    wait_bypass(1'b1, 16, reached);
    check(reached, $sformatf("bypass in %s: no bypass pin", where));
    check(analog_pd === 1'b1 && out_en === 1'b0 && dut.state == OFF,
          $sformatf("bypass in %s: analog_pd %b, out_en %b, state %0d", where, analog_pd, out_en, dut.state));
    check(model.ring_hz == 0.0, $sformatf("bypass in %s: ring at %0.1f MHz", where, model.ring_hz / 1.0e6));
  endtask

  task automatic wait_bypass(input logic level, input int limit, output bit seen);
    seen = 0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge ref_clk);
      #0.1 seen = (bypass === level);
    end
  endtask

  // Locked, then bypass and back: the analog blocks go down before the reference is passed, come
  // up again only after the bypass pin has fallen, and the loop locks again.
  realtime bypass_rise_time = -1.0;
  realtime bypass_fall_time = -1.0;
  realtime pd_rise_time = -1.0;
  realtime pd_fall_time = -1.0;

  always @(posedge bypass) bypass_rise_time = $realtime;
  always @(negedge bypass) bypass_fall_time = $realtime;
  always @(posedge analog_pd) pd_rise_time = $realtime;
  always @(negedge analog_pd) pd_fall_time = $realtime;

  task automatic case_bypass;
    start_loop(24, 8'h00);
    expect_lock("N = 24", 30.0);
    cycles(50);
    write_reg(ADDR_CTRL, RUN | BYPASS);
    cycles(1);
    #1.0 check(out_en === 1'b0 && lock === 1'b0, "out_en and lock after the bypass write");
    bypass_engaged("LOCKED");
    check(bypass_rise_time > pd_rise_time, "bypass pin before analog_pd");
    bypass_follows_ref("LOCKED");
    read_reg(ADDR_STATE, data);
    check(data[3:0] == OFF, $sformatf("bypass: STATE %0d", data[3:0]));
    cycles(100);
    check(model.ring_hz == 0.0 && analog_pd === 1'b1, "ring running in bypass");
    $display("bypass_pd_to_pin_ns = %0.1f", bypass_rise_time - pd_rise_time);

    write_reg(ADDR_CTRL, RUN);
    wait_bypass(1'b0, 3, reached);
    check(reached, "bypass pin still high after the exit");
    check(analog_pd === 1'b1, "analog_pd fell with the bypass pin");
    wait_state(BIAS, 4, reached);
    check(reached && analog_pd === 1'b0, "no BIAS after bypass");
    check(pd_fall_time > bypass_fall_time, "analog_pd fell before the bypass pin");
    cycles(2);
    outputs_held_low("BIAS after bypass");
    expect_lock("after bypass", 30.0);
    expect_status(8'h7f, 8'h01, "after bypass");
  endtask

  // run = 0 takes a locked loop to IDLE with the ring down, and run = 1 starts again from BIAS.
  task automatic case_idle;
    start_loop(24, 8'h00);
    expect_lock("N = 24", 30.0);
    cycles(50);
    pd_gap_ns = -1.0;
    write_reg(ADDR_CTRL, 8'h00);
    wait_state(IDLE, 10, reached);
    check(reached, "IDLE not reached with run = 0");
    cycles(2);
    check(analog_pd === 1'b1 && div_rst === 1'b1 && model.ring_hz == 0.0, "ring not down in IDLE");
    check(pd_gap_ns >= 4.0 * REF_PERIOD, "out_en not four cycles ahead of analog_pd");
    outputs_held_low("IDLE");
    read_reg(ADDR_STATE, data);
    check(data[3:0] == IDLE, $sformatf("STATE %0d with run = 0", data[3:0]));
    cycles(200);
    check(dut.state == IDLE && analog_pd === 1'b1, "IDLE left with run = 0");

    write_reg(ADDR_CTRL, RUN);
    wait_state(BIAS, 3, reached);
    check(reached && analog_pd === 1'b0, "no BIAS after IDLE");
    expect_lock("after IDLE", 30.0);

    // From power-down with run = 0 the logic goes to IDLE without powering up.
    reset_logic;
    write_reg(ADDR_CTRL, 8'h00);
    wait_state(IDLE, 4, reached);
    check(reached, "no IDLE from OFF with run = 0");
    cycles(20);
    check(analog_pd === 1'b1 && model.ring_hz == 0.0, "ring up in IDLE from OFF");
  endtask

  // A warm reset while locked at an odd phase of the reference: out_en and lock fall at once and
  // analog_pd rises four whole reference cycles later, through the same monitor as pd.
  task automatic case_reset;
    realtime reset_time;
    start_loop(24, 8'h00);
    expect_lock("N = 24", 30.0);
    cycles(50);
    pd_gap_ns = -1.0;
    @(posedge ref_clk) #3.7;
    rst_n = 1'b0;
    reset_time = $realtime;
    #0.001 check(out_en === 1'b0 && lock === 1'b0, "out_en and lock not cleared at once by rst_n");
    check(analog_pd === 1'b0, "analog_pd rose with rst_n");
    check(band === 4'd0, $sformatf("band %0d, not the slowest, at the reset", band));
    wait (analog_pd === 1'b1);
    $display("reset_pd_gap_ns = %0.1f", $realtime - reset_time);
    check($realtime - reset_time >= 4.0 * REF_PERIOD && $realtime - reset_time <= 5.0 * REF_PERIOD,
          $sformatf("analog_pd rose %0.1f ns after rst_n fell", $realtime - reset_time));
    check(pd_gap_ns >= 4.0 * REF_PERIOD, "reset: out_en not four cycles ahead of analog_pd");
    outputs_held_low("reset");
    @(negedge ref_clk) rst_n = 1'b1;
    cycles(3);
    check(dut.state == OFF && analog_pd === 1'b1 && out_en === 1'b0, "state after the reset");
    write_reg(ADDR_RATIO, 8'd24);
    write_reg(ADDR_CTRL, RUN);
    expect_lock("after the warm reset", 30.0);
  endtask

  // The reference stops at one level after lock. The watchdog must clear out_en and lock and set
  // ref_lost within 10 feedback edges, and the loop must lock again once the reference returns.
  task automatic case_ref_stuck(input logic level);
    int      edges;
    int      found;
    int      rises;
    realtime stop_time;
    start_loop(24, RELOCK_AUTO);
    expect_lock("first lock", 30.0);
    cycles(100);
    expect_status(8'h40, 8'h00, "before the stop");

    if (level) @(posedge ref_clk);
    else       @(negedge ref_clk);
    ref_held = 1;
    stop_time = $realtime;
    found = -1;
    for (edges = 1; edges <= 20 && found < 0; edges++) begin
      @(posedge fb_clk) #0.5;
      if (dut.watchdog.stalled === 1'b1 && out_en === 1'b0 && lock === 1'b0 &&
          {clk_i, clk_ib, clk_q, clk_qb} === 4'b0000 && $realtime - last_output_edge > 0.5)
        found = edges;
    end
    check(found > 0 && found <= 10, $sformatf("reference stuck %0b: outputs low and ref_lost after %0d feedback edges",
                                              level, found));
    $display("ref_lost_edges = %0d", found);

    // outputs stay low while the reference is away
    rises = output_rises;
    repeat (200) @(posedge fb_clk);
    check(output_rises == rises, "outputs moved while the reference was stuck");
    check(dut.watchdog.stalled === 1'b1 && out_en === 1'b0 && lock === 1'b0, "ref_lost not held");
    $display("stuck_ns = %0.1f", $realtime - stop_time);

    ref_held = 0;
    wait_state(PRESET, 20, reached);
    check(reached, "no restart once the reference returned");
    expect_lock("after the reference returned", 30.0);
    expect_status(8'h7f, 8'h41, "after the relock");
    write_reg(ADDR_STATUS, 8'h40);
    expect_status(8'h7f, 8'h01, "after ref_lost was cleared");
    cycles(200);
    check(lock === 1'b1 && out_en === 1'b1, "lock held after the relock");

    // Without relock_auto the sequencer waits in HALT with ref_lost set.
    if (!level) begin
      write_reg(ADDR_CTRL, RUN);
      cycles(50);
      @(negedge ref_clk) ref_held = 1;
      repeat (100) @(posedge fb_clk);
      check(out_en === 1'b0 && lock === 1'b0, "second stop: out_en and lock");
      ref_held = 0;
      wait_state(HALT, 20, reached);
      check(reached, "no HALT after the reference returned without relock_auto");
      cycles(300);
      check(dut.state == HALT && out_en === 1'b0 && lock === 1'b0, "HALT left without relock_auto");
      expect_status(8'h41, 8'h40, "in HALT after the second stop");
      write_reg(ADDR_CTRL, RUN | RELOCK_AUTO);
      expect_lock("relock_auto set in HALT", 30.0);
      expect_status(8'h41, 8'h41, "ref_lost kept through the relock");
    end
  endtask

  task automatic case_lock_loss;
    realtime disturbed;
    start_loop(24, RELOCK_AUTO);
    expect_lock("first lock", 30.0);
    cycles(100);
    model.freq_scale = 0.8;
    disturbed = $realtime;
    wait_state(GATE, 100, reached);
    check(reached, "lock not lost with the ring 20% slow");
    check(lock === 1'b0 && out_en === 1'b0, "lock and out_en after the loss");
    $display("unlock_ns = %0.1f", $realtime - disturbed);
    wait_state(PRESET, 10, reached);
    check(reached, "no restart with relock_auto");
    wait_lock(30.0, locked, lock_us);
    check(locked, "no relock with relock_auto");
    expect_status(8'h07, 8'h01, "after the relock");

    write_reg(ADDR_CTRL, RUN);
    cycles(100);
    model.freq_scale = 0.9 * model.freq_scale;
    wait_state(HALT, 100, reached);
    check(reached, "no HALT without relock_auto");
    cycles(500);
    check(dut.state == HALT && lock === 1'b0 && out_en === 1'b0, "HALT left without relock_auto");
    write_reg(ADDR_CTRL, RUN | RELOCK_AUTO);
    wait_lock(30.0, locked, lock_us);
    check(locked, "no relock once relock_auto is set");
  endtask

  task automatic case_pd_order;
    start_loop(24, 8'h00);
    expect_lock("N = 24", 30.0);
    cycles(50);
    pd_gap_ns = -1.0;
    write_reg(ADDR_CTRL, RUN | PD);
    wait (analog_pd === 1'b1);
    $display("pd_gap_ns = %0.1f", pd_gap_ns);
    check(pd_gap_ns >= 4.0 * REF_PERIOD, "out_en not four cycles ahead of analog_pd");
    outputs_held_low("LOCKED");
  endtask

  task automatic case_feedback_stopped;
    feedback_stopped = 1;
    start_loop(24, 8'h00);
    wait_state(ACQUIRE, 2000, reached);
    check(reached, "ACQUIRE not reached");
    wait (pump_en === 1'b1);
    check(code == 6'd22, $sformatf("code %0d with the feedback stopped", code));
    expect_status(8'h07, 8'h06, "feedback stopped");
  endtask

  task automatic case_fast_outputs;
    shortest_period = 1.0e9;
    shortest_pulse  = 1.0e9;
    start_loop(12, 8'h00);
    expect_lock("N = 12 at ff", 30.0);
    cycles(100);
    restart_calibration(24);
    expect_lock("N = 24 at ff", 30.0);
    cycles(200);
    $display("shortest_period_ns = %0.4f", shortest_period);
    $display("shortest_pulse_ns = %0.4f", shortest_pulse);
  endtask

  // CASE SELECTION
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    if      (case_name == "lock_n12")              case_lock(12);
    else if (case_name == "lock_n24")              case_lock(24);
    else if (case_name == "feedback_stopped")      case_feedback_stopped;
    else if (case_name == "code_low_end")          case_code_ends(0);
    else if (case_name == "code_high_end")         case_code_ends(1);
    else if (case_name == "target_between_bands")  case_between_bands;
    else if (case_name == "unreachable_target")    case_unreachable;
    else if (case_name == "gain_repeat")           case_gain_repeat;
    else if (case_name == "count_plus_one")        case_count_error(1);
    else if (case_name == "count_minus_one")       case_count_error(0);
    else if (case_name == "ring_held_slow")        case_ring_slow;
    else if (case_name == "ratio_12_to_24")        case_ratio_step;
    else if (case_name == "ratio_out_of_range")    case_ratio_range;
    else if (case_name == "pd_bypass_every_state") case_pd_bypass;
    else if (case_name == "lock_loss_relock")      case_lock_loss;
    else if (case_name == "pd_order")              case_pd_order;
    else if (case_name == "bypass")                case_bypass;
    else if (case_name == "idle")                  case_idle;
    else if (case_name == "reset")                 case_reset;
    else if (case_name == "ref_stuck_high")        case_ref_stuck(1'b1);
    else if (case_name == "ref_stuck_low")         case_ref_stuck(1'b0);
    else if (case_name == "ff_output_limits")      case_fast_outputs;
    else $fatal(1, "unknown case %s", case_name);
    cycles(10);
    if (case_name != "ff_output_limits") begin
      $display("shortest_period_ns = %0.4f", shortest_period);
      $display("shortest_pulse_ns = %0.4f", shortest_pulse);
    end
    $display("checks failed = %0d", errors);
    $display("case %s: %s", case_name, (errors == 0) ? "pass" : "fail");
    $finish;
  end

endmodule
