// Start-up sequencer with band search, gain calibration and lock detector.
module bsc_sequencer #(
  parameter int BIAS_CYCLES       = 32,
  parameter int PRESET_CYCLES     = 16,
  parameter int BAND_SETTLE       = 8,
  // A band up to 1/28 fast may be kept; every band rises at least 6.1% from 0.55 to 0.70 V (ss)
  parameter int BAND_WINDOW       = 28,
  // 55 MHz/V x 0.6 V x 91 ns (slowest preset, ss) x exp(-480 ns / 91 ns) = 0.015 count
  parameter int GAIN_SETTLE       = 24,
  parameter int GAIN_WINDOW       = 64,   // a multiple of 16
  parameter int READ_DELAY        = 4,
  parameter int GAIN_REPEAT_LIMIT = 4,
  parameter int ACQUIRE_PRESET    = 16,
  parameter int ACQUIRE_TIMEOUT   = 256,
  parameter int LOCK_CYCLES       = 32,
  parameter int UNLOCK_CYCLES     = 4,
  parameter int GATE_CYCLES       = 4
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       run,
  input  logic       power_down,
  input  logic       relock_auto,
  input  logic       restart,            // accepted ratio write
  input  logic       reference_lost,     // one cycle, once the reference runs again
  input  logic       band_override_en,
  input  logic [3:0] band_override,
  input  logic       code_override_en,
  input  logic [5:0] code_override,
  input  logic [7:0] calk,
  input  logic       far_up,             // synchronised
  input  logic       far_dn,             // synchronised
  input  logic [9:0] count_gray,         // feedback domain
  output logic [3:0] state,
  output logic [3:0] band,
  output logic [5:0] code,
  output logic       pump_en,
  output logic       preset_en,
  output logic [1:0] preset_sel,
  output logic       analog_pd,
  output logic       vco_settle,
  output logic       div_rst,
  output logic       out_en,
  output logic       lock,
  output logic       ratio_load,
  output logic       count_enable,
  output logic       count_clear,
  output logic       cal_fail,
  output logic       band_fail,
  output logic       acq_fail,
  output logic       gain_repeat,
  output logic [3:0] repeat_count,
  output logic [7:0] count_difference
);

  // STATES AND PHASES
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

  localparam logic [2:0] SETTLE      = 3'd0;
  localparam logic [2:0] COUNT       = 3'd1;
  localparam logic [2:0] READ        = 3'd2;
  localparam logic [2:0] SETTLE_HIGH = 3'd3;
  localparam logic [2:0] COUNT_HIGH  = 3'd4;
  localparam logic [2:0] TRACK       = 3'd5;

  localparam logic [1:0] PRESET_055 = 2'd0;
  localparam logic [1:0] PRESET_070 = 2'd1;
  localparam logic [1:0] PRESET_085 = 2'd2;
  localparam logic [1:0] PRESET_115 = 2'd3;

  localparam logic [3:0] START_BAND = 4'd8;
  // A reset leaves the ring running for four more cycles while the output gate closes, so the
  // band drops to the slowest, from which the ring can only slow down.
  localparam logic [3:0] RESET_BAND = 4'd0;
  localparam logic [5:0] START_CODE = 6'd22;
  localparam logic [5:0] CODE_MIN   = 6'd8;
  localparam logic [5:0] CODE_MAX   = 6'd63;

  // SEQUENCER REGISTERS
  logic [2:0]         phase, phase_next;
  logic [8:0]         timer, timer_next;
  logic [3:0]         state_next, gate_target, gate_target_next;
  logic [3:0]         band_search, band_search_next;
  logic [1:0]         bit_index, bit_index_next;
  logic [5:0]         code_cal, code_cal_next;
  logic [9:0]         count_low, count_low_next;
  logic signed [10:0] difference, difference_next;
  logic [5:0]         streak, streak_next;
  logic               cal_fail_next, band_fail_next, acq_fail_next, gain_repeat_next;
  logic [3:0]         repeat_count_next;
  logic [7:0]         count_difference_next;

  logic               capture;
  logic               enter_preset;
  logic               divide_start;
  logic               divide_busy;
  logic [12:0]        quotient;
  logic [9:0]         count_sample;
  logic [9:0]         count_value;
  logic               near;
  logic               running;
  logic               too_fast;
  logic               too_slow;
  logic               band_at_end;
  logic signed [10:0] new_difference;
  logic [7:0]         new_difference_low;
  logic [5:0]         quotient_low;

  // FEEDBACK COUNT READ
  // The Gray count is sampled on every edge and decoded from the sample, so a read
  // taken while the counter steps stays coherent.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) count_sample <= '0;
    else          count_sample <= count_gray;

  always_comb
    for (int i = 0; i < 10; i++)
      count_value[i] = ^(count_sample >> i);

  // CODE DIVISION
  // code = round(CALK x GAIN_WINDOW / 32 / difference), which is CALK x 8 over the difference
  // that a 256-cycle window would count.
  bsc_code_divider divider (
    .clk        (clk),
    .reset_n    (reset_n),
    .start      (divide_start),
    .numerator  (13'(GAIN_WINDOW / 16) * {5'b00000, calk} + {3'b000, difference[9:0]}),
    .denominator({difference[9:0], 1'b0}),
    .busy       (divide_busy),
    .quotient   (quotient)
  );

  assign near    = !far_up && !far_dn;
  assign running = (state == PRESET) || (state == BAND) || (state == GAIN) ||
                   (state == ACQUIRE) || (state == LOCKED) || (state == HALT) ||
                   (state == GATE && gate_target == PRESET);

  assign too_fast       = count_low > 10'(GAIN_WINDOW);
  assign too_slow       = count_value < 10'(GAIN_WINDOW);
  assign band_at_end    = too_fast ? (band_search == 4'd0) : (band_search == 4'd15);
  assign new_difference = $signed({1'b0, count_value}) - $signed({1'b0, count_low});
  assign new_difference_low = new_difference[7:0];
  assign quotient_low       = quotient[5:0];

  // NEXT STATE
  always_comb begin
    state_next            = state;
    phase_next            = phase;
    timer_next            = (timer == '0) ? '0 : timer - 9'd1;
    gate_target_next      = gate_target;
    band_search_next      = band_search;
    bit_index_next        = bit_index;
    code_cal_next         = code_cal;
    count_low_next        = count_low;
    difference_next       = difference;
    streak_next           = streak;
    cal_fail_next         = cal_fail;
    band_fail_next        = band_fail;
    acq_fail_next         = acq_fail;
    gain_repeat_next      = gain_repeat;
    repeat_count_next     = repeat_count;
    count_difference_next = count_difference;
    capture               = 1'b0;
    enter_preset          = 1'b0;
    divide_start          = 1'b0;

    if (power_down && state == IDLE) begin
      state_next = OFF;
    end else if (power_down && state != OFF && !(state == GATE && gate_target == OFF)) begin
      state_next       = GATE;
      gate_target_next = OFF;
      timer_next       = 9'(GATE_CYCLES - 1);
    end else if (!run && running) begin
      state_next       = GATE;
      gate_target_next = IDLE;
      timer_next       = 9'(GATE_CYCLES - 1);
    end else if (restart && running) begin
      state_next       = GATE;
      gate_target_next = PRESET;
      timer_next       = 9'(GATE_CYCLES - 1);
    end else begin
      case (state)
        OFF:
          if (!power_down) begin
            if (run) begin
              state_next = BIAS;
              timer_next = 9'(BIAS_CYCLES - 1);
            end else begin
              state_next = IDLE;
            end
          end

        BIAS:
          if (timer == '0) begin
            if (run) enter_preset = 1'b1;
            else     state_next   = IDLE;
          end

        IDLE:
          if (run) begin
            state_next = BIAS;
            timer_next = 9'(BIAS_CYCLES - 1);
          end

        PRESET:
          if (timer == '0) begin
            if (band_override_en) begin
              state_next = GAIN;
              phase_next = SETTLE;
              timer_next = 9'(GAIN_SETTLE - 1);
            end else begin
              state_next       = BAND;
              phase_next       = SETTLE;
              timer_next       = 9'(BAND_SETTLE - 1);
              band_search_next = 4'b1000;
              bit_index_next   = 2'd3;
            end
          end

        BAND:
          case (phase)
            SETTLE:
              if (timer == '0) begin
                phase_next = COUNT;
                timer_next = 9'(BAND_WINDOW - 1);
              end
            COUNT:
              if (timer == '0) begin
                phase_next = READ;
                timer_next = 9'(READ_DELAY);
              end
            default:
              if (timer == '0) begin
                capture = 1'b1;
                if (count_value > 10'(BAND_WINDOW))
                  band_search_next[bit_index] = 1'b0;
                if (bit_index == 2'd0) begin
                  state_next = GAIN;
                  phase_next = SETTLE;
                  timer_next = 9'(GAIN_SETTLE - 1);
                end else begin
                  bit_index_next                      = bit_index - 2'd1;
                  band_search_next[bit_index - 2'd1] = 1'b1;
                  phase_next                          = SETTLE;
                  timer_next                          = 9'(BAND_SETTLE - 1);
                end
              end
          endcase

        GAIN:
          case (phase)
            SETTLE:
              if (timer == '0) begin
                phase_next = COUNT;
                timer_next = 9'(GAIN_WINDOW - 1);
              end
            COUNT:
              if (timer == '0) begin
                phase_next = SETTLE_HIGH;
                timer_next = 9'(GAIN_SETTLE - 1);
              end
            SETTLE_HIGH: begin
              // c_lo is read while the 1.15 V preset settles
              if (timer == 9'(GAIN_SETTLE - 1 - READ_DELAY)) begin
                capture        = 1'b1;
                count_low_next = count_value;
              end
              if (timer == '0) begin
                phase_next = COUNT_HIGH;
                timer_next = 9'(GAIN_WINDOW - 1);
              end
            end
            COUNT_HIGH:
              if (timer == '0) begin
                phase_next = READ;
                timer_next = 9'(READ_DELAY);
              end
            default:
              if (timer == '0) begin
                capture = 1'b1;
                if ((too_fast || too_slow) && !band_override_en && !band_at_end &&
                    repeat_count != 4'(GAIN_REPEAT_LIMIT)) begin
                  band_search_next  = too_fast ? band_search - 4'd1 : band_search + 4'd1;
                  gain_repeat_next  = 1'b1;
                  repeat_count_next = repeat_count + 4'd1;
                  phase_next        = SETTLE;
                  timer_next        = 9'(GAIN_SETTLE - 1);
                end else begin
                  if (too_fast || too_slow) band_fail_next = 1'b1;
                  difference_next       = new_difference;
                  count_difference_next = (new_difference <= 0)  ? 8'd0 :
                                          (new_difference > 255) ? 8'd255 : new_difference_low;
                  state_next            = ACQUIRE;
                  phase_next            = SETTLE;
                  timer_next            = 9'(ACQUIRE_PRESET - 1);
                end
              end
          endcase

        ACQUIRE:
          if (phase == SETTLE) begin
            divide_start = (timer == 9'(ACQUIRE_PRESET - 1));
            if (timer == '0 && !divide_busy) begin
              if (difference <= 0) begin
                code_cal_next = START_CODE;
                cal_fail_next = 1'b1;
              end else if (quotient > 13'(CODE_MAX)) begin
                code_cal_next = CODE_MAX;
                cal_fail_next = 1'b1;
              end else if (quotient < 13'(CODE_MIN)) begin
                code_cal_next = CODE_MIN;
                cal_fail_next = 1'b1;
              end else begin
                code_cal_next = quotient_low;
              end
              phase_next  = TRACK;
              timer_next  = 9'(ACQUIRE_TIMEOUT - 1);
              streak_next = '0;
            end
          end else begin
            streak_next = near ? streak + 6'd1 : '0;
            if (reference_lost) begin
              enter_preset = 1'b1;
            end else if (near && streak == 6'(LOCK_CYCLES - 1)) begin
              state_next  = LOCKED;
              streak_next = '0;
            end else if (timer == '0) begin
              acq_fail_next = 1'b1;
              enter_preset  = 1'b1;
            end
          end

        LOCKED: begin
          streak_next = near ? '0 : streak + 6'd1;
          if (reference_lost || (!near && streak == 6'(UNLOCK_CYCLES - 1))) begin
            streak_next = '0;
            if (relock_auto) begin
              state_next       = GATE;
              gate_target_next = PRESET;
              timer_next       = 9'(GATE_CYCLES - 1);
            end else begin
              state_next = HALT;
            end
          end
        end

        HALT:
          if (relock_auto) begin
            state_next       = GATE;
            gate_target_next = PRESET;
            timer_next       = 9'(GATE_CYCLES - 1);
          end

        GATE:
          if (timer == '0) begin
            if (gate_target == PRESET) begin
              enter_preset = 1'b1;
            end else begin
              state_next       = gate_target;
              band_search_next = START_BAND;
              code_cal_next    = START_CODE;
            end
          end

        default:
          state_next = OFF;
      endcase
    end

    if (enter_preset) begin
      state_next        = PRESET;
      timer_next        = 9'(PRESET_CYCLES - 1);
      band_search_next  = START_BAND;
      code_cal_next     = START_CODE;
      cal_fail_next     = 1'b0;
      band_fail_next    = 1'b0;
      gain_repeat_next  = 1'b0;
      repeat_count_next = '0;
      if (state != ACQUIRE) acq_fail_next = 1'b0;
    end
  end

  // OUTPUTS FROM THE NEXT STATE
  logic       pump_en_next, preset_en_next, analog_pd_next, vco_settle_next;
  logic       div_rst_next, out_en_next, lock_next, ratio_load_next, count_enable_next;
  logic [1:0] preset_sel_next;

  always_comb begin
    pump_en_next      = pump_en;
    preset_en_next    = preset_en;
    preset_sel_next   = preset_sel;
    analog_pd_next    = 1'b0;
    vco_settle_next   = 1'b0;
    div_rst_next      = 1'b0;
    out_en_next       = 1'b0;
    lock_next         = 1'b0;
    ratio_load_next   = 1'b0;
    count_enable_next = 1'b0;

    case (state_next)
      OFF, IDLE: begin
        analog_pd_next  = 1'b1;
        div_rst_next    = 1'b1;
        pump_en_next    = 1'b0;
        preset_en_next  = 1'b1;
        preset_sel_next = PRESET_070;
        ratio_load_next = 1'b1;
      end
      BIAS, PRESET: begin
        vco_settle_next = (state_next == BIAS);
        pump_en_next    = 1'b0;
        preset_en_next  = 1'b1;
        preset_sel_next = PRESET_070;
        ratio_load_next = 1'b1;
      end
      BAND: begin
        pump_en_next      = 1'b0;
        preset_en_next    = 1'b1;
        preset_sel_next   = PRESET_070;
        count_enable_next = (phase_next == COUNT);
      end
      GAIN: begin
        pump_en_next      = 1'b0;
        preset_en_next    = 1'b1;
        preset_sel_next   = (phase_next == SETTLE || phase_next == COUNT) ? PRESET_055 : PRESET_115;
        count_enable_next = (phase_next == COUNT || phase_next == COUNT_HIGH);
      end
      ACQUIRE: begin
        pump_en_next    = (phase_next == TRACK);
        preset_en_next  = (phase_next != TRACK);
        preset_sel_next = PRESET_085;
      end
      LOCKED: begin
        pump_en_next   = 1'b1;
        preset_en_next = 1'b0;
        out_en_next    = 1'b1;
        lock_next      = 1'b1;
      end
      HALT: begin
        pump_en_next   = 1'b1;
        preset_en_next = 1'b0;
      end
      default: ;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state            <= OFF;
      phase            <= SETTLE;
      timer            <= '0;
      gate_target      <= OFF;
      band_search      <= START_BAND;
      bit_index        <= 2'd3;
      code_cal         <= START_CODE;
      count_low        <= '0;
      difference       <= '0;
      streak           <= '0;
      cal_fail         <= 1'b0;
      band_fail        <= 1'b0;
      acq_fail         <= 1'b0;
      gain_repeat      <= 1'b0;
      repeat_count     <= '0;
      count_difference <= '0;
      band             <= RESET_BAND;
      code             <= START_CODE;
      pump_en          <= 1'b0;
      preset_en        <= 1'b1;
      preset_sel       <= PRESET_070;
      analog_pd        <= 1'b1;
      vco_settle       <= 1'b0;
      div_rst          <= 1'b1;
      out_en           <= 1'b0;
      lock             <= 1'b0;
      ratio_load       <= 1'b1;
      count_enable     <= 1'b0;
      count_clear      <= 1'b1;
    end else begin
      state            <= state_next;
      phase            <= phase_next;
      timer            <= timer_next;
      gate_target      <= gate_target_next;
      band_search      <= band_search_next;
      bit_index        <= bit_index_next;
      code_cal         <= code_cal_next;
      count_low        <= count_low_next;
      difference       <= difference_next;
      streak           <= streak_next;
      cal_fail         <= cal_fail_next;
      band_fail        <= band_fail_next;
      acq_fail         <= acq_fail_next;
      gain_repeat      <= gain_repeat_next;
      repeat_count     <= repeat_count_next;
      count_difference <= count_difference_next;
      band             <= band_override_en ? band_override : band_search_next;
      code             <= code_override_en ? code_override : code_cal_next;
      pump_en          <= pump_en_next;
      preset_en        <= preset_en_next;
      preset_sel       <= preset_sel_next;
      analog_pd        <= analog_pd_next;
      vco_settle       <= vco_settle_next;
      div_rst          <= div_rst_next;
      out_en           <= out_en_next;
      lock             <= lock_next;
      ratio_load       <= ratio_load_next;
      count_enable     <= count_enable_next;
      count_clear      <= !(state_next == BAND || state_next == GAIN) || capture;
    end

endmodule
