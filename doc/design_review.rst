Design review of the plan
=========================

The findings below come from the review of the plan that preceded the design work.
It worked concrete cases through the plan by hand and with small behavioural models,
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
     - ``iq`` bench runs power-down and bypass sequences in every mismatch sample
       at tt, ss and ff. The model run of power-up and ratio writes is pending.
   * - R9
     - A count difference of zero divides by zero, and codes just above 63 set
       cal_fail although the ideal code fits.
     - minor
     - Code 22 and cal_fail for a difference of zero or less, rounding, wider span.
     - Not built yet. The logic bench is pending.

Cases from a second review
--------------------------

A second reading of the plan brought three more cases. We ran the shortest
simulation that shows each one where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - During calibration the ring can run far above 1200 MHz (GAIN forces 1.15 V,
       BAND tries bands above the target). A divider that drops counts there reads
       low, keeps a band that is too fast or sets a wrong code, and the model's
       ideal divider hides it.
     - serious
     - The prescaler and counters are designed for well above 1200 MHz. On the
       schematic they count right at 1200, 1450, 1700 and 2000 MHz at tt, ss and
       ff, and a sweep went on counting right to 3200 MHz at ss and ff and to
       4000 MHz at tt. Band 15 at 1.2 V reaches 2414 MHz at ff. The ring with
       vctrl at its rail is not measured yet, and the model's divider limit
       comes with the model.
     - ``benches/divider.py`` at tt, ss and ff (design bench, by hand). The model
       part is pending.
   * - C2
     - Power-down can stop the clock that the glitch-free gate and bypass mux
       need to switch, leaving a runt or a high output, and bypass after reset
       with the PLL never started never reaches the outputs.
     - serious
     - The lock gate is placed ahead of the bypass mux, and analog_pd clears the
       gate and the PLL side of the mux asynchronously. The order in the logic
       (out_en low, a few ref_clk cycles, then analog_pd) comes with the logic.
     - ``iq`` bench (``benches/outputs.py``) runs both sequences on transistors
       at tt, ss and ff, and ref_clk reaches the outputs in every sample. The
       logic's order is pending.
   * - C3
     - Static offset and spur judged at one unstated code, while calibration can
       choose 8 to 63. A fixed residual charge weighs three times more at code 8
       than at code 22.
     - serious
     - The spo and spur benches run at the lowest and highest codes that
       calibration can choose and report the worst. The pump's design bench
       already measures the residual at codes 8 and 63: up to 51 ps of
       estimated offset at ff, code 63, before mismatch.
     - ``benches/pump.py`` (design bench, by hand). The spo and spur benches are
       pending.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The preset switch onto vctrl charges C2 only through R2, a 540 ns time
       constant against PRESET's 16 cycles (320 ns).
     - serious
     - A second preset switch drives C2's node directly. With the ladder's 2 kohm
       the time constant is about 140 ns, so 16 cycles still leave about 10% of a
       step. The sequencer's settling times come with the logic.
     - Filter preset transient at tt (by hand). The logic part is pending.
   * - B2
     - The oscillator's local gain is 1.14 to 1.33 times the calibration chord at
       0.6 V and 0.78 to 0.91 at 1.1 V, outside 0.88 to 1.15, because the tuning
       curve bends down.
     - serious
     - Not fixed yet. A convex term in the V-to-I, or more headroom for the ring's
       sink at ss, is the next step.
     - ``vco`` bench prints the ratios of each band. Listed as pending.
   * - B3
     - The 40-cycle transistor loop run takes about 44 CPU-minutes at tt, above
       the 25 of the CPU plan, because each of its 51,700 time points costs 51 ms
       with about 1,500 devices.
     - serious
     - Not fixed. The bench's time limit is 90 minutes. The specification's split
       into a behavioural settling run and ten transistor cycles is the fallback.
     - ``loop`` bench prints its CPU seconds by step. Listed as pending.
   * - B4
     - The preset ladder's 0.85 V tap is 2.22 kohm at ss, over the 2 kohm of the
       plan, because the resistors run high there.
     - minor
     - Not fixed. About 270 uA in the ladder would hold it.
     - Bias design runs at tt, ss and ff (by hand).
