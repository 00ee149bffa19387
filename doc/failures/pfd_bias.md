# Detector and bias: what failed first

These are the design failures we met on bsc_pfd, its bench benches/pfd.sp and bsc_bias, with the run that showed each one. All runs are schematic.

## Detector reset too short and outputs skewed

- The first detector stretched its reset with two kit inverters. The pfd bench at tt read a 288 ps reset pulse against the 400 ps we want, and upb crossed 13 ps before up on the rising edge and 29 ps after it on the falling edge.
- The inverters add only about 60 ps, and the upb path (an inverter and a transmission gate) was faster pulling down than pulling up.
- We put a sky130_fd_sc_hd__dlygate4sd2_1 in the reset path and skewed the upb inverter (n 0.95 um, p 3.4 um). A sweep of those two widths at tt, ss and ff picked the pair that keeps both crossings within 10 ps at all three corners.
- The pfd bench then read a 397 ps reset and 3.5 ps and 0.04 ps of skew at tt.

## Far flag threshold too low

- With five delay cells before each sampling flop (2.0 ns of chain), the flags switched between 1.0 and 1.2 ns of offset at tt in a sweep of the feedback offset.
- The chain must cover the flop's clock-to-q and the reset pulse as well as the 1.5 ns threshold.
- A third dlygate4sd3_1 brought the chain to 2.3 ns and the threshold to between 1.4 and 1.5 ns at tt and ss. At ff it stays between 1.1 and 1.2 ns.

## Bench too slow and measures printed twice

- The first bench ran five detectors side by side in one transient, with staggered edges. It took 742 CPU seconds at a 5 ps step and still 201 CPU seconds with looser step control, because every detector was solved at every other detector's edges.
- With `run` in its control block and `.meas` cards, ngspice printed each measure twice, and the second pass reported every `param` measure as failed. A measure that fails once is not judged.
- The bench now runs one detector five times in succession (`alterparam` and `reset`), with `meas` and `print` inside the control block and no `.tran` card. It takes 16 to 27 CPU seconds at tt, ss and ff.
- A 100 ps maximum step with the default step control measured the reset 27 ps long and the skew 12 ps high compared with a 5 ps step. The aligned case therefore sets `trtol=1`, which agrees with the 5 ps run within 1.5 ps.

## Bias slow to start after power-down

- The first bias had a 0.5 uA amplifier tail and no start-up help. In a transient at tt, ib_cp was still at 11 nA 1.1 us after pd fell, because the tail had to slew about 1.7 pF on gate_p down from vdda.
- We raised the tail to about 2 uA and added an inverter on res_top that pulls gate_p down until res_top passes about 0.5 V. The loop gain (broken at the sensing gate) keeps 63 degrees or more of phase margin at tt, ss and ff.
- ib_cp now settles within 1% in 160 to 220 ns after pd falls at tt, ss and ff, inside the sequencer's 16-cycle BIAS state.

## Ladder taps high

- With a 20 um power-down switch under the ladder, the taps read 3 to 6 mV high at tt.
- We doubled the switch width, and the taps now read 0.553, 0.703, 0.852 and 1.152 V at tt.

## Preset tap too soft at ss

- The 0.85 V tap of the 36-unit ladder had a Thevenin resistance of 2.22 kohm at ss, over the 2 kohm that the preset path allows.
- The units went from 211 to 175 ohm (l = 1.80 um), which adds about 50 uA of ladder current. The switch under the ladder went to 48 um so that the taps keep their 2 to 3 mV lift.
- An operating point with 10 uA drawn from the tap reads 1.57 kohm at tt and 1.84 kohm at ss, with taps of 0.553, 0.703, 0.852 and 1.152 V at tt.

## Oscillator current too small to settle its filter

- The oscillator's fixed ring current now comes through a filter of about 2.5 Mohm and 20 pF, which settle bypasses during BIAS. With 20 uA from ib_vco the gate took over 600 ns to slew and settle.
- ib_vco is now ten units (100 uA at tt, 81 uA at ss). The other outputs keep their values.

## Skew between up and dn in mismatch samples

