# Design failures: bsc_div2 and bsc_outbuf

These are the failures we met while bringing up the quadrature divider and the output block, in the order we met them. Run folders are under /work/runs/outputs/ and are not part of the repository.

## Divider sat at its balance point

- What failed: the first divider run (dev/d1.sp, tt, 1200 MHz clock) gave no output edges at all. Every CML line sat at 1.55 V.
- Why: a divider with perfectly matched halves has a balanced equilibrium, and a noiseless transient never leaves it.
- Fix: the bench starts the divider with a 1 fC kick into ip. This is a bench measure only, since mismatch and noise start the real circuit.

## Outputs stuck high after start-up

- What failed: in the first run of both blocks (dev/d2.sp, tt) clk_i and clk_q stayed at 1.8 V and the PLL side never opened.
- Why: the reference-side select flip-flops powered up set, and with ref_clk held high they passed the reference and blocked the PLL request until a reference edge cleared them.
- Fix: nothing in the block, because the logic holds out_en low for many reference cycles after reset. The bench gives four quick reference edges before out_en rises.

## Duty cycle of 43.6% from a complex mux gate

- What failed: with a kit o22ai mux (dev/d2.sp, tt, 1200 MHz clock) the outputs had a 43.6% duty cycle, a high time of 0.72 ns, which is itself a pulse shorter than 0.8 ns.
- Why: the stacked high-threshold PMOS of the o22ai rises far more slowly than its NMOS stack falls, which costs about 6% of duty in that one stage.
- Fix: the mux became two levels of nand2, whose skews cancel. The duty cycle rose to 49.2%.

## Divider failed at the slow corner

- What failed: at ss (1.71 V, 105 C) the divider lost its swing (1.36 to 1.53 V) and ran at the wrong frequency (ss/seq_pd.sp, first version, and dev/d1_ss.sp).
- Why: the clock switches are stacked under the input pairs. With regular-threshold input pairs the common source sat near 0.6 V, so the tail node fell to 0.3 V and the off clock switch still had 0.9 V of gate drive. Neither latch phase was ever fully off.
- Fix: low-threshold input and cross pairs raise the common source by about 0.3 V. With that alone the divider still failed at ss with a 0.4 V clock (dev/d1_ss0.6e9.sp), because the 4 um clock switches, kept small for the clock pin load, could not steer 0.7 mA. The tails went down to 22 units (about 0.5 mA) with 880 ohm loads, and the divider then worked from 600 to 1450 MHz at all three corners with a 0.4 V clock, and at ss down to 0.35 V.

## I/Q error of 2 to 4 degrees under mismatch

- What failed: with mismatch on (tt, kit mismatch models, seeds 1 to 3) the I/Q error at 1200 MHz reached 4.2 degrees (mm/tt_2, first version).
- Why: two causes, found by taking the phase at each stage. The current-mirror CML-to-CMOS converter had slow, current-limited edges (120 to 190 ps, 20 to 80%) whose slopes follow the mismatch of minimum-length mirrors. The kit cells in the clock path use 0.42 um devices, whose threshold spread in the kit models is about 56 mV, and the final clkinv_2 and clkinv_8 alone added about 0.8 degree each.
- Fix: each CML line is AC-coupled into an inverter biased at a replica's trip point, and the gate, mux and drivers of the clock path are transistors of 4 um and up. A converter test with eight instances on one input (conv/) gave 1.3 to 1.6 ps of delay spread per converter, against 4.8 ps for the mirror converter.

## Duty cycle set by the trip point

- What failed: a first version biased each converter inverter by a resistor from its own output. Under mismatch the duty cycle spread from 31% to 66% (mm/tt_1 to tt_3, since overwritten).
- Why: with a rail-to-rail output the feedback resistor holds the input at the output's mean, not at the trip point, so the duty cycle equals the trip point over the supply.
- Fix: a shorted replica inverter biases all four inputs through 280 kohm.

## Bench start-up left the coupling capacitors off by 25 mV

- What failed: with mismatch the duty cycle spread from 47.6% to 55.3% at 600 MHz outputs (mm/tt_4).
- Why: the coupling capacitors take their charge from the operating point, where a mismatched latch sits at its amplified offset, so each converter input started up to 25 mV from its trip point and settles only in about 25 ns.
- Fix: the bench finds the balanced level of the CML lines in an operating point run and holds all four lines there for the transient's operating point. The spread fell to 49.8% to 52.9%, and a later PMOS change in the converter's second stage centred it.

## Open: low phase at the slow corner under mismatch

- What fails: with mismatch at ss (five seeds, 1200 MHz clock) the duty cycle reached 52.9% in one sample, a low phase of 0.786 ns against the 0.8 ns pulse limit. The high phase never fell below 0.81 ns in any sample at any corner.
- Why: the duty cycle sits at 50.4 to 51.1% at ss and 49.3 to 49.8% at ff without mismatch, and the offset of the first converter inverter against its replica spreads it by about 0.5% (one sigma) at 600 MHz outputs.
- Not fixed yet. Larger first-stage devices need a larger coupling capacitor, which loads the divider, so the next step is a differential first stage that slices ip against in.
