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
| Prescaler | `spice/bsc_presc.spice` | Synchronous CML 4/5 with CML-to-CMOS output |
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

with CALK in its register (reset value 186), so that I_cp·K_vco/N stays near 1200 A·Hz/V for a 2.5 µA unit. The factor 2 is the GAIN window over 32, so the code is still CALK · 8 over the difference that a 256-cycle window would count. A difference of zero or less sets cal_fail and code 22. ACQUIRE then closes the loop and the lock detector watches the far flags.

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

Every figure below comes from the schematic: the steering pump is not drawn yet, and every other block is a schematic with estimated wire loads. The table is made by `benches/results_table.py` from the sign-off run in the CI run of 2026-12-21 at commit 801ac46 (`.ci/run` in a clean clone with an empty HOME), and gives the worst value at each corner over its mismatch samples (tt at 27 °C and 1.8 V, ss at 105 °C and 1.71 V, ff at −40 °C and 1.89 V, and the slow-cold crossing, ss at −40 °C). For the `iq_spread_*` rows it gives the bound of mean ± 3σ over the samples that lies further from zero. Rows of the model bench come from the real-number model with blocks fitted at that corner. An empty cell is a corner that the row does not name, or a row with no figure, which stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | ss temp=-40 | Netlist |
|---|---|---|---|---|---|---|
| power | at most 25 mW | 16.42 |  |  |  | schematic |
| lock_transistors_tt | at most 100 ps | 6.202 |  |  |  | schematic |
| lock_transistors | at most 100 ps | 6.202 | 31.54 | 9.918 |  | schematic |
| model_agreement | at most 20 % | 3.818 | 8.482 | 2.83 |  | schematic |
| bandwidth_n12 | 1.5 to 3 MHz | 2.14 | 2.291 | 2.246 |  | schematic |
| bandwidth_n24 | 1.5 to 3 MHz | 2.212 | 2.375 | 2.494 |  | schematic |
| phase_margin_n12 | at least 45 deg | 56.37 | 51.07 | 57.61 |  | schematic |
| phase_margin_n24 | at least 45 deg | 55.78 | 50.1 | 56.17 |  | schematic |
| lock_time | at most 20 us | 9.52 | 9.72 | 9.32 |  | schematic |
| lock_time_stretch | at most 10 us | 9.52 | 9.72 | 9.32 |  | schematic |
| jitter | at most 12 ps |  |  |  |  | no figure |
| jitter_stretch | at most 9 ps |  |  |  |  | no figure |
| logic_bench | at most 0 | 0 |  |  |  | configured |
| logic_reset | at most 0 | 0 |  |  |  | configured |
| flow_setup_slack | at least 0 ns |  |  |  |  | no figure |
| flow_hold_slack | at least 0 ns |  |  |  |  | no figure |
| flow_route_violations | at most 0 |  |  |  |  | no figure |
| band_cover_low | at most 600 MHz | 363.3 | 256 | 523.8 |  | schematic |
| band_cover_high | at least 1200 MHz | 1738 | 1351 | 2245 |  | schematic |
| band_overlap | at least 10 % | 67.73 | 67.27 | 68.13 |  | schematic |
| static_phase_offset | at most 60 ps | 91.71 | 110.3 | 53.02 |  | schematic |
| reference_spur | at most -35 dBc | -44.31 | -45.85 | -45.29 |  | schematic |
| iq_phase_error | at most 2 deg | 1.132 | 1.433 | 1.062 |  | schematic |
| loop_correction | at least 100 ps | 250.1 | 232.4 | 264.9 |  | schematic |
| loop_vctrl_rise | at least 0.5 mV | 14.94 | 18.81 | 12.67 |  | schematic |
| ten_correction | at least 100 ps | 237.3 | 265.1 | 250.6 |  | schematic |
| ten_vctrl_rise | at least 0.5 mV | 13.62 | 18.53 | 11.71 |  | schematic |
| ten_count | at most 0 | 0 | 0 | 0 |  | schematic |
| model_first_late | at most 0 | 0 | 0 | 0 |  | schematic |
| model_agreement_ten | at most 20 % | 4.582 | 15.69 | 2.992 |  | schematic |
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
| pfd_reset_width | 200 to 800 ps | 398.5 | 536.5 | 312.6 |  | schematic |
| bandwidth_low_all_n | at least 1.5 MHz | 2.14 | 2.006 | 2.121 |  | schematic |
| bandwidth_high_all_n | at most 3 MHz | 2.554 | 2.544 | 2.494 |  | schematic |
| phase_margin_all_n | at least 45 deg | 52.81 | 48.15 | 56.17 |  | schematic |
| gain_repeats | at most 0 | 0 | 0 | 0 |  | schematic |
| pump_enable_settling | at most 2 % | 0.141 | 0.045 | 0.258 |  | schematic |
| pump_power_down | at most 1 uA | 0.0323 | 0.2423 | 0.0068 |  | schematic |
| offset_spread_c8 | -60 to 60 ps | -192.7 | -219.4 | -121.2 |  | schematic |
| offset_spread_c63 | -60 to 60 ps | -140.4 | -138.4 | -92.02 |  | schematic |
| offset_sigma_c8 | at most 15 ps | 56.22 | 62.62 | 37.6 |  | schematic |
| offset_sigma_c63 | at most 15 ps | 39.72 | 42.12 | 28.22 |  | schematic |
| dump_error_cost | at most 5 ps | 1.472 | 1.468 | 0.989 |  | schematic |
| iq_spread_rise_1200 | -2 to 2 deg | 1.547 | 1.877 | -1.124 |  | schematic |
| iq_spread_fall_1200 | -2 to 2 deg | 1.626 | 2.058 | 1.508 |  | schematic |
| iq_spread_riseb_1200 | -2 to 2 deg | -1.751 | -2.26 | -1.465 |  | schematic |
| iq_spread_fallb_1200 | -2 to 2 deg | -2.422 | -3.052 | -1.916 |  | schematic |
| iq_spread_rise_600 | -2 to 2 deg | -0.949 | -1.293 | -0.8192 |  | schematic |
| iq_spread_fall_600 | -2 to 2 deg | 1.179 | 1.478 | -1.042 |  | schematic |
| iq_spread_riseb_600 | -2 to 2 deg | -1.181 | -1.201 | -1.124 |  | schematic |
| iq_spread_fallb_600 | -2 to 2 deg | -1.725 | -2.084 | -1.324 |  | schematic |
| output_pulse_width | at least 0.8 ns | 0.8224 | 0.8234 | 0.8262 |  | schematic |
| pd_sequence_runts | at most 0 | 0 | 0 | 0 |  | schematic |
| pd_sequence_outputs_low | at most 0 | 0 | 0 | 0 |  | schematic |
| bypass_edges | at most 0 | 0 | 0 | 0 |  | schematic |
| bypass_runts | at most 0 | 0 | 0 | 0 |  | schematic |
| bypass_outputs_low | at most 0 | 0 | 0 | 0 |  | schematic |
| reset_sequence_runts | at most 0 | 0 | 0 | 0 |  | schematic |
| reset_outputs_low | at most 0 | 0 | 0 | 0 |  | schematic |
| pd_current | at most 10 uA | 0.3211 | 6.776 | 0.04729 |  | schematic |
| vco_chord_ratio_slow_cold_min | at least 0.79 |  |  |  | 0.8439 | schematic |
| vco_chord_ratio_slow_cold_max | at most 1.42 |  |  |  | 1.138 | schematic |
| vco_foot_margin_slow_cold | at least 50 mV |  |  |  | 145.6 | schematic |
| vco_vtoi_noise | at most -92 dBc/Hz | -94.63 | -93.68 | -95.8 |  | schematic |
| vco_settle | at most 0.1 % | 0.05802 | 0.03582 | 0.05902 |  | schematic |

