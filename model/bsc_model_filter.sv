// Third-order passive loop filter, solved exactly between changes of its inputs.
`timescale 1ns/1fs
module bsc_model_filter (
  input  real        current,      // pump current into vctrl, A
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  output real        vtune_t0,     // present segment of vtune(t), time in ns
  output real        vtune_level,  // vtune_level + vtune_slope*(t - t0) + sum of vtune_amp*exp(-vtune_rate*(t - t0))
  output real        vtune_slope,
  output real        vtune_amp0, vtune_amp1, vtune_amp2,
  output real        vtune_rate0, vtune_rate1, vtune_rate2,
  output integer     segment       // counts segments, so that readers see every change
);

  // PARAMETERS, SET BY BSC_MODEL
  real r2, c2, c1, r3, c3, preset_r;
  real preset_v [0:3];
  logic started = 1'b0;

  // MODES OF BOTH NETWORKS
  // Index 0 is the network alone, index 1 with the preset source on C2's node.
  real lambda [0:1][0:2];
  real to_mode [0:1][0:8];    // z = to_mode * x
  real from_mode [0:1][0:8];  // x = from_mode * z
  real input_gain [0:1][0:8]; // beta = input_gain * b

  // STATE
  real x [0:2];               // vctrl, C2's node, vtune at time state_t
  real state_t;               // ns
  integer mode = -1;

  // SYMMETRIC EIGENVALUES
  // Jacobi rotations on a 3x3 matrix held row by row in a[0:8]; eigenvectors go to columns of v.
  real a [0:8], v [0:8];

  task jacobi();
    integer sweep, p, q, k;
    real off, theta, t, c, s, akp, akq, vkp, vkq, app, aqq, apq;
    for (k = 0; k < 9; k++) v[k] = (k % 4 == 0) ? 1.0 : 0.0;
    for (sweep = 0; sweep < 60; sweep++) begin
      off = a[1] * a[1] + a[2] * a[2] + a[5] * a[5];
      if (off <= 1e-30 * (a[0] * a[0] + a[4] * a[4] + a[8] * a[8])) break;
      for (p = 0; p < 2; p++)
        for (q = p + 1; q < 3; q++) begin
          apq = a[3 * p + q];
          if (apq != 0.0) begin
            app = a[4 * p];
            aqq = a[4 * q];
            theta = (aqq - app) / (2.0 * apq);
            t = (theta >= 0.0 ? 1.0 : -1.0) / ($abs(theta) + $sqrt(theta * theta + 1.0));
            c = 1.0 / $sqrt(t * t + 1.0);
            s = t * c;
            for (k = 0; k < 3; k++) begin
              akp = a[3 * k + p];
              akq = a[3 * k + q];
              a[3 * k + p] = c * akp - s * akq;
              a[3 * k + q] = s * akp + c * akq;
            end
            for (k = 0; k < 3; k++) begin
              akp = a[3 * p + k];
              akq = a[3 * q + k];
              a[3 * p + k] = c * akp - s * akq;
              a[3 * q + k] = s * akp + c * akq;
            end
            for (k = 0; k < 3; k++) begin
              vkp = v[3 * k + p];
              vkq = v[3 * k + q];
              v[3 * k + p] = c * vkp - s * vkq;
              v[3 * k + q] = s * vkp + c * vkq;
            end
          end
        end
    end
  endtask

  // C dx/dt = -G x + b becomes dz/dt = -lambda z + beta with y = sqrt(C) x and z = V' y.
  task decompose(input integer index, input real preset_g);
    real g [0:8];
    real root [0:2];
    integer i, j;
    real g2, g3;
    g2 = 1.0 / r2;
    g3 = 1.0 / r3;
    root[0] = $sqrt(c1);
    root[1] = $sqrt(c2);
    root[2] = $sqrt(c3);
    g[0] = g2 + g3;            g[1] = -g2;           g[2] = -g3;
    g[3] = -g2;                g[4] = g2 + preset_g; g[5] = 0.0;
    g[6] = -g3;                g[7] = 0.0;           g[8] = g3;
    for (i = 0; i < 3; i++)
      for (j = 0; j < 3; j++) a[3 * i + j] = g[3 * i + j] / (root[i] * root[j]);
    jacobi();
    for (i = 0; i < 3; i++) begin
      lambda[index][i] = a[4 * i];
      // A floating network has one mode at zero, left by the rotations as rounding noise.
      if ($abs(lambda[index][i]) < 1e-9 * (a[0] + a[4] + a[8])) lambda[index][i] = 0.0;
    end
    for (i = 0; i < 3; i++)
      for (j = 0; j < 3; j++) begin
        to_mode[index][3 * i + j] = v[3 * j + i] * root[j];
        from_mode[index][3 * i + j] = v[3 * i + j] / root[i];
        input_gain[index][3 * i + j] = v[3 * j + i] / root[j];
      end
  endtask

  // ACTIVE MODES
  // The network in use is copied into scalars, because the events below run for every detector edge.
  real l0, l1, l2;
  real f00, f01, f02, f10, f11, f12, f20, f21, f22;
  real t00, t01, t02, t10, t11, t12, t20, t21, t22;
  real g00, g01, g10, g11, g20, g21;
  real z0_0, z0_1, z0_2, beta0, beta1, beta2;

  task select(input integer index);
    mode = index;
    l0 = lambda[index][0]; l1 = lambda[index][1]; l2 = lambda[index][2];
    f00 = from_mode[index][0]; f01 = from_mode[index][1]; f02 = from_mode[index][2];
    f10 = from_mode[index][3]; f11 = from_mode[index][4]; f12 = from_mode[index][5];
    f20 = from_mode[index][6]; f21 = from_mode[index][7]; f22 = from_mode[index][8];
    t00 = to_mode[index][0]; t01 = to_mode[index][1]; t02 = to_mode[index][2];
    t10 = to_mode[index][3]; t11 = to_mode[index][4]; t12 = to_mode[index][5];
    t20 = to_mode[index][6]; t21 = to_mode[index][7]; t22 = to_mode[index][8];
    g00 = input_gain[index][0]; g01 = input_gain[index][1];
    g10 = input_gain[index][3]; g11 = input_gain[index][4];
    g20 = input_gain[index][6]; g21 = input_gain[index][7];
  endtask

  // SOLUTION OF ONE MODE
  function real mode_value(input real start, input real rate, input real forcing, input real seconds);
    if (rate == 0.0) return start + forcing * seconds;
    return (start - forcing / rate) * $exp(-rate * seconds) + forcing / rate;
  endfunction

  real m0, m1, m2;

  task modes_at(input real t_ns);
    real seconds;
    seconds = (t_ns - state_t) * 1e-9;
    m0 = mode_value(z0_0, l0, beta0, seconds);
    m1 = mode_value(z0_1, l1, beta1, seconds);
    m2 = mode_value(z0_2, l2, beta2, seconds);
  endtask

  function real node_at(input integer node, input real t_ns);
    real seconds, n0, n1, n2;
    seconds = (t_ns - state_t) * 1e-9;
    n0 = mode_value(z0_0, l0, beta0, seconds);
    n1 = mode_value(z0_1, l1, beta1, seconds);
    n2 = mode_value(z0_2, l2, beta2, seconds);
    case (node)
      0: return f00 * n0 + f01 * n1 + f02 * n2;
      1: return f10 * n0 + f11 * n1 + f12 * n2;
      default: return f20 * n0 + f21 * n1 + f22 * n2;
    endcase
  endfunction

  // EVENTS
  task advance();
    modes_at($realtime);
    x[0] = f00 * m0 + f01 * m1 + f02 * m2;
    x[1] = f10 * m0 + f11 * m1 + f12 * m2;
    x[2] = f20 * m0 + f21 * m1 + f22 * m2;
    state_t = $realtime;
  endtask

  task publish();
    real d0, d1;
    if ((preset_en === 1'b1 ? 1 : 0) != mode) select(preset_en === 1'b1 ? 1 : 0);
    d0 = current;
    d1 = 0.0;
    if (mode == 1) d1 = preset_v[preset_sel] / preset_r;
    z0_0 = t00 * x[0] + t01 * x[1] + t02 * x[2];
    z0_1 = t10 * x[0] + t11 * x[1] + t12 * x[2];
    z0_2 = t20 * x[0] + t21 * x[1] + t22 * x[2];
    beta0 = g00 * d0 + g01 * d1;
    beta1 = g10 * d0 + g11 * d1;
    beta2 = g20 * d0 + g21 * d1;
    vtune_t0 = state_t;
    vtune_level = 0.0;
    vtune_slope = 0.0;
    if (l0 == 0.0) begin vtune_level += f20 * z0_0; vtune_slope += f20 * beta0 * 1e-9; vtune_amp0 = 0.0; end
    else begin vtune_level += f20 * beta0 / l0; vtune_amp0 = f20 * (z0_0 - beta0 / l0); end
    if (l1 == 0.0) begin vtune_level += f21 * z0_1; vtune_slope += f21 * beta1 * 1e-9; vtune_amp1 = 0.0; end
    else begin vtune_level += f21 * beta1 / l1; vtune_amp1 = f21 * (z0_1 - beta1 / l1); end
    if (l2 == 0.0) begin vtune_level += f22 * z0_2; vtune_slope += f22 * beta2 * 1e-9; vtune_amp2 = 0.0; end
    else begin vtune_level += f22 * beta2 / l2; vtune_amp2 = f22 * (z0_2 - beta2 / l2); end
    vtune_rate0 = l0 * 1e-9;
    vtune_rate1 = l1 * 1e-9;
    vtune_rate2 = l2 * 1e-9;
    segment = segment + 1;
  endtask

  // START AND OVERWRITE
  task start(input real vctrl, input real vnz, input real vtune);
    decompose(0, 0.0);
    decompose(1, 1.0 / preset_r);
    x[0] = vctrl;
    x[1] = vnz;
    x[2] = vtune;
    state_t = $realtime;
    segment = 0;
    started = 1'b1;
    mode = -1;
    publish();
  endtask

  task overwrite(input real vctrl, input real vtune);
    advance();
    x[0] = vctrl;
    x[2] = vtune;
    publish();
  endtask

  always @(current or preset_en or preset_sel)
    if (started) begin
      advance();
      publish();
    end

endmodule
