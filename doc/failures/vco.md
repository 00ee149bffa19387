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
- Status: not met. In the last bench runs the ratio spans 0.87 to 1.19 at tt, 0.87 to 1.20 at ff and 0.78 to 1.33 at ss, highest at 0.6 V and lowest at 1.1 V. The ss corner is the worst because ring_low has the least headroom there. A convex term in the V-to-I, or a ring sink with more headroom at ss, is the next step.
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
