# Model and fit failures

Short notes on what failed while we brought up the real-number model (model/) and its fits (bsc/fits.py), with the run that showed each one. Run folders are kept outside the repository.

## The whole band table cost too much

The first table simulated all 16 bands at every grid level, with the ring driving the real prescaler and divide-by-two. A time point of bsc_vco on bsc_bias with these loads costs 6 to 12 ms (about 3.8 iterations), so the 16 bands came to about eight CPU-minutes, the whole budget of the model bench (first tt run of the model stage, band groups of four). Capacitors in place of the prescaler and divide-by-two saved only a quarter (scratch runs of band 8 at 0.85 V).

The tt run also showed that every band has the same shape: the frequency over its value at 0.85 V agrees between bands 0 to 7 within 0.2% at every level, and within 0.5% up to band 10. So only bands 0, 5, 10 and 15 now run the whole grid. The other bands run the four preset voltages (0.55, 0.70, 0.85 and 1.15 V), which set the band search, the gain calibration and the release, and their remaining grid points follow the shape of the two whole-grid bands around them. Band 0 runs alone on a slow guess, and every later group is planned from the bands below it, so the windows hold about three periods and no more.

## The divider with the output block cost more than the table

A divider run with the output block on the divide-by-two took 49 ms a time point and 274 s for two short runs (tt, divider run of the model stage). The output block's coupling capacitors need about 25 ns before its gate opens, and its drivers swing 100 fF loads. Its gate also stayed shut because its bypass flops power up in an unknown state, which four quick reference edges clear.

The divider limit now runs in its own short deck without the output block: band 15 with vtune at the supply, the counters at N = 13. The divide-by-two's delay is read at its CML outputs during the pole steps, where it loads the ring anyway, and the output block's own delay is left out of the model. With the counters in the last band group instead, that group took 307 s, because the counter cells run for the whole group.

## First pole fit read the previous band

The first pole fit drew its line before the step through the last 12 ring edges, which reached back into band 10 at the supply. It found the ring 110 MHz faster before the step than after it and stopped ("the ring frequency does not follow the control steps", tt). The line now takes only the edges within 10 ns before each step, and the pole has a run of its own. The pole at tt is 123 MHz (about 1.3 ns).

## Table levels read before the tuning path settled

At ss the tuning pole is 74 MHz (2.2 ns), and a level read two ring periods after its step still held about 15% of the step, up to 1% of frequency, low on rising staircases and high on falling ones (ss run of the model stage). A fit of each level's cycles to a final value and an exponential tail did not mend it: the tail ends sooner than the pole's lag suggests, because the tuning path is not a single pole, and with four or five cycles the fitted tail overshot by up to 8%. The pole now runs first, on its own, and every level of the table waits three of its time constants as well as two periods.

## The preset path drives vctrl and C2's node from one weak node

At tt, a step of the preset from 0.70 to 1.15 V settles C2's node with a time constant of 312 ns, not the plan's 140 ns, and vctrl stays only 20 to 28 mV above C2's node all the way, because both hang on the same preset node behind the ladder (filter run of the tt model stage). vctrl is at 1.03 V 320 ns after the step.

The model puts preset_r_ohm between the preset voltage and each of vctrl and C2's node. Fitted to C2's time constant (10 kohm), its vctrl jumped to 0.82 V within 5 ns, far ahead of the transistors. The fit now takes the resistance whose vctrl follows the simulated vctrl best in the least squares over 700 ns, which gives 15.7 kohm and 30 mV rms at tt. The model's vctrl still settles somewhat faster early and slower late than the transistors'.

## Icarus traps met

- A `case` statement on a string selected the first item whatever the string (Icarus 13). The test cases use `if` on strings.
- `$sscanf` with `%d` reads underscores as part of a number, so `vco_hz_3_11` scanned as 311. The parameter reader matches keys against formatted names instead.
- Automatic functions and loops over arrays cost about 100 µs an event. The filter keeps the network in use in scalars, and the oscillator plans one wake-up a ring cycle, each carrying its own number so that a replanned one finds an earlier one stale. A 25 µs lock now takes about 2 s.

