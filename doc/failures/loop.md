# Loop bench failures

Short notes on what failed while we brought up the whole-loop bench (benches/loop.py) and its behavioural blocks, with the run folder that showed each one. Run folders are under /work/runs/loop/ and are not part of the repository.

## Behavioural oscillator stopped the first run

The first behavioural run ended before any transient. The XSPICE d_osc model in behav_vco printed "Error: frequency 0 is not positive" while the operating point was still being found, because its control node starts at 0 V, and the bench treats every ngspice error line as a failed run. We now offset the oscillator's table by 1 kHz and subtract the same 1 kHz in the control expression, so the model never sees zero and the frequency is unchanged. Shown by the first run in behav_tt.

## Behavioural oscillator silent after destroy

With several analyses in one ngspice session, the d_osc ring ran in the first analysis and stayed still in every later one when the plots were deleted with `destroy all` between them. Without `destroy all` (or after `reset`) it runs every time. The bench no longer deletes plots. Shown in scratch (osc2.sp) and behav_tt.

## Parsing the transistor core cost 70 s a deck

ngspice expands subcircuits in a time that grows with the square of the device count: one bsc_vco takes 2 s, four take 20 s, and the core with every block but the bias took 70 s of subcircuit expansion and 20 s of parsing for each deck (hyb_all_but_bias, band08.sp with `rusage`). With a deck for each band trial, each control voltage and each run, parsing alone came to about 15 minutes. The bench now parses the core once into one ngspice session (pipe mode) and sets every source between analyses with `alter`. The open-loop measurements share one transient, which is paused, altered and resumed, so the ring starts up only once. The filter's start state is set through switches that let go at 1 ps, because an `.ic` value cannot be altered between analyses.

The session needs ngspice's output line-buffered (stdbuf), otherwise its closing echo can sit in the pipe buffer and the bench waits for ever.

## Transistor ring needs 30 ns to settle after start

From its operating point the bsc_vco ring (band 12, 0.75 V forced) ran at a period of 739 ps after 6 ns, 733 ps after 15 ns and 729.6 ps after 50 ns, with ring_low and tune_mirror drifting by 7 mV and 2 mV over that time (hyb_all_but_bias, settle.sp). A 10 ns window after 8 ns of start-up read the frequency 0.7% low, about 20 mV of control voltage, far outside the 2 mV the start state needs. After a step of control voltage while running, the period settled within about 5 ns (scratch, resume.sp). So the bench starts the ring once, allows 30 ns, then measures every band and control voltage of the search and the lock-voltage refinement 5 ns after its step. For the same reason the loop run holds div_rst for the first 30 ns, so the first feedback edge and the first reference edge come after the ring has settled.

## Static phase offset with the transistor detector and pump

With the transistor detector, pump and filter in the behavioural loop (hyb_lf_pfd_cp), the feedback edge settled 68 to 74 ps late over cycles 28 to 40 at a control voltage of 0.733 V. The loop's budget allows 20 ps of offset. phase_error_ps was 72.9 ps, under the 100 ps limit, but with little margin for the tail and the start error. This is not fixed here and needs the static phase offset bench of the detector and pump.

## CPU time of the transistor loop run

On the core with every block but the bias, one Newton iteration took 9.5 ms of device evaluation and 4 to 5 ms of matrix work with the default Sparse solver, at 4.3 iterations a time point (hyb_all_but_bias, solver_sparse.sp). KLU cut the matrix work to 1.6 ms an iteration, so the bench uses it. At the 17 ps maximum step the 835 ns run needs at least 49,000 time points, which is about 40 CPU-minutes at tt, against a plan of 25 for the whole bench.
