# Design failures: bsc_div2 and bsc_outbuf

These are the failures we met while bringing up the quadrature divider and the output block, in the order we met them. Run folders are kept outside the repository.

## Divider sat at its balance point

- What failed: the first divider run (dev/d1.sp, tt, 1200 MHz clock) gave no output edges at all. Every CML line sat at 1.55 V.
- Why: a divider with perfectly matched halves has a balanced equilibrium, and a noiseless transient never leaves it.
- Fix: the bench starts the divider with a 1 fC kick into ip. This is a bench measure only, since mismatch and noise start the real circuit.

## Outputs stuck high after start-up

- What failed: in the first run of both blocks (dev/d2.sp, tt) clk_i and clk_q stayed at 1.8 V and the PLL side never opened.
- Why: the reference-side select flip-flops powered up set, and with ref_clk held high they passed the reference and blocked the PLL request until a reference edge cleared them.
- Fix: nothing in the block, because the logic holds out_en low for many reference cycles after reset. The bench gives four quick reference edges before out_en rises.

## Duty cycle of 43.6% from a complex mux gate

- What failed: with a kit o22ai mux (dev/d2.sp, tt, 1200 MHz clock) the outputs had a 43.6% duty cycle, a high time of 0.72 ns, which is itself a pulse shorter than 0.8 ns.
- Why: the stacked high-threshold PMOS of the o22ai rises far more slowly than its NMOS stack falls, which costs about 6% of duty in that one stage.
- Fix: the mux became two levels of nand2, whose skews cancel. The duty cycle rose to 49.2%.

## Divider failed at the slow corner

- What failed: at ss (1.71 V, 105 C) the divider lost its swing (1.36 to 1.53 V) and ran at the wrong frequency (ss/seq_pd.sp, first version, and dev/d1_ss.sp).
- Why: the clock switches are stacked under the input pairs. With regular-threshold input pairs the common source sat near 0.6 V, so the tail node fell to 0.3 V and the off clock switch still had 0.9 V of gate drive. Neither latch phase was ever fully off.
- Fix: low-threshold input and cross pairs raise the common source by about 0.3 V. With that alone the divider still failed at ss with a 0.4 V clock (dev/d1_ss0.6e9.sp), because the 4 um clock switches, kept small for the clock pin load, could not steer 0.7 mA. The tails went down to 22 units (about 0.5 mA) with 880 ohm loads, and the divider then worked from 600 to 1450 MHz at all three corners with a 0.4 V clock, and at ss down to 0.35 V.

## I/Q error of 2 to 4 degrees under mismatch

- What failed: with mismatch on (tt, kit mismatch models, seeds 1 to 3) the I/Q error at 1200 MHz reached 4.2 degrees (mm/tt_2, first version).
- Why: two causes, found by taking the phase at each stage. The current-mirror CML-to-CMOS converter had slow, current-limited edges (120 to 190 ps, 20 to 80%) whose slopes follow the mismatch of minimum-length mirrors. The kit cells in the clock path use 0.42 um devices, whose threshold spread in the kit models is about 56 mV, and the final clkinv_2 and clkinv_8 alone added about 0.8 degree each.
- Fix: each CML line is AC-coupled into an inverter biased at a replica's trip point, and the gate, mux and drivers of the clock path are transistors of 4 um and up. A converter test with eight instances on one input (conv/) gave 1.3 to 1.6 ps of delay spread per converter, against 4.8 ps for the mirror converter.

## Duty cycle set by the trip point

- What failed: a first version biased each converter inverter by a resistor from its own output. Under mismatch the duty cycle spread from 31% to 66% (mm/tt_1 to tt_3, since overwritten).
- Why: with a rail-to-rail output the feedback resistor holds the input at the output's mean, not at the trip point, so the duty cycle equals the trip point over the supply.
- Fix: a shorted replica inverter biases all four inputs through 280 kohm.

## Bench start-up left the coupling capacitors off by 25 mV

