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

Every figure below is from the schematic, because no block is drawn yet.

The figures come from runs of the project's benches at each corner on 2026-12-20, named in the last column: `signoff sim` runs in a clean clone, or the bench script run by hand with `--corner`. The CI run repeats them all.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Band 0 at 0.5 V | at most 600 MHz | 422 | 324 | 558 | `vco` bench, clean-clone CI run |
| Band 15 at 1.2 V | at least 1200 MHz | 1956 | 1605 | 2411 | `vco` bench, clean-clone CI run |
| Least overlap of adjacent bands | at least 10% | 67.1 | 64.9 | 70.2 | `vco` bench, clean-clone CI run |
| Loop phase error, cycles 31 to 40 | at most 100 ps | 32.4 | 121 (start one ring period off, pending) | pending | `loop` bench, `signoff sim` |
| Power of the locked loop, N = 24 | at most 25 mW | 13.4 | | | `loop` bench, `signoff sim` |
| I/Q phase error, 10 mismatch samples | at most 2 deg | 0.77 | 1.03 | 0.62 | `iq` bench, `signoff sim` |
| Far flags at feedback ±5 and ±15 ns, and aligned | set or clear as due | all right | all right | all right | `pfd` bench, `signoff sim` |
| Detector reset pulse | 200 to 800 ps | 397 | 571 | 286 | `pfd` bench, `signoff sim` and by hand |

Bandwidth, phase margin, lock time, jitter, static phase offset, reference spur and the model's agreement need benches that are not built yet, and stand in `signoff/pending` with the other open items.

The loop bench at tt chose band 10 and code 27 from a measured K_vco of 394 MHz/V (K_vco/N = 16.4 MHz/V, I_cp = 67.9 µA) and found the ring's lock voltage at 0.8465 V. It took 63 CPU-minutes on a loaded machine, 54 minutes of them in the 40-cycle transistor run. An earlier hand run of the bench, on the core before its last change, read 17.1 ps. The design benches of the divider, pump and outputs gave, by hand at tt: the divider counts exactly N for 12, 18, 24, 25 and 23 and divides right up to 3200 MHz at every corner; the pump's up and down currents at code 22 are 54.99 and 55.01 µA; the estimated static offset from the pump's residual charge is at most 51 ps (ff, code 63) before mismatch.

The whole loop on transistors at tt, N = 24, with the divide ratio stepped to 25 in feedback cycle 1 and to 23 in cycle 4:

![lock transient](doc/img/lock_transient_tt.png)

The tuning curves of the 16 bands at tt (`vco` bench by hand, schematic):

![tuning curves](doc/img/tuning_tt.png)

## Set-up and commands

The project needs the sign-off command `signoff`, ngspice 45, the SKY130 kit under `$PDK_ROOT`, make and Python 3 with the packages of `requirements.txt`. Judged by `signoff run signoff/bigstrobeclock.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which the test command prints.

On a fresh machine:

```
make setup loop     # the whole-loop lock at tt, and doc/img/lock_transient_tt.png
make setup test     # pytest, the whole sign-off run, the pending list and the CPU table
```

`make vco` and `make pfd` run one bench at tt. The two plots are made by `benches/plot_lock.py` (`make loop`) and `benches/plot_tuning.py` (`make tuning`) from a run folder of the bench. The design benches `benches/divider.py`, `benches/pump.py` and `benches/outputs.py` run by hand with `--corner tt --dir FOLDER`.

## CPU time of the last CI run

`make test` prints this table from the logs of its sign-off run (`benches/cpu_table.py`). The figures below are CPU-minutes of the runs of 2026-12-20: loop and iq from `signoff sim` in a clean clone (iq sums 10 mismatch samples), vco from the clean-clone CI run, pfd from hand runs, all while other runs shared the machine. The pfd deck prints no CPU time of its own, so the table made by `make test` has no pfd row.

| bench | tt | ss | ff | total |
|---|---|---|---|---|
| loop | 63.0 | 58.3 | | |
| iq | 18.9 | 19.0 | 22.2 | 60.1 |
| vco | 5.8 | 5.7 | 6.1 | 17.6 |
| pfd | 0.4 | 0.3 | 0.5 | 1.2 |

The ff loop run of `signoff sim` ran past its time limit of that day (75 minutes) on the loaded machine, so it has no figure here. The whole run needs about four CPU-hours, so on two cores it would not fit in CI's two hours, which is why the loop bench's split into a behavioural settling run and ten transistor cycles is listed as pending work.
