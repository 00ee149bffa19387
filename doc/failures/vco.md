# bsc_vco design failures

These are the problems we met while bringing up the oscillator, in the order we met them. Runs are schematic simulations kept in the oscillator's run folder outside the repository.

## Degenerated NMOS straight on vtune

- What failed: the first V-to-I was an NMOS with a res_high_po source resistor, gate on vtune. In a DC sweep at tt it passed 10 uA at 0.4 V and only 73 uA at 0.5 V, and the gain rose steeply up to 0.7 V, so the lower part of the 0.5 to 1.2 V range had almost no linear gain.
- Why: nfet_01v8_lvt with W/L = 20/2 needs about 0.65 V of Vgs at 100 uA in these models, and its weak-inversion slope is shallow. At 0.5 V on the gate the source sits near ground, so the resistor carries nothing and the device runs in weak inversion. The PMOS mirror diode of the first cut also needed about 1 V of Vsg, which pushed the NMOS into triode at the top of the range.
- Fix: a PMOS follower in its own well lifts vtune by about 0.4 V before the degenerated NMOS (lvt, W/L = 20/1), and a fixed 60 uA sink on the source node keeps that NMOS conducting at the bottom of the range. The mirrors use wide lvt PMOS at L = 0.5.
- Shown by: the DC sweeps of the V-to-I alone at tt, ss and ff.

## Ring starved from the top

- What failed: with the ring fed through a PMOS into its supply node, that node sat at 1.35 V at tt for 2.25 mA, which leaves about 0.3 V for a 2 mA PMOS mirror at ss (1.71 V).
- Why: the lvt inverters need that much supply to pass the ring current at the speed of band 15.
- Fix: the ring is starved from the bottom by an NMOS sink (ring_low near 0.5 V at tt), which needs far less width for the same headroom, and the PMOS sources of the ring sit at vdda.
- Shown by: transient ring runs with an ideal feed current, tt.

## Follower gain and sink headroom

- What failed: with the follower's body on vdda its gain was 0.83 and it compressed near 1.2 V. With the body on its source and an svt NMOS below it, the source node fell to 0.07 V at vtune = 0.5 V and the floor sink went into triode, which bent the gain near 0.55 V.
- Fix: the follower has its own well and the degenerated NMOS is lvt, so the source node stays at 0.26 V or more at 0.5 V across the three corners.
- Shown by: the DC sweeps of the V-to-I at tt, ss and ff.

## Gain bends over the control range

- What failed: the first full bench run at tt gave a span of 30 to 35% and local gain over chord from 0.87 to 1.18, against the specification's window of 0.88 to 1.15. The gain is highest at 0.6 V and lowest at 1.1 V.
- Why: the ring frequency grows more slowly than its current, because the swing above ring_low grows with the current, and the ring sink loses Vds as ring_low falls.
- What we did: the floor sink went from 40 to 60 uA and the ring mirror from 20 to 16 times, which brought the span to 25 to 29% at tt. That narrowed the bend only a little (0.88 to 1.20). A smaller ring sink (W/L = 6/0.5) made it worse, so the sink is now W/L = 12/0.5.
- Status: superseded. The whole ring current through one mirror also failed the noise budget, and the current path was redesigned (below).
- Shown by: the vco bench at tt, ss and ff.

## Slow settling biased the local gain

- What failed: with the ring sink at W/L = 10/1 (about 1.4 pF of gate), the frequency crept for about 5 ns after each vtune step, longer than the bench's 2 ns settling time.
- Fix: the sink went to W/L = 12/0.5 and the bench waits 2.5 ns after each step.
- Shown by: the cycle-by-cycle frequency of band 8 in the tt bench run.

## Bench windows too short at ss

- What failed: the ss run stopped with 3 whole cycles at band 0, first at 0.5 V and, after a first fix, at 1.05 V, where 4 are required.
- Why: the windows were sized from the 0.85 V plan frequency, and at 0.5 V the ring runs about 14% slower at tt and slower still at ss. A window of 4.5 periods can also hold only 4 rising crossings, which is 3 whole cycles.
- Fix: each level's window is sized from the plan frequency at that level and holds 5 periods of a ring 25% slower than the plan.
- Shown by: the vco bench at ss.

## Ideal bias current hid a failing row

- What failed: the bench fed the ring an ideal 20 uA. A deck of bsc_bias feeding the first oscillator put band 0 at 0.5 V at 619.5 MHz at ff, over the 600 MHz row, and band 15 at 1.2 V fell to about 1525 MHz at ss.
- Why: bsc_bias makes its units from a poly resistor and a fraction of vdda, so ib_vco is 1.26 times nominal at ff and 0.81 times at ss, and the ring moves with it in the direction that hurts both ends.
- Fix: the bench takes ib from bsc_bias. The band bank was made larger (below), the tuned part of the ring current was widened so that each band spans 25% or more at ss, and the fixed part was set so that ff band 0 and ss band 15 both keep margin. The vco bench now reads 577 MHz for band 0 at 0.5 V at ff and 1389 MHz for band 15 at 1.2 V at ss. The ff figure was inside the row but 7 MHz above the 570 MHz we keep for layout, and the band plan moved again later (band 0 too fast at ff, below).
- Shown by: transient ring runs of each corner on bsc_bias (band 0 and 15 at 0.5 and 1.2 V), then the vco bench at tt, ss and ff.

