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
     - Logic bench cases with a target between two bands and an unreachable
       target that must time out with acq_fail. The model bench prints the lock
       voltage at every N, and row ``gain_repeats`` holds the GAIN repeats to 0.
   * - R3
     - Count quantisation, code truncation and the chord-to-local gain gap push
       the phase margin under 45 degrees at ss.
     - serious
     - Filter as in the plan, rounded code, wider band span, local gain within
       0.88 to 1.15 of the chord over 0.6 to 1.1 V.
     - ``vco`` bench prints the chord ratios of each band. The ``model`` bench
       judges BW and PM at every N (rows ``bandwidth_low_all_n``,
       ``bandwidth_high_all_n``, ``phase_margin_all_n``).
   * - R4
     - One period step, a 10 mV lock-voltage error and 1 ns of start error leave
       107 ps over cycles 31 to 40.
     - serious
     - Ratio steps to 25 and back through 23, lock voltage from an open-loop
       pre-run within 2 mV, first feedback edge aligned within 50 ps.
     - ``loop`` bench prints start phase, start frequency error and the residual,
       and the model's replay of the same stimulus (row ``model_agreement``).
   * - R5
     - A pulse-width near flag is never seen by the 50 MHz reference, so lock is
       declared with the feedback 5 ns late.
     - serious
     - Kit flip-flops sample UP at the reference edge plus 1.5 ns and DN at the
       feedback edge plus 1.5 ns, and hold the result for a cycle.
     - ``pfd`` bench with the feedback at plus and minus 5 ns and 15 ns, and the
       logic bench's case with the ring held slow, in which lock stays low.
   * - R6
     - A ratio change launched from the reference edge races the divider's reload,
       so model and transistors count 25 in different cycles.
     - serious
     - ratio_m and ratio_s change on the falling edge of ref_clk, and the model's
       divider reloads with its fitted delay.
     - ``loop`` bench prints the index of the first late feedback edge of the run
       and of the model's replay (row ``model_first_late``), and the logic bench
       writes the ratio from 12 to 24 while locked.
   * - R7
     - CI did not fit on 2 cores and the loop bench ran over the 30-minute cap.
     - serious
     - The loop bench fits only what its run needs, and the CPU table is kept
       from CI's logs. See D7 and D17 below.
     - Every command bench prints its own CPU seconds, and the README keeps the
       table.
   * - R8
     - Outputs ran at 708 MHz during calibration, and bypass or power-down could
       cut runt pulses.
     - minor
     - Outputs are held low by a glitch-free gate until lock, and the bypass mux is
       glitch-free.
     - The ``sequences`` bench runs power-down and bypass once a corner on
       transistors. The logic bench checks every output period and pulse during
       calibration at ff around the model.
   * - R9
     - A count difference of zero divides by zero, and codes just above 63 set
       cal_fail although the ideal code fits.
     - minor
     - Code 22 and cal_fail for a difference of zero or less, rounding, wider span.
     - Logic bench cases with the feedback stopped (cal_fail, code 22) and count
       differences at both ends of the code range.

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
     - The prescaler and counters are designed for well above 1200 MHz. Behind
       the ring at its top (band 15, vtune at the supply: 1900, 1448 and
       2471 MHz at tt, ss and ff) they count 13 in every frame, and a sweep
       counts right to 3651, 2684 and 4600 MHz, the end of each sweep
       (divider bench at commit b001e37, schematic). The
       model's divider miscounts above its fitted div_fmax_hz.
     - ``benches/divider.py`` at tt, ss and ff (design bench, by hand, results in
       the README), the presc bench's top run, the model bench's divider fit, and
       ``tests/test_model.py``.
   * - C2
     - Power-down can stop the clock that the glitch-free gate and bypass mux
       need to switch, leaving a runt or a high output, and bypass after reset
       with the PLL never started never reaches the outputs.
     - serious
     - The lock gate is placed ahead of the bypass mux, and analog_pd clears the
       gate and the PLL side of the mux asynchronously. The logic drops out_en,
       waits four ref_clk cycles, then asserts analog_pd.
     - The ``sequences`` bench runs both sequences on transistors at tt, ss and
       ff (rows ``pd_sequence_runts``, ``pd_sequence_outputs_low``,
       ``bypass_edges``, ``bypass_runts``, ``bypass_outputs_low``). The logic
       bench checks the order in every state.
   * - C3
     - Static offset and spur judged at one unstated code, while calibration can
       choose 8 to 63. A fixed residual charge weighs three times more at code 8
       than at code 22.
     - serious
     - The spo and spur benches run at codes 8 and 63, the lowest and highest
       that calibration can choose, and report the worst.
     - ``spo`` and ``spur`` benches, 10 samples at tt, ss and ff. The offset row
       is still unmet under mismatch and stands in ``signoff/pending``.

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
     - Each ladder tap has its own switch onto C2's node, and the ladder's units
       went to 120 ohm. C2's node settles with 66, 91 and 46 ns at tt, ss and ff,
       and GAIN waits 24 cycles, which leaves under 0.02 of a count.
     - ``benches/preset.py`` at tt, ss and ff (design bench, by hand, results in
       ``doc/failures/filter.md``), and the model bench's lock time and GAIN
       repeats.
   * - B2
     - The oscillator's local gain is 1.14 to 1.33 times the calibration chord at
       0.6 V and 0.78 to 0.91 at 1.1 V, outside 0.88 to 1.15, because the tuning
       curve bends down.
     - serious
     - Partly fixed. The V-to-I keeps rising to 1.2 V at slow-cold, and the local
       gain is 0.83 to 1.17 of the chord over every corner, still outside 0.88 to
       1.15. The bandwidth rows of the model bench hold at every N.
     - ``vco`` bench prints the ratios (row pair ``vco_chord_ratio_slow_cold_*``),
       and ``plan_chord_ratio`` stands in ``signoff/pending``.
   * - B3
     - The 40-cycle transistor loop run takes about 44 CPU-minutes at tt, above
       the 25 of the CPU plan, because each of its 51,700 time points costs 51 ms
       with about 1,500 devices.
     - serious
     - The loop bench is now the settling run and ten transistor cycles. The
       whole 40-cycle run is ``make loop-full``, run outside CI.
     - ``loop`` bench prints its CPU seconds by step. ``plan_loop_cpu`` stands in
       ``signoff/pending`` while the bench is above the plan's 25 minutes.
   * - B4
     - The preset ladder's 0.85 V tap is 2.22 kohm at ss, over the 2 kohm of the
       plan, because the resistors run high there.
     - minor
     - The ladder's units went to 120 ohm, and the 0.85 V tap is 1.08 kohm at tt
       and 1.27 kohm at ss.
     - ``benches/preset.py`` at tt, ss and ff (by hand).
   * - B5
     - At ff, 1.71 V and 105 °C the prescaler divided by 2 or 3 behind the ring
       at 529 to 575 MHz (presc bench, schematic), so N = 12 could not lock.
     - serious
     - A second clock buffer stage squares the latch clocks.
     - ``presc_counts_fast_hot`` (presc bench), and the bench at every crossing.

