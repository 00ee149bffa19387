Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through it by hand and with small behavioural models,
and ran no circuit simulation. We keep each finding here with the test or run that
covers it. Where the covering bench does not exist yet, the table says so and the
item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Binary band capacitors give steps from 4.9% to 15.2%, so bands 14 and 15
       leave a gap at tt and seven pairs fail at the lowest gain.
     - serious
     - The band code is decoded to 15 thermometer capacitors sized for equal
       frequency ratios, and every band spans at least 20% at every corner.
     - ``vco`` bench at tt, ss and ff prints every overlap, every span and the
       smallest of each. The crossings of the specification's ranges are not run yet.
   * - R2
     - A one-sided band search at 0.85 V can keep a band that needs 1.32 V to lock,
       and ACQUIRE had no time-out.
     - serious
     - Search at a 0.70 V preset, lock point checked between the GAIN counts,
       band_fail judged from the GAIN counts, 256-cycle ACQUIRE time-out.
     - Not built yet. The logic and the model bench (lock voltage, GAIN repeats)
       are pending.
   * - R3
     - Count quantisation, code truncation and the chord-to-local gain gap push
       the phase margin under 45 degrees at ss.
     - serious
     - Filter as in the plan, rounded code, wider band span, local gain within
       0.88 to 1.15 of the chord over 0.6 to 1.1 V.
     - ``vco`` bench prints the chord ratios of each band. BW and PM need the
       model bench, which is pending.
   * - R4
     - One period step, a 10 mV lock-voltage error and 1 ns of start error leave
       107 ps over cycles 31 to 40.
     - serious
     - Ratio steps to 25 and back through 23, lock voltage from an open-loop
       pre-run within 2 mV, first feedback edge aligned within 50 ps.
     - ``loop`` bench prints start phase, start frequency error and the residual.
       The model replay is pending.
   * - R5
     - A pulse-width near flag is never seen by the 50 MHz reference, so lock is
       declared with the feedback 5 ns late.
     - serious
     - Kit flip-flops sample UP at the reference edge plus 1.5 ns and DN at the
       feedback edge plus 1.5 ns, and hold the result for a cycle.
     - ``pfd`` bench with the feedback at plus and minus 5 ns and 15 ns. The logic
       case with the ring held slow is pending.
   * - R6
     - A ratio change launched from the reference edge races the divider's reload,
       so model and transistors count 25 in different cycles.
     - serious
     - ratio_m and ratio_s change on the falling edge of ref_clk, and the model's
       divider reloads with its fitted delay.
     - ``loop`` bench prints the index of the first late feedback edge. The
       comparison with the model is pending.
   * - R7
     - CI did not fit on 2 cores and the loop bench ran over the 30-minute cap.
     - serious
     - The loop bench fits only what its run needs and sets minutes = 45, and the
       CPU table is kept from CI's logs.
     - ``loop`` bench prints its own CPU seconds, and the README keeps the table.
   * - R8
     - Outputs ran at 708 MHz during calibration, and bypass or power-down could
       cut runt pulses.
     - minor
     - Outputs are held low by a glitch-free gate until lock, and the bypass mux is
       glitch-free.
     - Output design bench at tt. The model run of power-up and ratio writes is
       pending.
   * - R9
     - A count difference of zero divides by zero, and codes just above 63 set
       cal_fail although the ideal code fits.
     - minor
     - Code 22 and cal_fail for a difference of zero or less, rounding, wider span.
     - Not built yet. The logic bench is pending.
