// Tri-state phase-frequency detector with far flags, and the segmented charge pump it drives.
`timescale 1ns/1fs
module bsc_model_pump (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic [5:0] code,
  input  logic       pump_en,
  input  logic       analog_pd,
  input  real        vctrl,
  output real        current,      // into vctrl, A
  output logic       up,
  output logic       dn,
  output logic       far_up,
  output logic       far_dn
);

  localparam real FAR_NS = 1.5;    // far-flag threshold on the phase error

  // PARAMETERS, SET BY BSC_MODEL
  real unit_up, unit_dn;           // A
  real reset_ns, delay_ns;
  real rail_v;                     // vctrl beyond which the pump can drive no further
  logic started = 1'b0;

  task automatic start();
    started = 1'b1;
  endtask

  initial begin
    up = 1'b0;
    dn = 1'b0;
    far_up = 1'b0;
    far_dn = 1'b0;
    current = 0.0;
  end

  // DETECTOR
  // The reset clears both flops reset_ns after the later of the two has risen, so the overlap at
  // zero phase error is exactly the fitted one.
  always @(posedge ref_clk) if (started) up <= #(delay_ns) 1'b1;
  always @(posedge fb_clk) if (started) dn <= #(delay_ns) 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(reset_ns) 1'b0;
      dn <= #(reset_ns) 1'b0;
    end

  // FAR FLAGS
  // Each input is delayed by the threshold plus the detector's own delay and overlap, so a flag is
  // set when the other edge comes more than FAR_NS late, as in the transistor samplers.
  logic ref_late = 1'b0, fb_late = 1'b0;
  always @(ref_clk) if (started) ref_late <= #(FAR_NS + delay_ns + reset_ns) ref_clk;
  always @(fb_clk) if (started) fb_late <= #(FAR_NS + delay_ns + reset_ns) fb_clk;
  always @(posedge ref_late) far_up <= up;
  always @(posedge fb_late) far_dn <= dn;

  // PUMP
  // vctrl is read at the pump's own edges only, so a pulse that starts inside the rails may carry it
  // past them by one pulse's charge. Beyond a rail only the half that drives back acts.
  logic source_on, sink_on;
  always @(up or dn or code or pump_en or analog_pd or started) begin
    source_on = started && pump_en === 1'b1 && analog_pd === 1'b0 && up === 1'b1 && vctrl < rail_v;
    sink_on = started && pump_en === 1'b1 && analog_pd === 1'b0 && dn === 1'b1 && vctrl > 0.0;
    current = code * ((source_on ? unit_up : 0.0) - (sink_on ? unit_dn : 0.0));
  end

endmodule
