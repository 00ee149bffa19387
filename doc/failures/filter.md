# Filter and preset failures

These are the design failures we met on bsc_lf and the preset ladder of bsc_bias, with the run that showed each one. All runs are schematic, from the preset bench (`benches/preset.py`, by hand with `--corner`) unless named otherwise. The bench holds bsc_lf on bsc_bias with the pump (pump_en low) on vctrl and the oscillator's tuning input on vtune, and steps the preset as the sequencer does: power-up to 0.70 V, 0.70 to 0.55 V, 0.55 to 1.15 V, 1.15 to 0.85 V.

## GAIN counted before C2 had settled

- What failed: the 0.55 to 1.15 V step of GAIN settled C2's node with a time constant of 273 ns at tt, 338 ns at ss and 211 ns at ff, against the 140 ns the sequencer was sized for. After GAIN's 32 settling cycles vctrl was still 42 mV (tt) and 69 mV (ss) low, which takes 0.62 and 1.30 counts off c_hi at 55 MHz/V. At the release of ACQUIRE, vctrl was 79 mV (tt) and 110 mV (ss) above the 0.85 V preset.
- Why: C2 was charged through the ladder tap, a 4 um transmission gate into a shared preset node, and an 8 um gate from that node onto C2's node. Near 1.15 V the NMOS halves are off and the PMOS halves have little overdrive, so at tt the mux alone came to about 2.8 kohm against the ladder's 1.45 kohm, and the 8 um switch added about 0.6 kohm (voltage drops across each part 100 ns into the step, tt).
- Fix: every tap has its own switch straight onto C2's node, gated by its decoded select and preset_en, so one device sits between the ladder and the plate. The switches are sized for the voltage they pass at ss: NMOS alone at 0.55 and 0.70 V (8 and 12 um), 20 um pairs at 0.85 V, and a 60 um PMOS with an 8 um NMOS at 1.15 V. The 1.15 V PMOS is wide enough to stay out of saturation, so the ladder, which is linear, sets the settling. vctrl has no switch of its own and follows C2's node through R2 within about 12 ns.
- The ladder units went from 175 to 120 ohm (two 240 ohm strips in parallel), which puts the 0.85 V tap at 1.08 kohm at tt and 1.27 kohm at ss. The bias supply rises by 130 uA at tt (0.24 mW), and the ladder's power-down switch went from 48 to 72 um to keep the taps' lift at 2 to 3 mV.
- Result: the slowest time constant of C2's node over the four steps is 66 ns at tt, 91 ns at ss and 46 ns at ff (the 1.15 to 0.85 V step at each corner). GAIN's 1.15 V step settles with 60, 77 and 46 ns. GAIN_SETTLE went from 32 to 24 cycles, which leaves 0.0016, 0.011 and 0.0002 counts on c_hi at 55 MHz/V, and the leakage of the open switches into vctrl held at 0.5 to 1.2 V is 12 pA at ss.

| Step | C2's node before, tt / ss / ff (ns) | after, tt / ss / ff (ns) |
|---|---|---|
| Power-up to 0.70 V | 122 / 184 / 77 | 61 / 88 / 42 |
| GAIN, 0.70 to 0.55 V | 88 / 125 / 59 | 53 / 73 / 37 |
| GAIN, 0.55 to 1.15 V | 273 / 338 / 211 | 60 / 77 / 46 |
| ACQUIRE, 1.15 to 0.85 V | 171 / 274 / 97 | 66 / 91 / 45 |

## The model's preset could not follow the transistors

- What failed: the model put `preset_r_ohm` between the preset source and each of vctrl and C2's node, and the fit of that one resistance to the old transistor path left 30 mV rms at tt (filter run of the tt model stage). The transistors drove both nodes from one node behind the ladder, so their vctrl stayed near C2's node, where the model's vctrl ran ahead.
- Fix: the transistor path now drives C2's node alone, and so does the model, with vctrl following through R2 in both. The fit's step is GAIN's 0.55 to 1.15 V, with the pump and the tuning input on the filter's nodes. The fitted resistance is 1.54 kohm at tt with 2.7 mV rms and 1.77 kohm at ss with 3.8 mV rms (hand runs of the filter fit).
- What is left: the transistor switch is slow early, while it carries the most current, and fast late, so the model's settling is a little slower near the end. After 24 cycles it leaves 0.023 counts on c_hi at ss against 0.009 on transistors, both far under a count.

## Running ring in a long preset run

- What failed: the first preset bench kept the oscillator powered. Its ring ran at about 1 GHz for the whole 8.5 us run, and the run had not finished after 18 CPU-minutes (tt).
- Fix: the ring is held in power-down in the preset bench and in the model's preset fit. The tuning input then loads vtune with the follower's whole gate, more than while the ring runs, and vtune settles behind R3 within a few ns, far faster than C2's node.
