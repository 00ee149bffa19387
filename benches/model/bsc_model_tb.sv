// Start-up from enable to lock of the logic around the fitted model, at one divide ratio.
`timescale 1ns/1fs
module bsc_model_tb;

  localparam real REF_HALF_NS = 10.0;
  localparam real AFTER_LOCK_NS = 2000.0;

  // LOGIC AND MODEL
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock;
  logic [3:0] band;
  logic [5:0] code;
  logic [2:0] ratio_m;
  logic [1:0] ratio_s;
  logic       pump_en, preset_en, analog_pd, vco_settle, div_rst, out_en, bypass;
  logic [1:0] preset_sel;
  logic       fb_clk, far_up, far_dn;
  logic       clk_i, clk_ib, clk_q, clk_qb;

  bsc_logic logic_block (
    .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .fb_clk, .far_up, .far_dn, .lock,
    .band, .code, .ratio_m, .ratio_s, .pump_en, .preset_en, .preset_sel, .analog_pd, .vco_settle, .div_rst,
    .out_en, .bypass
  );

  bsc_model model (
    .ref_clk, .band, .code, .ratio_m, .ratio_s, .pump_en, .preset_en, .preset_sel, .analog_pd, .vco_settle,
    .div_rst, .out_en, .bypass, .fb_clk, .far_up, .far_dn, .clk_i, .clk_ib, .clk_q, .clk_qb
  );

  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  // REGISTER ACCESS
  // Inputs change on the falling edge and are taken on the rising one.
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  // GAIN PASSES
  // Each pass of the gain calibration holds the 1.15 V preset once.
  integer gain_passes = 0;
  logic   high_preset = 1'b0;
  always @(posedge ref_clk) begin
    if (preset_en === 1'b1 && preset_sel === 2'd3 && !high_preset) gain_passes++;
    high_preset <= preset_en === 1'b1 && preset_sel === 2'd3;
  end

  // RUN
  integer ratio;
  real    limit_ns, enable_ns, lock_ns, vctrl_sum;
  integer vctrl_samples;
  logic [7:0] status, band_read, code_read;

  initial begin
    if (!$value$plusargs("ratio=%d", ratio)) $fatal(1, "bsc_model_tb: give +ratio=N");
    if (!$value$plusargs("limit_ns=%f", limit_ns)) limit_ns = 60000.0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write(4'h1, ratio[7:0]);
    write(4'h0, 8'h01);
    enable_ns = $realtime - REF_HALF_NS;  // the rising edge that took the write

    fork : waiting
      begin
        wait (lock === 1'b1);
        disable waiting;
      end
      begin
        #(limit_ns);
        disable waiting;
      end
    join
    lock_ns = lock === 1'b1 ? $realtime - enable_ns : -1.0;

    // The lock voltage is the mean of vctrl over the second half of the time after lock.
    vctrl_sum = 0.0;
    vctrl_samples = 0;
    repeat ($rtoi(AFTER_LOCK_NS / (4.0 * REF_HALF_NS))) @(posedge ref_clk);
    repeat ($rtoi(AFTER_LOCK_NS / (4.0 * REF_HALF_NS))) begin
      @(posedge ref_clk);
      vctrl_sum += model.vctrl;
      vctrl_samples++;
    end
    read(4'h5, status);
    read(4'h6, band_read);
    read(4'h7, code_read);
    $display("result ratio=%0d locked=%0d lock_ns=%.3f band=%0d code=%0d band_read=%0d code_read=%0d gain_passes=%0d status=%0d vctrl=%.6f ring_hz=%.6e lock_now=%0d",
             ratio, lock_ns >= 0.0, lock_ns, band, code, band_read, code_read, gain_passes, status,
             vctrl_sum / vctrl_samples, model.ring_hz, lock);
    $finish;
  end

endmodule
