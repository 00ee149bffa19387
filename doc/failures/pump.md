# Pump: what failed first

These are the design failures we met on bsc_cp, bsc_cp_amp and the pump bench benches/pump.py, with the run that showed each one. All runs are schematic hand runs of the bench (`--corner`), except the replica-loop steps, which were a separate transient deck of the pump with vctrl stepped.

## Slow phase switches, PMOS short of charge

- The first pump drove its switches through two inverters a phase (last stage 2/4 um). At tt the internal dn and upb edges took about 300 ps, and in the pulsed run the PMOS units delivered 4.6 fC per 8 units against 6.9 fC from the NMOS units (8 fC ideal). Q_net was -2.2 fC at code 8, an estimated offset of 112 ps.
- Each PMOS source has to lift its source node to within a few tens of mV of vdda before it carries its full current, through a 0.84 um switch, and the 1.0 V threshold of the plain PMOS switch shortened its on-time on every edge.
- We moved to three tapered inverters a phase and a 5 um low-threshold PMOS switch (2.5 um dummy). Q_net at code 8 fell to about 0.1 fC at tt.

## Up current 13% high after the switch was widened

- Widening the unit PMOS switch raised the static up current to 22.7 uA at code 8 (down current 20.0 uA) in the tt run.
- The switch sits in the source of the current source, so its drop is source degeneration. The PMOS reference and replica still had the narrow switch, 12 mV more drop, which is about 12% of current.
- Every reference, master and replica stack now has exactly the unit's switch and code switch. The mismatch at tt went back to 0.11%, and with the final amplifier it is 0.03%.

## Charge residual growing with code

- With 63 units on, Q_net at tt was +56 fC (355 ps). In the same run vbn_main sagged 30 mV and vbp_main rose 45 mV during each pulse, and the PMOS parking tap rose 0.16 V after it.
- The sources of all active units pull their channel charge from the gate lines when they turn on, and dump their source-node charge into the parking taps when they turn off. A 1.85 pF line and a 10 kOhm divider could not absorb either.
- The divider now runs at about 75 uA, each tap and each gate line carries MOS capacitance (about 7 pF on the taps, about 25 pF on the gate lines), and the NMOS line got more than the PMOS line until code 8 and code 63 matched. Q_net at code 63 came to -2.3 fC at tt.

## Amplifier out of range at 0.5 V

- The first bsc_cp_amp had an NMOS input pair only. Stepping vctrl from 0.5 to 0.6 V at tt showed the replica node 152 mV above vctrl at 0.5 V.
- At 0.5 V input the low-threshold pair leaves less than 0.1 V for its tail, so the tail starved and the loop settled where the pair could still pass the master current.
- A PMOS pair was added in parallel, sourcing straight into the output. A 5 mV step of vctrl at 0.5, 0.85 and 1.2 V now settles with at most 0.4% overshoot at tt, ss and ff (10 to 90% in 100 to 170 ns).
- Both pairs source into the master diode, so in mid-range each pair runs off balance and the replica node sits 9 to 73 mV below vctrl. The cascoded outputs make that less than 0.05% of up/down mismatch in the static runs, but it also lowers the loop gain, and the replica follows a small vctrl step by only 72% at 0.5 V. Halving both tails would balance the pairs in mid-range.

## Amplifier redesigned as a transconductor

The two-pair amplifier above gave about 10 uA at balance, which is the cause of the 9 to 73 mV between the replica node and vctrl. bsc_cp_amp is now a transconductor whose output is zero at balance: each pair's halves are summed crosswise into two PMOS mirror inputs (left and right), left is copied into out and right is turned through an NMOS mirror and sunk from out. These are the failures met on the way, all in schematic hand runs of the design bench `benches/amp.py --corner C --dir /tmp/amp/RUN`, with ib_amp from bsc_bias and out held at 0.45, 0.6 and 0.8 V.

- Standard-threshold mirrors left the NMOS pair without headroom. With 2/4 um standard PMOS inputs, left and right sat at 0.38 V at tt (run tt1), below the NMOS pair's tail at high common mode, so gm fell below 15 uS above 0.9 V and the output did not cross zero within 4 mV. Low-threshold devices now hold left and right near 1.05 V.
- Plain long mirrors made the offset follow the output voltage. With 8 um long mirrors and no cascodes (runs tt3, ss3, ff3) the offset moved by about 3.7 mV per volt of out, from -0.88 to +0.59 mV at tt and up to 0.92 mV at ff, because the source and sink see a drain voltage that the mirror inputs do not. The mirrors that reach out are now low-voltage cascodes.
- The first cascodes hardly helped (run tt4, 2.5 mV per volt). The long NMOS sink devices had only 0.14 V across them and ran in triode, where a few millivolts of cascode shift move the current by percent. Wider long devices (lower overdrive), 0.3 V across the NMOS ones and 0.45 V across the PMOS ones, and 2 um cascodes took the systematic offset below 0.03 mV at every corner (runs tt5, ss5, ff5).
- The random offset was 4.3 mV sigma in four mismatch samples at tt (run tt5mc4, worst at 0.5 V common mode, one sample at -5.5 mV). The kit's threshold mismatch is 10.9 mV um for the low-threshold PMOS and 5.5 mV um for the low-threshold NMOS, and the 16 um2 pairs and the 2/4 um cross mirrors of the PMOS pair, biased at a high gm, carried most of it. The pairs went to 64 um2 (NMOS) and 120 um2 (PMOS) and the cross mirrors to 2/16 um, where a low gm keeps their mismatch current small. Ten samples at tt then gave 1.31 mV sigma at worst (0.5 V common mode, out at 0.45 V) and 2.50 mV as the largest single offset (run tt7mc).

## PMOS parking too close to turn-on at 105 C

- At ss the idle leakage into vctrl was 20.8 nA, and Q_net at code 63 was +15 fC (97 ps).
- hold_p was 1.37 V at ss, so a parked PMOS source saw about 0.7 V gate-source voltage, which at 105 C is not far enough below its threshold. The leakage rose further as the parking tap rose with code.
- The top divider resistor went from 5.5 to 7 kOhm, which lowers hold_p by about 60 mV and still keeps it above 1.2 V at ss. At ss the leakage fell to 7.4 nA and the worst estimated offset to 32 ps.

## Separate hold gates, tried and dropped

- The hold switches share their gate with the dummies, so a hold turns on slightly before its phase switch turns off and the rail shoots through into the parking tap.
- We tried driving the holds from a NAND and a NOR of the first and last driver stages, so they break before the phase switches make. At tt the PMOS units then delivered 12 fC per 8 units and Q_net at code 8 was +5 fC, because the source floated for the extra gate delay after each pulse.
- We went back to the shared gate. The shoot-through stays in the design and is part of what the bench measures.