## Ring nodes without the band bank's wiring

- What failed: with 18 fF of routing and top plates on each ring node and 1 fF of bottom plate on each switch node, in place of the old 2 fF, band 15 fell by about 21% at tt and the band-15 to band-0 ratio at one current fell from 3.8 to 3.1.
- Fix: every band capacitor was scaled by 1.28 in area (switches in width), which brings the ratio back to about 3.6 at tt. The wire loads stay in the netlist as cw_s* and cw_band*.
- Shown by: ring transients with an ideal foot current at 1 to 2.5 mA, tt, ss, ff and slow-cold.

## Split current path: noise of the tuned mirror

- What failed: the first split design (fixed foot at L = 1, tuned mirror 1:5 at L = 0.5) read 121 pA/rtHz of path current at 1 MHz at tt, about -87 dBc/Hz, against -92.
- Why: flicker noise of the nfet_01v8 mirrors dominates at 1 MHz, and at a fixed current it falls only with L. The tuned diode's noise is multiplied by the mirror ratio.
- Fix: fixed foot and its diode at L = 2, tuned mirror 1:2 at L = 1.5, and the follower bias from the filtered gate. The vco bench reads 66, 57 and 81 pA/rtHz, or -94.9, -94.1 and -96.0 dBc/Hz, at tt, ss and ff.
- Shown by: .noise of bias and oscillator at the lock point, tt, with each device's contribution.

## Tuning pole from the follower

- What failed: the frequency settled for about 20 ns after a 20 mV vtune step, a pole near 14 MHz.
- Why: the level-shift follower ran at 3 uA, and its own well and drain junction (about 0.6 pF) hung on a source of about 12 uS.
- Fix: the follower runs at 40 uA with W = 300 um, and the PMOS mirror was cut to L = 0.35. The two mirrors now set the pole, about 0.5 ns each at tt. The ss run of the vco bench fits 56 MHz at band 14, which costs about 3 degrees at a 2.9 MHz crossover, so the model must take the fitted pole.
- Shown by: 20 mV steps at 0.85 V at tt and ss, fitted from the edge times.

## Foot in triode at ss

- What failed: with the fixed foot at L = 3 and W/L = 112, its V_DSAT was 0.31 V at ss, and at band 15 and 1.2 V only 15 mV was left above it. The local gain at 1.1 V fell to 0.85 of the chord.
- Why: at 105 C the mobility is low, and ring_low falls to about 0.3 V at the top of band 15.
- Fix: the fixed foot went to L = 2 and W/L = 224 at 1.2 mA (V_DSAT 0.22 V), and the tuned mirror to W = 69 um. The ss run of the vco bench reads 72 mV of margin.
- Shown by: the vco bench at ss and transient runs of band 15 there.

## Settle switch too weak

- What failed: 640 ns after analog_pd fell, the ring read 10% below its frequency after BIAS.
- Why: the switch across the filter resistor (0.42/0.15) has its source near 0.86 V, so body effect leaves it little overdrive. With about 20 pF on the filtered gate it settled with a time constant over 100 ns.
- Fix: the switch is 4 um wide. It settles by about 400 ns and its charge injection moves the gate by tens of microvolts.
- Shown by: the start-up transient of the vco bench at tt (band 0, 0.70 V).

## Windows read high after an operating-point start

- What was found: a run started from the operating point reads about 0.3% above the same point reached through the start-up sequence.
- Why: the operating point holds the ring at its balance point, where ring_low sits about 0.2 V lower than in oscillation. When the ring starts, the fixed foot's gate-drain capacitance couples that step onto the filtered gate, which then holds it for tens of microseconds.
- What we did: the start-up check reads the final frequency from the sequence itself, after settle has opened, and the bench prints the difference as op_start_error_pct. The band windows keep the operating-point start, so their frequencies carry this offset.
- Shown by: band 0 at 0.70 V at tt, started from the operating point and through the start-up sequence.

## Slow-cold top of the tuning range

- What failed: at the slow-cold crossing the local gain at 1.1 V fell to 0.79 to 0.82 of the chord, and in band 14 to 0.788, just under the 0.79 that keeps the calibrated bandwidth at 1.5 MHz or more (project row vco_chord_ratio_slow_cold_min). At tt, ss and ff the same point read 0.84 to 0.85.
- Why: the follower lifts vtune by about 0.42 V at -40 C, against 0.17 V at tt, so at 1.15 V the follower's source sits about 0.11 V below vdda. Its 40 uA current source (one finger of W/L = 16/2) needs more than that to stay saturated, so the follower's current, and with it the slope of the lift, fell at the top of the range. The V-to-I's NMOS loses saturation there too.
- Tried first: a 1:3 tuned mirror with less V-to-I current (noise rose to 80 pA/rtHz at tt) and a PMOS mirror of 600 um (2% more gain at 1.15 V, more noise). Neither was kept.
- Fix (third attempt): the follower's current source and its diode have eight fingers each, at the same 40 uA, so V_DSAT is about 0.1 V and the source holds its current up to about 1.1 V at slow-cold. The slow-cold run of the vco bench reads a least ratio of 0.833 (band 15) and a largest of 1.147, and the row is met with 0.043 of margin. The 0.88 design target is still missed at every corner.
- Cost: the wider source adds its drain to the follower's node, so the tuning pole at ss fell from 56 to 52 MHz.
- Shown by: the vco bench at ss models, 1.71 V and -40 C, and a DC sweep of the current path there.

