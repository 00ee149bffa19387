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

| Block | Subcircuit | Design |
|---|---|---|
| Bias | `spice/bsc_bias.spice` | 8/15 of vdda forced across res_high_po units of the filter's type, so that I_cp·R2 holds over resistor corners. Cascoded PMOS outputs, preset ladder for 0.55, 0.70, 0.85 and 1.15 V |
| Detector | `spice/bsc_pfd.spice` | Two kit flip-flops, 400 ps reset delay, matched UP/UPB and DN/DNB drivers, far flags sampled by kit flip-flops 2.3 ns after each edge (a 1.5 ns threshold) |
| Pump | `spice/bsc_cp.spice`, `spice/bsc_cp_amp.spice` | Six binary segments of 2.5 µA source-switched units with cascodes, half-size dummies on the inverted phases, replica branch held to vctrl by a two-input-pair amplifier |
| Filter | `spice/bsc_lf.spice` | R2 12 kΩ and C2 45 pF, C1 1.0 pF, R3 6 kΩ and C3 0.6 pF (totals) of res_high_po and cap_mim_m3_1, preset switch onto vctrl and onto C2 |
| Oscillator | `spice/bsc_vco.spice` | Follower and degenerated V-to-I, three pseudo-differential starved stages, 15 thermometer band capacitors at equal ratios, CML buffer |
| Prescaler | `spice/bsc_presc.spice` | Synchronous CML 4/5 with CML-to-CMOS output |
| Counters | `spice/bsc_swallow.spice` | M and S swallow counters of kit flip-flops on the falling edge, N = 4·M + S |
| Divide-by-two | `spice/bsc_div2.spice` | CML master-slave latches giving I and Q |
| Outputs | `spice/bsc_outbuf.spice` | AC-coupled CML-to-CMOS converters, glitch-free lock gate ahead of a glitch-free bypass mux, cleared asynchronously by analog_pd |
| Analog top | `spice/bsc_core.spice` | Connects the blocks, with estimated wire loads `cw_*` |

Design notes of what failed on the way, with cause and fix, are in `doc/failures/`. The review of the plan and the cases found in it are in `doc/design_review.rst`.

## Results

Every figure below is from the schematic (no block is drawn yet). RESULTS_TABLE

The whole loop on transistors at tt, N = 24, with the divide ratio stepped to 25 in feedback cycle 1 and to 23 in cycle 4:

![lock transient](doc/img/lock_transient_tt.png)

## Set-up and commands

The project needs the sign-off command `signoff`, ngspice 45, the SKY130 kit under `$PDK_ROOT`, make and Python 3 with the packages of `requirements.txt`. Judged by `signoff run signoff/bigstrobeclock.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which the test command prints.

On a fresh machine:

```
make setup loop     # the whole-loop lock at tt, and doc/img/lock_transient_tt.png
make setup test     # pytest, the whole sign-off run, the pending list and the CPU table
```

`make vco` and `make pfd` run one bench at tt. The design benches `benches/divider.py`, `benches/pump.py` and `benches/outputs.py` run by hand with `--corner tt --dir FOLDER`.

## CPU time of the last CI run

CPU_TABLE
