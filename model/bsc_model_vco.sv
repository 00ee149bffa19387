// Ring oscillator: phase integrated from the fitted band table behind the tuning pole.
`timescale 1ns/1fs
module bsc_model_vco (
  input  logic       analog_pd,
  input  logic [3:0] band,
  input  real        freq_scale,
  input  real        vtune_t0, vtune_level, vtune_slope,
  input  real        vtune_amp0, vtune_amp1, vtune_amp2,
  input  real        vtune_rate0, vtune_rate1, vtune_rate2,
  input  integer     segment,
  output logic       ring,         // ckp - ckn above zero
  output real        ring_hz,
  output real        vpole         // control voltage seen by the ring, behind the tuning pole
);

  // PARAMETERS, SET BY BSC_MODEL
  real volts [0:15];
  real hz [0:255];                 // band * 16 + grid point
  integer points;
  real pole_hz;
  logic started = 1'b0;

  // TUNING TABLE
  function real table_hz(input integer which, input real v);
    integer i;
    real share;
    if (v <= volts[0]) return hz[16 * which];
    if (v >= volts[points - 1]) return hz[16 * which + points - 1];
    i = 0;
    while (v > volts[i + 1]) i++;
    share = (v - volts[i]) / (volts[i + 1] - volts[i]);
    return hz[16 * which + i] + share * (hz[16 * which + i + 1] - hz[16 * which + i]);
  endfunction

  // VTUNE SEGMENT IN USE
  // A private copy, because the filter's ports already hold the next segment when it is adopted.
  real seg_t0, seg_level, seg_slope;
  real seg_amp0, seg_amp1, seg_amp2, seg_rate0, seg_rate1, seg_rate2;

  task adopt();
    seg_t0 = vtune_t0;
    seg_level = vtune_level;
    seg_slope = vtune_slope;
    seg_amp0 = vtune_amp0;
    seg_amp1 = vtune_amp1;
    seg_amp2 = vtune_amp2;
    seg_rate0 = vtune_rate0;
    seg_rate1 = vtune_rate1;
    seg_rate2 = vtune_rate2;
  endtask

  // EXACT POLE RESPONSE
  // vpole follows vtune through p/(s + p); over one segment every term of vtune integrates in closed form.
  function real mode_term(input real amp, input real r, input real p, input real h, input real ta, input real tb);
    real x;
    // A mode that has decayed by e^-40 since the segment began is left out.
    if (amp == 0.0 || r * ta > 40.0) return 0.0;
    x = (p - r) * h;
    if ($abs(x) < 1e-6) return amp * p * $exp(-r * tb) * h * (1.0 - x / 2.0);
    return amp * p * $exp(-r * tb) * (1.0 - $exp(-x)) / (p - r);
  endfunction

  function real pole_after(input real start, input real from_ns, input real to_ns);
    real p, h, decay, ta, tb;
    p = 2.0 * 3.141592653589793 * pole_hz * 1e-9;
    h = to_ns - from_ns;
    decay = $exp(-p * h);
    ta = from_ns - seg_t0;
    tb = to_ns - seg_t0;
    return start * decay + seg_level * (1.0 - decay) + seg_slope * (tb - ta * decay - (1.0 - decay) / p)
           + mode_term(seg_amp0, seg_rate0, p, h, ta, tb) + mode_term(seg_amp1, seg_rate1, p, h, ta, tb)
           + mode_term(seg_amp2, seg_rate2, p, h, ta, tb);
  endfunction

  // PHASE
  real phase;                      // ring cycles at last_t
  real last_t, last_hz;
  integer last_band;
  real last_scale;
  logic ring_running = 1'b0;

  function real ring_at(input integer which, input real v);
    return freq_scale * table_hz(which, v);
  endfunction

  // Phase and pole are brought to now with the band, scale and segment that held since last_t.
  task catch_up();
    real now, v_now, hz_now;
    now = $realtime;
    if (now > last_t) begin
      v_now = pole_after(vpole, last_t, now);
      hz_now = last_scale * table_hz(last_band, v_now);
      if (ring_running)
        phase += 0.5 * (last_hz + hz_now) * (now - last_t) * 1e-9;
      vpole = v_now;
      last_t = now;
    end
  endtask

  task restate();
    last_band = band;
    last_scale = freq_scale;
    last_hz = ring_at(band, vpole);
    ring_hz = (analog_pd === 1'b1) ? 0.0 : last_hz;
  endtask

  // Time to the next whole cycle: trapezoidal phase over a step predicted from the present frequency.
  // The pole's state at the planned edge is kept, so the edge itself needs no further evaluation.
  real planned_pole;

  function real next_step();
    real remaining, guess, step, pole_end;
    remaining = $floor(phase + 1e-9) + 1.0 - phase;
    guess = remaining / last_hz * 1e9;
    pole_end = pole_after(vpole, last_t, last_t + guess);
    step = 2.0 * remaining / (last_hz + ring_at(band, pole_end)) * 1e9;
    planned_pole = vpole + (pole_end - vpole) * step / guess;
    return step;
  endfunction

  // START
  task start(input real v_pole, input real ring_phase);
    adopt();
    vpole = v_pole;
    phase = ring_phase - $floor(ring_phase);
    ring = 1'b0;
    last_t = $realtime;
    started = 1'b1;
    restate();
    plan();
  endtask

  // EDGES
  // A rising edge lands on a whole cycle of phase and the falling edge half a period later. Every
  // wake-up carries its own number, and a change of segment, band, scale or power-down plans a new
  // one, so an earlier wake-up finds itself stale.
  integer planned = 0, wake = 0;
  real step;

  task plan();
    ring_running = (analog_pd !== 1'b1) && last_hz > 0.0;
    planned++;
    if (ring_running) begin
      step = next_step();
      wake <= #(step) planned;
    end
  endtask

  always @(wake)
    if (wake == planned) begin
      phase = $floor(phase + 0.5);
      vpole = planned_pole;
      last_t = $realtime;
      ring = 1'b1;
      restate();
      ring <= #(0.5e9 / last_hz) 1'b0;
      plan();
    end

  always @(segment or band or freq_scale or analog_pd)
    if (started) begin
      catch_up();
      adopt();
      restate();
      plan();
    end

endmodule
