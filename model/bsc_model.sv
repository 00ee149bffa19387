// Real-number model of the analog core, with its parameters read from a fitted file.
`timescale 1ns/1fs
module bsc_model (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic [5:0] code,
  input  logic [2:0] ratio_m,
  input  logic [1:0] ratio_s,
  input  logic       pump_en, preset_en,
  input  logic [1:0] preset_sel,
  input  logic       analog_pd, vco_settle, div_rst, out_en, bypass,
  output logic       fb_clk, far_up, far_dn,
  output logic       clk_i, clk_ib, clk_q, clk_qb
);

  real vctrl = 0.0, vtune = 0.0;   // V
  real ring_hz;                    // Hz
  real freq_scale = 1.0;

  // BLOCKS
  real    current;
  logic   up, dn, ring;
  real    vtune_t0, vtune_level, vtune_slope;
  real    vtune_amp0, vtune_amp1, vtune_amp2, vtune_rate0, vtune_rate1, vtune_rate2;
  integer segment;
  real    vpole;

  bsc_model_pump pump (
    .ref_clk, .fb_clk, .code, .pump_en, .analog_pd, .vctrl,
    .current, .up, .dn, .far_up, .far_dn
  );

  bsc_model_filter filter (
    .current, .preset_en, .preset_sel,
    .vtune_t0, .vtune_level, .vtune_slope,
    .vtune_amp0, .vtune_amp1, .vtune_amp2, .vtune_rate0, .vtune_rate1, .vtune_rate2,
    .segment
  );

  bsc_model_vco vco (
    .analog_pd, .band, .freq_scale,
    .vtune_t0, .vtune_level, .vtune_slope,
    .vtune_amp0, .vtune_amp1, .vtune_amp2, .vtune_rate0, .vtune_rate1, .vtune_rate2,
    .segment, .ring, .ring_hz, .vpole
  );

  bsc_model_divider divider (
    .ring, .ring_hz, .div_rst, .ratio_m, .ratio_s, .fb_clk
  );

  bsc_model_outputs outputs (
    .ring, .ref_clk, .out_en, .bypass, .analog_pd,
    .clk_i, .clk_ib, .clk_q, .clk_qb
  );

  // PARAMETER FILE
  localparam integer MOST = 300;
  localparam integer FIXED = 20;
  string  names [0:MOST - 1];
  real    values [0:MOST - 1];
  integer count = 0;

  string fixed_keys [0:FIXED - 1] = '{
    "ref_hz", "vco_pole_hz", "cp_unit_up_a", "cp_unit_dn_a", "pfd_reset_s", "pfd_delay_s",
    "lf_r2_ohm", "lf_c2_f", "lf_c1_f", "lf_r3_ohm", "lf_c3_f",
    "preset_v_0", "preset_v_1", "preset_v_2", "preset_v_3", "preset_r_ohm",
    "div_delay_s", "div_fmax_hz", "div2_delay_s", "vco_volts_0"
  };

  function automatic integer find(input string key);
    integer i;
    for (i = 0; i < count; i++) if (names[i] == key) return i;
    return -1;
  endfunction

  function automatic real value(input string key);
    integer i;
    i = find(key);
    if (i < 0) $fatal(1, "bsc_model: the parameter file has no %s", key);
    return values[i];
  endfunction

  function automatic logic known(input string key);
    integer i, b;
    for (i = 0; i < FIXED; i++) if (fixed_keys[i] == key) return 1'b1;
    for (i = 0; i < 16; i++) begin
      if (key == $sformatf("vco_volts_%0d", i)) return 1'b1;
      for (b = 0; b < 16; b++) if (key == $sformatf("vco_hz_%0d_%0d", b, i)) return 1'b1;
    end
    return 1'b0;
  endfunction

  // Keys and values in file order; a line that is not one key and one number is an error.
  task automatic read_pairs(input string path, input logic state_file);
    integer fd, words, number;
    string line, key, extra, first;
    real number_value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bsc_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      first = "";
      if ($sscanf(line, "%s", first) != 1 || first.substr(0, 0) == "#") continue;
      words = $sscanf(line, "%s %f %s", key, number_value, extra);
      if (words != 2) $fatal(1, "bsc_model: %s:%0d is not one key and one number", path, number);
      if (state_file) begin
        if (key != "vctrl" && key != "vnz" && key != "vtune" && key != "vpole" && key != "ring_phase")
          $fatal(1, "bsc_model: %s:%0d: unknown state %s", path, number, key);
      end else if (!known(key))
        $fatal(1, "bsc_model: %s:%0d: unknown parameter %s", path, number, key);
      if (find(key) >= 0) $fatal(1, "bsc_model: %s:%0d: %s given twice", path, number, key);
      if (count == MOST) $fatal(1, "bsc_model: %s holds too many lines", path);
      names[count] = key;
      values[count] = number_value;
      count++;
    end
    $fclose(fd);
  endtask

  // START
  string params_path, state_path;
  real   start_vctrl = 0.0, start_vnz = 0.0, start_vtune = 0.0, start_vpole = 0.0, start_phase = 0.0;
  logic  loaded = 1'b0;

  initial begin
    integer i, b, points;
    string key;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "bsc_model: give +params=FILE");
    read_pairs(params_path, 1'b0);
    for (i = 0; i < FIXED; i++) void'(value(fixed_keys[i]));

    points = 0;
    while (points < 16 && find($sformatf("vco_volts_%0d", points)) >= 0) points++;
    if (points < 2) $fatal(1, "bsc_model: the oscillator table needs two control voltages or more");
    for (b = points; b < 16; b++)
      if (find($sformatf("vco_volts_%0d", b)) >= 0) $fatal(1, "bsc_model: vco_volts_%0d without the points below it", b);
    vco.points = points;
    for (i = 0; i < points; i++) begin
      vco.volts[i] = value($sformatf("vco_volts_%0d", i));
      if (i > 0 && vco.volts[i] <= vco.volts[i - 1]) $fatal(1, "bsc_model: vco_volts_%0d does not rise", i);
      for (b = 0; b < 16; b++) begin
        vco.hz[16 * b + i] = value($sformatf("vco_hz_%0d_%0d", b, i));
        if (vco.hz[16 * b + i] <= 0.0) $fatal(1, "bsc_model: vco_hz_%0d_%0d is not positive", b, i);
      end
    end
    for (i = vco.points; i < 16; i++)
      for (b = 0; b < 16; b++)
        if (find($sformatf("vco_hz_%0d_%0d", b, i)) >= 0)
          $fatal(1, "bsc_model: vco_hz_%0d_%0d lies beyond the control-voltage grid", b, i);
    for (i = 0; i < FIXED; i++) begin
      key = fixed_keys[i];
      if (key != "vco_volts_0" && key.substr(0, 8) != "preset_v_" && value(key) <= 0.0)
        $fatal(1, "bsc_model: %s must be positive", key);
    end

    vco.pole_hz = value("vco_pole_hz");
    pump.unit_up = value("cp_unit_up_a");
    pump.unit_dn = value("cp_unit_dn_a");
    pump.reset_ns = value("pfd_reset_s") * 1e9;
    pump.delay_ns = value("pfd_delay_s") * 1e9;
    pump.rail_v = vco.volts[vco.points - 1];
    filter.r2 = value("lf_r2_ohm");
    filter.c2 = value("lf_c2_f");
    filter.c1 = value("lf_c1_f");
    filter.r3 = value("lf_r3_ohm");
    filter.c3 = value("lf_c3_f");
    for (i = 0; i < 4; i++) filter.preset_v[i] = value($sformatf("preset_v_%0d", i));
    filter.preset_r = value("preset_r_ohm");
    divider.delay_ns = value("div_delay_s") * 1e9;
    divider.fmax_hz = value("div_fmax_hz");
    outputs.delay_ns = value("div2_delay_s") * 1e9;

    // STATE OF A REPLAY
    if ($value$plusargs("state=%s", state_path)) begin
      count = 0;
      read_pairs(state_path, 1'b1);
      start_vctrl = value("vctrl");
      start_vnz = value("vnz");
      start_vtune = value("vtune");
      start_vpole = value("vpole");
      start_phase = value("ring_phase");
    end

    filter.start(start_vctrl, start_vnz, start_vtune);
    vco.start(start_vpole, start_phase);
    pump.start();
    divider.start();
    outputs.start();
    loaded = 1'b1;
    publish();
  end

  // PUBLISHED VOLTAGES
  // vctrl and vtune are brought up to date at every change of the filter's input and at both edges of
  // the reference. A value written by a bench is taken over by the filter at once.
  real published_vctrl = 0.0, published_vtune = 0.0;

  task automatic publish();
    published_vctrl = filter.node_at(0, $realtime);
    published_vtune = filter.node_at(2, $realtime);
    vctrl = published_vctrl;
    vtune = published_vtune;
  endtask

  always @(vctrl or vtune)
    if (loaded && (vctrl != published_vctrl || vtune != published_vtune)) begin
      filter.overwrite(vctrl, vtune);
      publish();
    end

  always @(segment or ref_clk) if (loaded) publish();

endmodule
