# bigstrobeclock

bigstrobeclock is the clock IP of the DRAM controller on a SKY130 chip. It is an integer-N charge-pump PLL at 1.8 V that multiplies a 50 MHz reference by N = 12 to 24 into a 600 to 1200 MHz ring oscillator, then divides by two into quadrature clocks of 300 to 600 MHz. The I phase drives the command clock and the Q phase centres the write strobe.

A ring's gain spreads several times over process, supply and temperature, and N doubles across the speed settings. We hold the loop bandwidth with a 6-bit segmented replica charge pump whose code is set after a gain calibration, so that I_cp·K_vco/N stays near 1100 A·Hz/V. Every analog block is hand-written SPICE on the kit's devices.

```
           +-----+ up/dn +------+ vctrl +------+ vtune +--------------+ ckp/ckn
 ref_clk ->| PFD |------>|  CP  |------>|  LF  |------>| V-to-I, ring |---------+--> /2 CML --> outputs --> clk_i clk_ib
           +-----+       +------+       +------+       | band bank,   |         |                gate, mux   clk_q clk_qb
            ^  far_up      ^ code[5:0]     ^ preset    | CML buffer   |         |                 ^ bypass
            |  far_dn      ^ pump_en                   +--------------+         |                 ref_clk
            |                                               ^ band[3:0]         v
            +---- fb_clk <---- M/S swallow counters (kit cells, falling edge) <--- CML 4/5 prescaler
                                 ^ m[2:0] s[1:0]
```

## Blocks

| Block | Source | Design |
|---|---|---|
| Bias | `spice/bsc_bias.spice` | 8/15 of vdda forced across res_high_po units of the filter's type, so that I_cp·R2 holds over resistor corners. Cascoded PMOS outputs for the pump, amplifier, oscillator, prescaler, divide-by-two and outputs. Preset ladder of equal units for 0.55, 0.70, 0.85 and 1.15 V |
| Detector | `spice/bsc_pfd.spice` | Two dynamic edge-triggered stages of long, wide devices cleared from one reset node, so that mismatch moves the up and dn widths by only a few ps. The reset loop sets an overlap of about 400 ps. Matched up/upb and dn/dnb drivers, far flags sampled by kit flip-flops 2.3 ns after each edge (a 1.5 ns threshold) |
| Pump | `spice/bsc_cp.spice`, `spice/bsc_cp_amp.spice` | Six binary segments of 2.5 µA source-switched units with cascodes, half-size dummies on the inverted phases, hold switches that park each source node. The replica branch of 16 units is held to vctrl by a two-input-pair amplifier. pump_en gates only the code switches, so the bias stays up, and pd turns off every bias leg |
| Filter | `spice/bsc_lf.spice` | R2 12 kΩ and C2 45 pF, C1 1.0 pF, R3 6 kΩ and C3 0.6 pF (totals) of res_high_po and cap_mim_m3_1. The preset drives vctrl and C2's node from the selected ladder tap |
| Oscillator | `spice/bsc_vco.spice` | Three pseudo-differential starved stages with 15 thermometer band capacitors a node at equal frequency ratios and a CML buffer. The fixed part of the ring current comes through a filter of about 5 kHz, which the settle switch shorts from analog_pd falling to the end of BIAS. A follower and a degenerated V-to-I supply the tuned part |
| Prescaler | `spice/bsc_presc.spice` | Synchronous CML 4/5 with CML-to-CMOS output |
| Counters | `spice/bsc_swallow.spice` | M and S swallow counters of kit flip-flops on the falling edge, N = 4·M + S |
| Divide-by-two | `spice/bsc_div2.spice` | CML master-slave latches giving I and Q, driven by the oscillator's buffer |
| Outputs | `spice/bsc_outbuf.spice` | CML-to-CMOS converters biased from their own outputs, glitch-free lock gate ahead of a glitch-free bypass mux, cleared asynchronously by analog_pd |
| Analog top | `spice/bsc_core.spice` | Connects the blocks, with estimated wire loads `cw_*` |
| Logic | `rtl/*.sv` | Sequencer, band search, gain calibration, lock detector and registers on ref_clk, with the feedback counter in the fb_clk domain (`bsc_logic`) |
| Model | `model/*.sv` | Real-number models of every analog block, fitted at each corner by the model bench (`model/README.md`) |