## A feedback edge landed inside the divider's reset

With the parameters fitted at tt, the logic bench's power-down case stopped locking after the power-down in LOCKED: the band search read no feedback edge at all, ended in band 15 and set cal_fail (logic bench on the tt file of the model stage). The divider model put each fb_clk edge on a delayed non-blocking assignment. A rising edge scheduled less than div_delay_s before div_rst rose landed inside the reset, so fb_clk was still high at the release, the first frame's rising edge was lost and the ratio was never reloaded. The hand-written file's 1 ns delay had missed this timing by chance. Each edge now goes out through a task that drops it when div_rst has risen since it was scheduled, and the model's divider case checks a reset placed half a delay after a frame's last ring edge.

## Model bench CPU above the plan

The model bench took 11.3 to 15.3 CPU-minutes a corner on a loaded machine against the plan's 8 (tt, ss and ff runs of the model stage), and 9 to 12 of them were the tuning pole and the band table. Every level of the table was tied to the step limit of its group's fastest level, 50 points a ring cycle. We tried three cuts on the tt run's saved decks:

- 30 points a cycle read the table 0.03 to 0.2% slow against 50 and cut the time points by 40%. The error grows with frequency inside a group, so it tilts the local gain by up to 1%.
- Reading each level after two of the pole's time constants instead of three, with the single-pole tail of the previous level subtracted, disagreed with the three-constant reading by 0.1 to 0.3%, and by up to 0.9% after the step up from 0.3 V. The tuning path is not a single pole there.
- 40 points a cycle read the table within 0.12% of 50 (median 0.03% slow) and cut the time points of the table and the divider by 20%. We kept this one.

The CPU a run still follows the machine's load more than the bench: the same tt fits took 8.1 CPU-minutes on a quieter machine and 11.7 on a loaded one.

## A 16-cycle band window keeps bands that GAIN can barely bracket

To shorten the lock time we tried a band search that counts the feedback for 16 reference cycles and keeps a band while its count is at most 16. A count may be one edge off, so a band up to 1/16 (6.25%) fast at 0.70 V can be kept. Every band rises only 6.1 to 7.0% from 0.55 to 0.70 V in the tables fitted at tt, ss and ff, so such a band runs within a fraction of a percent of the target at GAIN's 0.55 V preset, where a little more would make c_lo exceed the window and force a GAIN repeat. Over every count that the windows allow, the closest case came to 0.9% at tt (N = 16, band 8, lock at 0.57 V) and 0.4% at ss. Keeping a band only while its count is at most 15 moves the doubt to the other side, where a band's 1.15 V frequency is only 5.2 to 7.1% above the next band's 0.70 V frequency, and that fails too. No threshold on a 16-cycle count leaves room on both sides.

A 24-cycle search left 2.2% at ss, but it kept band 15 for N = 24 in the logic bench's lock_loss_relock case, with the ring scaled to 0.8 and band 15 2.4% fast at 0.70 V. The loop then locked at 0.64 V with code 29, and the case's 10% ring step while locked drove the outputs to a 1.656 ns period before the lock gate closed, under the bench's 1.658 ns. The 28-cycle search kept band 14 there (1.664 ns) and leaves 2.9% (ss) to 3.4% (tt, ff) between the lower count and a repeat, so we use 28 cycles. Note that band 15 at 2.4% fast lies inside the one-count doubt of any window under 42 cycles, the old 32-cycle one included, so that case passes on the count it happens to read.

The GAIN window went from 256 to 64 cycles. A difference of 12 to 15 counts then moves the code by about 7% a count, and with every count outcome the reset CALK of 169 let the lowest bandwidth at ss fall to 1.48 MHz. CALK 186 keeps every outcome within 1.67 to 2.62 MHz and at least 50.8° at tt, ss and ff. These results come from a sweep of the sequencer's windows with the logic around the model in Icarus, on the parameters that the model bench fitted at tt, ss and ff, and from the counts enumerated over the fitted tables. The sweep and the enumeration were hand runs of a design script that is not part of the project. The model bench's own runs at tt, ss and ff then read the chosen setting (9.54, 9.84 and 9.32 µs worst over N).