### Loop at every N (model)

The model bench fits every block at the corner, then runs the logic around the model from enable to lock at each N. Band, code and lock voltage follow from the calibration, and bandwidth and phase margin from the calibrated loop gain with the fitted tuning pole and the detector's half-period sampling delay. The table is made by `benches/model_table.py` from the same sign-off run.

| N | tt: band, code, vlock (V), BW (MHz), PM (deg) | ss: band, code, vlock (V), BW (MHz), PM (deg) | ff: band, code, vlock (V), BW (MHz), PM (deg) |
|---|---|---|---|
| 12 | 4, 25, 0.797, 2.03, 57.3 | 8, 25, 0.661, 2.05, 53.8 | 0, 25, 0.831, 2.16, 58.1 |
| 13 | 5, 29, 0.773, 2.36, 54.5 | 8, 27, 0.859, 1.80, 56.4 | 1, 27, 0.797, 2.34, 57.1 |
| 14 | 6, 25, 0.726, 2.09, 56.8 | 9, 25, 0.794, 1.83, 56.1 | 2, 25, 0.753, 2.20, 57.9 |
| 15 | 7, 27, 0.665, 2.46, 53.7 | 10, 27, 0.733, 2.00, 54.3 | 3, 25, 0.708, 2.24, 57.7 |
| 16 | 7, 27, 0.828, 2.14, 56.4 | 11, 25, 0.665, 2.01, 54.2 | 3, 27, 0.882, 2.09, 58.5 |
| 17 | 8, 25, 0.756, 2.03, 57.2 | 11, 29, 0.814, 2.06, 53.6 | 4, 27, 0.799, 2.31, 57.3 |
| 18 | 9, 27, 0.671, 2.42, 54.0 | 12, 27, 0.717, 1.93, 55.0 | 5, 25, 0.728, 2.21, 57.9 |
| 19 | 9, 29, 0.809, 2.28, 55.2 | 12, 29, 0.862, 1.79, 56.6 | 5, 27, 0.874, 2.09, 58.4 |
| 20 | 10, 29, 0.720, 2.34, 54.7 | 13, 29, 0.765, 1.99, 54.5 | 6, 27, 0.778, 2.33, 57.2 |
| 21 | 10, 29, 0.850, 2.24, 55.6 | 14, 29, 0.658, 2.15, 52.6 | 6, 27, 0.916, 2.04, 58.7 |
| 22 | 11, 27, 0.747, 2.16, 56.2 | 14, 31, 0.783, 2.02, 54.1 | 7, 27, 0.800, 2.28, 57.5 |
| 23 | 11, 29, 0.868, 2.05, 57.1 | 15, 31, 0.680, 2.28, 51.2 | 8, 27, 0.702, 2.34, 57.2 |
| 24 | 12, 27, 0.747, 2.09, 56.8 | 15, 34, 0.799, 2.12, 52.9 | 8, 29, 0.817, 2.40, 56.8 |