## Offset bench read too early or too coarse

- With two settling cycles from the operating point the spo deck read 49 ps at tt, code 63 and 0.85 V, against 17 ps after four, six or ten cycles. With reltol 1e-3 it read 28 ps.
- The parking taps, the source-to-cascode nodes and the cascode gates only reach their periodic state after three or four pulses, and the net charge is a small difference of large charges.
- The bench runs four settling cycles at reltol 3e-4 and a 1 ns step limit. Against reltol 1e-4 and a 0.5 ns limit this stays within 1 ps at code 8 and 0.5 V.

## Quiet-time tail of the PMOS units sets the ripple at code 63

- The spur bench read -38.7 dBc at tt, code 63, from 1.69 mV of ripple on vtune at 50 MHz, only 3.7 dB inside the limit.
- After each pulse the node between each PMOS source and its cascode is left near 1.44 V, against 1.18 V at the operating point, and drains through the cascode in weak inversion for the rest of the period. In the quiet part of the cycle the pump puts out 0.45 µA at code 63 and 0.05 µA at code 8 at tt, while the idle operating point gives 0.6 nA. At the zero-charge phase each pulse takes back that charge (about 9 fC at code 63), so vctrl carries a sawtooth.
- The same tail is worth -52 ps in the offset at code 8, which the switching residual (+134 ps) and the up/down difference of the pulse edges (-56 ps) balance to 26 ps. The terms are far outside the 20/5/5/30 ps split of the budget even where the sum meets its limit, so the offset rests on that balance.
- Not mended yet. Parking the source-to-cascode node as well as the source would end the tail, but it moves the switching charge, and the gate-line split and parking taps have to be tuned again with it. Found in the tt run of the spur bench and a tt run of the spo deck that printed the pump's internal nodes.

## Offset over 60 ps in mismatch samples

- Six mismatch samples of the spo bench at tt read 28.4, 12.7, 76.9, 7.0, 24.3 and 61.5 ps, so two of them miss the 60 ps limit. Without mismatch the bench reads 25.8 ps (code 8, 0.5 V).
- In the two misses the skew term, the width of up less the width of dn at the detector's outputs, was +38.1 and +21.3 ps, and over the six samples it ran from -27.3 to +38.1 ps against 0.3 ps without mismatch. The term counts everything ahead of the pump's inputs: the bench's two kit clock buffers and the detector, whose two flops and up and dn drivers are single minimum-size kit cells and devices with unmatched delays. The budget gives the detector 5 ps.
- A rerun of sample 3 that printed the detector's nodes reproduced its 76.9 ps and split the 38.1 ps of skew: the two flops' clock-to-output delays differ by 18.4 ps and their reset-to-output delays by 10.5 ps, the up and dn drivers add 7.0 ps and the bench's clock buffers 2.2 ps.
- The pump's own share (offset less skew) was 17 to 56 ps in the same samples, centred near the 26 ps of the sample-free run, because the switching residual, the quiet-time tail and the up/down difference of the pulse edges do not cancel at code 8.
- Not mended in this round. Moving the pump's share to zero at code 8 through the gate-line split would still leave the detector's 38 ps and the pump's own spread of about 20 ps, so the detector needs matched, larger flops and drivers as well. The failing samples are samples 3 and 6 of the sign-off tool's tt run of the spo bench.

## Offset at ff, code 63

- Five mismatch samples of the spo bench at ff read 52.1, 47.4, 66.6, 31.4 and 25.0 ps, each worst at code 63 and 0.5 V. In the third the skew term was -1.0 ps, so the miss is the pump's own.
- At ff the switching residual at code 63 is 95 to 128 ps, against a leakage term of -15 to -27 ps and an up/down term of -40 to -52 ps. The up side leads by 13 to 18% in the charge it adds when its pulse stands out alone, and the overlap is only 290 to 310 ps, so the terms do not cancel as they do at tt.
- Not mended in this round. The next step is to move charge from the NMOS to the PMOS gate line at code 63 and check tt, where code 8 is the worst case, in the same runs.

## Offset at ss

- Without mismatch the spo bench reads 25.8 ps at ss (code 8, 0.5 V), with -22.2 ps at code 63 and 1.2 V. Mismatch sample 2 read -72.4 ps (code 63, 1.2 V), and samples 1 and 3 stopped with the zero-charge phase outside the +-100 ps points. In sample 1 the charges at code 63 and 0.85 V put it near -102 ps, with the up pulse 46 ps wider than dn.
- At ss the pump's share falls with code and control voltage, so code 63 at 1.2 V sits near -22 ps before mismatch, and the detector's skew comes on top.
- The bench's phase points should move to +-200 ps, so that a sample far outside the limit still prints its figure. Not mended in this round.
- The third attempt (below) moved the points to ±200 ps.

## A kit cell of the detector outside its model's range at ss

- Hand runs of the spo and spur benches at ss stopped before the transient: BSIM4 parameter checking finds Dsub and Pclm negative in the high-threshold PMOS (0.42/0.5 um, bin 46) inside sky130_fd_sc_hd__dlygate4sd3_1, which the detector uses six times in its far-flag delays. A deck with that cell alone fails the same way at ss, at 27 C as well as at 105 C.
- The sign-off tool's start-up file sets ng_nomodcheck, so its runs go on, and the mismatch samples at ss were run the same way. The far-flag delays at ss then come from a model outside its checked range. The cell and the detector are not the pump's, so nothing was changed here.

## Spur bench took the gain of band 15

- The first spur bench took K_vco from band 15 between 0.5 and 0.6 V. With the new oscillator band 15 runs at 1.42 GHz there at tt and 1.89 GHz at ff, far above any lock, and a sample at ff read -35.9 dBc with 882 MHz/V.
- The band search keeps the highest band at or below the target at 0.70 V, and the ring's gain grows with its frequency, so the worst lock is at 1200 MHz in that band. The bench now finds that band from bands 15 and 11 at 0.70 V, checks that the next band runs above 1200 MHz, and takes the gain over 0.6 to 0.85 V. At tt this gave band 11 and 485 MHz/V, and the spur at code 63 went from -39.5 to -41.9 dBc.

## Pump-enable bench read the filter's preset as a hold

- After the preset was moved onto C2's node alone, the cpen bench at tt read 4.2% in the second cycle after pump_en rose, against 0.9% before (`signoff sim` of the cpen bench at tt).
- The bench had relied on the preset to hold vctrl. With the preset on C2's node, each pulse moved vctrl through R2, and the pump current followed vctrl rather than its bias.
- A bench source now holds vctrl at 0.85 V, and the same run reads 0.45%.

## Offset, third attempt

In this attempt we widened the benches' phase points, took some CPU out of the offset deck and ran the spo and spur benches again under mismatch. The pump's schematic is unchanged. The detector's redesign arrived during the tt run and was merged afterwards, so the runs in the table use the detector from before it.

