# Loop bench failures

Short notes on what failed while we brought up the whole-loop bench (benches/loop.py) and its behavioural stand-ins, with the run that showed each one. Runs are named by what they ran and at which corner. Their folders are not part of the repository.

## Behavioural oscillator stopped the first run

This and the next note concern the first behavioural stand-ins, one for each block, which were replaced later by the event-driven ring and dividers of the settling run (benches/behav/behav_ring.spice). The first behavioural run ended before any transient. The XSPICE d_osc model in behav_vco printed "Error: frequency 0 is not positive" while the operating point was still being found, because its control node starts at 0 V, and the bench treats every ngspice error line as a failed run. We now offset the oscillator's table by 1 kHz and subtract the same 1 kHz in the control expression, so the model never sees zero and the frequency is unchanged. Shown by the first run in behav_tt.

## Behavioural oscillator silent after destroy

With several analyses in one ngspice session, the d_osc ring ran in the first analysis and stayed still in every later one when the plots were deleted with `destroy all` between them. Without `destroy all` (or after `reset`) it runs every time. The bench no longer deletes plots. Shown in scratch (osc2.sp) and behav_tt.

## Parsing the transistor core cost 70 s a deck

ngspice expands subcircuits in a time that grows with the square of the device count. One bsc_vco takes 2 s, four take 20 s, and the core with every block but the bias took 70 s of subcircuit expansion and 20 s of parsing for each deck (hyb_all_but_bias, band08.sp with `rusage`). With a deck for each band trial, each control voltage and each run, parsing alone came to about 15 minutes. The bench now parses the core once into one ngspice session (pipe mode) and sets every source between analyses with `alter`. The open-loop measurements share one transient, which is paused, altered and resumed, so the ring starts up only once. The filter's start state is set through switches that let go at 1 ps, because an `.ic` value cannot be altered between analyses. The whole core now parses once in 68 s (tt).

The session needs ngspice's output line-buffered (stdbuf), otherwise its closing echo can sit in the pipe buffer and the bench waits for ever. The end of each command is found by a numbered echo on a line of its own, because the echoed command line ends with the same text.

## Transistor ring needs 30 ns to settle after start

From its operating point the bsc_vco ring (band 12, 0.75 V forced) ran at a period of 739 ps after 6 ns, 733 ps after 15 ns and 729.6 ps after 50 ns, with ring_low and tune_mirror drifting by 7 mV and 2 mV over that time (hyb_all_but_bias, settle.sp). A 10 ns window after 8 ns of start-up read the frequency 0.7% low, about 20 mV of control voltage, far outside the 2 mV the start state needs. After a step of control voltage while running, the period settled within about 5 ns (scratch, resume.sp). So the bench starts the ring once, allows 30 ns, then measures every band and control voltage of the search and the lock-voltage refinement 5 ns after its step. For the same reason the loop run holds div_rst for its first 30 ns, so the first feedback edge and the first reference edge come after the ring has settled. In the tt run the ring period was 845 ps at 5 ns and 834 ps at 30 ns, and start_freq_ppm over 30 to 45 ns read −378 ppm (tt).

## Offset with behavioural dividers driving the transistor detector

With the transistor detector, pump and filter in the behavioural loop (hyb_lf_pfd_cp), the feedback edge settled 68 to 74 ps late over cycles 28 to 40. In the all-transistor run the residual is 5 to 17 ps over cycles 19 to 40 (tt), so most of the 70 ps comes from the behavioural feedback driver (a 40 ps linear ramp through 200 ohm) against the kit inverters of the reference, not from the detector and pump. A hybrid run with behavioural dividers must not be read for static offset.

## Residual drift in the transistor run

In the tt run, vctrl settled 2 mV below the lock voltage measured open loop (0.8465 V) and was still falling by about 0.1 mV every 100 ns at the end, while the phase error rose from 5 ps at cycle 19 to 17 ps at cycle 40 (tt). That is what a ring still speeding up slowly would do, and it matches the slow tail above, but we have not separated it from a leakage on vctrl. phase_error_ps was 17.1 ps, inside the 100 ps limit.

## CPU time of the transistor loop run

