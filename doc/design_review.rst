Design review
=============

The plan was reviewed before design work against the specification, by reading and hand
calculation, and again later from the plan alone. Each finding below has its failing case,
its severity, the fix and the run or test that covers it. No limit was eased. Where the
covering test belongs to a part that is not built yet, the row says so, and the part stands
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, calibrated at -40 C with vctrl one band step high (1.045 V), a 10 % drift ramp to
       105 C drives vctrl past the 1.20 V drift tap, lock is dropped on the comparators and
       the band changes.
     - blocks the temperature ramp row
     - Lock is lost only on a count error. The search ends inside a narrow window at mid
       plus and minus 80 mV, and bands span 40 %, so a ramp moves vctrl at most 0.29 V.
     - ``temperature_ramp`` of the model bench, both ways (model not built yet); a logic
       bench case with the ramp (logic not built yet).
   * - 2
     - ff with low passives at N = 12 and a loop product 30 % low gives 46 deg of phase
       margin; ss with high passives gives 1.43 MHz of bandwidth.
     - blocks phase margin and bandwidth
     - R1 18 kohm, C1 20 pF, C2 0.3 pF, R3 10 kohm, C3 0.2 pF, unit pump current 1.67 uA,
       and the loop product held within plus or minus 20 % by referring the pump current and
       the ring's V-to-I to res_high_po and the supply.
     - The loop bench prints ``loop_product`` at each corner; the bandwidth and margin rows
       come with the model (not built yet).
   * - 3
     - A binary bank with a first step of 8 to 13 % leaves vctrl 0.38 V from mid at ss and
       reports ``cal_fail``.
     - erodes the range rows
     - A bank unit of about 0.075 of the node capacitance (steps 3.7 to 7.5 %), and the
       corner spread measured before the bank is sized.
     - The ``vco`` bench at every corner: range and overlap rows, ``step_max_pct`` and
       ``f_fixed_mhz`` (its ff over ss value is the spread).
   * - 4
     - In lock the feedback edge is within 40 ps of the reference edge, so a synchroniser in
       the reference domain samples the Gray count while it changes.
     - blocks lock indication
     - Capture on the falling reference edge, 10 ns from the feedback edge.
     - Logic bench cases at 0 and plus and minus 1 ns (logic not built yet).
   * - 5
     - With the reference removed, the logic's clock stops and ``locked`` stays set.
     - function
     - A floor current keeps the ring running at vtune = 0, and a watchdog in the feedback
       domain clears ``locked`` and sets ``ref_lost``.
     - ``f_vtune0_mhz`` of the ``vco`` bench; a stopped-reference logic case (logic not
       built yet).
   * - 6
     - Normalised to the 1 ns step, a model with twice or half the loop gain reads 10.5 and
       14.7 % and passes the 20 % agreement limit.
     - makes the agreement row vacuous
     - Normalise by the transistor run's rms over the cycles until its error falls below 2 %
       of the step.
     - A unit test of the measure at 2, 0.5 and 1.1 times the gain (comes with the model).
   * - 7
     - Each corner fixes one temperature, so the ramp's temperature term is never fitted and
       ``ramp_held`` reads 1 whatever the ring does.
     - makes the ramp row vacuous
     - The model command runs the ring at -40, 27 and 105 C at its corner and prints the
       fitted drift.
     - The model bench and a test that a missing temperature term fails the fit (model not
       built yet).
   * - 8
     - The transistor loop may need 200,000 to 400,000 points, 10 to 30 minutes a corner.
     - a time-out fails the lock rows
     - Points per nanosecond are measured on a 100 ns slice before the loop is closed, and
       the loop bench's CPU time is recorded for each corner. The whole transistor loop
       measured over 30 minutes, so the loop bench uses the specification's two runs (a
       settling run with the oscillator and divider fitted at the corner, and ten cycles on
       transistors started in lock); the whole loop stays a make target.
     - The README's run-time table; the loop bench's ``minutes``; ``make loop-full``.
   * - 9
     - The jitter budget's parts did not add up (R1 alone gives 1.2 ps).
     - minor
     - Budget of ring 3.5 ps, R1 1.3 ps, receiver 1 ps and pump 0.5 ps.
     - The model's noise budget by source (model not built yet).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A four-stage pseudo-differential ring has a stable latched state (stages 1 and 3 high
       on both outputs, 2 and 4 low). A ring with weak latches meets every row from preset
       voltages, yet on silicon it can wake up in that state and never lock.
     - function
     - ``en`` low forces one stage's outputs to complementary levels.
     - The ``ring_start`` bench at every corner starts from that latched state.
   * - 2
     - The static phase error was a signed mean under a lone maximum, so feedback settling
       90 ps early read -90 ps and passed.
     - hides a miss of the static phase error row
     - ``phase_error_ps`` is the size of the mean; the signed value is printed beside it.
     - ``tests/test_measure.py`` (early and late feedback).
   * - 3
     - Range rows over 0.45 to 1.30 V count control voltages that calibration rejects, since
       the drift taps scale with the supply (1.14 V at 1.71 V).
     - can give ``cal_fail`` with every row met
     - The range and overlap rows are measured between the drift taps at each corner's
       supply.
     - The ``vco`` bench.
   * - 4
     - While locked, a loop 0.7 % slow counts 127 or 128 in every window, so ``locked`` stays
       set while the output slips a reference period every 2.9 us.
     - loss of lock goes undetected
     - While locked, the difference of feedback and reference counts accumulates across
       windows, and ``locked`` clears when it reaches two.
     - A logic case with a 0.5 % frequency error (logic not built yet).
   * - 5
     - With 15 as the fastest code the search goes 8, 12, 14, 15, and its fifth step wraps
       to code 0; when neither band reads inside the narrow window no rule picks one.
     - can give ``cal_fail`` at a frequency band 15 holds
     - The fifth step stops at codes 0 and 15. When neither band reads inside the narrow
       window, the fourth step's band is kept and the drift taps decide ``cal_fail``.
     - A logic case at the fastest band (logic not built yet).
   * - 6
     - The model's pump is a behavioural source with no compliance, so ``ramp_held`` can pass
       with vctrl at 1.38 V, beyond the real pump's 1.30 V.
     - hides a lost lock on the ramp
     - ``ramp_held`` fails whenever vctrl leaves 0.45 to 1.30 V, and the ramp runs at
       N = 12 and N = 16.
     - The model bench (model not built yet).