- The spo and spur benches now take their phase cycles at 0 and ±200 ps, where the net charge is still linear in the phase on each side. Every ss sample of the spo bench now prints a figure, and four of the ten lie beyond −100 ps. In hand runs at tt without mismatch the wider points moved the offset from 26.7 to 28.2 ps at code 8 and 0.5 V, and from 21.5 to 21.9 ps at code 63.
- The deck's eleven static controls now come through a 1 kOhm resistor each instead of a kit buffer. In the same hand runs this cut the CPU of the two cases from 107.1 to 97.9 s and moved the offset by −0.9 ps at code 8 and −0.05 ps at code 63.
- We tried running the settling cycles at reltol 1e-3 by stopping the transient before the first charge window and resuming it at 3e-4. ngspice reported a convergence failure at the stop, and the run read 47.5 ps against 26.7 ps at code 8, so this was dropped.
- Fewer settling cycles were not tried. At tt, code 8 and 0.5 V the zero-phase charge still moved by 0.1 fC (about 5 ps) between the last settling cycle and the first measured one.
- Each transient point needs about 4.5 Newton iterations and a quarter of the points are rejected (tt, code 8). The edges of the reference and feedback clocks, with the detector's delay chains behind them, hold about 90% of the points, so a looser step limit in the quiet part of the cycle gains little.

### What the runs show

The spo bench was run through `signoff sim` with 10 samples at ss and ff and, for lack of time, 6 samples at tt, all on the detector from before its redesign. The table gives each corner's worst sample with the four terms of its worst case. The pump's share is the offset less the skew term.

| corner | worst offset | case | skew | residual | leakage | mismatch | pump's share |
|---|---|---|---|---|---|---|---|
| tt | +76.0 ps (sample 5) | code 8, 0.5 V | +39.3 ps | 149.1 ps | −32.8 ps | −79.7 ps | +36.7 ps |
| ss | −159.5 ps (sample 6) | code 8, 1.2 V | −46.4 ps | 277.2 ps | −189.3 ps | −201.0 ps | −113.2 ps |
| ff | +79.3 ps (sample 5) | code 63, 0.5 V | +28.3 ps | 102.7 ps | −14.6 ps | −37.2 ps | +50.9 ps |

- At tt the pump's share of the worst case lies between +2.9 and +36.7 ps over the six samples. The one miss (sample 5) has a skew term of +39.3 ps.
- In eight of the ten ss samples the worst case is at 1.2 V (five at code 8, three at code 63), with a pump's share of −30 to −120 ps. The quiet-time current of those cases is 0.08 to 0.11 µA at code 8 and 0.72 to 0.80 µA at code 63, against 0.05 and 0.44 µA at tt and 0.5 V without mismatch, so at 105 C the tail of the PMOS units sets the offset at high control voltage. The detector's skew term spreads from −46 to +57 ps over the worst cases.
- At ff every sample is worst at code 63 and 0.5 V, and the pump's share lies between +27.8 and +50.9 ps, with a skew term of −21 to +28 ps. Two samples miss the limit. Without the pump's share, the ff samples would lie within their skew terms, at most 28 ps.
- On the merged detector, tt samples 1 and 2 read +6.9 and +37.4 ps, both worst at code 8 and 0.5 V, with skew terms of −6.5 and −5.7 ps and a pump's share of +13.3 and +43.1 ps. The other samples and corners were not run on it in this attempt.
- The side currents that the bench takes from the ±200 ps cycles are well below the static current at ss (10 to 15 µA against 20 µA at code 8), because a lone pulse edge of 200 ps is still in its rise at that corner. The split into terms is therefore a rough guide at ss, while the offset itself comes from the charges alone.
- The spur bench at ss (10 samples) meets its limit in every sample, worst −40.8 dBc (sample 9, code 63), with band 14 or 15 and 445 to 492 MHz/V. It was not run again at tt and ff, where the last CI run read −41.5 and −41.2 dBc. The ripple at the zero-charge phase is interpolated between the ±200 ps cycles, and its check against a separate run at that phase was made with the older ±100 ps points only.

### Why the pump was not changed