The tt run took 3215 CPU-seconds (53.6 minutes), against 25 in the plan and the 45 minutes the sign-off tool allows the bench. The 835 ns run itself took 2632 s for 51,700 time points (51 ms a point at 4.3 Newton iterations). The rest was 68 s of parsing, 225 s for the band search, 126 s for the lock voltage, 9 s for the pump and 153 s for the alignment pre-run. With every block but the bias, one iteration took 9.5 ms of device evaluation and 4 to 5 ms of matrix work with the default Sparse solver (hyb_all_but_bias, solver_sparse.sp). KLU cut the matrix work to 1.6 ms an iteration, so the bench uses it. The time points are set by the 17 ps maximum step, so the run cannot shrink much without a coarser step, fewer devices or the specification's split into a behavioural settling run and ten transistor cycles.

On the ring alone, `.option bypass=1` cut the iterations by 9% and the device evaluation by 25%, but moved the frequency by 0.05% (scratch, solv_o.sp). In the whole core it moved the lock voltage from 0.8465 V to 0.8383 V and put the ring 8.7% off at the start of the pre-run (tt_bypass, stopped after the pre-run). The bench does not use it.

## First feedback edge one ring period off at ss

At ss the loop bench found band 13, code 34 and a lock voltage of 0.918 V, but the first feedback edge of the loop run came 834 ps (one ring period) after the reference edge that the alignment pre-run had placed it on, and the bench stopped with an error after the run (start_phase_ps 834, peak 1608 ps, 121 ps over cycles 31 to 40; sign-off simulation of the loop bench at ss in a clean clone). The pre-run and the run released div_rst at the same time, and a release close to a prescaler edge can shift the first frame by one prescaler decision. They also each started from an operating point of their own, the pre-run with pump_en low and the run with it high, each solved from where the previous analysis had left the circuit. The CML prescaler has no reset, so its state after the operating point is whatever the solver lands on, and another state moves every feedback edge by whole ring periods. We did not find out whether that or the release of div_rst gave the 834 ps.

Rather than making two starts agree, the runs now have one start. The closed-loop runs (the whole 40-cycle run and the ten transistor cycles) continue the open-loop transient of the band search and the lock voltage, in which the ring, the prescaler and the counters have run since div_rst fell at 30 ns. The reference is placed on a feedback edge predicted from the running divider: the last feedback edge, 24 ring edges to a frame, the ring's period at the lock voltage and the measured ring-to-feedback delay. Its source delay comes from one reference edge at 5 ns in the same transient. No second operating point and no second release of div_rst take place. The pump stays enabled throughout, with the filter nodes held, so pump_en never rises in the run. The first reference edge resets a detector whose dn has been high since the last feedback edge, and the held nodes are let go 2 ns after it.

## Hand runs stopped by a model check at ss

The first hand run of the new bench at ss stopped in the open-loop transient with "Fatal error: detected during BSIM4v5.5.0 parameter checking" for the kit's high-Vt PMOS in the detector's dlygate4sd3 delay cells (Dsub −0.14, Pclm −0.19 at 105 °C; hand run of the whole 40-cycle stage at ss). Under the sign-off tool the same deck runs, because its ngspice start-up file sets ng_nomodcheck and ngbehavior=hsa. A hand run (`--corner`) now writes the same start-up settings into its run folder, so that hand runs and sign-off runs read the kit alike. The tt development run of the loop stage was made before this change.

## Divide-by-two silent in the open-loop run

The next hand runs of the whole 40-cycle stage at ss and ff stopped after 20 CPU-minutes, at the end of the open-loop part, because the bench timed the divide-by-two at clk_i, and the output block's lock gate stays shut while no reference runs. The model's divide-by-two delay is now read at the divide-by-two's CML output (ip against in), and only in the loop stage, which writes the model's parameters. The whole 40-cycle stage no longer measures anything that its own figures do not use.

## Whole 40-cycle transistor runs after the fix

We ran the whole 40-cycle stage (`make loop-full CORNER=...`, the same as `python3 benches/loop.py --stage full --corner ... --dir ...`) once at each corner by hand, ss and ff side by side and tt after them, on the current oscillator and pump. Each run continued its open-loop transient as described above. Every figure is from the schematic.

| Corner | Band | Code | vlock (V) | Start (ps) | Peak (ps) | Cycles 31 to 40 (ps) | Correction (ps) | vctrl rise (mV) | Count errors | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 27 | 0.8467 | −1.7 | 839 | 33.1 | 230 | 18.9 | 0 | 13.38 | 3476 |
| ss | 13 | 34 | 0.9176 | −4.1 | 856 | 86.6 | 186 | 28.1 | 0 | 10.61 | 3170 |
| ff | 6 | 23 | 0.8827 | −0.2 | 833 | 92.9 | 236 | 14.1 | 0 | 17.38 | 3994 |