## Band 0 too fast at ff

- What failed: the model bench at ff found band 0 at 0.70 V above 600 MHz, so at N = 12 the band search ended in band 0 and the loop locked at 0.445 V, where the local gain is highest, and the bandwidth reached 3.002 MHz against 3.0. Band 0 at 0.5 V read 577 MHz in the ff run of the vco bench.
- Why: the bank was set against the 600 MHz row at 0.5 V, but the band search compares its counts at 0.70 V, where band 0 runs about 10% faster.
- Fix: every band capacitor is 13% larger in area and its switch wider in proportion. Band 15 has every capacitor switched out, so it moves only with the switches' off capacitance, while band 0 falls by about 9%. A smaller fixed foot current would have lowered band 15 at ss by the same fraction as band 0, and band 15 had only 7% above the 1300 MHz we keep there.
- Result: at ff band 0 reads 566.2 MHz at 0.65 V and 576.7 MHz at 0.70 V (design aim at most 590 and 600), band 15 at 1.2 V reads 1386 MHz at ss (aim 1300 or more), and the least overlap of adjacent bands is 55.7% at slow-cold and 66.4 to 67.7% at tt, ss and ff. At tt the bank now covers 366 to 1784 MHz.
- Shown by: the tt, ss, ff and slow-cold runs of the vco bench.

## Start-up at the slow-cold crossing

- What was found: at ss models, 1.71 V and -40 C the ring ends BIAS 0.102% from its frequency after settle opens, just over the 0.1% of the settle row, which is judged at tt, ss and ff (0.04 to 0.07% there). Read in 30 ns windows, the ring is still 0.86% off at 500 ns after analog_pd falls and 0.31% at 560 ns, where the other corners are within about 0.1% by 400 ns.
- Why: a start-up run of the same deck that also saved the bias current and nodes shows two slow parts. At slow-cold bsc_bias starts about 100 ns after analog_pd falls and its ib_vco current overshoots to 204 uA at 150 ns, against 87 uA final, and is settled only from about 400 ns. The filtered gate then follows ib_vco through the closed settle switch with a time constant of 50 to 70 ns, so it is still 2.7 mV off at 500 ns and 0.4 mV off at 610 ns.
- Status: open. A wider settle switch would shorten the second part but inject more charge when it opens, and the first part is in bsc_bias. Neither was tried yet.
- Shown by: the start-up transient of the slow-cold run of the vco bench (band 0, 0.70 V), and the same deck rerun with the bias current and the gate nodes saved.

## Bench waits and time

- What failed: the first runs of the stepped bench stopped at its own check, because a 6 to 10 ns wait after a 0.15 V step left up to 0.14% of the step at ss, where the pole is slowest. Under a loaded machine the band run also passed its 15-minute limit. With 12 ns waits and 50 steps a cycle at every level of every band, a run took 13.6 (ss) to 17 (ff) CPU-minutes, more than twice the 6 of the CPU plan.
- Fix: every band is read only at 0.5 and 1.2 V, four bands to a transient, which is all that cover, overlap and span need. The local gain is read at its six levels on band 0 and bands 13 to 15 only, and each level waits for the tuning pole fitted in the same run to leave 0.02% of the step.
- How the band choice was checked: a slow-cold run of the previous bench, which read every band at every level on the present circuit, gave a least ratio of 0.854 to 0.882 in bands 0 to 12 and 0.850, 0.837 and 0.833 in bands 13, 14 and 15, so the least ratio sits in the top three bands. The present bench finds it there at every corner (band 15 at tt, ss and slow-cold, band 14 at ff), 0.01 to 0.03 below band 0.
- Tried and dropped: the start-up run at 25 steps a cycle saved 50 to 70 CPU-seconds, but the settle figure moved by up to 0.035% (0.072 to 0.050% at tt, 0.035 to 0.070% at ss, 0.065 to 0.077% at ff) against its 0.1% limit, so that run stays at 50 steps a cycle.
- Cost: a run takes 7.8 (ss), 6.5 to 8.7 (tt, two runs on a more and a less loaded machine), 8.7 (slow-cold) and 10.0 (ff) CPU-minutes, against 13.6 to 17 before and the 6 of the CPU plan. At ff about a third of it is the band ends, a quarter the 685 ns start-up run and a quarter the local gain.
- Shown by: the tt, ss, ff and slow-cold runs of the vco bench.
