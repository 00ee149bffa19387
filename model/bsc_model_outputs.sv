// Divide-by-two into I and Q, glitch-free output gate and bypass mux of the output block.
`timescale 1ns/1fs
module bsc_model_outputs (
  input  logic ring,
  input  logic ref_clk,
  input  logic out_en,
  input  logic bypass,
  input  logic analog_pd,
  output logic clk_i,
  output logic clk_ib,
  output logic clk_q,
  output logic clk_qb
);

  logic pll_meta, pll_on, gate_i, gate_q, gate_ib, gate_qb;

  // PARAMETERS, SET BY BSC_MODEL
  real delay_ns;
  logic started = 1'b0;

  task automatic start();
    started = 1'b1;
  endtask

  // DIVIDE-BY-TWO
  // The master takes the inverse of Q on rising ring edges and the slave copies I on falling ones, so
  // Q lags I by a quarter of the output period. Both are seen at the CMOS side after delay_ns.
  // The model divides only while the output path can use it, which saves most of its events.
  logic i_state = 1'b0, q_state = 1'b0;
  logic phase_i = 1'b0, phase_q = 1'b0;
  wire  active = out_en === 1'b1 || pll_meta || pll_on || gate_i || gate_q || gate_ib || gate_qb;

  always @(posedge ring) if (started && active) i_state = ~q_state;
  always @(negedge ring) if (started && active) q_state = i_state;
  always @(i_state) phase_i <= #(delay_ns) i_state;
  always @(q_state) phase_q <= #(delay_ns) q_state;

  // Power-down holds every converter output high, as the transistor converters do.
  logic conv_ip, conv_in, conv_qp, conv_qn;
  always @* begin
    conv_ip = analog_pd === 1'b1 ? 1'b1 : phase_i;
    conv_in = analog_pd === 1'b1 ? 1'b1 : ~phase_i;
    conv_qp = analog_pd === 1'b1 ? 1'b1 : phase_q;
    conv_qn = analog_pd === 1'b1 ? 1'b1 : ~phase_q;
  end

  // LOCK GATE
  // Two flops on I synchronise the request, and each gate changes just after its own clock falls.
  logic ref_sel_p = 1'b0, ref_sel_n = 1'b0, ref_meta = 1'b0;
  wire  pll_req = out_en === 1'b1 && !(bypass === 1'b1 || ref_sel_p || ref_sel_n);
  wire  pll_idle = !(gate_i || gate_q || gate_ib || gate_qb || pll_on);

  always @(posedge conv_ip or posedge analog_pd)
    if (analog_pd === 1'b1) {pll_meta, pll_on} <= 2'b00;
    else {pll_meta, pll_on} <= {pll_req, pll_meta};
  always @(negedge conv_ip or posedge analog_pd) gate_i <= analog_pd === 1'b1 ? 1'b0 : pll_on;
  always @(negedge conv_qp or posedge analog_pd) gate_q <= analog_pd === 1'b1 ? 1'b0 : pll_on;
  always @(negedge conv_in or posedge analog_pd) gate_ib <= analog_pd === 1'b1 ? 1'b0 : pll_on;
  always @(negedge conv_qn or posedge analog_pd) gate_qb <= analog_pd === 1'b1 ? 1'b0 : gate_i;

  initial {pll_meta, pll_on, gate_i, gate_q, gate_ib, gate_qb} = 6'b0;

  // BYPASS SIDE
  // These flops have no power-down reset, so bypass passes the reference with the PLL stopped.
  always @(posedge ref_clk) ref_meta <= bypass === 1'b1 && pll_idle;
  always @(negedge ref_clk) ref_sel_p <= ref_meta;
  always @(posedge ref_clk) ref_sel_n <= ref_sel_p;

  // MUX
  always @* begin
    clk_i = (conv_ip && gate_i) || (ref_clk === 1'b1 && ref_sel_p);
    clk_q = (conv_qp && gate_q) || (ref_clk === 1'b1 && ref_sel_p);
    clk_ib = (conv_in && gate_ib) || (ref_clk === 1'b0 && ref_sel_n);
    clk_qb = (conv_qn && gate_qb) || (ref_clk === 1'b0 && ref_sel_n);
  end

endmodule