A probe run at tt, code 8 and 0.5 V (the spo deck with the pump's inner nodes written out) shows the node between a PMOS source and its cascode at 1.42 V before a pulse, 0.73 V while both phases are on, 1.50 V just after the pulse and back near 1.42 V at the next edge. The NMOS node mirrors it (0.31, 0.74, 0.21 V). The 80 mV that the PMOS node drains during the quiet time is the tail.

- The charge that drains in the tail is charge that the source delivered during the pulse. Parking the node below the cascode's turn-on would send it, and the rest of the node's rise above the parking level, into the parking tap every cycle, so the tail would become a larger loss of up charge at every code.
- Parking the node at its level before the pulse leaves the cascode in weak inversion with no pulse, and at 105 C that leaks into vctrl all the time.
- A fix has to keep this node still between pulses without taking its charge, for example by turning the cascode off between pulses. That changes the unit's switching, and it could not be designed and checked at three corners in this attempt. The gate-line split and the parking taps were left as they are, because the spread between corners (−113 ps at ss, 1.2 V against the +66 ps at ff, code 63 of the last CI run) is larger than any shift that they give at one code.

## Offset, fourth attempt

In this attempt we looked for the cause of the quiet-time tail before changing the units, tried two changes to the units and dropped both. The pump's schematic is unchanged.

### How a unit delivers its charge

- With up held high in a DC operating point at tt, the node between a PMOS source and its cascode sits at 1.66 V and the NMOS node at 0.105 V. The source and the sink run with only 0.14 and 0.10 V across them, and the cascodes take most of the unit's voltage drop.
- Between pulses the PMOS node drains through its cascode in weak inversion until it stands near 1.42 V, 0.24 V below its level with current, and the NMOS node stands near 0.31 V. With an estimated 5 fF on the node, lifting it by 0.24 V takes about 1.2 fC, more than the 1 fC that a unit delivers in a 400 ps pulse, so the cascode carries almost nothing while the pulse lasts.
- The source's own channel deepens the dip. A scratch transient of the pump alone at tt, with vctrl held at 1.2 V by a source, code 63 and 450 ps pulses on up and dn through the pump's own drivers, shows the 32 sources of segment 5 carrying 80 µA during the pulse while their cascodes carry about 1 nA. As the sources turn on, their drain node falls from 1.21 to 0.43 V, below vctrl, because part of the channel charge of a 5.6/1.4 µm source is drawn from a node of a few fF. The NMOS node rises from 0.58 to 1.15 V in the same way.
- After the pulse the channel charge and the source's current lift the PMOS node to about 1.5 V, and it drains into vctrl over the rest of the period. The quiet-time tail is therefore the way the unit delivers its charge, not a leak beside it. Part of the same charge flows back through the source into hold_p while the node sits above the parked source.
- The spo deck shows the same cycle at both ends of the range. At tt and code 63 the PMOS node goes from 1.42 V before the pulse to 0.79 V in the overlap and 1.50 V after it, at 0.5 V and at 1.2 V alike, and the NMOS node goes 0.31, 0.73 and 0.21 V.

The offset is thus a balance of fixed charges a unit, set by the node swings, the channel charge of the sources and sinks and how much of the released charge reaches vctrl rather than the parking taps. A fixed charge counts as more picoseconds where the unit current is low (2.0 µA at ss against 3.1 µA at ff), and its release in weak inversion depends on temperature.

### Figures without mismatch

Hand runs of the spo bench (`benches/spo.py --corner X`), schematic, on the redesigned detector, no mismatch. The skew term is at most 0.23 ps in these runs, so the offset is the pump's own share.

| corner | code 8, 0.5 V | code 8, 0.85 V | code 8, 1.2 V | code 63, 0.5 V | code 63, 0.85 V | code 63, 1.2 V | CPU |
|---|---|---|---|---|---|---|---|
| tt | +42.0 ps | +39.6 ps | +36.9 ps | +37.8 ps | +34.4 ps | +31.3 ps | 319 s |
| ss | +33.9 ps | +28.0 ps | −17.3 ps | −11.8 ps | −14.1 ps | −18.0 ps | 313 s |
| ff | +44.7 ps | +43.0 ps | +41.2 ps | +64.0 ps | +63.2 ps | +61.2 ps | 430 s |

- At ff, code 63 misses the 60 ps limit before any mismatch sample is drawn.
- On the detector from before its redesign the tt hand run read 26.7 ps at code 8 and 0.5 V. The redesign moved the offset by about +15 ps at tt, although its own skew term stays near zero. We did not find which of its edges the pump responds to.
- Code 63 lies 4 ps below code 8 at tt (0.5 V), 46 ps below at ss and 19 ps above at ff. The gate-line split moves code 63 against code 8 by about the same amount at every corner, so it cannot close this spread, and a shift of the parking taps moves every corner the same way. A pump's share within ±20 ps at every corner is out of reach by re-tuning the present unit.
- The spur bench without mismatch reads −42.5 dBc at tt (band 11, 465 MHz/V, 1.61 mV of ripple at code 63), −44.4 dBc at ss (band 15, 472 MHz/V, 1.28 mV) and −40.0 dBc at ff (band 8, 486 MHz/V, 2.05 mV), in 312, 189 and 364 CPU-s (hand runs).

### Current steering, tried and dropped

- We kept every enabled source and cascode on and steered each cascode's drain with a pair of low-threshold switches (1/0.35 µm) into vctrl while its phase was high and into the replica node rep otherwise, where the replica loop balances the dumped up and dn currents. The phase switches were held on, so every leg kept the reference's stack, and the parking and dummy switches and the NMOS gate loads were taken out.
- In the spo deck at tt the cascode nodes then stood still (1.665 and 0.105 V at code 63), but the net charge at zero phase was −17.7 fC a cycle at code 8 and 0.5 V, about −880 ps, and the ±200 ps points did not bracket zero charge. vctrl stepped by 75 mV at each pump edge, because the 126 steering gates of all six segments switch at every code and their gate charge does not cancel at vctrl. At 1.2 V rep sat 34 mV below vctrl, and each unit's steering node carries that difference into vctrl once a cycle.
- Steering needs its dump node held at vctrl within a few mV by its own buffer, matched dummies at vctrl, and steering gates that switch only in enabled segments. That could not be designed and checked at three corners in this attempt.

### Shorter sources, tried and dropped

- To test the channel-charge share we cut every source, sink and reference leg to a quarter of its area (2.8/0.7 µm PMOS, 1.4/0.7 µm NMOS), keeping the ratios. The dip of the PMOS node in the pulse fell from 0.63 to 0.22 V at tt, code 63 and 1.2 V, but the node still stayed below its level with current, and the tail grew (0.61 µA against 0.48 µA of quiet current).
- Without mismatch (spo deck at codes 8 and 63, 0.5 and 1.2 V) the offset read +22.8 to +37.0 ps at tt, −66.0 to +33.3 ps at ss and +26.7 to +37.7 ps at ff. The worst case moved from ff to ss, code 8 at 1.2 V, and the spread between corners grew, at four times the mismatch variance of the units.

### Mismatch samples at ss

The spo bench at ss under mismatch on the redesigned detector (`signoff sim signoff/bigstrobeclock.toml spo --corner ss --samples 10`, schematic). Nine of the ten samples finished. Sample 10 was stopped for lack of time, and the tool reported it as a failed run.

| sample | worst offset | case | skew | pump's share | CPU |
|---|---|---|---|---|---|
| 1 | −82.1 ps | code 63, 1.2 V | −8.4 ps | −73.7 ps | 255 s |
| 2 | −75.9 ps | code 8, 1.2 V | −6.6 ps | −69.3 ps | 256 s |
| 3 | −46.9 ps | code 63, 1.2 V | +0.9 ps | −47.8 ps | 299 s |
| 4 | −53.5 ps | code 8, 1.2 V | −11.9 ps | −41.5 ps | 272 s |
| 5 | +50.9 ps | code 8, 0.5 V | +18.4 ps | +32.4 ps | 306 s |
| 6 | +40.6 ps | code 8, 0.5 V | +9.0 ps | +31.6 ps | 327 s |
| 7 | −28.0 ps | code 8, 1.2 V | +3.9 ps | −31.9 ps | 337 s |
| 8 | +45.1 ps | code 8, 0.5 V | −3.9 ps | +49.0 ps | 348 s |
| 9 | −49.5 ps | code 63, 1.2 V | −4.3 ps | −45.2 ps | 347 s |

- Two of the nine miss the 60 ps limit, both at 1.2 V with a pump's share of about −70 ps. The skew terms lie between −12 and +18 ps, against −46 to +57 ps on the detector from before its redesign, so the pump's share (−74 to +49 ps) now decides the row at ss.

### Next step

The unit's cascode node has to stand at its level with current whenever the unit is enabled, so that a pulse moves charge and not a node. That means steering, with the dump node buffered to vctrl and the steering charge cancelled at vctrl, or a cascode whose gate is switched off between pulses from a bias stiff enough to take 63 gate charges a cycle. Either one changes the unit, the parking taps and the replica together, and every corner has to be run again.

## Offset, fifth attempt

The cp bench (benches/cp.py, the pump alone with vctrl held by a bench source) waits 30 cycles before it measures, and on the schematic without mismatch it read +100 to +107 ps at tt and +226 to +231 ps at ss, code 8. After 4 cycles the same net charge at tt was near zero. In this attempt we found where the drifting charge comes from and changed one driver device. The array is unchanged.

### Where the drifting charge came from

A probe run of the cp deck at tt, code 8 and 0.5 V used a copy of the pump with a 0 V meter in the drain of each segment's PMOS and NMOS cascodes, its hold switches, the two followers, the gate lines and the amplifier output. It wrote the charge of each meter and the mean of each bias node per cycle.

| cycle | idle PMOS segments into vctrl | segment 3 up | segment 3 dn | net | source-to-cascode node, segment 5 |
|---|---|---|---|---|---|
| 0 (operating point) | 0.00 fC | | | | 1.174 V |
| 9 | 0.42 fC | 6.68 fC | 6.80 fC | 0.29 fC | 1.260 V |
| 18 | 1.65 fC | 6.68 fC | 6.80 fC | 1.52 fC | 1.310 V |
| 30 | 2.16 fC | 6.68 fC | 6.82 fC | 2.01 fC | 1.325 V |

- The enabled segment reaches its periodic state within three cycles. The drift is all in the five idle PMOS segments, in proportion to their units (1.26 fC from segment 5, 0.63 fC from segment 4 at cycle 30). The idle NMOS segments give less than 0.01 fC a cycle. The gate lines, the replica node, vbnc and vbpc move by less than 0.5 mV over the 30 cycles, so the replica loop and the cascode bias are not the cause.
- At the leading edge of up, up_i (gate of the holds and dummies) crossed mid-supply about 45 ps before upb_i (gate of the up switches). For that time an idle unit's source node was held by neither switch. The dummies, turning off, released their channel charge into it and lifted it from the parking level, 1.335 V, to 1.74 V, so the parked sources turned on for about 60 ps.
- Their charge lands on the node between the idle source and its cascode. That node dipped to 0.73 V as the channels formed and ended each up edge about 9 mV higher than before it. Between pulses it drains into vctrl through the cascode in weak inversion, so the node climbs over some 25 cycles (from 1.17 to 1.33 V) until the drain balances what each edge brings. That drain is the drift, about +2.1 fC a cycle at code 8 and nothing at code 63, which has no idle units.
- The NMOS side does not do this, because dn_i rises about 45 ps before dnb_i falls, and dnb_i rises about 55 ps before dn_i falls. The NMOS switches close before the holds open, and the idle NMOS source nodes stay within 50 mV of hold_n.
- We did not probe the unchanged pump at ss. The ss figures below drop from +228 to +5 ps at code 8 with the one change, so the ss excess was the same charge, larger at 105 C.


### The fix

- xmupb2n, the NMOS of the second stage from upb to up_i, went from 9 to 3 µm (junction areas with it). up_i now rises after upb_i has fallen, so an up switch closes before its hold and dummy release, and the dummies' charge goes into the code-switch node instead of lifting the parked source. The trailing edge of up_i, which its PMOS sets, does not move.
- In the probe run with the change, the idle PMOS segments give less than 0.02 fC a cycle, the idle source-to-cascode node stays at its operating-point level (1.17 V), and the net charge is within 0.01 fC from cycle 12 to cycle 30.
- At tt the slow rise leaves up_i short of the rail through most of a 400 ps pulse, so the holds of the enabled units only just turn off. The up charge a unit delivers depends on this timing, and the change moved code 63 at tt from +7.5 to −34.6 ps.

### Tried and dropped

Probe runs at tt and 0.5 V, one case each, with other widths of xmupb2n:

| xmupb2n | code 8 | code 63 | idle node over 30 cycles |
|---|---|---|---|
| 9 µm (before) | +104.7 ps | | 1.17 to 1.33 V |
| 6.5 µm | −37.2 ps | −37.2 ps | 1.17 to 1.23 V, still rising |
| 5 µm | −50.6 ps | −56.4 ps | 1.17 to 1.18 V |
| 3 µm (kept) | +6.8 ps | | flat |
| 1.5 µm | −92.8 ps | | flat |

- The up charge of an enabled unit is not monotonic in this width, because both the overlap of switch and hold and the time of the dummies' release move with it.
- A NOR in place of the last inverter of the up_i chain, with inputs upb_b and upb_i, releases the holds only once upb_i has fallen, whatever the corner. With the second stage's PMOS widened to 40 µm, so that the holds close before the up switches open at the trailing edge, the idle segments stayed quiet at tt and ss. But the enabled sources then kept conducting after each pulse while the 3 µm holds pulled their source nodes down, and the cp bench read +36 to +127 ps at code 8 and −9 to +75 ps at code 63 over the three corners (+115 to +127 ps at ss, code 8). Without the wider PMOS the holds closed late and code 8 read +234 ps at tt.

### Figures

Hand runs of the cp bench (`benches/cp.py --corner X`), schematic, no mismatch, pulses of 400, 540 and 310 ps at tt, ss and ff:

| corner | code 8: 0.5 / 0.85 / 1.2 V | code 63: 0.5 / 0.85 / 1.2 V | before the change, worst |
|---|---|---|---|
| tt | +7.3 / +9.5 / +12.6 ps | −34.6 / −32.0 / −24.9 ps | +107.1 ps (code 8) |
| ss | +5.2 / +9.5 / +18.5 ps | −3.8 / −0.1 / +5.3 ps | +230.8 ps (code 8) |
| ff | −19.3 / −17.6 / −15.1 ps | −59.5 / −58.5 / −55.9 ps | −44.9 ps (code 63) |

- Code 8 is now within 20 ps at every corner. Code 63 lies 30 to 40 ps below code 8 at tt and ff and about 10 ps below at ss, and at ff it meets the 60 ps limit by 0.5 ps before any mismatch.
- The mismatch samples were not run in this attempt.
- With the change, a hand run of the spo bench at tt without mismatch reads +7.3, +3.8 and +5.2 ps at code 8 and −6.9, −8.2 and −12.6 ps at code 63 (0.5, 0.85 and 1.2 V), against +42.0 ps at code 8 and 0.5 V before. The spo bench reads code 63 some 20 ps higher than the cp bench, whose pulses come from kit inverters rather than the detector.
- Hand runs of the spo bench at ss and ff, schematic without mismatch and without the pump's wire loads, read −47.5, −48.7 and −40.5 ps at code 8 and −105.9, −113.3 and −121.6 ps at code 63 at ss (0.5, 0.85 and 1.2 V), and +41.9, +41.2 and +39.4 ps at code 8 and +37.2, +35.9 and +33.8 ps at code 63 at ff. Before the change the same bench read +33.9 ps at ss (code 8, 0.5 V) and +64.0 ps at ff (code 63, 0.5 V), with the wire loads. The detector's overlap at ss is 537 ps and its up and upb edges are slower than the kit inverters' of the cp bench, so the late rise of up_i costs up charge at ss in the loop that the cp bench does not show. The static offset row is therefore further from its limit at ss than before, and nearer at tt and ff.
- The cpen bench at tt (`signoff sim` of the bigstrobeclock configuration) reads 1.25% in the second cycle after pump_en rises, against 0.45% before, from an up current that settles over about five cycles (−1.25% in cycle 2, +0.10% in cycle 6). It still meets its 2% row.

### Still open

- Code 63 at ff and tt. The shared nodes load with the code (in the NOR variant at tt, hold_p stood about 70 mV higher at code 63 than at code 8), and the charge a unit delivers depends on the edge timing, so one driver width does not hold both codes at every corner. We did not find which shared node sets the difference.
- The holds of the up side now release on a slow edge. A mismatch of the drivers moves every unit's charge together.

## Pump benches over their CPU plan

The spo and spur benches took 46.2 and 35.9 CPU-minutes for 10 samples at tt in the CI run at commit dd3d3a9, against 6 in the plan, and with the loop and model benches they held CI at its time limit. ngspice's own accounting (`rusage all`) of one spo run at tt without mismatch shows where the time goes. The six transients take 8,574 accepted and 2,689 rejected time points (about 204 accepted a cycle, 4.4 Newton iterations a point), the device evaluation is three quarters of the transient, and each operating point needs about 2,000 iterations of dynamic gmin stepping, about a sixth of the run.

- Every transient of the spo, spur, vco, cpen and cp benches now runs on KLU (`.options klu`). The vco bench's noise deck keeps the sparse solver, because KLU gives wrong .noise results.
- The spur bench runs its ring at 50 steps a cycle of 1200 MHz (16.7 ps, against 8 ps before), probes each band once and runs 0.6 and 0.85 V at the final band only.
- The benches save only the vectors that they write. This moved no figure and gave no CPU difference that we could tell from the machine's load.

Hand runs at tt without mismatch, schematic, each pair started at the same time on the shared machine (`benches/NAME.py --corner tt`):

| bench | CPU before | CPU after | figures |
|---|---|---|---|
| spo | 146.7 s | 116.0 s | equal to the last printed digit |
| spur | 138.0 s | 72.3 s | offsets and ripple equal; ring 0.06 to 0.08% slower from the step, gain 464.64 to 463.00 MHz/V, spur −40.14 to −40.18 dBc |
| vco | 257.2 s | 224.2 s | equal but settle_error_pct (0.0648551 to 0.0648545) and op_start_error_pct (0.250249 to 0.250248) |
| cpen | 41.8 s | 31.4 s | equal but the first up cycle (141.355 to 141.354 µA) |
| cp | 96.4 s | 78.5 s | worst offset equal (32.697 ps); code 8 at 1.2 V moved from 21.996 to 22.135 ps |

The cp and cpen benches hold vctrl with a bench source, and trap alternates the sign of the current into such a node from step to step, so KLU's different rounding turns into small changes of charge (0.003 fC at code 8 and 1.2 V, where that case still drifts by 1.7 fC over its six averaged cycles). The spo bench, whose vctrl is the filter, reads the same figures to the last digit.

With KLU, 10 mismatch samples took these CPU-minutes (`signoff sim` at each corner, schematic, two samples at a time at tt and three at ss and ff, on the shared machine), against 46.2, 41.2 and 64.0 (spo) and 35.9, 28.9 and 40.8 (spur) in the CI run. The worst samples read the same offsets as that run, and the spur still meets −35 dBc. Both benches stay above the plan's 6.

| bench | tt | ss | ff | worst sample at tt, ss, ff |
|---|---|---|---|---|
| spo | 19.1 | 13.0 | 18.7 | 40.96, 172.82, 63.30 ps |
| spur | 8.8 | 7.9 | 11.6 | −37.98, −37.66, −37.60 dBc |

Tried on the spo bench at tt and dropped:

- Source stepping in place of gmin stepping (`gminsteps=0`) cut the run from about 116 to 82 CPU-s, but moved the offsets by up to 0.11 ps, because four settling cycles do not wash out a slightly different operating point.
- `noopiter` read the same figures with no gain that we could measure.
- `bypass=1` cut the run to 92 CPU-s, and the net charge no longer rose with the feedback phase, so the bench stopped without a figure.

## Charge windows between time points, and settling

The cp, cpen, spo and spur benches integrated i(vmeter) with a trapezoid and interpolated it at window edges that were not time points. Trap alternates the sign of the current into a node that a source holds, so each window picked up about 1 fC of scatter (50 ps at code 8).

We first put a breakpoint at every window edge, from a marker source whose PWL corners are the edges, and summed the trapezoid between time points only. That was not enough. ngspice takes a first-order step after every breakpoint, and the current of that step carries no alternating part, so the trapezoid over it is off by half the step times the alternating current just before it. In a hand run of the cp deck at tt with the marker (code 63, 0.5 V, schematic), the current alternated by ±33 µA at the window edges and the first step was 100 ps, about 1.6 fC a window with a sign that follows the parity of the step count. The six averaged cycles read −0.08, −0.10, −0.11, −0.15, +2.73 and +2.73 fC. At code 8 and 0.5 V the alternating part was ±2.4 µA and the trapezoid read −0.823 fC a cycle where the meter below reads −0.946 fC, 6 ps apart.

- Every pump bench now has a charge meter (`spice.charge_meter`). A current-controlled source copies a millionth of i(vmeter) into a 1 aF capacitor that `.ic` holds at 0 V for the operating point, so v(qmeter) is the running charge at 1 mV a fC. The capacitor integrates with the circuit's own steps, trapezoidal or first order, so the alternating current cancels in the meter as it does in the circuit.
- The meter is read at the window edges, which are PWL corners of a marker source (`spice.marker`). `measure.window_charges` replaces `cycle_charges` and raises if an edge lies more than 0.05 ps from a time point.
- In the same hand run the meter read 1.572, 1.555, 1.546, 1.509, 1.520 and 1.516 fC for the six cycles, with the same number of time points as without it (3,227).

Every bench now settles 12 reference cycles before its first measured window: spo from 4, cp from 9 (its first averaged cycle followed 9 of its 14 settling cycles), cpen from 3 before pump_en rises. The check against 30 cycles (`benches/settle_check.py spo|cp 30 --corner ss`, against the 12-cycle cases of the benches' own runs, schematic, no mismatch):

| bench and case | 12 cycles | 30 cycles | difference |
|---|---|---|---|
| spo, code 63, 1.2 V | −117.68 ps (12.314 fC) | −116.55 ps (12.327 fC) | 1.13 ps |
| spo, code 8, 0.5 V | −47.92 ps (0.733 fC) | −49.90 ps (0.764 fC) | 1.99 ps |
| cp, code 63, 1.2 V | 124.21 ps (14.102 fC) | 124.30 ps (14.177 fC) | 0.09 ps |
| cp, code 8, 0.5 V | 22.78 ps (0.375 fC) | 24.81 ps (0.408 fC) | 2.03 ps |

The spo charge is the net charge at zero phase. About 0.03 fC still moves at code 8 after 12 cycles, while the drift over cp's six averaged cycles is only 0.008 fC, so a slow node settles over tens of cycles. The 2 ps stays in the figures.

## Pump bench driven by kit inverters

The cp and cpen benches drove the pump from kit inverters, whose edges differ from the detector's. At ss and code 63 cp read −4 to +5 ps where spo read −106 to −122 ps. The detector's output stage is now a subcircuit of its own (`bsc_pfd_drive` in spice/bsc_pfd.spice, instantiated twice with the same devices and sizes), and both benches drive the pump from it through a kit buffer that stands in for the detector's q inverter. The pfd bench printed the same figures before and after the move (`signoff sim signoff/bigstrobeclock.toml pfd --corner tt`).

cp prints the offset with the sign of the net charge (up charge positive) and spo prints the zero-charge phase, which is negative for excess up charge, so agreeing benches print opposite signs. At code 63 they now agree within 11 ps at every corner (ss: cp 112.5 to 124.2 ps, spo −101.7 to −117.7 ps). At code 8 they differ by 25 to 47 ps (tt: cp −44.7 to −40.5 ps, spo +0.1 to +3.8 ps). We have not found the cause. The benches differ in how vctrl is held, by a bench source in cp and by the filter with its replica amplifier in spo.

## First unit's figures with the mended benches

Hand runs without mismatch, schematic (`python3 benches/spo.py --corner C --dir /tmp/benches/spo_C`, the same for cp.py):

| spo offset | c8 0.5 V | c8 0.85 V | c8 1.2 V | c63 0.5 V | c63 0.85 V | c63 1.2 V | CPU |
|---|---|---|---|---|---|---|---|
| tt | 3.777 ps | 2.289 ps | 0.050 ps | −6.064 ps | −8.436 ps | −11.195 ps | 103.2 s |
| ss | −47.918 ps | −49.685 ps | −64.919 ps | −101.663 ps | −107.932 ps | −117.678 ps | 103.5 s |
| ff | 42.535 ps | 41.219 ps | 39.583 ps | 37.949 ps | 36.127 ps | 33.996 ps | 130.0 s |

| cp offset | c8 0.5 V | c8 0.85 V | c8 1.2 V | c63 0.5 V | c63 0.85 V | c63 1.2 V | CPU |
|---|---|---|---|---|---|---|---|
| tt | −44.736 ps | −42.824 ps | −40.495 ps | 10.261 ps | 12.191 ps | 15.177 ps | 62.2 s |
| ss | 22.782 ps | 25.297 ps | 38.145 ps | 112.459 ps | 116.532 ps | 124.209 ps | 58.6 s |
| ff | −77.680 ps | −76.158 ps | −74.269 ps | −35.833 ps | −34.441 ps | −31.883 ps | 59.6 s |

- The 1 ns leading cycles of cp give 21.65 µA up and 20.66 µA dn at tt and 16.29 and 16.60 µA at ss (code 8, 0.5 V).
- The switch gates of cp's first averaged cycle (segment "all", xcp.upb_i low and xcp.dn_i high, the case with the largest difference) are on for 416.9 and 376.3 ps at tt, 548.6 and 527.9 ps at ss and 323.3 and 270.0 ps at ff, so ontime_diff_ps reads 40.6, 20.7 and 53.3.
- The cpen bench at tt reads 0.741% in the second cycle after pump_en rises (32.6 CPU-s), and the spur bench at tt −39.73 dBc with the same offsets as spo (52.1 CPU-s).
- The spo bench's CPU time doubles with 15 cycles a transient instead of 7. The bench at commit 2b2167c (4 settling cycles, trapezoid) and the mended bench, started together at tt, took 54.5 and 102.2 CPU-s and read 13.093 and 11.195 ps (worst case, code 63, 1.2 V). The cp bench, at 21 cycles a transient instead of 18, took 58.6 to 62.2 CPU-s.

## First unit, closed

The first unit switched each source off between pulses and parked its source node through hold switches. Its sources rebuilt their channel and their inner nodes every cycle, so each unit delivered part of its charge as a weak-inversion tail whose size moved with threshold and temperature, and one weak driver device set the order of its edges. Five attempts on gate lines, parking taps and drivers left the offset at 41, 173 and 63 ps at tt, ss and ff under mismatch (CI run at commit 7020cd9), and 11.2, −117.7 and 42.5 ps without mismatch on the mended spo bench (above). The fix is a different unit: every source stays on and its current is steered, so no source node is rebuilt. The hold switches, parking taps and gate-line capacitor banks are gone with it.

## Steering unit

Each enabled unit's source and sink stay on, and two switches in the sources of two cascodes steer the current into vctrl or into a dump node, which a second copy of bsc_cp_amp holds at vctrl. Each segment has its own phase generator for up and one for dn, the same circuit driven by (up, upb) or (dn, dnb): a NAND of the phase and the enable, a NOR of the complement and the enable's complement, and two cross-coupled NANDs, so the switch that closes is on before the other one opens. Three inverter stages drive the PMOS gates and two the NMOS gates, each at a taper of at most 4. The figures below come from hand runs of scratch decks that were not committed: the pump alone with vctrl held and the detector's output stage in front (as in cp), with the charge read between breakpoints, later on the cp and spo benches themselves (`python3 benches/cp.py --corner C --dir D`, the same for spo.py). All runs are schematic and without mismatch.

- **Cascodes of the first unit (2/0.5 µm PMOS, 1/0.5 µm NMOS).** With steering alone the offset read +81 and +76 ps at tt, codes 8 and 63, 0.85 V. A cascode's source node drains through it in weak inversion while its switch is open (0.33 V on the vctrl side between pulses, 0.2 to 0.3 V on the dump side during one), and the switch that closes takes its recharge out of the other path during the overlap. The charge is the node's capacitance times that swing, and the PMOS and NMOS nodes differ. Minimum cascodes (0.84/0.15 and 0.42/0.15 µm) took the figure to −2 and −9 ps at tt.
- **Cascode bias.** The first unit's bias diodes left the PMOS cascode in triode at ss and 1.2 V (0.055 V across it against 0.24 V of saturation voltage), and the offset read −151 ps there. Each bias diode is now six minimum-length devices in series, whose threshold tracks the minimum-length cascodes, and the source and the sink keep 0.15 to 0.29 V at every corner and control voltage.
- **Dual generators.** A NOR-based generator for the PMOS switches and its NAND-based dual for the NMOS switches gave on-times 53, 27 and 2 ps apart (up longer) at ss, tt and ff, and offsets of +68, +20 and −15 ps. The same circuit for both sides, with one more inverter on the PMOS side, brought the on-times within 3 ps at every corner for segment 3, and the offsets within about ±27 ps.
- **Break before make, and low-threshold PMOS switches.** Swapping the cross-coupled NANDs for NORs made the opening edges set the charge, but left +50 ps at ss. Low-threshold PMOS switches (0.84/0.35 µm) made it worse, +70 to +106 ps. Both were dropped.
- **NMOS cascode width.** With ideal amplifiers in the scratch deck, a 0.84 µm NMOS cascode moved ss at code 8 from +33 to −9 ps and ff from −16 to −24 ps. The unit keeps 0.63 µm.
- **Dump and replica errors.** In the scratch deck a 15 mV error of the dump node moved the offset by 3.5 ps and one of the replica by 8.4 ps (tt, 0.85 V), so the amplifiers' input pairs were cut to 8/1 and 10/1.5 µm, about 45 and 85 fF on vctrl each, against the 64 and 120 µm² that held their own offset to 1.3 mV. With a fixed share of two units under the dump buffer's master the idle dump node stays within 0.7 to 1.1 mV of vctrl.
- **On-time trims.** The longest segments' last stages first tapered by 3 to 4, and segment 5 read up 28 ps shorter than dn at ss and 2 ps longer at ff. Narrowing the last NMOS-side pull-ups trimmed ss and moved ff the other way (20 ps). Larger last stages (a taper near 2) brought segments 2 to 5 within 5 ps at ss, and segments 0 and 1 were trimmed on their NMOS-side pull-ups.
- **Centring by the replica.** A replica sink 1.5% narrower than a unit (dn 1.5% stronger) moved the spo figures by about +8 ps and took the idle dump error to 3.7 mV and the replica error to 5.1 mV at ff, so it was dropped.

The spo bench, with the detector and the filter, spreads by ±10 to ±15 ps between variants that the cp bench reads within a few ps of each other, so the last steps were judged on both benches.

## Dump loop unstable, replica loop ringing

- The loop bench at tt with the steering pump read a phase error of 295 ps over cycles 31 to 40 (limit 100), swinging by ±200 to ±300 ps every 20 cycles with a growing amplitude, while the model's replay settled to 3 ps (`signoff sim signoff/bigstrobeclock.toml loop --corner tt`, schematic). The spo and cp benches had not shown it, because their vctrl hardly moves.
- A 10 mV step of a held vctrl (a scratch deck of the pump alone, not committed, schematic, tt, code 24) set the dump node swinging by ±0.4 V and growing, and the replica took 300 ns with an overshoot. The amplifier's mirrors were long (16/8, 8/8 and 2/16 µm) for its DC offset, and their poles of a few MHz sat below the dump loop's crossover (two units under the master, 7.2 pF) and near the replica loop's.
- The mirrors are now a quarter of that length and width (4/2, 2/2 and 1/4 µm, cascodes 4/0.5 µm), the dump buffer's master has three units and its node 12.8 pF. After the same step the replica settles in about 150 ns without overshoot and the dump node in about 300 ns with one overshoot of 9 to 13 mV, at tt, ss and ff (codes 8, 24 and 63).

## Mismatch spread of the steering unit

- A partial `signoff sim signoff/bigstrobeclock.toml spo --corner tt --samples 10` (nine samples finished before it was stopped for a design change) read −91.7 to +54.1 ps at code 8 and −69.9 to +43.3 ps at code 63, where the unit without mismatch reads −25 and −35 ps at its worst. The spo bench's terms put 7 to 8% between the up and dn currents of the ±200 ps cycles in the worst samples.
- Two samples of the cp bench at tt (`signoff sim signoff/bsc_cp.toml cp --corner tt --samples 2`) put each segment's up and dn switch-gate on-times 7 to 50 ps apart, and the up and dn currents of the leading cycles 6.4% apart at code 8 (20.9 and 22.3 µA).
- The generators took their complement from the detector's second output (upb, dnb), so that output's own mismatch moved every on-time. With a local complement of up and dn the same samples read −75 ps in place of −100 ps at code 8, 0.5 V, and with every generator device four times as wide −61 ps, with on-times 21 and 7 ps apart. Without mismatch that version read +47 ps at ss on the cp bench against +19 ps, and it could not be checked in the loop in this attempt, so the pump keeps the generators above.
- The units keep the first unit's sizes (5.6/1.4 µm PMOS, 2.8/1.4 µm NMOS). The NMOS sink runs at about 0.1 V of overdrive, so its gm/I of about 20 per volt turns a few mV of threshold mismatch into some 6% of current a unit, 2% for the eight units of code 8. Units of four times the area need a master and replica loop that stays stable with four times the gate capacitance on vbn, which was not designed in this attempt.

## Steering unit, attempts on the offset

- First attempt (no mismatch): minimum cascodes, six-device bias diodes and the same generator circuit for up and dn took the pump-alone offset from +81 ps to within about ±27 ps at tt, ss and ff.
- Second attempt (no mismatch): larger last stages and trims of the smallest segments brought every segment's on-times within 4.2 ps at ss, and the faster amplifier mirrors made the replica and dump loops settle, so the loop locks at every corner (6.2, 31.5 and 9.9 ps in the CI run at commit 801ac46). The spo bench still reads 34.8, 24.0 and 20.6 ps against the 20 ps it was to meet first.
- Third attempt (mismatch): the CI run at commit 801ac46 read σ of 56, 63 and 38 ps at code 8 and 40, 42 and 28 ps at code 63. A local complement in the generators and four times their widths cut the spread of the on-times in two cp samples, but moved the ss offset without mismatch to +47 ps and was not kept. The units' current spread (about 6% a sink at 0.1 V of overdrive) and the generators' timing spread are both left, and static_phase_offset stays in `signoff/pending`.

## Phase generators on the drawn phase nets

The extraction gave segment 1's dn switch gates an on-time 131 ps shorter than its up gates at tt (194 ps at ff, 50 ps at ss; cp bench, CI run at commit 3b73540), where the schematic had them within 5 ps. Segments 0 and 1 had last stages of 0.5/1.2 um, with the dn side's pull-ups trimmed to 0.96 and 0.84 um to match the up side without wire, and their drawn phase nets carry 19 to 26 fF of wire against a few fF of gate. With segment 2's last stages (1/2.4 um) on both, the largest difference is 16.8, 16.9 and 19.3 ps at tt, ss and ff (hand runs on the extraction without mismatch), still over the row's 5 ps at ss.

