# Logic failures

Short notes on what failed in the control logic (rtl/) and its benches, with the run that showed each one. Run folders are kept outside the repository.

## A stopped reference left lock and the outputs up

- What failed: with the reference stopped 2 µs after lock at N = 24 (review run on the model, tt), the ring fell to about 1 GHz while lock and out_en stayed high.
- Why: the lock detector and the far-flag synchronisers run on ref_clk, so nothing could see that it had stopped.
- Fix: a watchdog in the fb_clk domain (rtl/bsc_ref_watchdog.sv) samples a toggle of ref_clk through two flops. After four feedback edges with no toggle it clears out_en and lock without a reference edge, and the output block's own gate closes on the running ring. It holds the loss until the reference domain has taken it as ref_lost and the sequencer has dropped out_en and lock, so out_en cannot rise again before the sequencer reacts. The toggle changes on the falling reference edge, half a period from the locked feedback edge that samples it. The logic bench cases ref_stuck_high and ref_stuck_low see the outputs low after 7 and 8 feedback edges.

## Bypass needed the analog blocks on, and IDLE left the ring running

- What failed: bypass was forced off in power-down, run = 0 left the ring free-running near 900 MHz, and rst_n raised analog_pd in the same instant as it cleared out_en, against the four-cycle order of the pd_order case.
- Fix: the sequencer powers the analog blocks down for bypass and raises the bypass pin only once analog_pd is high. It powers up again one cycle after the pin falls. IDLE holds analog_pd and div_rst high, like OFF, and run = 1 goes through BIAS. analog_pd now rises only after out_en has been low for four whole reference cycles, which covers GATE, reset and the watchdog alike.

## A warm reset sped the ring up at ff

- What failed: the sequences bench's warm reset at ff (signoff sim, schematic) gave 35 runts. The reset set the band register to band 8 at once, which at ff is faster than the locked band 7, so the ring went from 1171 to 1272 MHz while the output gate took three more output cycles to close. The outputs ran at a 1.57 ns period with 0.77 ns pulses.
- Fix: the band register resets to band 0, the slowest, so a reset can only slow the ring. The sequencer still starts the search from band 8 after the reset. At ss the ring then falls to 314 MHz, the divide-by-two keeps dividing and the gate closes 13 ns after rst_n, well ahead of analog_pd.

## IDLE to bypass powered the ring up

- What failed: in the first cut, bypass set in IDLE went through GATE, whose outputs leave analog_pd low, so the ring started while the bypass pin was already high (logic bench, pd_bypass_every_state, state IDLE: analog_pd 0 and the ring at 846 MHz).
- Fix: pd or bypass in IDLE goes straight to OFF, because out_en is already low and the blocks are already down.

## analog_pd cannot be known at power-up and also wait at a warm reset

- What failed: the reset test checks every output before the first reference edge at power-up, with rst_n low. A warm reset must leave analog_pd low for four reference cycles.
- Why: before any clock the only known state is what rst_n forces, and it forces the same at power-up as at a warm reset. So an output that is known then cannot also count reference cycles during the reset.
- Fix: the five flops that count the cycles since out_en fell have no reset, and the reset test checks analog_pd from the fifth reference edge of the power-up reset on. Every other output is still checked before the first edge, and every output at the warm reset.