- What failed: with mismatch the duty cycle spread from 47.6% to 55.3% at 600 MHz outputs (mm/tt_4).
- Why: the coupling capacitors take their charge from the operating point, where a mismatched latch sits at its amplified offset, so each converter input started up to 25 mV from its trip point and settles only in about 25 ns.
- Fix: the bench finds the balanced level of the CML lines in an operating point run and holds all four lines there for the transient's operating point. The spread fell to 49.8% to 52.9%, and a later PMOS change in the converter's second stage centred it.

## Low phase at the slow corner under mismatch

- What failed: with mismatch at ss (five seeds, 1200 MHz clock) the duty cycle reached 52.9% in one sample, a low phase of 0.786 ns against the 0.8 ns pulse limit. Driven by the ring's own buffer, the first cut gave 0.752 ns in the worst of two samples (the ss run of the iq bench, 2 samples).
- Why: each converter inverter slices its CML line at the replica's trip point, and the inverter's offset against its neighbours moves both edges of its output in opposite directions. At ss a 5 mV offset on one converter input moves that output's duty cycle by about 0.3% (the scratch bench below, with ideal CML lines in place of bsc_div2 and 5 mV in series with one bias resistor). The CML lines also rise through their load resistors and fall with the tail current, so a line sliced at its own mean reads 50.5 to 50.8% at ss.
- Fix: the converter inverters and the replica are four times wider (pfet 12/0.35, nfet 8/0.3, four times the current at the trip point), and the coupling capacitors grow to 390 fF with 75 kohm bias resistors, which keeps the 30 ns time constant. On a scratch bench of bsc_bias, bsc_div2 and bsc_outbuf, clocked at 1200 MHz through 500 ohm, the duty spread at ss fell from 0.76% to 0.45% (one sigma over the 32 outputs of 8 mismatch seeds).
- Result: the shortest phase, scaled to a 1200 MHz ring, is 0.813 ns at tt, 0.807 ns at ss and 0.814 ns at ff over 10 mismatch samples each (the tt, ss and ff runs of the iq bench, with the converters biased from their own outputs and the 8 um clock switches). The case stays as the row output_pulse_width. The margin at ss is 7 ps.

## I/Q error read as zero from a skewed Q

- What failed: the first iq figure averaged the Q-after-I delay of rising and falling edges. Q rising at 95 deg and falling at 85 deg (a 47.2% duty) read 0.000 deg, while the strobe uses both edges.
- Fix: iq.phase_error_deg is the worse of the rising-edge and falling-edge errors, over the pair clk_i, clk_q and the pair clk_ib, clk_qb, at both ring frequencies. Each delay is taken against the I period that it starts, because the ring drifts while it settles. A unit test covers unequal rising and falling delays in both orders.

## I/Q error under mismatch, driven by the ring

- What failed: with the ring's buffer driving the divider and both edges judged, the worst sample reads 2.71 deg at tt, 4.18 deg at ss and 2.09 deg at ff, against 2 deg (10 samples a corner, the tt, ss and ff runs of the iq bench, with the wider converters above). Without mismatch the error is 0.35 deg at tt and 0.28 deg at ff (hand runs of the iq bench). The first-cut converters gave 4.96 deg in the worst of two ss samples.
- Why: we split the worst ss sample stage by stage on the scratch bench. The divider's own I/Q error, taken at the differential crossings of its lines, is 0.2 to 0.7 deg. The rest comes after it, from two sources of about equal size.
  - Duty cycle. Each output's duty cycle moves with its converter's offset, so I and Q differ by up to 1.2% in duty cycle, which is about 2 deg between the rising-edge and the falling-edge errors.
  - Path delay. The CMOS path from the line to the pin (converter, gate, mux and two drivers) takes about 400 ps at ss. A mismatch of 1.2% between the I and Q paths is 5 ps, or 1 deg on both edges.
- What we tried on the scratch bench at ss (8 mismatch seeds, worst I/Q error and duty spread):

