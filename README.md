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
| Detector | `spice/bsc_pfd.spice` | Two dynamic edge-triggered stages of long, wide devices cleared from one reset node, so that mismatch moves the up and dn widths by only a few ps. The reset loop sets an overlap of 399, 537 and 313 ps at tt, ss and ff (pfd bench in the CI run, schematic). Matched up/upb and dn/dnb drivers, far flags sampled by kit flip-flops 2.3 ns after each edge (a 1.5 ns threshold) |
| Pump | `spice/bsc_cp.spice`, `spice/bsc_cp_amp.spice` | Six binary segments of 2.5 µA units whose sources stay on while their code bit is set. Two switches in the sources of two minimum cascodes steer each unit into vctrl or into a dump node, with half-size dummies on the inverted phase. Each segment has its own phase generator for up and one for dn, the same circuit, make-before-break by cross-coupled NANDs, tapers of at most 4. A replica of 16 units is held to vctrl and the dump node is held at vctrl, each by a rail-to-rail transconductor (bsc_cp_amp) trimming the current of a mirror. pump_en gates only the phases, so sources and bias stay up, and pd turns off every bias leg. Drawn in `layout/` (below) |
| Filter | `spice/bsc_lf.spice` | R2 12 kΩ and C2 45 pF, C1 1.0 pF, R3 6 kΩ and C3 0.6 pF (totals) of res_high_po and cap_mim_m3_1. The preset drives vctrl and C2's node from the selected ladder tap |
| Oscillator | `spice/bsc_vco.spice` | Three pseudo-differential starved stages with 15 thermometer band capacitors a node at equal frequency ratios and a CML buffer. The fixed part of the ring current comes through a filter of about 5 kHz, which the settle switch shorts from analog_pd falling to the end of BIAS. A follower and a degenerated V-to-I supply the tuned part |
| Prescaler | `spice/bsc_presc.spice` | Synchronous CML 4/5 with CML-to-CMOS output. Its clock buffer has two stages, and the second holds the latch clocks at full swing up to each crossing, where the ring's buffer sags at low frequency |
| Counters | `spice/bsc_swallow.spice` | M and S swallow counters of kit flip-flops on the falling edge, N = 4·M + S |
| Divide-by-two | `spice/bsc_div2.spice` | CML master-slave latches giving I and Q, driven by the oscillator's buffer. Clock switches of 16 µm, tails of 88/1, input pairs of 27 µm and loads of 4/8.4 are sized for the I/Q error's mismatch |
| Outputs | `spice/bsc_outbuf.spice` | CML-to-CMOS converters biased from their own outputs, with inverters of 17/0.5 and 11/0.42 sized for mismatch and a centred duty cycle, glitch-free lock gate ahead of a glitch-free bypass mux, cleared asynchronously by analog_pd |
| Analog top | `spice/bsc_core.spice` | Connects the blocks, with estimated wire loads `cw_*` |
| Logic | `rtl/*.sv` | Sequencer, band search, gain calibration, lock detector and registers on ref_clk, with the feedback counter and the reference watchdog in the fb_clk domain (`bsc_logic`, below) |
| Model | `model/*.sv` | Real-number models of every analog block, fitted at each corner by the model bench (`model/README.md`) |

The pump is drawn and has a configuration of its own (`signoff/bsc_cp.toml`) with its locked row, pump_offset, and project rows for its replica, its dump node and its phase generators. That configuration and every bench of the whole IP that holds the pump simulate its extraction (see the pump layout below). Every other block is a schematic with estimated wire loads.

Design notes of what failed on the way, with cause and fix, are in `doc/failures/`. The findings of the design reviews, with the test or run that covers each one, are in `doc/design_review.rst`.

## Calibration