Every block is a schematic. None is drawn yet, so every figure below comes from the schematic with estimated wire loads.

Design notes of what failed on the way, with cause and fix, are in `doc/failures/`. The findings of the design reviews, with the test or run that covers each one, are in `doc/design_review.rst`.

## Calibration

The sequencer runs BIAS (32 reference cycles, with the oscillator's fixed-current filter shorted), a band search at a 0.70 V preset, and GAIN, which counts the feedback over 256 reference cycles at 0.55 V and at 1.15 V. The pump code is

    code = round(CALK · 8 / (c_hi − c_lo)),  clamped to 8..63

with CALK in its register (reset value 169), so that I_cp·K_vco/N stays near 1100 A·Hz/V for a 2.5 µA unit. A difference of zero or less sets cal_fail and code 22. ACQUIRE then closes the loop and the lock detector watches the far flags.

## Results

Every figure below comes from the schematic, since no block is drawn yet. The table is made by `benches/results_table.py` from the CI run of 2026-12-20 (`.ci/run` in a clean clone with an empty HOME), and gives the worst value at each corner over its mismatch samples (tt at 27 °C and 1.8 V, ss at 105 °C and 1.71 V, ff at −40 °C and 1.89 V, and the slow-cold crossing, ss at −40 °C). Rows of the model bench come from the real-number model with blocks fitted at that corner. An empty cell is a corner that the row does not name. A row marked "no figure" has at least one run without a value, so the tool gives it no worst figure. Those rows are jitter and the flow rows, which are not built, the offset and spur rows (some ss samples stop, figures below), and the iq rows of that run (new figures below).

| Row | Limit | tt | ss | ff | ss temp=-40 | Netlist |
|---|---|---|---|---|---|---|
| band_cover_low | at most 600 MHz | 366 | 257.7 | 528.1 |  | schematic |
| band_cover_high | at least 1200 MHz | 1784 | 1386 | 2305 |  | schematic |
| band_overlap | at least 10 % | 67.27 | 66.4 | 67.71 |  | schematic |
| bandwidth_n12 | 1.5 to 3 MHz | 1.957 | 1.627 | 2.003 |  | schematic |
| bandwidth_n24 | 1.5 to 3 MHz | 2.073 | 1.705 | 2.041 |  | schematic |
| phase_margin_n12 | at least 45 deg | 57.81 | 58.15 | 58.85 |  | schematic |
| phase_margin_n24 | at least 45 deg | 56.91 | 57.39 | 58.68 |  | schematic |
| lock_time | at most 20 us | 17.2 | 17.34 | 17.16 |  | schematic |
| lock_time_stretch | at most 10 us | 17.2 | 17.34 | 17.16 |  | schematic |
| static_phase_offset | at most 60 ps |  |  |  |  | no figure |
| reference_spur | at most -35 dBc |  |  |  |  | no figure |
| jitter | at most 12 ps |  |  |  |  | no figure |
| jitter_stretch | at most 9 ps |  |  |  |  | no figure |
| iq_phase_error | at most 2 deg |  |  |  |  | no figure |
| power | at most 25 mW | 19.17 |  |  |  | schematic |
| lock_transistors_tt | at most 100 ps | 7.805 |  |  |  | schematic |
| lock_transistors | at most 100 ps | 7.805 | 28.66 | 21.96 |  | schematic |
| model_agreement | at most 20 % | 6.143 | 9.241 | 8.26 |  | schematic |
| logic_bench | at most 0 | 0 |  |  |  | configured |
| logic_reset | at most 0 | 0 |  |  |  | configured |
| flow_setup_slack | at least 0 ns |  |  |  |  | no figure |
| flow_hold_slack | at least 0 ns |  |  |  |  | no figure |
| flow_route_violations | at most 0 |  |  |  |  | no figure |
| loop_correction | at least 100 ps | 194.3 | 175.4 | 227.6 |  | schematic |
| loop_vctrl_rise | at least 0.5 mV | 20.45 | 21.67 | 14.87 |  | schematic |
| ten_correction | at least 100 ps | 183.4 | 77.45 | 235 |  | schematic |
| ten_vctrl_rise | at least 0.5 mV | 28.28 | 35.13 | 17.99 |  | schematic |
| ten_count | at most 0 | 0 | 0 | 0 |  | schematic |
| model_first_late | at most 0 | 0 | 0 | 0 |  | schematic |
| model_agreement_ten | at most 20 % | 13.28 | 27 | 7.477 |  | schematic |
| far_up_lag5 | at least 1 | 1 | 1 | 1 |  | schematic |
| far_dn_lag5 | at most 0 | 0 | 0 | 0 |  | schematic |
| far_up_lead5 | at most 0 | 0 | 0 | 0 |  | schematic |
| far_dn_lead5 | at least 1 | 1 | 1 | 1 |  | schematic |
| far_up_lag15 | at least 1 | 1 | 1 | 1 |  | schematic |
| far_dn_lag15 | at most 0 | 0 | 0 | 0 |  | schematic |
| far_up_lead15 | at most 0 | 0 | 0 | 0 |  | schematic |
| far_dn_lead15 | at least 1 | 1 | 1 | 1 |  | schematic |
| far_up_zero | at most 0 | 0 | 0 | 0 |  | schematic |
| far_dn_zero | at most 0 | 0 | 0 | 0 |  | schematic |
| pfd_reset_width | 200 to 800 ps | 396.7 | 571.4 | 286 |  | schematic |
| bandwidth_low_all_n | at least 1.5 MHz | 1.765 | 1.627 | 1.878 |  | schematic |
| bandwidth_high_all_n | at most 3 MHz | 2.093 | 1.868 | 2.254 |  | schematic |
| phase_margin_all_n | at least 45 deg | 56.75 | 55.72 | 57.62 |  | schematic |
| gain_repeats | at most 0 | 0 | 0 | 0 |  | schematic |
| pump_enable_settling | at most 2 % | 0.454 | 1.913 | 0.798 |  | schematic |
| pump_power_down | at most 1 uA | 0.0495 | 0.446 | 0.0119 |  | schematic |
| output_pulse_width | at least 0.8 ns |  |  |  |  | no figure |
| pd_sequence_runts | at most 0 | 0 | 0 | 0 |  | schematic |
| pd_sequence_outputs_low | at most 0 | 0 | 0 | 0 |  | schematic |
| bypass_edges | at most 0 | 0 | 0 | 0 |  | schematic |
| bypass_runts | at most 0 | 0 | 0 | 0 |  | schematic |
| bypass_outputs_low | at most 0 | 0 | 0 | 0 |  | schematic |
| pd_current | at most 10 uA | 0.3354 | 6.998 | 0.05286 |  | schematic |
| vco_chord_ratio_slow_cold_min | at least 0.79 |  |  |  | 0.8333 | schematic |
| vco_chord_ratio_slow_cold_max | at most 1.42 |  |  |  | 1.147 | schematic |
| vco_foot_margin_slow_cold | at least 50 mV |  |  |  | 146.9 | schematic |
| vco_vtoi_noise | at most -92 dBc/Hz | -95.12 | -93.59 | -95.61 |  | schematic |
| vco_settle | at most 0.1 % | 0.06486 | 0.0418 | 0.07367 |  | schematic |

### Loop at every N (model)

The model bench fits every block at the corner, then runs the logic around the model from enable to lock at each N. Band, code and lock voltage follow from the calibration, and bandwidth and phase margin from the calibrated loop gain with the fitted tuning pole and the detector's half-period delay. The table is made by `benches/model_table.py` from the same sign-off run.

| N | tt: band, code, vlock (V), BW (MHz), PM (deg) | ss: band, code, vlock (V), BW (MHz), PM (deg) | ff: band, code, vlock (V), BW (MHz), PM (deg) |
|---|---|---|---|
| 12 | 4, 24, 0.770, 1.96, 57.8 | 7, 25, 0.863, 1.63, 58.2 | 0, 23, 0.810, 2.00, 58.9 |
| 13 | 5, 23, 0.743, 1.93, 58.0 | 8, 24, 0.818, 1.73, 57.1 | 1, 23, 0.774, 2.03, 58.7 |
| 14 | 6, 23, 0.693, 2.08, 56.8 | 9, 24, 0.751, 1.74, 57.0 | 2, 23, 0.727, 2.05, 58.6 |
| 15 | 6, 25, 0.874, 1.82, 58.8 | 10, 23, 0.688, 1.87, 55.7 | 2, 25, 0.919, 1.90, 59.3 |
| 16 | 7, 24, 0.790, 1.93, 58.0 | 11, 23, 0.618, 1.86, 55.8 | 3, 24, 0.850, 1.88, 59.4 |
| 17 | 8, 23, 0.716, 1.91, 58.1 | 11, 24, 0.762, 1.73, 57.2 | 4, 24, 0.768, 2.09, 58.5 |
| 18 | 8, 25, 0.867, 1.82, 58.8 | 12, 24, 0.663, 1.86, 55.8 | 5, 23, 0.696, 2.25, 57.6 |
| 19 | 9, 25, 0.763, 2.01, 57.4 | 12, 26, 0.801, 1.77, 56.7 | 5, 24, 0.838, 2.05, 58.6 |
| 20 | 9, 25, 0.907, 1.77, 59.2 | 13, 26, 0.700, 1.78, 56.6 | 6, 23, 0.741, 2.02, 58.8 |
| 21 | 10, 25, 0.799, 1.98, 57.6 | 13, 27, 0.833, 1.77, 56.8 | 6, 25, 0.875, 1.91, 59.2 |
| 22 | 11, 24, 0.693, 2.09, 56.8 | 14, 27, 0.711, 1.77, 56.7 | 7, 24, 0.758, 2.06, 58.6 |
| 23 | 11, 25, 0.810, 1.95, 57.8 | 14, 28, 0.837, 1.76, 56.9 | 7, 26, 0.884, 1.94, 59.1 |
| 24 | 12, 24, 0.688, 2.07, 56.9 | 15, 27, 0.721, 1.70, 57.4 | 8, 24, 0.771, 2.04, 58.7 |

### Loop on transistors

The loop bench (CI run) fits the blocks at the corner, runs the settling run at N = 24 with transistor detector, pump, filter and bias and a fitted behavioural ring and dividers, then ten reference cycles with every block on transistors, and the model's replays of both.

| Corner | Band | Code | vlock (V) | K_vco (MHz/V) | Cycles 31 to 40 (ps) | Correction, settling / ten cycles (ps) | Model error, settling / ten cycles (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 27 | 0.927 | 393 | 7.8 | 194 / 183 | 6.1 / 13.3 | 19.17 |
| ss | 15 | 31 | 0.715 | 418 | 28.7 | 175 / 77.4 | 9.2 / 27.0 | 14.53 |
| ff | 8 | 19 | 0.763 | 440 | 22.0 | 228 / 235 | 8.3 / 7.5 | 23.78 |

Every feedback period of the ten cycles held the ratio in force at every corner. At ss the ten cycles miss the correction and agreement rows. vctrl falls by 15.8 mV between the first two reference edges, while the phase error is still under 1 ps, and the model's replay does not show that fall. Both rows stand in `signoff/pending`.

The whole 40-cycle transistor run (`make loop-full`, by hand, outside CI) on the repaired blocks read 42.0 ps at ss and 27.3 ps at ff over cycles 31 to 40, with no count error. The ss run shows the same fall of vctrl at its start. The tt run was stopped to leave the cores to the CI run. On the blocks before the oscillator and pump repairs the three runs read 33.1, 86.6 and 92.9 ps at tt, ss and ff. `doc/failures/loop.md` has both tables.

### Static offset and spur

The spo and spur benches (CI run, 10 mismatch samples a corner) put detector, pump, filter and bias on transistors, at codes 8 and 63.

| Corner | Offset, code 8 (ps) | Offset, code 63 (ps) | Spur, code 8 (dBc) | Spur, code 63 (dBc) |
|---|---|---|---|---|
| tt | 78.9 | 75.2 | −59.4 | −41.5 |
| ss | 76.8 (7 of 10 samples) | 74.1 (7 of 10) | −61.9 (8 of 10) | −43.3 (8 of 10) |
| ff | 65.5 | 83.8 | −58.3 | −41.2 |

Each figure is the worst over the samples that ran, and the offset is the largest |offset| at 0.5, 0.85 and 1.2 V. The offset is 25.8 ps at tt without mismatch. Under mismatch it misses the 60 ps limit at every corner. The detector's skew reaches 38 ps in a sample, against 5 ps in the budget. The pump's switching residual, quiet-time tail and up/down edge terms are each far above their budget and only cancel at tt. At ss some samples put the zero-charge phase beyond the bench's ±100 ps points, so they give no figure. The spur meets −35 dBc in every sample that runs.

### CPU time of the last CI run

`make test` prints this table from the logs of its sign-off run (`benches/cpu_table.py`). The figures are CPU-minutes of the same CI run, summed over mismatch samples, on a machine that ran other simulations at the same time.

| bench | ff | ss | ss_temp_-40 | tt | total |
|---|---|---|---|---|---|
| cpen | 1.3 | 1.0 |  | 1.1 | 3.4 |
| iq | 8.1 | 11.2 |  | 11.6 | 31.0 |
| loop | 31.2 | 23.6 |  | 26.7 | 81.5 |
| model | 13.4 | 10.9 |  | 11.7 | 36.0 |
| sequences | 2.1 | 1.4 |  | 1.6 | 5.1 |
| spo | 65.6 | 36.8 |  | 54.3 | 156.7 |
| spur | 44.3 | 24.5 |  | 37.4 | 106.2 |
| vco | 9.9 | 7.1 | 5.4 | 8.3 | 30.8 |

The table leaves out the pfd deck and the logic bench, which print no CPU time of their own, and the fault runs. The three model runs of the filter fault took about as long as the model bench. The whole run took about 490 CPU-minutes and 115 minutes of wall time on 8 cores shared with other simulations. The plan allows 230 CPU-minutes and a 35-minute critical path, so CI does not meet its plan yet. The spo and spur benches use more than half of it, and every bench above its line of the plan has a `plan_*_cpu` row in `signoff/pending`.

That CI run ended SIGNOFF FAIL. Three things failed that `signoff/pending` did not list. The iq bench still had ring settings from before the oscillator's band capacitors grew by 13%, and its 600 MHz point ran 10% slow in some samples. The new settings were then run with 10 samples at each corner (`signoff sim` of the iq bench): the worst I/Q error is 1.37, 1.44 and 1.22 deg and the shortest phase 0.813, 0.808 and 0.815 ns at tt, ss and ff. The other two are the ten transistor cycles at ss (correction and model agreement), which now stand in `signoff/pending`.

The whole loop on transistors at tt, N = 24, with the divide ratio stepped to 25 in feedback cycle 1 and to 23 in cycle 4 (the loop bench at tt in the CI run, schematic, plotted by `benches/plot_lock.py`, which `make loop` also runs):

![lock transient](doc/img/lock_transient_tt.png)

The tuning curves of the 16 bands at tt (`make tuning`, schematic):

![tuning curves](doc/img/tuning_tt.png)

## Set-up and commands

The project needs the sign-off command `signoff`, ngspice, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT`, make and Python 3 with the packages of `requirements.txt`. It is judged by `signoff run signoff/bigstrobeclock.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which the test command prints.

On a fresh machine (`.ci/run` does the same in a virtual environment):

```
make setup loop     # the loop bench at tt, and doc/img/lock_transient_tt.png; lists the loop rows still open
make setup test     # pytest, the whole sign-off run, the pending list and the CPU table
```

| Command | What it runs |
|---|---|
| `make vco`, `make pfd` | one bench at tt |
| `make tuning` | the vco bench at tt and `doc/img/tuning_tt.png` |
| `make loop-full CORNER=ss` | the whole 40-cycle transistor loop at one corner, outside sign-off, and its plot |
| `python3 benches/loop.py --stage model --corner tt --dir FOLDER` | the model bench by hand: block fits, then the logic around the model at every N |
| `python3 benches/logic.py` | the logic bench in Icarus around the model |
| `python3 benches/divider.py`, `benches/pump.py` `--corner tt --dir FOLDER` | design benches by hand |
| `python3 benches/results_table.py signoff/bigstrobeclock.toml build/signoff/bigstrobeclock/spec/values.csv` | the results table above, from a sign-off run |