| Converter | Worst error | Duty spread |
|---|---|---|
| First cut | 5.5 deg | 0.76% |
| Inverters twice as wide | 3.9 deg | 0.47% |
| Inverters four times as wide (now in bsc_outbuf) | 3.1 to 3.4 deg | 0.41 to 0.45% |
| Regular-threshold inverters (pfet 12/0.2 or 16/0.3) | 4.1 to 4.8 deg | 0.75% |
| Cross-coupled latch across each converter pair | 3.8 to 12 deg | 0.4 to 1.9% |
| Mirror-load differential pair in place of the inverters | 4.0 to 4.3 deg | 0.6 to 0.75%, centred at 46.7 to 47.9% |
| CML buffer with 0.6 V swing ahead of the wide inverters | 2.8 deg | 0.33% |
| AC-coupled CML buffer with 0.9 V swing ahead of the wide inverters | 3.0 deg | 0.42%, centred at 47.7% |

  With ideal CML lines of twice the swing, the wide inverters reach 0.12% duty spread, so the converter needs a larger or differential input rather than more area. A latch or a mirror-load pair adds more offset and skew than it removes.
- Fix, first step: each converter inverter is biased from its own output through 12 kohm, 0.5 pF and 12 kohm in place of the replica, so its input settles where the output's mean equals it. The inverter's own offset and its line's uneven edges then cancel, and the four duty cycles sit within 0.6% of each other. With the repaired oscillator the worst of 10 ss samples read 1.99 deg (sample 7 of the ss run of the iq bench), met but with no margin.
- Why that sample was still near the limit: split stage by stage (a rerun of its deck that kept every node of the clock path), the divider's own lines already carried -2.15 deg on the rising edges and -1.49 deg on the falling edges. The CMOS path added about 0.3 deg. The ring buffer's differential duty cycle was 49.83%, which is -0.3 deg, so the latches gave the rest. Over the 10 samples the clock's duty cycle explained only a part of each error.
- Fix, second step: the divider's four clock switches went from 4 to 8 um, since their threshold mismatch sets the instant at which each latch takes over. On the same mismatch draws the worst sample fell from 1.99 to 1.24 deg at 1200 MHz and the next one from 1.63 to 1.43 deg. The ring's frequency did not move with the larger clock load (1165.57 and 1165.60 MHz in that sample).
- Result: the row is met at every corner over 10 mismatch samples (schematic, the tt, ss and ff runs of the iq bench with 10 samples).

| Corner | Worst I/Q error | Rising edges, 1200 / 600 MHz | Falling edges, 1200 / 600 MHz | Duty cycle | Shortest phase |
|---|---|---|---|---|---|
| tt | 1.31 deg | -0.57 to 0.98 / -0.64 to 0.52 deg | -0.97 to 1.09 / -1.31 to 0.88 deg | 48.81 to 49.86% | 0.813 ns |
| ss | 1.43 deg | -0.70 to 1.18 / -1.16 to 0.78 deg | -1.13 to 1.43 / -0.78 to 1.02 deg | 48.49 to 49.80% | 0.807 ns |
| ff | 1.34 deg | -0.47 to 0.74 / -1.34 to 0.96 deg | -0.90 to 0.90 / -0.59 to 1.34 deg | 48.86 to 49.98% | 0.814 ns |

  The rising and falling columns are the pair clk_i, clk_q; the worst error also covers clk_ib, clk_qb.

## Bench start-up

- The ring takes about 30 ns to settle from its operating point. Its frequency moved from 1295 to 1220 MHz over the first 13 ns of the tt run, which read as 1 to 2 deg of error against a mean period. The figure now takes each Q delay against the I period that it starts.
- Holding the four CML lines at a level from a first operating point needs `reset` between the two analyses, which cost 8 s a sample. The ring and the divider now start from their own balanced operating point, where each line already sits at its running mean, and a current kick starts each of them.
- The converters' bias feedback settles with a time constant of about 5 ns. With the ring near 1200 MHz and then near 600 MHz in one transient, the change of band left 0.3 to 0.45 deg of unsettled error 15 ns later at ss without mismatch (a hand run of the iq bench with long windows). Each ring frequency now runs a transient of its own from its own operating point, in one ngspice session, with 20 ns of running before its window. Without mismatch the 1200 MHz figures then move by under 0.05 deg from one window to the next, and in a mismatch sample at ss the 600 MHz figures still moved by up to 0.13 deg over the last 3 ns before the window (a 2-sample ss run of the iq bench).
- A larger step does not buy much. At twice the step (25 in place of 50 steps a ring cycle at 1200 MHz) the transient took 2120 time points in place of 3255 but still two thirds of the CPU time, since the edges need small steps anyway, and the errors moved by up to 0.2 deg. The step stays at 50 a ring cycle.

