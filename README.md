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
| Detector | `spice/bsc_pfd.spice` | Two kit flip-flops, about 400 ps reset delay, matched up/upb and dn/dnb drivers, far flags sampled by kit flip-flops 2.3 ns after each edge (a 1.5 ns threshold) |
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

RESULTS_PLACEHOLDER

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
| `python3 benches/results_table.py signoff/bigstrobeclock.toml build/signoff/bigstrobeclock/spec/values.csv` | the results table below, from a sign-off run |