The start came within 5 ps of the reference at every corner, so the ss start is mended. All three meet the 100 ps limit, but ss and ff leave little margin, for two different reasons:

- At ss the error was still on its way back at cycle 40 (−87 ps at cycle 31, −75 ps at cycle 40), with vctrl 3 mV below the open-loop lock voltage and still falling by about 0.06 mV a cycle. This is the slow drift of the ring that the tt run already showed, larger at ss.
- At ff the error rose to 80 ps late by cycle 20 and then sat at 84 to 95 ps, a static offset of the detector and pump at code 23 rather than a tail. The spo bench covers it.

The power at ss and ff is printed for the record; the specification's power row is at tt only.

## Settling run blind to the ring's slow drift

At ss the settling run read 11.7 ps over cycles 31 to 40, where the whole 40-cycle transistor run read 86.6 ps (`signoff sim` of the loop bench at ss in a clean clone, and the whole run above). The first ten cycles agree closely between the two, and the difference grows only after cycle 15. The behavioural ring is fitted in 8 ns windows 5 ns after each step of the control voltage and a tuning pole of 91 MHz (ss), so it has no mode slower than a few nanoseconds, and the transistor ring's slow drift cannot appear in the settling run. The ten transistor cycles are too short to show it. The lock rows therefore pass with more margin in the settling run than the transistors have, and the whole 40-cycle run stays the check of the tail. A slow mode in the behavioural ring, fitted from a longer open-loop window, would close the gap, at about 1.5 CPU-minutes for each extra 30 ns of open-loop transistor run.

## Behavioural feedback stage a little slow

The kit register and buffer after the behavioural divider took 480 ps from its clock edge to fb_clk at tt and 662 ps at ss, against 467 ps and 642 ps from the prescaler output to fb_clk in the transistor core (loop bench at tt and ss). The behavioural clock edge has the measured fall time of the prescaler output, but the kit register sees a lumped 13 fF for the other counter flops' clock pins and no other load. The extra 13 to 20 ps is a fixed delay inside the loop, so it moves the ring's phase against the feedback edge and not the phase error. The settling replay takes the behavioural stage's delay, the ten-cycle replay the transistor one.

## Loop bench over its CPU plan at ff

The loop bench took 1817 CPU-seconds at tt, 1573 at ss and 2054 at ff (`signoff sim` of the loop bench in a clean clone, on a machine shared with other runs), against about 1500 in the plan. By step:

| Step | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| Parse of the core | 5.9 | 4.7 | 6.2 |
| Band search | 277 | 224 | 318 |
| Lock voltage | 134 | 113 | 147 |
| Pump code and lock point | 52 | 47 | 56 |
| Fits (pole, vtune load, filter) | 26 | 30 | 31 |
| Settling run | 455 | 370 | 461 |
| Replay of the settling run | 0.5 | 0.4 | 0.4 |
| Ten transistor cycles | 866 | 784 | 1035 |
| Replay of the ten cycles | 0.3 | 0.3 | 0.4 |

The ten cycles and the open-loop part run the whole core at the 17 ps step, and every one of these steps took 30 to 40% longer at ff than at ss. The tt development run, made before the filter fit, the replays and the sign-off start-up settings were added, took 1424 s. The settling run took 18,396 time points at tt, about 8,000 of them set by its 100 ps step limit and the rest at clock edges. The parse took 4 to 6 s with the sign-off tool's start-up settings (ng_nomodcheck and ngbehavior=hsa), against 64 s in the tt development run without them. The row plan_loop_cpu stays in signoff/pending.

## Open-loop frame read as a miscount at ss

The first CI run with the repaired oscillator stopped the loop bench at ss with "1 of the open-loop feedback periods do not hold 24 ring periods". In that run's open-loop transient the frame from 33.5 to 59.4 ns held 25 ring edges between its feedback edges. The band search stepped from band 8 to band 12 inside it, and the ring to feedback delay is about 1010 ps at ss, longer than a ring period of band 8. The count between two delayed feedback edges then takes in one ring edge more at the faster end, although the divider counted 24. The frames are now counted between the ring edges that caused the feedback edges, a quarter ring period after each, and the same transient reads 24 in every frame. A unit test steps the ring inside the delay.

## Whole 40-cycle transistor runs on the repaired blocks

We ran `make loop-full` again at ss and ff by hand, on the repaired oscillator, pump, divide-by-two and outputs, before the preset path moved onto C2's node alone (the tt run was stopped to leave the cores to a CI run). Every figure is from the schematic.

