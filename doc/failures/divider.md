# Divider failures

## The first prescaler divided by two

- What failed: the first bsc_presc, with its latch clock pairs driven straight from a clock buffer whose loads went to vdda, divided by 2 instead of 4 (and 5) at tt and 1200 MHz. pout toggled every second ring cycle.
- Why: clock, data and hold pairs all saw CML levels of 1.3 to 1.8 V. Short-channel NMOS with body effect needed about 0.9 V of gate drive at 80 to 160 µA, so the latch's common source sat near 0.5 V. The clock transistor that should be off still had 0.8 V of gate drive, and the master of flip-flop 1 kept tracking during its hold phase. The data raced through both latches in one clock phase.
- Fix: the clock buffer's two load resistors now hang from a shared 750 Ω resistor, which moves the clock levels to about 1.0 and 1.5 V. The off clock transistor is then near threshold. Data and hold pairs went from 1.5 to 2 µm and clock pairs from 2 to 3 µm, which lifts the common source. The prescaler then divided by 4 and 5 with mc low and high.
- Runs: the quick prescaler deck p1.sp in the divider's scratch run folder, before and after the change (schematic, tt, 1200 MHz).

## Speed read only to 2000 MHz

- What failed: the divider bench stopped its speed sweep at 2000 MHz, while band 15 reached 2411 MHz at ff, and the divider took an ideal 20 uA bias. Faster figures quoted for the divider came from no committed bench.
- Fix: benches/divider.py now takes its bias from bsc_bias and starts with the ring itself at its top (band 15, vtune at vdda through the filter's 6 kohm R3) driving bsc_presc and bsc_swallow at N = 13. It then sweeps a clock source at the swing that the ring reached, in 8% steps from 1450 MHz to twice the ring's top frequency, and reports the highest frequency below the first wrong count.
- Results (schematic, hand runs of benches/divider.py at each corner):

| Corner | Ring top | Ring swing | Counts behind the ring | Counts right up to | Limit found |
|---|---|---|---|---|---|
| tt | 1967 MHz | 0.61 V | 13 in every frame | 3651 MHz | no, end of sweep |
| ss | 1497 MHz | 0.59 V | 13 in every frame | 2899 MHz | no, end of sweep |
| ff | 2554 MHz | 0.62 V | 13 in every frame | 4968 MHz | no, end of sweep |

  The ratios 12 and 18 and the step 24, 25, 23 count right at 1200 MHz at every corner, and the step lands in the first frame after the write. No corner found a limit below twice the ring's top, so the divider does not bound the loop's range, and the model's divider limit can be taken as the end of each sweep. The runs, with the repaired oscillator, took 15, 11 and 17 CPU-minutes at tt, ss and ff.

## First frame after the reset release

- What we saw: at ss and 1691 MHz the first frame after div_rst fell counted 11, and every later frame 13 (the first ss run of the new sweep). At 1566 and 1827 MHz the first frame was right.
- Why: the release cuts the prescaler's cycle at a phase that depends on the clock frequency, so the first frame is a partial one. The logic counts frames only long after the release, so this is harmless.
- Fix: the sweep and the run behind the ring judge the whole frames after the first. The runs at N = 12 and 18 judged every frame until the prescaler got its second clock stage, whose delay moved the release's phase at tt so that their first frames counted 11 and 17; they now judge the whole frames after the first as well.

## Miscounts behind a slow ring when fast and hot at low supply

- What failed: at ff, 1.71 V and 105 °C the prescaler divided by 2 or 3 in place of 4 behind the ring at every frequency that the calibration puts on it at N = 12. The presc bench read 6 and 7 ring cycles a frame from 529 to 575 MHz (band 2 tried by the band search at 0.70 V, band 3 kept, at the 0.55 and 0.70 V presets), and the ring could not have locked at 600 MHz. At the ss corner itself (1.71 V, 105 °C) band 4, which the search tries at 0.70 V, ran at 408 MHz and counted 9. The ring's top counted 13 at every crossing.
- Why: at these frequencies the ring's buffer output sags from its peak toward each crossing (at 588 MHz from 0.48 to about 0.28 V over the last 0.5 ns of a half period, in a scratch run of the ring, divide-by-two, prescaler and counters at band 3 and 0.70 V, schematic), and the prescaler's one-stage clock buffer passed the sag to the latch clocks. The slaves' clock pairs began to conduct before the crossing, so q2 changed about 25 ps after the clock crossed, while the master of flip-flop 1 was still partly transparent, and that master followed it. The data went round the loop in one clock phase. Of the twelve crossings, only the two at 1.71 V and 105 °C miscounted.
- Fix: a second clock buffer stage of 400 µA and 1.25 kohm with a 16 µm input pair, the first stage's old load of six clock gates a side, drives the latch clocks. Its gain holds them at full swing up to the crossing. The first stage and its 3.3 fF on each ring line are as before, and no ring frequency of the runs below moved by more than 0.2 MHz. The second stage's tail is 20 bias units, 0.4 mA at tt.
- Why no bench saw it: the divider bench drives the prescaler from pulse sources with 40 ps edges at 1200 MHz and above, the loop runs at N = 24, where the ring is at 1200 MHz, and the model's divider counts exactly. The presc bench now runs the ring's own waveform at the calibration's frequencies, with the row presc_counts_fast_hot at ff, 1.71 V and 105 °C. Its first version stopped each run 3.3 frames after the release, and at two crossings the first feedback edge came late enough that the last judged frame was missing, which the bench counts as an error; each run now lasts three frames, eight ring cycles and 1.5 ns after the release.
- Runs: `signoff sim signoff/bigstrobeclock.toml presc --corner tt,ss,ff --at temp=-40,105 --at vdd=1.71,1.89`, schematic, with the bench of commit 7e5c80d before the fix and with the fix's own bench after it, which waits longer for the first feedback edge. Each crossing judges 12 frames, two in each of its six runs. Two crossings miscounted before the fix, and none after it:

| Devices | Supply | Temperature | Band kept at N = 12 | Frames wrong before | Frames wrong after |
|---|---|---|---|---|---|
| ss | 1.71 V | 105 °C | 7 | 2, at 408 MHz (band 4, 0.70 V) | 0 |
| ff | 1.71 V | 105 °C | 3 | 10, every run from 529 to 575 MHz | 0 |

  The other ten crossings counted right before and after. The README gives every crossing's frequencies. Scratch runs of 120 ns (one to three whole frames, schematic) with the ring at band 0 and vtune at 0.2 V, its lowest frequency, counted right after the fix at ff, 1.71 V and 105 °C (365 MHz, N = 12 and 13), tt, 1.71 V and 105 °C (277 MHz), ss, 1.71 V and 105 °C (222 MHz) and ss, 1.71 V and −40 °C (282 MHz), all at N = 12 unless named.
