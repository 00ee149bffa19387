# Divider failures

## The first prescaler divided by two

- What failed: the first bsc_presc, with its latch clock pairs driven straight from a clock buffer whose loads went to vdda, divided by 2 instead of 4 (and 5) at tt and 1200 MHz. pout toggled every second ring cycle.
- Why: clock, data and hold pairs all saw CML levels of 1.3 to 1.8 V. Short-channel NMOS with body effect needed about 0.9 V of gate drive at 80 to 160 µA, so the latch's common source sat near 0.5 V. The clock transistor that should be off still had 0.8 V of gate drive, and the master of flip-flop 1 kept tracking during its hold phase. The data raced through both latches in one clock phase.
- Fix: the clock buffer's two load resistors now hang from a shared 750 Ω resistor, which moves the clock levels to about 1.0 and 1.5 V. The off clock transistor is then near threshold. Data and hold pairs went from 1.5 to 2 µm and clock pairs from 2 to 3 µm, which lifts the common source. The prescaler then divided by 4 and 5 with mc low and high.
- Runs: the quick prescaler deck p1.sp in the divider's scratch run folder, before and after the change (schematic, tt, 1200 MHz).