## A mismatch sample with too few edges

- What failed: sample 5 of a 10-sample ss run of the iq bench stopped with "3 I and 2 Q edges; 3 of each are needed".
- Why: the window was exactly three output cycles at the nominal ring frequency, and that sample's ring ran slower than nominal, so the window held only two Q edges after the first I edge.
- Fix: each window now holds three whole output cycles with the ring at the slow end of its 10% tolerance, and the bench stops with an error if the ring is outside that tolerance.

## Ring settings older than the band plan

- The CI run after the oscillator's band capacitors grew by 13% stopped 10 of the 30 iq samples with "the ring runs at 533 MHz, not near 600 MHz" (tt and ff), so iq_phase_error and output_pulse_width had no figure.
- The bench sets band and vtune from a table per corner, and the larger capacitors lowered every band by 6 to 9%.
- The table now holds band 4 at 0.735 V and band 11 at 0.86 V at tt, band 7 at 0.82 V and band 14 at 0.875 V at ss, and band 1 at 0.5 V and band 7 at 0.9 V at ff. Without mismatch the ring runs at 604 and 1194 MHz (tt), 608 and 1189 MHz (ss), and 588 and 1173 MHz (ff). With 10 samples a corner (`signoff sim` of the iq bench) the worst I/Q error is 1.37, 1.44 and 1.22 deg and the shortest phase 0.813, 0.808 and 0.815 ns.
- A table per corner breaks whenever the band plan moves. A short band search inside the bench would not.

## I/Q spread on a second draw of samples

- What failed: a second draw of 10 mismatch samples a corner, kept out of design, read 2.54 deg at tt and 3.26 deg at ss (2 of 30 samples over 2 deg), where the signed-off samples read at most 1.44 deg. The spread at ss was 0.74 deg.
- Why, in the bench: the 600 MHz transient ran at 50 steps of its own ring cycle (33 ps). Against a 4 ps step its errors were off by up to 0.6 deg (sample 4 at tt read -1.366 deg where the fine run reads -0.760 deg). At the 1200 MHz step (16.7 ps) the two agree within 0.05 deg, so both transients now take that step. A 10 ns settle in place of 20 ns left up to 0.7 deg of the converters' uneven start at 1200 MHz, so the settle stays. KLU left every 1200 MHz figure of the 10 tt samples equal to five digits.
- Why, in the circuit: we ran the tt samples 1 to 6 at 1200 MHz with mismatch left on in one block at a time (a local mismatch_factor of 0 in the other subcircuits) and read the spread of each signed error (rising and falling edges of clk_i/clk_q and clk_ib/clk_qb).

| Mismatch on | Spread of the four signed errors |
|---|---|
| every block | 0.64, 0.52, 0.48, 0.91 deg |
| ring and bias | 0.29, 0.37, 0.29, 0.39 deg |
| divide-by-two | 0.27, 0.36, 0.20, 0.39 deg |
| converters | 0.13, 0.25, 0.27, 0.33 deg |
| gate, mux and drivers | 0.19, 0.16, 0.16, 0.13 deg |

- Single offsets without mismatch (tt, 1200 MHz, 10 mV on one gate) moved the errors by about 0.5 deg for a divider clock switch, 0.3 deg for the ring buffer's input device, 0.4 deg on one edge for a converter inverter device, 0.2 to 0.3 deg on one edge for a converter's second stage, 0.1 to 0.2 deg for a divider input or cross device, and 0.6 deg for 5 mV on one divider tail. A load 2% high moved them by 0.1 deg.
- Note that the kit multiplies the threshold mismatch of nfet_01v8 by its length and width factors (about 2.1 at l = 0.15), so a minimum-length regular NMOS matches half as well as A_VT = 3.36 mV um suggests. The clock path's 4 um NMOS and the converters' second stages are of this kind.
- What we tried, on the same samples (tt, 1200 MHz, rms of the four errors over samples 1 to 6 with mismatch in that block alone):

