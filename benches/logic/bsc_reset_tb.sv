`timescale 1ns/1ps
// Reset test of bsc_logic with every input outside the reset sequence left unknown.
module bsc_reset_tb;

  logic       ref_clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [3:0] reg_addr = 4'bxxxx;
  logic [7:0] reg_wdata = 8'bxxxxxxxx;
  logic       reg_write = 1'bx;
  logic       fb_clk = 1'bx;
  logic       far_up = 1'bx;
  logic       far_dn = 1'bx;

  logic [7:0] reg_rdata;
  logic       lock, pump_en, preset_en, analog_pd, vco_settle, div_rst, out_en, bypass;
  logic [3:0] band;
  logic [5:0] code;
  logic [2:0] ratio_m;
  logic [1:0] ratio_s;
  logic [1:0] preset_sel;

  bsc_logic dut (
    .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .fb_clk, .far_up, .far_dn, .lock, .band, .code, .ratio_m, .ratio_s,
    .pump_en, .preset_en, .preset_sel, .analog_pd, .vco_settle, .div_rst, .out_en, .bypass
  );

  // OUTPUT CHECK
  localparam int OUTPUTS = 14;

  string names [OUTPUTS] = '{"reg_rdata", "lock", "band", "code", "ratio_m", "ratio_s", "pump_en",
                             "preset_en", "preset_sel", "analog_pd", "vco_settle", "div_rst",
                             "out_en", "bypass"};
  bit    unknown [OUTPUTS];
  int    checks = 0;

  // PD_WAIT is the index of analog_pd in the list.
  localparam int PD_WAIT = 9;
  bit    pd_known_due = 0;

  task automatic check_outputs(input bit with_read_data);
    logic [7:0] values [OUTPUTS];
    values = '{reg_rdata, 8'(lock), 8'(band), 8'(code), 8'(ratio_m), 8'(ratio_s), 8'(pump_en),
               8'(preset_en), 8'(preset_sel), 8'(analog_pd), 8'(vco_settle), 8'(div_rst),
               8'(out_en), 8'(bypass)};
    for (int i = (with_read_data ? 0 : 1); i < OUTPUTS; i++)
      if ((^values[i]) === 1'bx && (i != PD_WAIT || pd_known_due)) unknown[i] = 1;
    checks++;
  endtask

  task automatic clock(input int count);
    repeat (count) begin
      #10 ref_clk = 1'b1;
      #1 check_outputs(reg_addr !== 4'bxxxx);
      #9 ref_clk = 1'b0;
    end
  endtask

  // RESET SEQUENCE
  // The sequence drives rst_n, ref_clk, reg_write and the address of each read. Write
  // data, fb_clk and the far flags stay unknown. analog_pd waits for out_en to have been low
  // for four whole cycles, and the flops of that wait have no reset, so at power-up it is known
  // from the fifth reference edge on.
  initial begin
    #5 rst_n = 1'b0;
    #5 check_outputs(0);
    reg_write = 1'b0;
    ref_clk   = 1'b0;
    clock(5);
    pd_known_due = 1;
    clock(3);
    #3 rst_n = 1'b1;
    clock(60);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      clock(2);
    end
    reg_addr = 4'bxxxx;
    #5 rst_n = 1'b0;
    #1 check_outputs(1);
    clock(6);

    begin
      int count;
      count = 0;
      foreach (unknown[i])
        if (unknown[i]) begin
          count++;
          $display("unknown output: %s", names[i]);
        end
      $display("checks = %0d", checks);
      $display("unknown_outputs = %0d", count);
      $display("reset test finished");
    end
    $finish;
  end

endmodule