Review of the first loop
------------------------

The first loop on transistors, and the changes to the plan that followed it, were
reviewed once more. The findings below are kept under the review's own numbers.
Where a row of ``signoff/pending`` still carries a finding, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The block benches biased every block with an ideal 20 uA, while bsc_bias
       gives 25.3 uA at ff and 16.2 uA at ss, so band 0 at 0.5 V read 619.5 MHz
       at ff on the real bias. The pump bench used a fixed 400 ps pulse.
     - serious
     - Every block bench lists bsc_bias in its cells and takes its currents from
       it. The oscillator's band plan was moved down at ff. The pump is driven
       by the detector's own pulses.
     - ``vco``, ``iq``, ``spo``, ``spur``, ``cpen`` and ``sequences`` benches at
       tt, ss and ff, each with bsc_bias in its cells.
   * - D2
     - The lock row passed with the loop open, because the ratio steps to 25 and
       23 cancel by themselves.
     - serious
     - The loop bench judges the correction: the phase error at cycle 3 at least
       100 ps below cycle 1, and vctrl rising over cycles 1 to 3, in the settling
       run and in the ten transistor cycles.
     - Rows ``loop_correction``, ``loop_vctrl_rise``, ``ten_correction`` and
       ``ten_vctrl_rise``. ``tests/test_loop.py`` feeds the check open-loop edges,
       which fail it.
   * - D3
     - Raising pump_en connected the cascode bias to a node held at 0 V, which
       cut the cascodes for about 1 us at every ACQUIRE.
     - serious
     - pump_en gates only the code switches, and the cascode bias has legs of
       its own.
     - Row ``pump_enable_settling`` of the ``cpen`` bench (pump current within 2%
       by the second reference cycle) at tt, ss and ff.
   * - D4
     - The static phase offset failed at ff, code 63, once mismatch was added
       (up-to-down mismatch 7.7% worst in 10 samples).
     - serious
     - Larger replica branches and pump units, and the gate lines and parking
       taps re-tuned for the residual charge. The detector's kit flops were
       replaced by matched transistor stages, which cut its mismatch skew from
       11.7 to 3.3 ps rms at tt (design deck ``benches/pfd_skew.sp``, 10 samples).
       The row is still unmet: the PMOS units' quiet-time tail moves the pump's
       own share to -120 ps at ss and 1.2 V (``doc/failures/pump.md``).
     - Row ``static_phase_offset`` of the ``spo`` bench at codes 8 and 63, 10
       samples at tt, ss and ff, with phase points at +-200 ps.
   * - D5
     - At the slow-cold crossing the tuning curve flattened above 1.0 V and the
       calibrated bandwidth fell to about 1 MHz at N = 14, 19 and 21.
     - serious
     - The V-to-I keeps its current rising to 1.2 V there, and the model bench
       judges every N from 12 to 24.
     - Rows ``vco_chord_ratio_slow_cold_min`` and ``_max`` of the ``vco`` bench at
       ss, -40 C, and ``bandwidth_low_all_n``, ``bandwidth_high_all_n`` and
       ``phase_margin_all_n`` of the ``model`` bench.
   * - D6
     - The V-to-I's noise alone gave -76 dBc/Hz at 1 MHz from 1200 MHz, too much
       for the jitter row.
     - serious
     - The ring's fixed current comes from a heavily filtered source, and the
       V-to-I supplies only the tuned part.
     - Row ``vco_vtoi_noise`` (at most -92 dBc/Hz, an estimate from .noise at the
       lock point) at every corner. The whole jitter budget is pending.
   * - D7
     - CI no longer fitted its time, and the whole transistor loop ran in CI.
     - serious
     - The loop bench became a settling run with a behavioural ring plus ten
       transistor cycles. The 40-cycle transistor run is ``make loop-full``, run
       outside CI. Sequences that mismatch does not move left the sampled benches.
     - The README's CPU table from the last CI run. Rows ``plan_*_cpu`` in
       ``signoff/pending`` name the benches above their line of the plan.
   * - D8
     - The I/Q error averaged rising and falling edges, and the divide-by-two was
       driven by an ideal clock.
     - serious
     - iq.phase_error_deg is the worse of the rising-edge and falling-edge
       errors, and the divide-by-two is driven by the oscillator's own buffer.
     - Unit tests with unequal rising and falling delays in ``tests/``. Row
       ``iq_phase_error`` of the ``iq`` bench, 10 samples at tt, ss and ff.
   * - D9
     - .ci/run could not install its Python packages into the system Python of a
       fresh machine.
     - serious
     - .ci/run makes a virtual environment and puts it first on PATH.
     - .ci/run in a clean clone with an empty HOME and the system PATH.
   * - D10
     - bsc_cp had no power-down, and its parking divider drew about 73 uA.
     - minor
     - The pump's pd input turns off every bias leg, the parking divider
       included.
     - Row ``pump_power_down`` of the ``cpen`` bench at tt, ss and ff.
   * - D11
     - The divider bench stopped at 2000 MHz while band 15 reaches about 2.4 GHz
       at ff, and the README quoted limits from no committed bench.
     - minor
     - ``benches/divider.py`` runs to the ring's top with vctrl at its rail, and
       the model's divider miscounts above the measured limit (div_fmax_hz).
     - ``benches/divider.py`` at tt, ss and ff (design bench, results in
       ``doc/failures/divider.md``). The model's divider limit in
       ``tests/test_model.py``.
   * - D12
     - The vco bench measured before the ring had settled, with bypass=1, and
       with ideal band bits. Ring nodes carried 2 fF of wire.
     - minor
     - The window starts after the ring has settled, bypass is off, band bits
       come through a source resistance, and ring nodes carry wire loads
       estimated from the band bank's fan-out.
     - ``vco`` bench at tt, ss, ff and slow-cold.
   * - D13
     - The README quoted an older netlist's figure, the loop notes named a
       machine path, and one CPU time was given four ways.
     - minor
     - The README's results and CPU tables are made from one CI run, and no
       committed file names a machine path.
     - ``benches/results_table.py`` and ``benches/cpu_table.py`` on the CI run's
       report.
   * - D14
     - The filtered fixed ring current had no start-up path, so BAND searched on
       a ring still 4 to 21% settled.
     - serious
     - A switch across the filter's resistor, closed by vco_settle from analog_pd
       falling to the end of BIAS, which lasts 32 cycles.
     - Row ``vco_settle`` of the ``vco`` bench (ring within 0.1% at the end of
       BIAS) at every corner, and the logic bench's sequence.
   * - D15
     - A large mirror in the tuning path adds a pole that no row saw.
     - serious
     - Large gate areas only in the fixed path. The vco bench fits the tuning
       pole, and the model and the behavioural ring use it. The ten transistor
       cycles are replayed by the model.
     - ``vco.pole_mhz`` and ``model.pole_mhz``, row ``model_agreement_ten`` of the
       ``loop`` bench.
   * - D16
     - A low-gm/I_D ring foot would sit in triode at the slow-cold crossing.
     - serious
     - Both foot devices keep V_DS - V_DSAT of at least 50 mV at the slow-cold
       crossing, band 15, 1.2 V.
     - Row ``vco_foot_margin_slow_cold`` of the ``vco`` bench.
   * - D17
     - The CPU table of the plan could not be met with a fresh ring start for the
       ten cycles.
     - serious
     - The ten cycles continue the paused open-loop transient, the behavioural
       ring is event-driven, and the model fits only what it needs.
     - The README's CPU table from the last CI run.
   * - D18
     - The static offset budget was split wrongly.
     - moderate
     - Residual charge 20 ps, leakage 5 ps, detector skew 5 ps and mismatch 30 ps,
       each printed by the spo bench.
     - ``spo`` bench figures ``residual_ps``, ``tail_ps``, ``skew_ps`` and
       ``mismatch_ps`` at codes 8 and 63. The quiet part of the cycle holds
       the pump's tail rather than leakage, so the term is printed as its tail.
   * - D19
     - ``make setup loop`` stopped with an error in a fresh clone before its plot.
     - minor
     - ``make loop`` makes the plot whatever rows are still unbuilt and prints
       them (``benches/loop_rows.py``), exiting 0.
     - ``make setup loop`` in a clean clone. It was not run again on the final
       blocks; the loop bench at tt in the CI run made the plot.