The sequencer runs BIAS (32 reference cycles, with the oscillator's fixed-current filter shorted), a band search at a 0.70 V preset with a 28-cycle count for each bit, and GAIN, which counts the feedback over 64 reference cycles at 0.55 V and at 1.15 V. The pump code is

    code = round(CALK · 2 / (c_hi − c_lo)),  clamped to 8..63

with CALK in its register (reset value 186), so that I_cp·K_vco/N stays near 1200 A·Hz/V for a 2.5 µA unit. The factor 2 is the GAIN window over 32, so the code is still CALK · 8 over the difference that a 256-cycle window would count. A difference of zero or less sets cal_fail and code 22. ACQUIRE then closes the loop and the lock detector watches the far flags. Band and code are held once the loop locks. At a fixed control voltage band 12 runs 19% slower at 105 °C than at −40 °C, more than the control range tracks, so a temperature change of that order after calibration loses lock. Lock and out_en then fall, and the sequencer calibrates again with relock_auto set or waits in HALT without it. Where the die temperature can move far from that of the last calibration, calibrate again (run cleared and set) before the clocks are needed.

Every count may be one edge off. The band search keeps a band while its count is at most 28, so it may keep a band up to 1/28 fast, and every band rises at least 6.1% from 0.55 to 0.70 V, so the lock point still lies above GAIN's lower preset. With a difference of 12 to 15 counts, one count moves the code by about 7%. CALK is set so that the bandwidth and phase margin rows hold at tt, ss and ff for every count that the windows allow, not only for the counts that the model bench happens to read.

## Registers and modes

The registers are written and read on ref_clk. Every field not listed reads zero.

| Address | Register | Fields |
|---|---|---|
| 0x0 | CTRL | run [0], bypass [1], pd [2], relock_auto [3]. Reset value: pd set |
| 0x1 | RATIO | N [4:0]. A value outside 12 to 24 is refused, the last good N is kept and ratio_err is set |
| 0x2 | BAND | override band [3:0], override enable [7] |
| 0x3 | CODE | override code [5:0], override enable [7] |
| 0x4 | CALK | calibration constant [7:0], reset value 186 |
| 0x5 | STATUS | lock [0], cal_fail [1], band_fail [2], ratio_err [3], acq_fail [4], gain_repeat [5], ref_lost [6]. Read only, except that a write with bit 6 set clears ref_lost; a loss in the same cycle keeps it set |
| 0x6, 0x7, 0x8 | BAND_RD, CODE_RD, COUNT_RD | chosen band, chosen code, last count difference (read only) |
| 0x9 | STATE | sequencer state [3:0], GAIN repeats [7:4] (read only) |

| Mode | Entered by | Analog blocks | Outputs | Left by |
|---|---|---|---|---|
| Run | run = 1, pd = 0, bypass = 0 | On from BIAS | Low until LOCKED, then the PLL's clocks through the glitch-free gate | Any other mode |
| Idle | run = 0, pd = 0, bypass = 0 | Down (analog_pd and div_rst high), from the fifth reference edge after out_en falls | Low | run = 1, which starts again from BIAS |
| Bypass | bypass = 1, pd = 0 | Down. The bypass select rises only once analog_pd is high | clk_i and clk_q carry ref_clk, clk_ib and clk_qb its inverse | bypass = 0: the select falls first and analog_pd one reference cycle later; with run set the loop starts from BIAS |
| Power-down | pd = 1 (the reset value) | Down, from the fifth reference edge after out_en falls | Low, even with bypass set | pd = 0: BIAS with run set, Idle otherwise |
| Reset | rst_n low | The band drops to 0 at once, so the ring can only slow down while the gate closes. analog_pd rises at the fifth rising reference edge (80 to 100 ns) | out_en and lock fall at once | rst_n high: registers at their reset values, sequencer in OFF |
| Reference loss | No reference edge for 4 feedback edges while the pump runs (ACQUIRE, LOCKED, HALT) | Stay on | out_en and lock fall without a reference edge (within 7 and 8 feedback edges in the logic bench), so the outputs go low through the glitch-free gate | When the reference returns the sequencer restarts from PRESET with relock_auto set, and waits in HALT without it. ref_lost stays set until cleared |

The watchdog runs in the fb_clk domain. It sees a toggle flop of ref_clk (on the falling edge, half a period away from a locked feedback edge) through a two-flop synchroniser, and it is armed only while the pump runs, because in the band search an overridden band can run the feedback more than three times faster than the reference. A reference lost during BIAS to GAIN therefore stalls the calibration without setting ref_lost, and the outputs are still low there.

analog_pd waits for out_en to have been low for four whole reference cycles, so that the output gate always closes on a running ring. The five flops of that wait have no reset, because a reset would hold them for as long as rst_n is low. At power-up analog_pd is therefore known only from the fifth reference edge with rst_n low, and the reset test (`benches/logic/bsc_reset_tb.sv`) checks it from there on; every other output is checked before the first edge.

## Results

The pump's figures come from its extraction, in every bench that holds it; every other block is a schematic with estimated wire loads, so the tool's Netlist column reads schematic wherever a schematic takes part. The table is made by `benches/results_table.py` from the sign-off run in the CI run of 2026-12-23 at commit 89f9184 (`.ci/run` in a clean clone with an empty HOME), and gives the worst value at each corner over its mismatch samples (tt at 27 °C and 1.8 V, ss at 105 °C and 1.71 V, ff at −40 °C and 1.89 V, fast and hot at low supply, ff at 105 °C and 1.71 V, and the slow-cold crossing, ss at −40 °C). For the `iq_spread_*` and `offset_*` rows it gives the bound of mean ± 3σ over the samples that lies further from zero. Rows of the model bench come from the real-number model with blocks fitted at that corner. An empty cell is a corner that the row does not name, or a row with no figure, which stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | ff temp=105 vdd=1.71 | ss temp=-40 | Netlist |
|---|---|---|---|---|---|---|---|
| power | at most 25 mW | 17.2 |  |  |  |  | schematic |
| lock_transistors_tt | at most 100 ps | 27.38 |  |  |  |  | schematic |
| lock_transistors | at most 100 ps | 27.38 | 33.09 | 7.372 |  |  | schematic |
| model_agreement | at most 20 % | 5.192 | 10.93 | 2.742 |  |  | schematic |
| bandwidth_n12 | 1.5 to 3 MHz | 2.134 | 2.264 | 2.239 |  |  | schematic |
| bandwidth_n24 | 1.5 to 3 MHz | 2.204 | 2.35 | 2.336 |  |  | schematic |
| phase_margin_n12 | at least 45 deg | 55.5 | 50.3 | 56.81 |  |  | schematic |
| phase_margin_n24 | at least 45 deg | 54.9 | 49.28 | 56.24 |  |  | schematic |
| lock_time | at most 20 us | 9.52 | 9.72 | 9.32 |  |  | schematic |
| lock_time_stretch | at most 10 us | 9.52 | 9.72 | 9.32 |  |  | schematic |
| jitter | at most 12 ps |  |  |  |  |  | no figure |
| jitter_stretch | at most 9 ps |  |  |  |  |  | no figure |
| logic_bench | at most 0 | 0 |  |  |  |  | configured |
| logic_reset | at most 0 | 0 |  |  |  |  | configured |
| flow_setup_slack | at least 0 ns |  |  |  |  |  | no figure |
| flow_hold_slack | at least 0 ns |  |  |  |  |  | no figure |
| flow_route_violations | at most 0 |  |  |  |  |  | no figure |
| band_cover_low | at most 600 MHz | 363.3 | 256 | 523.8 |  |  | schematic |
| band_cover_high | at least 1200 MHz | 1738 | 1351 | 2245 |  |  | schematic |
| band_overlap | at least 10 % | 67.73 | 67.27 | 68.13 |  |  | schematic |
| static_phase_offset | at most 60 ps | 157.6 | 176.6 | 110.5 |  |  | schematic |
| reference_spur | at most -35 dBc | -42.88 | -44.76 | -43.61 |  |  | schematic |
| iq_phase_error | at most 2 deg | 1.132 | 1.433 | 1.062 |  |  | schematic |
| loop_correction | at least 100 ps | 253.3 | 228.2 | 258.3 |  |  | schematic |
| loop_vctrl_rise | at least 0.5 mV | 16.18 | 19.88 | 13.91 |  |  | schematic |
| ten_correction | at least 100 ps | 236.7 | 265.6 | 251.4 |  |  | schematic |
| ten_vctrl_rise | at least 0.5 mV | 15.01 | 19.43 | 13.2 |  |  | schematic |
| ten_count | at most 0 | 0 | 0 | 0 |  |  | schematic |
| model_first_late | at most 0 | 0 | 0 | 0 |  |  | schematic |
| model_agreement_ten | at most 20 % | 4.315 | 22.29 | 2.064 |  |  | schematic |
| far_up_lag5 | at least 1 | 1 | 1 | 1 |  |  | schematic |
| far_dn_lag5 | at most 0 | 0 | 0 | 0 |  |  | schematic |
| far_up_lead5 | at most 0 | 0 | 0 | 0 |  |  | schematic |
| far_dn_lead5 | at least 1 | 1 | 1 | 1 |  |  | schematic |
| far_up_lag15 | at least 1 | 1 | 1 | 1 |  |  | schematic |
| far_dn_lag15 | at most 0 | 0 | 0 | 0 |  |  | schematic |
| far_up_lead15 | at most 0 | 0 | 0 | 0 |  |  | schematic |
| far_dn_lead15 | at least 1 | 1 | 1 | 1 |  |  | schematic |
| far_up_zero | at most 0 | 0 | 0 | 0 |  |  | schematic |
| far_dn_zero | at most 0 | 0 | 0 | 0 |  |  | schematic |
| pfd_reset_width | 200 to 800 ps | 398.5 | 536.5 | 312.6 |  |  | schematic |
| bandwidth_low_all_n | at least 1.5 MHz | 2.134 | 1.989 | 2.121 |  |  | schematic |
| bandwidth_high_all_n | at most 3 MHz | 2.533 | 2.52 | 2.42 |  |  | schematic |
| phase_margin_all_n | at least 45 deg | 51.93 | 47.26 | 55.73 |  |  | schematic |
| gain_repeats | at most 0 | 0 | 0 | 0 |  |  | schematic |
| pump_enable_settling | at most 2 % | 0.115 | 0.395 | 0.299 |  |  | schematic |
| pump_power_down | at most 1 uA | 0.033 | 0.2541 | 0.0067 |  |  | schematic |
| offset_spread_c8 | -60 to 60 ps | -311.1 | -373.6 | -217.1 |  |  | schematic |
| offset_spread_c63 | -60 to 60 ps | -170.9 | -213.9 | -124.8 |  |  | schematic |
| offset_sigma_c8 | at most 15 ps | 87.93 | 110.9 | 62.24 |  |  | schematic |
| offset_sigma_c63 | at most 15 ps | 31.49 | 52.42 | 22.47 |  |  | schematic |
| dump_error_cost | at most 5 ps | 1.528 | 1.55 | 1.444 |  |  | schematic |
| iq_spread_rise_1200 | -2 to 2 deg | 1.547 | 1.877 | -1.124 |  |  | schematic |
| iq_spread_fall_1200 | -2 to 2 deg | 1.626 | 2.058 | 1.508 |  |  | schematic |
| iq_spread_riseb_1200 | -2 to 2 deg | -1.751 | -2.26 | -1.465 |  |  | schematic |
| iq_spread_fallb_1200 | -2 to 2 deg | -2.422 | -3.052 | -1.916 |  |  | schematic |
| iq_spread_rise_600 | -2 to 2 deg | -0.949 | -1.293 | -0.8192 |  |  | schematic |
| iq_spread_fall_600 | -2 to 2 deg | 1.179 | 1.478 | -1.042 |  |  | schematic |
| iq_spread_riseb_600 | -2 to 2 deg | -1.181 | -1.201 | -1.124 |  |  | schematic |
| iq_spread_fallb_600 | -2 to 2 deg | -1.725 | -2.084 | -1.324 |  |  | schematic |
| output_pulse_width | at least 0.8 ns | 0.8224 | 0.8234 | 0.8262 |  |  | schematic |
| pd_sequence_runts | at most 0 | 0 | 0 | 0 |  |  | schematic |
| pd_sequence_outputs_low | at most 0 | 0 | 0 | 0 |  |  | schematic |
| bypass_edges | at most 0 | 0 | 0 | 0 |  |  | schematic |
| bypass_runts | at most 0 | 0 | 0 | 0 |  |  | schematic |
| bypass_outputs_low | at most 0 | 0 | 0 | 0 |  |  | schematic |
| reset_sequence_runts | at most 0 | 0 | 0 | 0 |  |  | schematic |
| reset_outputs_low | at most 0 | 0 | 0 | 0 |  |  | schematic |
| pd_current | at most 10 uA | 0.3223 | 6.795 | 0.04739 |  |  | schematic |
| presc_counts_fast_hot | at most 0 |  |  |  | 0 |  | schematic |
| vco_chord_ratio_slow_cold_min | at least 0.79 |  |  |  |  | 0.8439 | schematic |
| vco_chord_ratio_slow_cold_max | at most 1.42 |  |  |  |  | 1.138 | schematic |
| vco_foot_margin_slow_cold | at least 50 mV |  |  |  |  | 145.6 | schematic |
| vco_vtoi_noise | at most -92 dBc/Hz | -94.63 | -93.68 | -95.8 |  |  | schematic |
| vco_settle | at most 0.1 % | 0.05802 | 0.03582 | 0.05902 |  |  | schematic |

### Loop at every N (model)

The model bench fits every block at the corner, then runs the logic around the model from enable to lock at each N. Band, code and lock voltage follow from the calibration, and bandwidth and phase margin from the calibrated loop gain with the fitted tuning pole and the detector's half-period sampling delay. The table is made by `benches/model_table.py` from the same sign-off run.

| N | tt: band, code, vlock (V), BW (MHz), PM (deg) | ss: band, code, vlock (V), BW (MHz), PM (deg) | ff: band, code, vlock (V), BW (MHz), PM (deg) |
|---|---|---|---|
| 12 | 4, 25, 0.797, 2.13, 55.5 | 8, 25, 0.661, 2.26, 50.3 | 0, 25, 0.830, 2.24, 56.8 |
| 13 | 5, 29, 0.773, 2.47, 52.5 | 8, 27, 0.858, 2.00, 53.4 | 1, 27, 0.797, 2.42, 55.7 |
| 14 | 6, 25, 0.726, 2.19, 55.0 | 9, 25, 0.794, 2.03, 53.0 | 2, 25, 0.753, 2.27, 56.6 |
| 15 | 7, 25, 0.665, 2.41, 53.1 | 10, 27, 0.734, 2.23, 50.7 | 3, 25, 0.708, 2.30, 56.5 |
| 16 | 7, 27, 0.828, 2.24, 54.5 | 11, 25, 0.664, 2.23, 50.7 | 3, 27, 0.882, 2.16, 57.2 |
| 17 | 8, 25, 0.755, 2.14, 55.5 | 11, 29, 0.814, 2.28, 50.1 | 4, 25, 0.800, 2.20, 57.0 |
| 18 | 9, 27, 0.671, 2.53, 51.9 | 12, 27, 0.717, 2.16, 51.6 | 5, 25, 0.728, 2.28, 56.6 |
| 19 | 9, 29, 0.809, 2.39, 53.3 | 12, 29, 0.861, 1.99, 53.5 | 5, 27, 0.875, 2.17, 57.2 |
| 20 | 10, 29, 0.720, 2.46, 52.6 | 13, 29, 0.765, 2.20, 51.0 | 6, 27, 0.778, 2.39, 55.9 |
| 21 | 10, 29, 0.849, 2.36, 53.5 | 14, 27, 0.659, 2.24, 50.6 | 6, 27, 0.917, 2.12, 57.5 |
| 22 | 11, 27, 0.747, 2.27, 54.3 | 14, 31, 0.783, 2.24, 50.5 | 7, 27, 0.800, 2.35, 56.2 |
| 23 | 11, 29, 0.868, 2.15, 55.4 | 15, 31, 0.680, 2.52, 47.3 | 8, 25, 0.702, 2.26, 56.7 |
| 24 | 12, 27, 0.747, 2.20, 54.9 | 15, 34, 0.800, 2.35, 49.3 | 8, 27, 0.817, 2.34, 56.2 |

Lock from enable took 8.84 to 9.52 µs at tt, 9.00 to 9.72 µs at ss and 8.84 to 9.32 µs at ff over N = 12 to 24 (same run), with the BAND window of 28 cycles and the GAIN window of 64 cycles. Before the shorter windows the worst over every N was 17.54, 18.00 and 17.46 µs (hand runs of the logic around the parameters fitted at each corner). With the old windows the CI run at commit dd3d3a9 read 1.774 to 2.103 MHz and at least 56.7° at tt, 1.668 to 1.914 MHz and 55.3° at ss, and 1.880 to 2.256 MHz and 57.6° at ff; the shorter GAIN window moves the code by about 7% a count, and CALK was raised from 169 to 186 so that every count the windows allow keeps the bandwidth within 1.67 to 2.62 MHz and the margin above 50.8° (`doc/failures/model.md`).

### Loop on transistors

The loop bench (CI run) fits the blocks at the corner, runs the settling run at N = 24 with transistor detector, pump, filter and bias and a fitted behavioural ring and dividers, and beside it in a second ngspice process ten reference cycles with every block on transistors, then the model's replays of both.

| Corner | Band | Code | vlock (V) | K_vco (MHz/V) | Cycles 31 to 40 (ps) | Correction, settling / ten cycles (ps) | Model error, settling / ten cycles (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 24 | 0.747 | 442 | 27.4 | 253 / 237 | 5.2 / 4.3 | 17.20 |
| ss | 15 | 33 | 0.794 | 398 | 33.1 | 228 / 266 | 10.9 / 22.3 | 13.59 |
| ff | 8 | 20 | 0.810 | 424 | 7.4 | 258 / 251 | 2.7 / 2.1 | 22.82 |

Every feedback period of the ten cycles held the ratio in force at every corner. With the extracted pump in place of its schematic (CI run at commit 801ac46: 6.2, 31.5 and 9.9 ps, model error 3.8 / 4.6, 8.5 / 15.7 and 2.8 / 3.0%, 16.42, 12.98 and 21.80 mW) the settling run's error rose to 27.4 ps at tt and 33.1 ps at ss and fell to 7.4 ps at ff, mostly with the pump's own larger offset on the extraction (see the pump alone, below). Over the ten cycles at ss the transistors swing further than the model's replay after the kick (−610 to −315 ps against −527 to −182 ps in cycles 5 to 9 of the CI run at commit 4f78f8f), so model_agreement_ten reads 22.3% against its 20% and stands in `signoff/pending`; the model's pump takes the fitted unit currents and does not hold the extracted pump's response to long pulses yet. The bench keeps pump_en low through its open-loop search and raises it with the filter's release, as the sequencer does (`doc/failures/loop.md`).

The whole 40-cycle transistor run (`python3 benches/loop.py --stage full`, the command behind `make loop-full`, by hand, outside CI) read 4.4, 46.0 and 58.5 ps at tt, ss and ff over cycles 31 to 40, with corrections of 218, 198 and 220 ps and no count error. These runs were made before the detector's redesign (ss) and before the divide-by-two's resize (all three), and were not repeated. `doc/failures/loop.md` has this table and the runs on earlier blocks.

### Static offset and spur

The spo and spur benches (CI run, 10 mismatch samples a corner) put detector, pump, filter and bias on transistors, at codes 8 and 63, with the zero-charge phase interpolated from points at 0 and ±200 ps and the charge read from a meter between breakpoints after 12 settling cycles.

| Corner | Offset, code 8 (ps) | Offset, code 63 (ps) | σ code 8 / 63 (ps) | Spur, code 8 (dBc) | Spur, code 63 (dBc) |
|---|---|---|---|---|---|
| tt | −157.6 | −119.6 | 87.9 / 31.5 | −58.5 | −42.9 |
| ss | −176.6 | −122.6 | 110.9 / 52.4 | −60.5 | −44.8 |
| ff | −110.5 | −87.2 | 62.2 / 22.5 | −58.8 | −43.6 |

Each offset is the sample of largest |offset| over 0.5, 0.85 and 1.2 V, and σ is over the ten samples; a zero-charge phase beyond the ±200 ps points is extrapolated from the two outer points on its side, and the bench says so. On the pump's schematic the CI run at commit 801ac46 read −91.7, −110.3 and −53.0 ps at code 8, −69.9, −71.9 and −43.9 ps at code 63, σ of 56.2 / 39.7, 62.6 / 42.1 and 37.6 / 28.2 ps, and −44.3, −45.9 and −45.3 dBc. On the extraction the spread at code 8 rose by 40 to 75%, with the pump's own offset without mismatch about twice the schematic's, and the spur lost about 1.5 dB and stays within its −35 dBc. static_phase_offset and the four `offset_*` rows stand in `signoff/pending`. The spo_dump bench, which finds the dump amplifier's input pair in the extraction by its nets, moves its offset by about 3 mV each way and reads a change of 1.44 to 1.55 ps.

### I/Q error

The iq bench (CI run, 10 mismatch samples a corner) prints the signed I/Q error of each output pair's rising and falling edges at 600 and 1200 MHz, and eight project rows hold mean ± 3σ of each within ±2°. Two attempts resized the divide-by-two and the converters' first stages, then the ring buffer's input pair (12/0.3 in place of 6/0.15, which slows the ring by 2%). The spread at 1200 MHz is 0.49 to 0.69° at tt, 0.60 to 0.86° at ss and 0.37 to 0.57° at ff, and at 600 MHz 0.27 to 0.61°, so five of the 24 rows and corners still miss (the falling edge of clk_ib and clk_qb at tt and ss, three more at ss) and they stand in `signoff/pending`. Every row at ff is met. The worst |error| of a sample is 1.13, 1.43 and 1.06° against 1.37, 1.44 and 1.22° in the CI run at commit dd3d3a9, and the shortest output phase rose from 0.813, 0.808 and 0.815 ns to 0.822, 0.823 and 0.826 ns. On a second draw of samples (`--seed 2`), kept out of the design, the worst sample at ss reads 2.22° after both attempts, against 2.32° after the first and 2.54° before (`signoff sim` of the iq bench, schematic). At ss the converters' second stages are now the largest single group of the spread, and their size trades it against the shortest phase (`doc/failures/outputs.md`). Near 1200 MHz at tt the divide-by-two draws 0.93 mA and the converters' first stages 0.92 mA (CI run, sample 1); without mismatch the divide-by-two drew 0.95 mA against 1.04 mA before (hand runs).

### Feedback divider

The presc bench drives bsc_presc and bsc_swallow from the ring's own buffer, with bsc_div2 beside them and bsc_bias for every bias line, as the core wires them. It repeats the band search at N = 12 on the 0.70 V preset, then counts two whole frames at the lowest band that the search tries, at the kept band's 0.55 V (GAIN's lower preset) and 0.70 V presets at N = 12 and 13, and at the ring's top (band 15, vtune at the supply) at N = 13. CI runs it at ff, 1.71 V and 105 °C (`presc_counts_fast_hot`), where the prescaler follows a slow ring least well, and the CI run at commit 89f9184 read no frame wrong there. Run by hand at every crossing of 1.71 to 1.89 V and −40 to 105 °C (`signoff sim signoff/bigstrobeclock.toml presc --corner tt,ss,ff --at temp=-40,105 --at vdd=1.71,1.89` at commit b001e37, schematic), it counted every frame right at these frequencies:

| Devices | Supply | Temperature | Band kept | Lowest band tried (MHz) | Kept band, 0.55 V (MHz) | Kept band, 0.70 V (MHz) | Ring top (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 1.71 V | −40 °C | 4 | 589 | 553 | 589 | 1934 |
| tt | 1.71 V | 105 °C | 5 | 502 | 511 | 549 | 1606 |
| tt | 1.89 V | −40 °C | 3 | 543 | 558 | 596 | 2145 |
| tt | 1.89 V | 105 °C | 4 | 553 | 515 | 553 | 1776 |
| ss | 1.71 V | −40 °C | 6 | 466 | 536 | 569 | 1682 |
| ss | 1.71 V | 105 °C | 7 | 408 | 509 | 546 | 1442 |
| ss | 1.89 V | −40 °C | 5 | 519 | 539 | 573 | 1875 |
| ss | 1.89 V | 105 °C | 6 | 450 | 509 | 546 | 1596 |
| ff | 1.71 V | −40 °C | 1 | 574 | 536 | 573 | 2225 |
| ff | 1.71 V | 105 °C | 3 | 529 | 535 | 575 | 1785 |
| ff | 1.89 V | −40 °C | 0 | 637 | 544 | 582 | 2456 |
| ff | 1.89 V | 105 °C | 2 | 582 | 541 | 582 | 1975 |

The divider bench (`benches/divider.py` at commit b001e37, by hand at each corner, schematic) drives the prescaler from 40 ps pulses at the ring's swing. N = 12 and 18 and the step 24, 25, 23 count right at 1200 MHz, with the step in the first frame after the write, and N = 13 counts right from 1450 MHz to the end of each sweep, twice the ring's top:

| Corner | Ring top | Counts right up to | Prescaler and counters | Ring edge to fb_clk |
|---|---|---|---|---|
| tt | 1900 MHz | 3651 MHz | 2.50 mA | 786 ps |
| ss | 1448 MHz | 2684 MHz | 2.01 mA | 1049 ps |
| ff | 2471 MHz | 4600 MHz | 3.16 mA | 618 ps |

### Pump layout

The pump is drawn by Magic Tcl from the kit's device generators and from kit layers (`make layout`, about 10 s): `layout/bsc_cp.tcl` places and joins five parts, each drawn by a file of its own with the drawing procedures of `layout/cp_prelude.tcl`.

| Part | File | Contents |
|---|---|---|
| PMOS array | `cp_parr.tcl` | 114 PMOS units of 7.8 × 3.1 µm on a 10 × 12 grid inside a ring of dummies, in two-dimensional common centroid with the replica, master and dump-buffer units among the segments. Each unit is two strips of shared diffusion (code switch and folded source; cascode, dummy, out switch, dump switch, dummy, cascode), with its own inner nodes. Mirrored column pairs share a vctrl trunk |
| NMOS array | `cp_narr.tcl` | 114 NMOS units of 3.3 µm pitch in 5 rows of 24, point-symmetric, inside a ring of dummies, the same two strips a unit. A segment's phase and code lines run along its rows |
| Up and dn generators | `cp_gen.tcl` | One phase generator a segment in a 15 µm slot at the array's edge, above the PMOS array for up and below the NMOS array for dn, in rows of shared wells and rails, with the input buffers at the right end. Code and enable lines arrive from the left in groups shielded by rail lines |
| Periphery | `cp_periph.tcl` | Both amplifiers as two placements of one cell with their input pairs side by side, the cascode bias, the power-down devices and the two 20 µm MIM capacitors |
| Top cell | `bsc_cp.tcl` | The 80 µm MIM capacitors of the replica and the dump node over the arrays, with their vssa plates as shields; a channel of metal3 tracks between the arrays; metal4 risers to the periphery; the code and enable bus with vssa shields between segments; metal4 supply straps |

![pump layout](doc/img/bsc_cp_layout.png)

The plot is made by `make layout-plot` (`layout/plot_layout.py`) from the GDS of `make layout`. `make extracted` runs the tool's extraction and reduces it for simulation with `bsc/netlist.py`: parallel devices are merged, coupling under 1 fF goes to vssa from both nets, and each group of alike units becomes one instance of m = their count, with mult = the count on its devices so that mismatch keeps the spread of the group's sum. In hand runs of one cp transient at ff on the schematic, the merged netlist ran in 18 s and the netlist of one subcircuit a unit in 87 s, with the same charge to 6e-4.

The architecture's targets, read from the extraction with `layout/wiring.py` (wire is ground plus coupling capacitance of a net, without device capacitance):

| Figure | Target | Drawn | Run |
|---|---|---|---|
| Area (bsc_cp.area_um2) | at most 40,000 µm² | 37,349 µm² (170.4 × 219.2 µm) | CI run at commit 4f78f8f |
| Signal wiring (bsc_cp.wiring_fF) | at most 3,000 fF | 6,874 fF, missed | same run |
| Wire on vctrl | at most 50 fF | 144.6 fF, missed (68 to vssa, 22 to dump, 14 to vdda) | `layout/wiring.py` on the extraction at commit 4f78f8f |
| Wire on a phase net | at most 30 fF | 7 to 68 fF, missed by segments 3 to 5 (pg_out5 68, ng_dump5 56) | same |
| Inner node of a unit | at most 5 fF | 1.43 fF | `layout/wiring.py` at commit 2d2522b, on the same extraction |
| Between switching nets of two segments | under 1 fF | 1.46 fF (pg_dump4 to pg_dump5), missed | same |
| Between static code and enable lines of two segments | | 4.5 fF (code4 to code5) | same |
| Script | a few hundred lines | 2,960 lines in six files, missed | |

The switching-net and vctrl targets are missed by two to three times. A unit's gate stubs and pads alone put about 1 fF on each phase net (segment 5: 32 units), the trunks of the larger segments cross the arrays, and the MIM capacitors' vssa plates over the arrays add to every trunk under them (`doc/failures/layout.md`). The first drawing had 249 fF on vctrl, 264 to 363 fF on a phase net and 24.2 pF of wiring on 0.2 mm².

### Pump alone

The cp bench (`benches/cp.py`) drives the pump from a copy of the detector's output stage with equal up and dn pulses of the detector's overlap at the corner (400, 540 and 310 ps), holds vctrl at 0.5, 0.85 and 1.2 V, and reads the net charge per cycle at codes 8 and 63 from a charge meter after 12 settling cycles. Before the transients it sweeps the held vctrl with the pump idle and prints the largest replica and dump-node errors, and it prints each segment's up and dn switch-gate on-times at half supply.

| Figure (cp bench) | Netlist | tt | ss | ff |
|---|---|---|---|---|
| Offset without mismatch, largest of six cases | extraction | 45.4 ps | 37.3 ps | 33.3 ps |
| | schematic | 24.2 ps | 19.4 ps | 14.2 ps |
| Offset, 10 mismatch samples (pump_offset, at most 60 ps) | extraction | 38.2 to 110.0 ps | | |
| | schematic | 31.9 to 99.8 ps | | |
| Replica − vctrl, largest (at most 5 mV) | extraction | 5.6 mV | 4.8 mV | 6.3 mV |
| | schematic | 3.6 mV | 4.3 mV | 2.8 mV |
| Dump node − vctrl, largest (at most 2 mV) | extraction | 4.5 mV | 4.0 mV | 4.9 mV |
| | schematic | 1.4 mV | 1.7 mV | 1.1 mV |
| Up − dn on-time, largest segment (at most 5 ps at ss) | extraction | 16.5 ps | 16.6 ps | 18.7 ps |
| | schematic | 4.0 ps | 4.2 ps | 7.8 ps |
| Shortest switch-gate pulse, of 400, 540 and 310 ps | extraction | 569 ps | 772 ps | 420 ps |
| Pump supply, idle at 0.85 V, codes 8 / 24 / 63 | schematic | 0.21 / 0.25 / 0.35 mA | 0.17 / 0.20 / 0.28 mA | 0.26 / 0.31 / 0.44 mA |

The extraction's figures are from the sign-off of `signoff/bsc_cp.toml` in the CI run at commit 4f78f8f (the same in the CI run at commit 89f9184), the schematic's from the CI run at commit 801ac46; the tool takes pump_offset's samples at tt only. The supply current is the pump's own, from an operating point of the schematic with bsc_bias's currents supplied apart (a hand run of a scratch deck, not committed). Every switch gate pulses for longer than its input pulse, because the make-before-break overlap of the generators adds about 170 ps at tt and 250 ps at ss on the drawn nets. Without mismatch the extraction reads about twice the schematic's offset, for a reason not found yet: generators of twice the width in a copy of the extracted netlist left the offset at ss as it was (`doc/design_review.rst`, L8). The replica and dump-node errors rose because the periphery draws the amplifiers' tails and output sink as one device of twice the schematic's width, whose narrow-width effect moves the amplifiers' balance (`doc/failures/layout.md`). The on-time difference fell from 131 ps to 16.5 ps at tt when segments 0 and 1 got segment 2's last stages for their drawn nets (`doc/failures/pump.md`). Each of these rows stands in `signoff/pending` with its figures.

### CPU time of the last CI run

CPU-minutes by bench and corner in the CI run at commit 1198896, from the bench logs (`benches/cpu_table.py`):

| bench (signoff/bigstrobeclock.toml) | tt | ss | ff | ss at −40 °C | ff at 105 °C, 1.71 V | total |
|---|---|---|---|---|---|---|
| loop | 23.5 | 21.7 | 26.0 | | | 71.2 |
| model | 7.2 | 7.0 | 8.2 | | | 22.4 |
| spo | 79.9 | 69.0 | 93.4 | | | 242.4 |
| spo_dump | 4.8 | 4.8 | 5.5 | | | 15.0 |
| spur | 30.7 | 26.7 | 38.9 | | | 96.3 |
| iq | 10.0 | 10.0 | 11.7 | | | 31.7 |
| vco | 3.9 | 3.7 | 4.5 | 3.2 | | 15.3 |
| presc | | | | | 6.4 | 6.4 |
| sequences | 1.9 | 2.0 | 3.0 | | | 6.9 |
| cpen | 2.0 | 2.3 | 2.6 | | | 6.9 |

| bench (signoff/bsc_cp.toml) | tt | ss | ff | total |
|---|---|---|---|---|
| cp | 58.7 | 4.6 | 5.7 | 68.9 |

The two configurations ran at the same time, the whole IP on 8 sign-off slots and the pump on 3. The whole `.ci/run` took 85 minutes of wall time: the pump's configuration 38 minutes (its drawing, extraction, DRC, LVS and pex checks about a minute, its layout fault 16 s) and the whole IP's 84, with 7.5 minutes in its three fault runs. The benches took about 515 CPU-minutes in the whole IP and 69 in the pump's configuration, above the plan's 400 CPU-minutes and 60 minutes. Every bench took 1.3 to 2.6 times its CPU of the CI run at commit 4088982 (47 minutes of wall time), benches that hold no changed block as well (spo 1.9, spur 2.1, iq 2.6 and cp 1.8 times), and the cpen bench alone at tt on the otherwise idle machine took 1.4 CPU-minutes against its 1.0 there, so the machine ran slower; the CI run at commit 89f9184, with the same circuits, took 75 minutes. The presc bench took 6.4 CPU-minutes. The CI time stands in `signoff/pending`. The pump's benches run on its extraction at about the schematic's CPU, because `make extracted` merges each group of alike units into one instance; a netlist of one subcircuit a unit took four times as long. The tables leave out the pfd deck and the logic bench, which print no CPU time of their own, and the fault runs. Every row figure of this run equals that of the CI run at commit 89f9184, from which the tables above are made; the commit between them changes the presc bench's code but not its figures, and documents.

Both configurations ended SIGNOFF OPEN: every row they failed is listed in `signoff/pending` (static_phase_offset, the four `offset_*` rows, model_agreement_ten at ss, four `iq_spread_*` rows at ss and one at tt, jitter and the three flow rows of the whole IP, and the pump's pump_offset, replica_error, dump_error and ontime_difference on its extraction), the pump's layout fault (crep_on_dump, caught by LVS) and the three faults of the whole IP were caught, and `.ci/run` exited 0.

## Set-up and commands

The project needs the sign-off command `signoff`, ngspice, Icarus Verilog, Yosys, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, make and Python 3 with the packages of `requirements.txt`. It is judged by `signoff run signoff/bsc_cp.toml` (the pump) and `signoff run signoff/bigstrobeclock.toml` (the whole IP), whose last lines are the verdicts. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which the test command prints.

On a fresh machine (`.ci/run` does the same in a virtual environment):

```
make setup loop     # the loop bench at tt, and doc/img/lock_transient_tt.png; lists the loop rows still open
make setup test     # pytest, both sign-off runs at once, the pending list and the CPU tables
```

| Command | What it runs |
|---|---|
| `make test` | both sign-off configurations at the same time, each with its own share of the cores and its report folder under `reports/`; exits non-zero if either run fails |
| `make vco`, `make pfd` | one bench at tt |
| `make tuning` | the vco bench at tt and `doc/img/tuning_tt.png` |
| `make layout` | the pump's layout from `layout/bsc_cp.tcl` into `build/gds/bsc_cp.gds` (Magic, about 10 s) |
| `make extracted` | the tool's extraction of the pump and its reduction for simulation into `build/extracted/bsc_cp_merged.spice`; `make test` runs it first |
| `python3 layout/wiring.py build/extracted/bsc_cp.spice` | the wire capacitance of vctrl, of each phase net and between segments, against the floorplan's targets |
| `make cp` | the pump alone (cp bench) at tt on its extraction |
| `make layout-plot` | `doc/img/bsc_cp_layout.png` from the GDS (`layout/plot_layout.py`, KLayout's Python module of `$PYTHON_EXE`) |
| `make loop-full CORNER=ss` | the whole 40-cycle transistor loop at one corner, outside sign-off, and its plot |
| `python3 benches/loop.py --stage model --corner tt --dir FOLDER` | the model bench by hand: block fits, then the logic around the model at every N |
| `python3 benches/logic.py` | the logic bench in Icarus around the model |
| `python3 benches/divider.py`, `benches/pump.py` `--corner tt --dir FOLDER` | design benches by hand |
| `python3 benches/results_table.py signoff/bigstrobeclock.toml reports/bigstrobeclock/spec/values.csv` | the results table above, from a sign-off run |