Lock from enable took 8.84 to 9.52 µs at tt, 9.00 to 9.76 µs at ss and 8.84 to 9.34 µs at ff over N = 12 to 24 (same run), with the BAND window of 28 cycles and the GAIN window of 64 cycles. Before the shorter windows the worst over every N was 17.54, 18.00 and 17.46 µs (hand runs of the logic around the parameters fitted at each corner). With the old windows the CI run at commit dd3d3a9 read 1.774 to 2.103 MHz and at least 56.7° at tt, 1.668 to 1.914 MHz and 55.3° at ss, and 1.880 to 2.256 MHz and 57.6° at ff; the shorter GAIN window moves the code by about 7% a count, and CALK was raised from 169 to 186 so that every count the windows allow keeps the bandwidth within 1.67 to 2.62 MHz and the margin above 50.8° (`doc/failures/model.md`).

### Loop on transistors

The loop bench (CI run) fits the blocks at the corner, runs the settling run at N = 24 with transistor detector, pump, filter and bias and a fitted behavioural ring and dividers, and beside it in a second ngspice process ten reference cycles with every block on transistors, then the model's replays of both.

| Corner | Band | Code | vlock (V) | K_vco (MHz/V) | Cycles 31 to 40 (ps) | Correction, settling / ten cycles (ps) | Model error, settling / ten cycles (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 24 | 0.747 | 442 | 6.2 | 250 / 237 | 3.8 / 4.6 | 16.42 |
| ss | 15 | 33 | 0.794 | 393 | 31.5 | 232 / 265 | 8.5 / 15.7 | 12.98 |
| ff | 8 | 20 | 0.810 | 428 | 9.9 | 265 / 251 | 2.8 / 3.0 | 21.80 |

Every feedback period of the ten cycles held the ratio in force at every corner. With the steering pump the settling run's error fell from 5.7, 47.7 and 20.2 ps (CI run at commit 7020cd9) and the power from 18.28, 14.75 and 23.80 mW. The pump no longer has the first unit's parking-tap divider and followers; the power was not broken down by block in this run. Against the CI run at commit dd3d3a9 the figures moved with the resized divide-by-two, converters and ring buffer, which slowed the ring by 2% and moved the lock point at tt to band 12 (3.4, 49.3 and 21.5 ps, 19.20, 14.58 and 23.79 mW before); running the two parts in two processes left every figure equal to the last digit at tt and to the table's digits at ss and ff (`signoff sim` of the loop bench before the resize). The bench keeps pump_en low through its open-loop search and raises it with the filter's release, as the sequencer does (`doc/failures/loop.md`). The settling run's phase error is mostly the pump's own static offset (see below).

The whole 40-cycle transistor run (`python3 benches/loop.py --stage full`, the command behind `make loop-full`, by hand, outside CI) read 4.4, 46.0 and 58.5 ps at tt, ss and ff over cycles 31 to 40, with corrections of 218, 198 and 220 ps and no count error. These runs were made before the detector's redesign (ss) and before the divide-by-two's resize (all three), and were not repeated. `doc/failures/loop.md` has this table and the runs on earlier blocks.

### Static offset and spur

The spo and spur benches (CI run, 10 mismatch samples a corner) put detector, pump, filter and bias on transistors, at codes 8 and 63, with the zero-charge phase interpolated from points at 0 and ±200 ps and the charge read from a meter between breakpoints after 12 settling cycles.

| Corner | Offset, code 8 (ps) | Offset, code 63 (ps) | σ code 8 / 63 (ps) | Spur, code 8 (dBc) | Spur, code 63 (dBc) |
|---|---|---|---|---|---|
| tt | −91.7 | −69.9 | 56.2 / 39.7 | −61.4 | −44.3 |
| ss | −110.3 | −71.9 | 62.6 / 42.1 | −63.1 | −45.9 |
| ff | −53.0 | −43.9 | 37.6 / 28.2 | −62.3 | −45.3 |

Each offset is the sample of largest |offset| over 0.5, 0.85 and 1.2 V, and σ is over the ten samples. Without mismatch the steering unit reads 34.8, 24.0 and 20.6 ps at tt, ss and ff (hand runs of the spo bench at commit 801ac46), and the spur improved by about 6 dB on the first unit (−38 dBc). Under mismatch the offset spreads by σ of 28 to 63 ps against the 15 ps of the offset budget, so static_phase_offset and the four `offset_*` rows stand in `signoff/pending`. The detector's skew term lies between −12.0 and +17.8 ps, so the spread is the pump's: each segment's up and dn switch-gate on-times and the up and dn currents of a code move apart by tens of ps and a few percent under mismatch (`doc/failures/pump.md`). The spo_dump bench moves the dump amplifier's offset by about 3 mV each way and reads a change of 1.5, 1.5 and 1.0 ps at tt, ss and ff.

### I/Q error

The iq bench (CI run, 10 mismatch samples a corner) prints the signed I/Q error of each output pair's rising and falling edges at 600 and 1200 MHz, and eight project rows hold mean ± 3σ of each within ±2°. Two attempts resized the divide-by-two and the converters' first stages, then the ring buffer's input pair (12/0.3 in place of 6/0.15, which slows the ring by 2%). The spread at 1200 MHz is 0.49 to 0.69° at tt, 0.60 to 0.86° at ss and 0.37 to 0.57° at ff, and at 600 MHz 0.27 to 0.61°, so five of the 24 rows and corners still miss (the falling edge of clk_ib and clk_qb at tt and ss, three more at ss) and they stand in `signoff/pending`. Every row at ff is met. The worst |error| of a sample is 1.13, 1.43 and 1.06° against 1.37, 1.44 and 1.22° in the CI run at commit dd3d3a9, and the shortest output phase rose from 0.813, 0.808 and 0.815 ns to 0.822, 0.823 and 0.826 ns. On a second draw of samples (`--seed 2`), kept out of the design, the worst sample at ss reads 2.22° after both attempts, against 2.32° after the first and 2.54° before (`signoff sim` of the iq bench, schematic). At ss the converters' second stages are now the largest single group of the spread, and their size trades it against the shortest phase (`doc/failures/outputs.md`). Near 1200 MHz at tt the divide-by-two draws 0.93 mA and the converters' first stages 0.92 mA (CI run, sample 1); without mismatch the divide-by-two drew 0.95 mA against 1.04 mA before (hand runs).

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

The plot is made by `make layout-plot` (`layout/plot_layout.py`) from the GDS of `make layout`. `make extracted` runs the tool's extraction and reduces it for simulation with `bsc/netlist.py`: parallel devices are merged, coupling under 1 fF goes to vssa from both nets, and each group of alike units becomes one instance of m = their count, with mult = the count on its devices so that mismatch keeps the spread of the group's sum. In a hand run of one cp transient at ff this ran in 18 s, where the netlist of one subcircuit a unit took 87 s, with the same charge to 6e-4.

The architecture's targets, read from the extraction with `layout/wiring.py` (wire is ground plus coupling capacitance of a net, without device capacitance):

| Figure | Target | Drawn | Run |
|---|---|---|---|
| Area (bsc_cp.area_um2) | at most 40,000 µm² | PUMP_AREA | CI run |
| Signal wiring (bsc_cp.wiring_fF) | at most 3,000 fF | 6,271 fF, missed | hand run of `layout/wiring.py` at commit 82354cc |
| Wire on vctrl | at most 50 fF | 144.7 fF, missed (68 to vssa, 22 to dump, 14 to vdda) | same |
| Wire on a phase net | at most 30 fF | 19 to 68 fF, missed by segments 3 to 5 (pg_out5 68, ng_dump5 56) | same |
| Inner node of a unit | at most 5 fF | 0.78 fF | same |
| Between switching nets of two segments | under 1 fF | 1.46 fF (pg_dump4 to pg_dump5), missed | same |
| Between static code and enable lines of two segments | | 4.5 fF (code4 to code5) | same |
| Script | a few hundred lines | 2,960 lines in six files, missed | |

The switching-net and vctrl targets are missed by two to three times. A unit's gate stubs and pads alone put about 1 fF on each phase net (segment 5: 32 units), the trunks of the larger segments cross the arrays, and the MIM capacitors' vssa plates over the arrays add to every trunk under them (`doc/failures/layout.md`). The first drawing had 249 fF on vctrl, 264 to 363 fF on a phase net and 24.2 pF of wiring on 0.2 mm².

### Pump alone

The cp bench (`benches/cp.py`) drives the pump from a copy of the detector's output stage with equal up and dn pulses of the detector's overlap at the corner (400, 540 and 310 ps), holds vctrl at 0.5, 0.85 and 1.2 V, and reads the net charge per cycle at codes 8 and 63 from a charge meter after 12 settling cycles. Before the transients it sweeps the held vctrl with the pump idle and prints the largest replica and dump-node errors, and it prints each segment's up and dn switch-gate on-times at half supply.

| Figure (schematic, cp bench) | tt | ss | ff |
|---|---|---|---|
| Offset without mismatch, largest of six cases | 24.2 ps | 19.4 ps | 14.2 ps |
| Offset, 10 mismatch samples (pump_offset, at most 60 ps) | 31.9 to 99.8 ps | | |
| Replica − vctrl, largest (at most 5 mV) | 3.6 mV | 4.3 mV | 2.8 mV |
| Dump node − vctrl, largest (at most 2 mV) | 1.4 mV | 1.7 mV | 1.1 mV |
| Up − dn on-time, largest segment (at most 5 ps at ss) | 4.0 ps | 4.2 ps | 7.8 ps |
| Pump supply, idle at 0.85 V, codes 8 / 24 / 63 | 0.21 / 0.25 / 0.35 mA | 0.17 / 0.20 / 0.28 mA | 0.26 / 0.31 / 0.44 mA |

The cp figures are from the sign-off of `signoff/bsc_cp.toml` in the CI run at commit 801ac46, which takes pump_offset's samples at tt only. The supply current is the pump's own, from an operating point of the schematic with bsc_bias's currents supplied apart (a hand run of a scratch deck, not committed). The tool judges an analog block's rows after extraction, so until the steering unit is drawn the rows of `signoff/bsc_cp.toml` stand in `signoff/pending`, met or not. Under mismatch the up and dn on-times of a segment and the up and dn currents of a code spread far more than without it (`doc/failures/pump.md`), so pump_offset misses its 60 ps in five of the ten samples.

### CPU time of the last CI run

CPU-minutes by bench and corner in the CI run at commit 801ac46, from the bench logs (`benches/cpu_table.py`):

| bench (signoff/bigstrobeclock.toml) | tt | ss | ff | ss at −40 °C | total |
|---|---|---|---|---|---|
| loop | 17.2 | 15.8 | 19.4 | | 52.4 |
| model | 3.8 | 3.9 | 4.3 | | 11.9 |
| spo | 48.9 | 40.1 | 45.6 | | 134.6 |
| spo_dump | 1.9 | 1.8 | 2.4 | | 6.1 |
| spur | 17.3 | 16.6 | 17.4 | | 51.2 |
| iq | 4.2 | 4.4 | 5.1 | | 13.6 |
| vco | 2.3 | 2.0 | 2.6 | 2.2 | 9.1 |
| sequences | 0.9 | 0.9 | 1.4 | | 3.1 |
| cpen | 0.8 | 0.8 | 0.9 | | 2.5 |

| bench (signoff/bsc_cp.toml) | tt | ss | ff | total |
|---|---|---|---|---|
| cp | 31.5 | 2.7 | 3.1 | 37.2 |

The two configurations ran at the same time, the whole IP on 8 sign-off slots and the pump on 3. The whole `.ci/run` took 50 minutes of wall time: the pump's configuration 20 minutes and the whole IP's 47, with 42 minutes in its rows and 6 in its three fault runs, all three caught. The benches took about 324 CPU-minutes in the whole IP and 37 in the pump's configuration, within the plan's 400 CPU-minutes and 60 minutes. The spo bench doubled (75 CPU-minutes in the CI run at commit 7020cd9), because its transients now settle for 12 cycles and the steering pump is slower to simulate, and the spur bench grew from 39 to 51 CPU-minutes on the same decks. The iq, vco and model benches took less than in the last run on the same circuits, so the machine's load moves a bench's CPU time by up to a factor of two. The tables leave out the pfd deck and the logic bench, which print no CPU time of their own, and the fault runs.

Both configurations ended SIGNOFF OPEN: every row they failed is listed in `signoff/pending` (static_phase_offset, the four `offset_*` rows, four `iq_spread_*` rows at ss and one at tt, jitter and the three flow rows of the whole IP, and the pump configuration's spec check, whose rows the tool judges after extraction only), and `.ci/run` exited 0.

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
| `make layout` | the first pump unit's layout from `layout/bsc_cp.tcl` into `build/gds/bsc_cp.gds` (Magic, about 10 s) |
| `make cp` | the pump alone (cp bench) at tt on its schematic |
| `make layout-plot` | `doc/img/bsc_cp_layout.png` from the GDS (`layout/plot_layout.py`, KLayout's Python module of `$PYTHON_EXE`) |
| `make loop-full CORNER=ss` | the whole 40-cycle transistor loop at one corner, outside sign-off, and its plot |
| `python3 benches/loop.py --stage model --corner tt --dir FOLDER` | the model bench by hand: block fits, then the logic around the model at every N |
| `python3 benches/logic.py` | the logic bench in Icarus around the model |
| `python3 benches/divider.py`, `benches/pump.py` `--corner tt --dir FOLDER` | design benches by hand |
| `python3 benches/results_table.py signoff/bigstrobeclock.toml reports/bigstrobeclock/spec/values.csv` | the results table above, from a sign-off run |