Cases of the pump layout
------------------------

The layout's own cases, found while drawing and extracting the pump, with the run
that covers each one. L1 to L7 were found on the first, source-switched unit and are
now judged on the steering unit's drawing. Where a case still stands in
``signoff/pending``, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The segments' current sources must match in their ratios, and a gradient
       across an array would move the larger segments against the smaller.
     - serious
     - Two-dimensional common centroid of the six segments in each array, the
       replica, master and dump-buffer units among them, one ring of dummy units,
       every unit drawn alike in one orientation or its mirror.
     - LVS in ``signoff/bsc_cp.toml``. Mismatch samples of the cp and spo benches
       cover the devices' random mismatch only; a gradient is not simulated.
   * - L2
     - Switching lines beside the bias lines kick the bias that every unit shares.
     - serious
     - The cascode gate lines run between the phase lines in the arrays, so they
       are held by the 20 um MIM capacitors of the periphery. The extraction
       leaves 58 fF from switching nets into bias nets (vbpc 19 fF, vbnc 15 fF,
       the largest single pair 5.9 fF from pg_out5 to vbpc).
     - The cp and spo benches on the extraction.
   * - L3
     - The cascode bias needs its capacitors at the schematic's values.
     - moderate
     - Two 20 um MIM capacitors in the periphery, the two 80 um ones over the
       arrays with their vssa plates as shields.
     - LVS (sizes within 1% after merging parallel devices), DRC in Magic's full
       rules and the kit's KLayout deck.
   * - L4
     - Shared inner nodes make buses across the array (91 to 485 fF in the first
       drawing), and a unit cannot swing its node within a pulse.
     - critical
     - One subcircuit a unit in the schematic, and a unit with its own inner
       nodes in the layout; the largest inner node carries 1.43 fF of wire.
     - LVS of the whole pump; ``layout/wiring.py`` on the extraction; the cp
       bench's current check on the extraction.
   * - L5
     - The phase generators must pass the pulse through the extracted wire of
       their nets.
     - critical
     - Tapers of at most 4 a stage, generators in slots at the arrays' edges.
       Every switch gate pulses for longer than the input pulse on the
       extraction (the make-before-break overlap adds about 250 ps at ss).
     - The cp bench's on-times on the extraction.
   * - L6
     - A pump that does not pump still reads a small offset, since its net charge
       is small too.
     - serious
     - The cp bench stops unless both switch gates pulse for half the pulse and
       both currents reach half their nominal value.
     - ``tests/test_cp.py``.
   * - L7
     - A netlist of one subcircuit a unit took four times the shared-node
       schematic's CPU.
     - serious
     - ``bsc/netlist.py`` merges each group of alike units into one instance of m
       = their count with mult = the count on its devices; on the per-unit
       schematic the two netlists gave the same charge to 6e-4 (hand run, ff).
     - ``tests/test_netlist.py``; the pex check of ``signoff/bsc_cp.toml``, which
       holds the reduced netlist to the schematic and to Magic's capacitance.
   * - L8
     - The extraction raises the pump's systematic offset at ss.
     - serious
     - Not found yet. Without mismatch at ss, code 8 and 0.85 V, the cp bench read
       49.5 ps on the extraction of the first steering drawing against 19.7 ps on
       the schematic; generators of twice the width in a copy of the netlist left
       48.5 ps, so their speed is not the cause.
     - The cp and spo benches on the extraction; ``bsc_cp:spec:pump_offset`` and
       ``static_phase_offset`` in ``signoff/pending``.
   * - L9
     - The wire targets of the floorplan: 50 fF on vctrl, 30 fF a phase net, 3 pF
       of signal wiring.
     - moderate
     - Shared-diffusion units and mirrored columns took vctrl from 238 to 145 fF
       and the phase nets from 92 to 68 fF at most; the targets are still missed.
     - ``layout/wiring.py``; ``pump_layout_targets`` in ``signoff/pending``.

