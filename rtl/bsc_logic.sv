// Control logic of bigstrobeclock: registers, sequencer, feedback counter and reference watchdog.
module bsc_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  input  logic       fb_clk,
  input  logic       far_up,
  input  logic       far_dn,
  output logic       lock,
  output logic [3:0] band,
  output logic [5:0] code,
  output logic [2:0] ratio_m,
  output logic [1:0] ratio_s,
  output logic       pump_en,
  output logic       preset_en,
  output logic [1:0] preset_sel,
  output logic       analog_pd,
  output logic       vco_settle,
  output logic       div_rst,
  output logic       out_en,
  output logic       bypass
);

  // REGISTER MAP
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

  localparam logic [4:0] RATIO_MIN   = 5'd12;
  localparam logic [4:0] RATIO_MAX   = 5'd24;
  localparam logic [4:0] RATIO_RESET = 5'd12;
  localparam logic [7:0] CALK_RESET  = 8'd186;

  // RESET SYNCHRONISER
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // CONTROL REGISTERS
  logic       ctrl_run;
  logic       ctrl_bypass;
  logic       ctrl_pd;
  logic       ctrl_relock_auto;
  logic [4:0] ratio;
  logic       ratio_err;
  logic       restart;
  logic       band_override_en;
  logic [3:0] band_override;
  logic       code_override_en;
  logic [5:0] code_override;
  logic [7:0] calk;
  logic       ratio_good;
  logic       ref_lost;
  logic       reference_lost;

  assign ratio_good = (reg_wdata[4:0] >= RATIO_MIN) && (reg_wdata[4:0] <= RATIO_MAX);

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      ctrl_run         <= 1'b0;
      ctrl_bypass      <= 1'b0;
      ctrl_pd          <= 1'b1;
      ctrl_relock_auto <= 1'b0;
      ratio            <= RATIO_RESET;
      ratio_err        <= 1'b0;
      restart          <= 1'b0;
      band_override_en <= 1'b0;
      band_override    <= '0;
      code_override_en <= 1'b0;
      code_override    <= '0;
      calk             <= CALK_RESET;
      ref_lost         <= 1'b0;
    end else begin
      restart <= 1'b0;

      // A write of STATUS with bit 6 set clears ref_lost, unless a loss comes in the same cycle.
      if (reference_lost)
        ref_lost <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[6])
        ref_lost <= 1'b0;
      if (reg_write)
        case (reg_addr)
          ADDR_CTRL: begin
            ctrl_run         <= reg_wdata[0];
            ctrl_bypass      <= reg_wdata[1];
            ctrl_pd          <= reg_wdata[2];
            ctrl_relock_auto <= reg_wdata[3];
          end
          ADDR_RATIO:
            if (ratio_good) begin
              ratio     <= reg_wdata[4:0];
              ratio_err <= 1'b0;
              restart   <= 1'b1;
            end else begin
              ratio_err <= 1'b1;
            end
          ADDR_BAND: begin
            band_override    <= reg_wdata[3:0];
            band_override_en <= reg_wdata[7];
          end
          ADDR_CODE: begin
            code_override    <= reg_wdata[5:0];
            code_override_en <= reg_wdata[7];
          end
          ADDR_CALK:
            calk <= reg_wdata;
          default: ;
        endcase
    end

  // FAR FLAG SYNCHRONISERS
  logic far_up_sync;
  logic far_dn_sync;

  bsc_sync sync_far_up (.clk(ref_clk), .reset_n(reset_n), .data(far_up), .synced(far_up_sync));
  bsc_sync sync_far_dn (.clk(ref_clk), .reset_n(reset_n), .data(far_dn), .synced(far_dn_sync));

  // FEEDBACK EDGE COUNTER
  logic       count_enable;
  logic       count_clear;
  logic [9:0] count_gray;

  bsc_edge_counter counter (
    .fb_clk    (fb_clk),
    .clear     (count_clear),
    .enable    (count_enable),
    .count_gray(count_gray)
  );

  // SEQUENCER
  // Bypass runs with the analog blocks off, so the sequencer powers down for it and starts again
  // only after the bypass pin has fallen.
  logic       out_en_request;
  logic       lock_request;
  logic       pd_request;
  logic       ref_stalled;
  logic [3:0] state;
  logic       ratio_load;
  logic       cal_fail;
  logic       band_fail;
  logic       acq_fail;
  logic       gain_repeat;
  logic [3:0] repeat_count;
  logic [7:0] count_difference;

  bsc_sequencer sequencer (
    .clk             (ref_clk),
    .reset_n         (reset_n),
    .run             (ctrl_run),
    .power_down      (ctrl_pd || ctrl_bypass || bypass),
    .relock_auto     (ctrl_relock_auto),
    .restart         (restart),
    .reference_lost  (reference_lost),
    .band_override_en(band_override_en),
    .band_override   (band_override),
    .code_override_en(code_override_en),
    .code_override   (code_override),
    .calk            (calk),
    .far_up          (far_up_sync),
    .far_dn          (far_dn_sync),
    .count_gray      (count_gray),
    .state           (state),
    .band            (band),
    .code            (code),
    .pump_en         (pump_en),
    .preset_en       (preset_en),
    .preset_sel      (preset_sel),
    .analog_pd       (pd_request),
    .vco_settle      (vco_settle),
    .div_rst         (div_rst),
    .out_en          (out_en_request),
    .lock            (lock_request),
    .ratio_load      (ratio_load),
    .count_enable    (count_enable),
    .count_clear     (count_clear),
    .cal_fail        (cal_fail),
    .band_fail       (band_fail),
    .acq_fail        (acq_fail),
    .gain_repeat     (gain_repeat),
    .repeat_count    (repeat_count),
    .count_difference(count_difference)
  );

  // REFERENCE WATCHDOG
  // Armed while the pump runs, where the feedback is near the reference. In the band search an
  // overridden band can run the feedback more than three times faster than the reference, and
  // four feedback edges would then fit between two toggles.
  bsc_ref_watchdog watchdog (
    .ref_clk   (ref_clk),
    .reset_n   (reset_n),
    .fb_clk    (fb_clk),
    .fb_reset  (div_rst),
    .arm       (pump_en),
    .outputs_on(out_en_request),
    .stalled   (ref_stalled),
    .lost      (reference_lost)
  );

  // OUTPUT ENABLE AND LOCK
  // The watchdog clears both without a reference edge, through the output block's own gate.
  assign out_en = out_en_request && !ref_stalled;
  assign lock   = lock_request && !ref_stalled;

  // POWER-DOWN ORDER
  // analog_pd rises only after out_en has been low for four whole reference cycles, so that the
  // output gate closes on a running ring. Five flops are needed because rst_n clears out_en at any
  // phase of the reference. They have no reset, because a reset would hold them.
  logic [4:0] out_en_low;

  always_ff @(posedge ref_clk)
    out_en_low <= {out_en_low[3:0], !out_en};

  assign analog_pd = pd_request && out_en_low[4];

  // DIVIDE RATIO
  // M and S change on the falling edge of ref_clk, half a cycle away from the
  // divider's reload, and only while the loop is not closed.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      ratio_m <= RATIO_RESET[4:2];
      ratio_s <= RATIO_RESET[1:0];
    end else if (ratio_load) begin
      ratio_m <= ratio[4:2];
      ratio_s <= ratio[1:0];
    end

  // BYPASS
  // The reference is passed only once the analog blocks are down. pd holds the outputs low even
  // with bypass set.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) bypass <= 1'b0;
    else          bypass <= ctrl_bypass && !ctrl_pd && analog_pd;

  // READ PORT
  logic [7:0] read_value;

  always_comb
    case (reg_addr)
      ADDR_CTRL:     read_value = {4'b0000, ctrl_relock_auto, ctrl_pd, ctrl_bypass, ctrl_run};
      ADDR_RATIO:    read_value = {3'b000, ratio};
      ADDR_BAND:     read_value = {band_override_en, 3'b000, band_override};
      ADDR_CODE:     read_value = {code_override_en, 1'b0, code_override};
      ADDR_CALK:     read_value = calk;
      ADDR_STATUS:   read_value = {1'b0, ref_lost, gain_repeat, acq_fail, ratio_err, band_fail, cal_fail, lock};
      ADDR_BAND_RD:  read_value = {4'b0000, band};
      ADDR_CODE_RD:  read_value = {2'b00, code};
      ADDR_COUNT_RD: read_value = count_difference;
      ADDR_STATE:    read_value = {repeat_count, state};
      default:       read_value = 8'h00;
    endcase

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) reg_rdata <= 8'h00;
    else          reg_rdata <= read_value;

endmodule