| Change | Divider alone | Converters alone |
|---|---|---|
| as signed off | 0.33 deg | 0.25 deg |
| clock switches 16 um | 0.27 deg | |
| cross pairs 16 um | 0.36 deg | |
| clock switches and cross pairs 16 um, loads 4/8.4 | 0.26 deg | |
| clock switches 16 um, loads 4/8.4, tails 88/1 | 0.26 deg | |
| the same with input pairs 27 um | 0.23 deg | |
| inverters 17/0.5 and 11/0.42 (lvt) | | 0.30 deg |
| inverters 20/0.6 (lvt) and 14/0.3 (regular) | | 0.25 deg, 49.3% duty |

  Regular-threshold inverters (16/0.35 and 10/0.3) put the trip point near 0.72 V and the duty cycle at 56%. A second stage of twice the area (12/0.3 and 8/0.3) left the spread as it was and took the duty cycle down to 46.3% and the shortest phase to 0.770 ns (tt, 10 samples). Its NMOS alone at 8/0.3 (3.3 mV in place of 9.1 mV) read 0.57 to 0.72 deg at tt against 0.52 to 0.82 deg, and the shortest phase fell to 0.810 ns (tt, 10 samples).
- Fix, so far: the divider takes the fifth row (16 um clock switches, 88/1 tails, 27 um input pairs, 4/8.4 loads) and the converters the 17/0.5 and 11/0.42 inverters, whose trip point sits 44 mV lower and centres the duty cycle. Over 10 samples the spread of the signed errors is 0.52 to 0.82 deg at tt, 0.64 to 0.91 deg at ss and 0.43 to 0.69 deg at ff at 1200 MHz, and 0.41 to 0.65 deg at 600 MHz (the tt, ss and ff runs of the iq bench, schematic). The shortest phase rose from 0.813, 0.808 and 0.815 ns to 0.822, 0.823 and 0.826 ns. At tt near 1200 MHz without mismatch the divider draws 0.95 mA in place of 1.04 mA, and the converters' first stages 0.91 mA as before.
- Still failing: on the second draw (seed 2) the spread at 1200 MHz is 0.64 to 0.97 deg at tt, 0.82 to 1.19 deg at ss and 0.51 to 0.69 deg at ff, and two ss samples read 2.23 and 2.32 deg against the 2 deg row. The previous sizes on the same draw and bench read 2.06 deg at tt and 2.54 deg at ss, with spreads of 0.71 to 1.06 and 0.89 to 1.36 deg. Four of the eight spread rows are missed at ss on the first draw. With these sizes and mismatch on in the ring, bias, gate, mux and drivers alone, the spread at tt is still 0.31 to 0.48 deg (samples 1 to 6, 1200 MHz), against 0.24 to 0.53 deg from the divider and converters alone. The rest of the clock path is outside these two blocks, and the single-block spreads add up to less than the whole, so the blocks' shares do not simply add.

## Second attempt: the ring's buffer and the clock path

- What we split: the ring's CML buffer and the clock path after the first converter stages, at tt and at ss on samples 1 to 6 at 1200 MHz. Each hand run leaves mismatch on only in the named devices, which are moved into a wrapper with a local mismatch_factor of 1, and sets it to 0 in every other subcircuit. The columns are the spreads of the rise, fall, riseb and fallb errors.

| Mismatch on | tt | ss |
|---|---|---|
| buffer (pair 6/0.15, tail, loads) | 0.22, 0.27, 0.23, 0.26 deg | |
| second stages, gate, mux and drivers, buffer at 6/0.15 | 0.25, 0.35, 0.23, 0.15 deg | |
| buffer (pair 12/0.3) | 0.14, 0.13, 0.15, 0.16 deg | 0.14, 0.18, 0.15, 0.17 deg |
| ring without its buffer | 0.13, 0.18, 0.16, 0.15 deg | 0.17, 0.17, 0.16, 0.16 deg |
| bias | 0.07, 0.02, 0.05, 0.03 deg | |
| divide-by-two | 0.20, 0.31, 0.22, 0.23 deg | 0.25, 0.38, 0.20, 0.17 deg |
| converters' first stages | 0.18, 0.28, 0.19, 0.16 deg | 0.23, 0.31, 0.27, 0.21 deg |
| second stages, gate, mux and drivers | | 0.34, 0.47, 0.34, 0.24 deg |
| second stages alone | | 0.37, 0.36, 0.34, 0.28 deg |
| gate, mux and drivers alone | | 0.25, 0.20, 0.26, 0.16 deg |
| every block, buffer at 12/0.3 | 0.55, 0.37, 0.26, 0.75 deg | 0.74, 0.48, 0.26, 0.89 deg |

  Note that for fallb the single-group spreads add in quadrature to about 0.4 deg at tt, against 0.75 deg with every block on, so a part of that error comes from the blocks acting together and no single group shows it.