Review of the corners, the model and the pump layout
----------------------------------------------------

A review of the project at three corners, with one-corner hand runs of the pump's
circuit and layout, the loop, model and logic, and the CI run, brought thirteen more
findings, kept under the review's own numbers. Several are carried by later work on
the pump and the specification's last parts, and the last column says which.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D20
     - The pump unit turns its sources off every cycle and rebuilds its inner
       nodes, so its charge arrives as a tail whose size moves with the corner
       (static_phase_offset 41.0, 172.8 and 63.3 ps at tt, ss and ff).
     - serious
     - A steering unit whose sources stay on, with two switches in the sources
       of two minimum cascodes and a dump node held at vctrl by a second
       amplifier. The hold switches, parking taps and gate-line banks are gone
       (``doc/failures/pump.md``).
     - ``spo`` bench at three corners without mismatch and with 10 samples
       (``static_phase_offset``, ``offset_spread_*``, ``offset_sigma_*``);
       ``spo_dump`` bench for the dump node's error; ``cp`` bench's
       ``replica_error`` and ``dump_error``.
   * - D21
     - The edge order of the pump's phases rests on one weak device, and its
       drivers taper by 10 to 12.
     - serious
     - A phase generator a segment for up and one for dn, the same circuit,
       make-before-break by cross-coupled NANDs, tapers of at most 4.
     - ``cp`` bench's on-time of every segment and ``ontime_difference`` (at
       most 5 ps at ss), on the schematic until the pump is drawn.
   * - D22
     - The pump's drawing is 0.2 mm², with 24.2 pF of wiring and segment buses of
       91 to 485 fF.
     - serious
     - Two-dimensional common-centroid arrays with local inner nodes. Not drawn
       yet: it follows the steering unit.
     - ``bsc_cp.area_um2`` and ``bsc_cp.wiring_fF``; ``layout_in_loop`` in
       ``signoff/pending``.
   * - D23
     - The pump benches integrate charge across trapezoidal steps and settle for
       four cycles.
     - serious
     - A breakpoint at every window edge, and the charge read from a meter that
       integrates with the circuit's own steps, since a trapezoid over the
       sampled current is off after every breakpoint. Twelve settling cycles,
       checked once against 30. cp and cpen drive the pump from a copy of the
       detector's output stage (``bsc_pfd_drive``).
     - ``tests/test_measure.py`` on a trapezoidal waveform that alternates in
       sign; the 12-against-30 check in ``doc/failures/pump.md``.
   * - D24
     - CI took 106 to 119 minutes against its 120-minute limit, with the two
       configurations one after the other and the loop bench queued behind the
       sampled benches.
     - serious
     - Both configurations at once with their own report folders and shares of
       the cores (``make test``), the locked rows reordered so that loop and model
       start first, KLU in every transient, the spur bench's ring at 50 steps a
       cycle with each band probed once, the loop bench's settling run beside its
       ten transistor cycles, the model bench's fits and Icarus runs in a pool of
       workers, and the cp bench stopped after its first failed case.
     - The CI run at commit 7020cd9: 47 minutes of wall time and about 249
       CPU-minutes in the whole IP's benches (CPU table in the README);
       ``plan_*_cpu`` rows in ``signoff/pending`` where a bench is still over its
       own line.
   * - D25
     - A stopped reference left lock and the outputs up, because the lock
       detector runs on ref_clk.
     - serious
     - A watchdog in the fb_clk domain (``rtl/bsc_ref_watchdog.sv``) clears out_en
       and lock without a reference edge and sets the sticky ref_lost. It is armed
       while the pump runs.
     - Logic bench cases ``ref_stuck_high`` and ``ref_stuck_low``: outputs low and
       ref_lost set within 7 and 8 feedback edges, and a clean relock.
   * - D26
     - Bypass needed the analog blocks on, IDLE left the ring running, and reset
       raised analog_pd in the same instant as it dropped out_en.
     - serious
     - Bypass and IDLE power the analog blocks down, and analog_pd rises only
       after out_en has been low for four whole reference cycles. A reset drops
       the band to 0, so the ring can only slow while the gate closes.
     - Logic bench cases ``bypass``, ``idle``, ``reset`` and ``pd_order``; the
       sequences bench's bypass with analog_pd high and its warm reset
       (``reset_sequence_runts``, ``reset_outputs_low``) at tt, ss and ff.
   * - D27
     - Band 12 at a fixed control voltage runs 19% slower at 105 °C than at
       −40 °C, more than the control range tracks from a cold lock.
     - serious
     - Beyond the specification's table. The datasheet will state the drift that
       the loop tracks; a temperature-compensated fixed ring current follows the
       specification's last parts.
     - README, Calibration: band and code are held after lock, and a temperature
       change of that order loses lock and needs a new calibration.
   * - D28
     - Lock time rested on a 256-cycle GAIN, and only N = 12 and 24 were counted.
     - moderate
     - lock_us is the worst over N = 12 to 24. BAND windows of 28 cycles and GAIN
       windows of 64, with CALK 186, chosen so that the bandwidth and margin rows
       hold for every count the windows allow. The review's trial of 16 and 112
       read 10.0 to 11.0 us and left a band search 0.4% from a GAIN repeat.
     - Model bench lock_us over every N at tt, ss and ff (``lock_time``,
       ``lock_time_stretch``: 9.52, 9.76 and 9.34 us worst in the CI run at
       commit 7020cd9); logic bench ``lock_loss_relock``.
   * - D29
     - The jitter budget's largest term is known at one offset only.
     - moderate
     - Part of the jitter budget, not built yet.
     - ``jitter`` in ``signoff/pending``.
   * - D30
     - Some pending reasons and printed names were not true.
     - minor
     - The reasons of ``plan_iq_cpu`` and ``layout_in_loop`` rewritten, and the
       spo bench's quiet-window term printed as the pump's tail (``tail_ps``,
       ``tail_ua``).
     - ``tests/test_pump.py``; ``signoff/pending``.
   * - D31
     - The I/Q row was met on its own samples only: a second draw read 2.54 and
       3.26 deg at tt and ss.
     - serious
     - The divide-by-two, the converters and the ring buffer's input pair
       resized for mismatch, and eight 3-sigma rows on the signed errors. The
       spread is still 0.37 to 0.86 deg at 1200 MHz. At ss the converters' second
       stages are the largest single group, and their size trades the spread
       against the shortest phase (``doc/failures/outputs.md``, two attempts).
     - iq bench rows ``iq_spread_*`` at tt, ss and ff; missed rows in
       ``signoff/pending``.
   * - D32
     - The pump's mismatch spread (σ 24 ps at code 63 at tt on a second draw)
       leaves no margin.
     - serious
     - The steering unit keeps the first unit's source and sink areas (7.8 and
       3.9 µm²), and the amplifiers' input pairs were cut to 8 and 15 µm²
       because the cascodes make a few mV of their offset cost under 2 ps.
     - ``offset_sigma_c8`` and ``offset_sigma_c63`` (at most 15 ps) and the
       3σ rows of the spo bench, 10 samples at three corners.