| Corner | Band | Code | vlock (V) | Start (ps) | Peak (ps) | Cycles 31 to 40 (ps) | Correction (ps) | vctrl rise (mV) | Count errors | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 15 | 32 | 0.7147 | −2.7 | 999 | 42.0 | 29.5 | 40.2 | 0 | 14.37 | 3326 |
| ff | 8 | 19 | 0.7628 | −3.3 | 857 | 27.3 | 242 | 18.0 | 0 | 23.47 | 4353 |

Both runs meet the 100 ps limit with more margin than on the earlier blocks (86.6 ps at ss and 92.9 ps at ff). The ff offset of 84 to 95 ps is gone with the repaired pump, and the run settles at 27 ps. At ss the feedback settles 42 ps early, close to the pump's own offset at ss with its larger down current (1.61 against 1.84 uA a unit at code 22 in the model bench's fit).

At ss the correction over cycles 1 to 3 was only 29.5 ps, under the 100 ps of the correction rows, although vctrl rose by 40 mV. vctrl fell by 21 mV between the reference edges of cycles 0 and 1, where the phase error was still −2.7 ps, so the error kept growing to 999 ps in cycle 2 before the loop pulled it back. At ff the same step was 3.6 mV. The next section gives the cause and the fix.

## Ten transistor cycles at ss miss the correction

In the CI run the ten transistor cycles at ss read a correction of 77.4 ps, against 100, and a model error of 27.0%, against 20 (loop bench at ss). vctrl fell from 0.7149 V to 0.6991 V between the reference edges of cycles 0 and 1, while the phase error was −0.9 ps. The error therefore grew to 944 ps in cycle 2 before the loop pulled it back. The model, replaying from the measured start state, has no such fall and leads from cycle 1. The 40-cycle run above shows the same fall at ss.

- In the CI run's transient the fall began exactly when the hold switches let go of the filter, 2 ns after the first reference edge, and lasted about 3 ns. It took about 35 fC out of C1 and C3, although the detector's pulses had ended more than a nanosecond before.
- The bench ran its open-loop search with pump_en high. With the reference stopped and the feedback running, dn stood high for microseconds, and the NMOS units carried their full current into the hold switches. With the pump disabled during that pulse the fall is gone (below), so the charge comes from the pump after the long pulse. We did not probe the pump's inner nodes in these runs, so the node that carries it (the NMOS source or cascode nodes returning to their parked state are the likely ones) is not shown.
- The sequencer keeps pump_en low while the preset holds the filter and raises it on the edge that ends the preset. The bench now does the same: pump_en stays low through the open-loop run and rises with the release of the filter.
- With that change the loop bench at ss, run by hand, reads a ten-cycle correction of 198 ps and a model error of 15.1% over the ten cycles, and vctrl moves by less than 0.1 mV between cycles 0 and 1. At tt the same runs read 222 ps and 11.1%, and at ff 232 ps and 5.4%, against model errors of 13.3% and 7.5% in the CI run. In the chip a dn pulse with the pump enabled lasts at most one reference period, so the after-current adds to the first cycle slips of an acquisition and does not act at lock.

After the fix we ran the whole 40-cycle stage again by hand (`python3 benches/loop.py --stage full`), at ss on the detector before its redesign, and at tt and ff on the redesigned detector. The pump, filter and oscillator were the same in all three. Every figure is from the schematic.

| Corner | Band | Code | vlock (V) | Start (ps) | Peak (ps) | Cycles 31 to 40 (ps) | Correction (ps) | vctrl rise (mV) | Count errors | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 15 | 31 | 0.7150 | −1.0 | 824 | 46.0 | 198 | 22.0 | 0 | 14.54 | 3350 |
| tt | 11 | 27 | 0.9274 | −0.8 | 817 | 4.4 | 218 | 20.5 | 0 | 19.24 | 3689 |
| ff | 8 | 19 | 0.7629 | +1.0 | 827 | 58.5 | 220 | 13.7 | 0 | 23.86 | 4536 |

The three runs meet the 100 ps limit and the correction of 100 ps. At ff the feedback settles about 55 ps late and stays there over cycles 24 to 40, which is a static offset, not a slow tail. The earlier ff run on the old detector settled at 27.3 ps, so the redesigned detector's edges move the pump's own share at ff by about 30 ps. The spo bench at ff shows the same sign (its worst cases are at code 63 and 0.5 V).