- Mismatch samples of the spo bench put the width of up less the width of dn between -27 and +38 ps at tt, against 0.3 ps without mismatch. In the worst sample the two dfrtp_1 flops differed by 18.4 ps in clock-to-output and 10.5 ps in reset-to-output delay, and the minimum-size up and dn drivers added 7.0 ps.
- The kit's threshold mismatch grows as 1/sqrt(W*L), and for nfet_01v8 it is scaled up further below about 0.5 um2, so the 0.42/0.15 devices inside the flops have tens of mV of sigma. Each flop also puts several gates between the clock edge and its output.
- The flops gave way to a dynamic edge-triggered stage on each side (a primed node, a two-high pull-down and a release device), with a shared reset from an and2_2 of both outputs. The devices that time the edges are 0.9 to 2.4 um2 (0.3 um long). The final up and dn drivers went to 0.3 um length at the old strength, and the inverters ahead of them stay at 0.15 um but twice as wide or more. The overlap is now set by the loop through the reset gate, so the dlygate4sd2_1 is gone.
- The design deck benches/pfd_skew.sp drives the detector at zero phase from two buf_2 cells, as the spo bench does, with 20 fF and 3 fF on each output. It prints the widths, the skew, the difference of the two input edges (set by the clock buffers) and the detector's own skew, which adds that difference back. We ran it by hand with the kit's mismatch section and the seeds 1 to 10 that the sign-off tool gives its ten samples, two runs at a time, at tt, ss and ff for the old and the new detector.

| corner | detector skew before: mean, sigma, worst (ps) | detector skew after: mean, sigma, worst (ps) | skew with buffers after: sigma, worst (ps) |
|---|---|---|---|
| tt | 1.6, 11.7, 21.6 | 0.1, 3.3, 7.6 | 5.4, -7.8 |
| ss | 1.3, 16.7, 28.7 | 0.1, 4.5, 10.3 | 8.2, -12.0 |
| ff | 1.3, 9.3, 18.4 | 0.1, 2.5, 5.7 | 4.2, -5.8 |

- The two buf_2 clock buffers now set most of the skew that the pump sees in this deck. Their own input-edge difference has a sigma of 5.2, 7.8 and 4.0 ps at tt, ss and ff.
- Ten samples leave a sigma uncertain by about a quarter. The same seeds read 3.0, 3.5 and 2.5 ps of detector sigma before the pull-ups of the next section went in, which changed the draw of every device after them.
- Without mismatch the same deck reads the figures below.

| corner | overlap before / after (ps) | ref to up before / after (ps) | up rise, upb fall crossing before / after (ps) | up fall, upb rise crossing before / after (ps) | up 10-90% edge before / after (ps) | upb 90-10% edge before / after (ps) |
|---|---|---|---|---|---|---|
| tt | 391 / 394 | 427 / 326 | 1.5 / 13.9 | -5.3 / 0.0 | 125 / 121 | 166 / 158 |
| ss | 567 / 531 | 578 / 404 | -13.0 / -11.3 | -1.3 / 0.2 | 161 / 153 | 252 / 242 |
| ff | 281 / 309 | 340 / 260 | 8.2 / 23.4 | -2.1 / 2.6 | 103 / 95 | 114 / 106 |

- The pfd bench meets all its rows at tt, ss and ff, with a reset of 399, 537 and 313 ps. With the fault far_flag_undelayed applied, far_up stays clear at 5 and 15 ns of lag at tt, so the fault is still caught.
- Two mismatch samples of the spo bench at tt (samples 1 and 2 of the sign-off tool) read 45.0 and 35.1 ps of offset, with a skew term of -6.1 and -1.2 ps and an overlap of 417 and 414 ps. The rest of each offset is the pump's. These samples are not the earlier samples 1 and 2 device for device, because the detector's new devices shift the draw.
- The up rise and upb fall still drift apart at ff, by 23 ps in this deck and in the pfd bench, against 8 ps before. A weaker n device in the upb inverter moved the crossing down but spread it further over corners (48 ps from ss to ff against 24 ps in one pair of nominal runs), so we left it 14 ps positive at tt.
- The detector now draws 53 uA at tt in the pfd bench against 35 uA before, from the larger gates. The delay from ref to up is 80 to 175 ps shorter. The model bench fits pfd_delay_s from the detector at every run, so its model takes the new delay up without a change.
- A sweep of the feedback offset in steps of 0.1 ns puts the far-flag threshold between 1.6 and 1.7 ns at tt, 1.5 and 1.6 ns at ss, and 1.0 and 1.2 ns at ff, against 1.5 to 1.6 ns at tt for the old detector in the same sweep. A clkdlybuf4s25_1 as the last delay cell brought tt to 1.4 to 1.5 ns but put ff below 1.0 ns, so the delay chain is unchanged.

## Detector not idle at the operating point

- The first dynamic detector stopped both tt samples of the spo bench with "the detector is not idle at the operating point", at different cases in the two samples.
- With ref low, set_up is held only by off devices, so the operating point could leave it low, which holds up high. The same state is a real one in operation, when the feedback edge comes more than half a period late.
- Each set node now has a pull-up of two 0.42/20 um PMOS in series with their gates on vssd, about 0.2 to 0.4 uA over corners, which leaves idle as the only operating point. In a hand run of the 15 ns lag case set_up stayed below 0 V over the 5 ns it floats low, at ss and at ff, and prime_up stayed below 0 V over the 8.5 ns before ref falls at zero phase.
- The two spo samples then ran through, with the figures above.