- What we tried, with every block's mismatch on:
  - Buffer pair 12/0.3 in place of 6/0.15 (2.9 mV a device against 5.7 mV at A_VT 5.46 mV um): the rms of the four spreads went from 0.585 to 0.517 deg at tt on samples 1 to 6, the riseb spread from 0.44 to 0.26 deg. The ring at the same band and vtune runs 2% slower (1193.6 to 1170.1 MHz at tt without mismatch), and the ring and bias draw 4.552 mA in place of 4.549 mA.
  - Gate, mux and the drivers' first inverter at twice the width: 0.602 deg rms at tt on samples 1 to 6, no better, and 0.28 mA more.
  - Second-stage NMOS at 8/0.3 with the new buffer: over 10 tt samples (hand runs at 1200 MHz) the spreads read 0.54, 0.60, 0.63 and 0.63 deg against 0.49, 0.50, 0.56 and 0.69 deg, and the shortest phase fell to 0.813 ns. The first attempt saw the same trade.
  - Second-stage NMOS at 6/0.2 with the new buffer (4.2 mV against 6.9 mV at 4/0.15, with the kit's size factors): over 10 samples at 1200 MHz the spreads read 0.50, 0.51, 0.64 and 0.66 deg at tt and 0.61, 0.63, 0.79 and 0.76 deg at ss, against 0.49, 0.50, 0.56 and 0.69 deg and 0.61, 0.61, 0.74 and 0.86 deg. The fallb spread moves into riseb and the shortest phase at ss falls from 0.823 to 0.815 ns, so we kept 4/0.15.
- Kept: the buffer pair at 12/0.3. Over 10 samples (schematic, the tt, ss and ff runs of the iq bench) the spreads of the signed errors are:

| Corner | Rise, fall, riseb, fallb at 1200 MHz | The same at 600 MHz | Worst error | Shortest phase |
|---|---|---|---|---|
| tt | 0.49, 0.50, 0.56, 0.69 deg | 0.31, 0.38, 0.39, 0.50 deg | 1.13 deg | 0.822 ns |
| ss | 0.61, 0.61, 0.74, 0.86 deg | 0.43, 0.46, 0.39, 0.61 deg | 1.43 deg | 0.823 ns |
| ff | 0.37, 0.46, 0.49, 0.57 deg | 0.27, 0.34, 0.36, 0.39 deg | 1.06 deg | 0.826 ns |

  Before the change they read 0.52 to 0.82 deg at tt, 0.64 to 0.91 deg at ss and 0.43 to 0.69 deg at ff at 1200 MHz. The slow-corner band cover falls from 1386 to 1351 MHz (vco bench at ss), against at least 1200 MHz. Near 1200 MHz at tt the bench's supply current is 7.577 mA in place of 7.598 mA (mean of 10 samples at the same band and vtune, the ring 2% slower), and the buffer's tail is unchanged at 0.8 mA.
- Still failing: fallb_1200 at tt (-2.42 deg) and at ss (-3.05 deg), riseb_1200 at ss (-2.26 deg), fall_1200 at ss (2.06 deg) and fallb_600 at ss (-2.08 deg). Every row at ff is met. On the second draw at ss the spread at 1200 MHz is 0.76 to 1.10 deg, and two samples read 2.04 and 2.22 deg against the 2 deg row (2.23 and 2.32 deg before). At ss the converters' second stages are now the largest single group, and their size trades the spread against the shortest phase.
