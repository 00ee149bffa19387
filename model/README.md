# Real-number model of the analog core

`bsc_model` stands in for `bsc_core` around the logic in Icarus (`iverilog -g2012`). Each block is one module written as its equations, and every number in it comes from a parameter file that the model stage of the loop bench fits at one corner from short simulations of the block netlists (`python3 benches/loop.py --stage model`, or by hand with `--corner tt --dir FOLDER`). The stage writes `model.params` in its run folder and then runs the logic around the model from enable to lock at every N from 12 to 24.

| Module | Block | Model |
|---|---|---|
| `bsc_model_pump` | Detector and pump | Tri-state detector: up and dn rise `pfd_delay_s` after their clock edges and both clear `pfd_reset_s` after the later one has risen. The pump current is code times the up unit while up is high, less code times the dn unit while dn is high, gated by pump_en and analog_pd. Far flags sample up and dn 1.5 ns plus the detector's delay and overlap after each clock edge, so a flag is set when the other edge is more than 1.5 ns late, and hold until the next sample |
| `bsc_model_filter` | Loop filter | C1 on vctrl, R2 and C2 from vctrl to ground, R3 to vtune, C3 on vtune, and with preset_en a source of `preset_v_<sel>` behind `preset_r_ohm` on C2's node, which vctrl follows through R2, as in the transistor filter. Between changes of the pump current or preset the state is the exact solution of the linear network, from its modes |
| `bsc_model_vco` | Oscillator | vtune passes the tuning pole (`vco_pole_hz`), solved exactly over each filter segment. The ring frequency is the band's table, linear in control voltage and held flat beyond its grid, times freq_scale. Phase is integrated a cycle at a time with the trapezoidal rule, and each rising edge lands on a whole cycle of phase |
| `bsc_model_divider` | Prescaler and counters | fb_clk rises `div_delay_s` after every (4M + S)th rising ring edge and falls after two prescaler cycles. M and S are taken when fb_clk rises, and the first frame after div_rst ends at the fourth ring edge. Above `div_fmax_hz` every other ring edge is lost, so the count reads low |
| `bsc_model_outputs` | Divide-by-two and outputs | I on rising and Q on falling ring edges, `div2_delay_s` late, then the output block's two-flop lock gate, its bypass flops and mux at zero delay. analog_pd clears the gate and holds the converters high, and bypass still passes ref_clk with the PLL stopped, as in the transistor block |

The model's own rules that a bench may depend on:

- vctrl and vtune in `bsc_model` are brought up to date at each change of the filter's input and at both edges of ref_clk. A value written into them by a bench is taken over by the filter at once. ring_hz is 0 while analog_pd is high.
- Above the table's last control voltage the pump's up half stops, and below 0 V its dn half. It reads vctrl at its own edges only.
- vco_settle is not modelled: the ring runs at its table frequency as soon as analog_pd falls.
- The divide-by-two delay is fitted to the CML outputs of bsc_div2. The delay of the output block (converters, gate and mux) is not in the model, so its clocks lead the transistor outputs by a few hundred ps.

## Fits

Every fit simulates this corner's netlist through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, takes its currents from bsc_bias and loads each block with its next stage or a stated stand-in.

| Parameters | Simulation | Measured |
|---|---|---|
| `vco_volts_<i>`, `vco_hz_<band>_<i>` | bsc_vco on bsc_bias, driving bsc_presc and bsc_div2 with the core's wire loads, vtune stepped through the levels, trap at 50 steps a ring cycle, four transients of band groups | Mean frequency over three planned periods after two periods and three time constants of the tuning pole. Bands 0, 5, 10 and 15 run the whole grid (0.3, 0.55, 0.70, 0.85, 1.0, 1.15, 1.3 V and the supply). The other bands run the four preset voltages, and their other grid points follow the shape of the two whole-grid bands around them, scaled to the band's own points |
| `vco_pole_hz` | A run of its own before the table: band 8 at 0.85 V, vtune stepped up and back down by 50 mV | Phase lag of the ring behind each step, from lines through the edges before and after it. The difference of the two lags over the two frequency steps cancels a slow drift |
| `div_delay_s`, `div_fmax_hz` | bsc_presc and bsc_swallow at N = 13 in the last band group, band 15 with vtune at the supply; lower levels of band 15 only if it miscounts there | Ring edge to fb_clk edge, and the highest ring frequency at which every frame holds 13 cycles |
| `div2_delay_s` | bsc_div2 as the ring's load during the pole's run | Rising ring edge to the crossing of the I outputs |
| `pfd_delay_s`, `pfd_reset_s`, `cp_unit_up_a`, `cp_unit_dn_a` | bsc_pfd from kit inverters driving bsc_cp at code 22 into vctrl held at 0.85 V | Reference to up edge and the up/dn overlap on aligned clocks, and the flat top of the pump current in 8 ns up and dn pulses |
| `lf_*`, `preset_v_<sel>` | bsc_lf with bsc_cp, its amplifier and bsc_vco on its nodes, AC at 2 MHz, then bsc_lf on bsc_bias at each preset | R2 and R3 from the admittance between the nodes, C1, C2 and C3 as each node's total to ground, and vctrl at each preset from an operating point |
| `preset_r_ohm` | bsc_lf on bsc_bias with the pump (pump_en low) on vctrl and the oscillator's tuning input on vtune, the ring held in power-down, preset stepped from 0.55 to 1.15 V as GAIN steps it | The resistance whose vctrl follows the simulated vctrl best in the least squares over 700 ns. The stage prints the rms error left (`fit_preset_rms_mv`) and the transistors' time constant from 30% to 1% of the step (`fit_preset_tau_ns`) |

## Loop figures

The model stage reports bandwidth and phase margin at every N from the open-loop gain

L(s) = I_cp · Z(s) · K_vco / (N · s · (1 + s/ω_p)) · exp(−s·T_ref/2),

where I_cp is the calibrated code times the mean of the two unit currents, Z(s) is the filter's transimpedance from the pump into vtune, K_vco is the slope of the band's table at the lock voltage and ω_p is the tuning pole. The bandwidth is the frequency where |L| = 1 and the margin is 180° plus the phase of L there.

The rows take the worst over every N: the lowest and highest bandwidth, the lowest margin, the most GAIN repeats and the longest time from enable to lock (`lock_us`).
