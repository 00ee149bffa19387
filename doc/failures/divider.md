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
- Fix: the sweep and the run behind the ring judge the whole frames after the first.
