Design review
=============

The plan was reviewed before design work against the specification, by reading and hand
calculation, and again later from the plan alone. Each finding below has its failing case,
its severity, the fix and the run or test that covers it. No limit was eased. Where the
covering test belongs to a part that is not built yet (the ring's layout work), the row
says so, and the part stands in ``signoff/pending``.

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
     - ``temperature_ramp`` of the model bench, both ways at N = 12 and 16 with the logic
       in the loop; the logic bench's temperature ramp case (a drift flag, no band change).
   * - 2
     - ff with low passives at N = 12 and a loop product 30 % low gives 46 deg of phase
       margin; ss with high passives gives 1.43 MHz of bandwidth.
     - blocks phase margin and bandwidth
     - R1 18 kohm, C1 20 pF, C2 0.3 pF, R3 10 kohm, C3 0.2 pF, unit pump current 1.67 uA,
       and the loop product held within plus or minus 20 % by referring the pump current and
       the ring's V-to-I to res_high_po and the supply.
     - The loop bench prints ``loop_product`` at each corner; the model bench's bandwidth
       and phase margin rows at every corner.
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
     - Logic bench cases with the feedback edge on the reference edge and 1 ns either
       side.
   * - 5
     - With the reference removed, the logic's clock stops and ``locked`` stays set.
     - function
     - A floor current keeps the ring running at vtune = 0, and a watchdog in the feedback
       domain clears ``locked`` and sets ``ref_lost``.
     - ``f_vtune0_mhz`` of the ``vco`` bench; the logic bench's stopped-reference case.
   * - 6
     - Normalised to the 1 ns step, a model with twice or half the loop gain reads 10.5 and
       14.7 % and passes the 20 % agreement limit.
     - makes the agreement row vacuous
     - Normalise by the transistor run's rms over the cycles until its error falls below 2 %
       of the step.
     - ``tests/test_measure.py`` (agreement at 2, 0.5 and 1.1 times the gain).
   * - 7
     - Each corner fixes one temperature, so the ramp's temperature term is never fitted and
       ``ramp_held`` reads 1 whatever the ring does.
     - makes the ramp row vacuous
     - The model command runs the ring at -40, 27 and 105 C at its corner and prints the
       fitted drift.
     - The model bench (fits at -40, 27 and 105 C); ``tests/test_fit.py`` (a missing or
       zero temperature term fails the fit).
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
     - The model bench's jitter estimate by source (``make budget``).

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
     - The logic bench's case with a 0.5 % frequency error while locked.
   * - 5
     - With 15 as the fastest code the search goes 8, 12, 14, 15, and its fifth step wraps
       to code 0; when neither band reads inside the narrow window no rule picks one.
     - can give ``cal_fail`` at a frequency band 15 holds
     - The fifth step stops at codes 0 and 15. When neither band reads inside the narrow
       window, the fourth step's band is kept and the drift taps decide ``cal_fail``.
     - The logic bench's fastest-band case; ``tests/test_fit.py`` for the model's own
       search.
   * - 6
     - The model's pump is a behavioural source with no compliance, so ``ramp_held`` can pass
       with vctrl at 1.38 V, beyond the real pump's 1.30 V.
     - hides a lost lock on the ramp
     - ``ramp_held`` fails whenever vctrl leaves 0.45 to 1.30 V, and the ramp runs at
       N = 12 and N = 16.
     - The model bench's ``temperature_ramp`` row at N = 12 and 16.

Review of the first loop
------------------------

The landed loop was reviewed from its netlists, benches and a clean-clone CI run, with
short block runs where a finding needed one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``phase_error_ps`` came from the settling run, where ring, buffers and divider are
       one fitted phase integrator: 8.5 ps at tt against 20.4 ps on the only whole
       transistor run.
     - the static phase error row reads low
     - The figure comes from a run with every block on transistors, started from the
       settling run's final state at the ring's searched lock voltage. The settling run's
       figure is printed beside it.
     - The ``loop`` bench at every corner (``phase_error_ps``, ``settle_phase_error_ps``).
   * - L2
     - At ss the settling run's error still rose 0.2 to 0.3 ps a cycle at 2 us (about 24 ps
       settled against 12.75 ps printed); at ff it stepped from 0 to 12 ps inside the
       averaging window.
     - the static phase error row reads low at ss and ff
     - The settling run goes on until the mean of its last 10 cycles is within 2 ps of the
       10 before, and prints that difference.
     - The ``loop`` bench (``settle_drift_ps``).
   * - L3
     - Started from a vctrl taken from a linear fit, the ten transistor cycles ran 0.2 %
       fast at every corner (+100 ps to -124 ps), yet ``locked`` read 1.
     - the lock rows are weaker than they read
     - Both transistor runs start at the voltage where the transistor ring runs at
       N x 50 MHz within 0.005 %, found by a search. The step run judges the count, the
       correction in both directions and the model's envelope over 20 cycles.
     - The ``loop`` bench at every corner (``locked`` and its parts).
   * - L4
     - With ``en`` high from t = 0 at tt the ring stayed latched (r0 = r4 = 1.71 V), and the
       start-up deck began in the one state that the enable force breaks.
     - the PLL can fail to start
     - The ring starts from both latched states, with ``en`` high from t = 0 and after an
       enable pulse. The logic restarts a ring that gives no feedback edge.
     - The ``ring_start`` bench (four starts) at every corner and at the crossings; logic
       bench cases for a stalled and a dead ring.
   * - L5
     - At ss the replica buffer left 10.5 mV between vrep and vctrl at 0.45 V and 10.4 mV
       at 1.30 V, and the cascode drains carried 50 to 90 fF, about 20 to 40 ps of static
       phase error away from mid.
     - estimated 20 to 40 ps of static phase error
     - Buffer and switch drains reworked until the pump's own static phase error holds at
       0.55, 0.875 and 1.20 V.
     - The ``pump`` bench at every corner (``pump_static_error``).
   * - L6
     - Pump mismatch was never simulated, estimated 10 to 17 ps at 3 sigma.
     - in no figure
     - A seeded mismatch run of the pump's static phase error.
     - The ``pump`` bench with 20 samples (``pump_static_error_mismatch``).
   * - L7
     - The receiver, PFD, divider, pump, bias and comparator decks never ran in CI, since no
       row used them. The divider deck skipped ratios 13 to 15 and the PFD deck loaded its
       outputs with ideal 5 fF.
     - block faults go unseen
     - A project row for each block deck, real loads, every ratio from 8 to 31, and no
       figure left over from an earlier analysis.
     - The block benches at every corner.
   * - L8
     - Six wrong versions of the measurement code (period tolerance doubled, lock period from
       the first cycles, mean of absolute errors, ``skip`` ignored, a full-period pairing
       window, a 140 ps lock window) left every test passing, and the ``vco`` bench computed
       overlap and step inline.
     - a broken measure can pass
     - Tests that fail on each, and benches that call the tested functions.
     - ``tests/test_measure.py``, ``tests/test_waveform.py``.
   * - L9
     - Each ring node carried 5 fF of wire load where 15 to 30 fF is likely once drawn, with
       7 % margin at the ss high end and 4 % at the ff low end.
     - the range rows fail once drawn
     - Wire loads from a floorplan of the cell and a band plan with 15 % margin at both ends.
     - Belongs to the ring's layout work: the ``vco`` bench on the loaded schematic and
       ``ring_high_end`` on the extracted ring.
   * - L10
     - Off band-bank plates float and swing below ground, where the switch's drain diode
       conducts.
     - band steps move with temperature and amplitude
     - Off plates held near mid-supply (changed by C1). The holds are in the schematic now,
       found when the loop bench's lock-voltage search failed on the drift they caused.
     - The loop bench's lock-voltage search at every corner. The ``vco`` bench's prints of
       off-unit capacitance and hold current at 105 C and 1.89 V belong to the ring's
       layout work.

Review of the changed plan
--------------------------

The plan's changes after the first loop were reviewed once more, from the specification and
the plan, by hand calculation, a linear model of the loop at the measured corner values,
and two DC checks of the kit's pfet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A minimum pfet holding an off plate at the supply keeps 45 to 98 % of the unit in
       circuit at 600 MHz; a weaker hold lets the plate ride 0.8 V above the supply.
     - breaks the range rows and the band steps
     - Off plates held near mid-supply through at least three times the unit's reactance at
       the lowest band frequency.
     - The holds are in the schematic, with each off unit's capacitance and the hold's peak
       current measured once at tt (the note on the bank plates). The ``vco`` bench's prints
       of both belong to the ring's layout work.
   * - C2
     - With the ring 0.1 % fast at the start, cycles 11 to 20 of a start in lock average 35
       to 62 ps with no pump offset.
     - the static phase error row can read wrong by more than 40 ps
     - Start from the settling run's final state at a lock voltage found within 0.005 %, and
       accept the figure only when cycles 11 to 20 agree with cycles 1 to 10 within 2 ps.
     - The ``loop`` bench (``spe_drift_ps``).
   * - C3
     - A step comparison run until the error falls below 2 % of the step takes 37 to 55
       cycles, about 22 to 33 minutes of CPU.
     - the loop bench misses CI's time aim
     - Compare over the first 20 cycles after the step, which still rejects twice and half
       the gain and passes 1.1 and 0.9 times.
     - ``tests/test_measure.py`` (agreement at 2, 0.5 and 1.1 times the gain); the ``loop``
       bench's ``step_error_pct``.
   * - C4
     - A binary bank with steps under 10 % can't give the bank ratio of 2.7 that 15 % margin
       needs, and a 10 % step is wider than the narrow window.
     - the margin or the search residual is lost
     - The band code is decoded in the ring cell to 15 thermometer units of graded size,
       about 6.8 % a step.
     - Belongs to the ring's layout work: the ``vco`` bench's steps and search residual.
   * - C5
     - A ring that latches again after every restart is restarted forever, and a loop held
       0.2 % slow reads ``locked`` about two thirds of the time.
     - ``cal_fail`` never set, ``locked`` set while off frequency
     - Lock also needs the four windows to sum to 512, a sticky bit keeps a loss, and after
       three stall restarts the logic sets ``cal_fail`` with a stall cause.
     - Logic bench cases for a dead ring and a loop held 0.2 % slow.

Review of the logic, model and corners
--------------------------------------

The logic, the loop model and the corner figures were reviewed from their netlists, benches
and a clean-clone CI run, with short block runs where a finding needed one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Called with a failed search, an unlocked static phase error run and 0.9 ps of drift,
       the loop bench printed ``locked = 0`` beside a static phase error and a power that
       passed their rows.
     - ``static_phase_error`` and ``power`` pass on an unlocked run
     - The verdict is taken in ``traclk/loop_verdict.py``. Both figures read nan unless the
       search found its point, the settling run locked and settled, and the static phase
       error run locked with its drift accepted.
     - ``tests/test_loop_verdict.py``, which fails each condition alone; the ``loop`` bench
       at every corner.
   * - D2
     - The settling run started on frequency at the fitted lock voltage and both transistor
       runs at the searched one, so no run reached lock from the preset.
     - the lock rows show holding, not reaching
     - The settling run starts from the preset: the filter at the ladder's mid tap scaled
       with the supply, pump code N, the searched band, the feedback 30 degrees late. Its
       oscillator follows the ring's frequency measured at that band from 0.45 to 1.30 V,
       with two points astride the expected lock voltage, so it starts 0.1 to 8.3 % off
       frequency and acquires. ``make loop-full`` runs the whole transistor loop from the
       same preset.
     - The ``loop`` bench's ``settle_start_error_pct``, ``settle_lock_us``,
       ``settle_locked`` and ``settle_drift_ps`` at every corner; run F2 of the README
       (``make loop-full`` at tt).
   * - D3
     - With a failed model the step run was judged against the linear loop and passed.
     - ``locked`` passes without the model
     - A failed model fails the step run and ``locked``. The fallback and the branch for a
       tree without the model's code are gone.
     - ``tests/test_loop_verdict.py`` (a step run without the model's errors fails).
   * - D4
     - Six wrong versions of the jitter, envelope, drift and receiver code passed every
       test.
     - the jitter and lock figures are unguarded
     - Tests that fail on each of them.
     - ``tests/test_noise.py`` (a white term with a zero-mean sensitivity, the ISF's scale
       from shifted edges), ``tests/test_loop_verdict.py`` (the 2 ps drift rule, an
       envelope whose model is not monotone, the verdict and the step judgement),
       ``tests/test_receiver_isf.py`` (the tone's peak and the crossing slew).
   * - D5
     - With the real pump and ring as the bias's loads, the start took 970 to 1073 ns and
       the ring's floor gate settled 2.2 to 2.6 us after ``bias_en``, since the disabled
       ring put its 20 pF floor filter on the bias line.
     - ``bias_start`` passes while the real start misses it
     - The bias bench loads the bias with the real pump and ring. A follower copies the bias
       line onto the floor filter while the ring is disabled, in place of the short. The
       pump's own start, whose replica buffer kicked its bias input up to 0.85 us after
       ``bias_en``, is mended in the pump.
     - ``bias_start`` and ``bias_start_temperature``; the new rows ``ring_floor_start`` and
       ``ring_floor_start_temperature`` (floor gate within 4 mV by 1.92 us).
   * - D6
     - The divider's 1.6 GHz case ran at ratio 16 only, where the swallow never fires.
     - the divider row misses the hardest case
     - The fast case runs at ratios 13, 15 and 16.
     - ``divider_ratios``.
   * - D7
     - The latch breaker's trigger rose to 0.31 V in a running ring at ss, -40 C and
       1.71 V, with no bench printing it.
     - start-up margin unmeasured
     - ``ring_start`` prints the trigger's peak at band 0 and vtune 0, and at 0.45 V.
     - The new row ``ring_breaker_trigger`` (at most 0.35 V, below the 100 nA onset of the
       breaker at every corner); the slow-cold figure (0.318 V) goes to the crossings
       table with the crossings work.
   * - D8
     - The graded bank tripled a ring deck's time and the drawn ring doubled it again, so
       CI could not hold it within its time.
     - CI at 71 minutes on 8 cores
     - KLU in every transient but the ``.noise`` decks, runs that stop on their edge count,
       fewer runs in each search, and a CPU budget for every bench measured around a
       clean-clone CI run. The decoder in the logic and the plate holds belong to the
       ring's layout work.
     - The README's CPU table from runs W and Y, with the paired runs of
       ``doc/notes/loop-bench-cpu.md``, ``model-bench-cpu.md`` and
       ``charge_pump-lock-bench-cpu.md``; the budgets still missed stand in
       ``signoff/pending``. The graded bank's cost is measured when the ring is drawn.
   * - D9
     - At ff five chained search points read periods 60 ppm apart at nearly one vctrl, and
       the static phase error run alternated by about 4 ps.
     - the phase-spacing fix was held back
     - The scatter came from the simulator's step sequence at the 20 ps step, and every
       transistor run of the loop bench now takes a 10 ps step. The four-inverter phase
       buffers came back.
     - The ``loop`` bench at ff (``lock_points``, ``lock_uncertainty_ppm``);
       ``phase_spacing``; ``doc/notes/loop-search-ff-repeatability.md``.
   * - D10
     - At tt with another ratio the static phase error run still moved 0.04 ps a cycle and
       printed nan.
     - ``static_phase_error`` can fail at one N of 12 to 16
     - The loop bench takes N (``make loop N=13``), and the static phase error run starts
       from the settling run's filter, pump and bias state.
     - Run N of the README, every N from 12 to 16 at tt.
   * - D11
     - The ring's period moved 0.11 % between a 20 ps and a 2.5 ps step, and how far the
       transistor runs' figures move with it was unmeasured.
     - timing figures unchecked against the step
     - The runs at ff moved the settling run's error by 5 ps between 20 and 10 ps, over the
       2 ps allowed, so CI's step is 10 ps in every run of the loop bench.
     - Run D of the README (the loop bench at tt at 20, 10 and 5 ps).

Review of the plan changed after D1 to D10
------------------------------------------

The changes above were reviewed once more from the specification and the plan, with a
linear sampled model of the loop at the plan's values and the project's measured run costs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A 2.4 us settling run from the preset is not settled at ss.
     - ``static_phase_error`` fails at ss
     - The settling run's length is fixed before it starts, from the prelim's pump current
       through the PFD, R1, C1 and the ring's gain at its lock voltage, through the linear
       loop. Planned to 1 ps, it left the run 3 ps from settled at tt, since the linear
       loop lacks the slow tail of the replica node's lag, so the plan goes to 0.1 ps.
     - ``tests/test_loop_bench.py`` (the plan); the ``loop`` bench's ``settle_cycles`` and
       ``settle_drift_ps`` at every corner.
   * - E2
     - The loop bench's runs could not hold a 1,200 s budget, and the table left out the
       faults and the drawn ring's configuration.
     - the budget is fiction
     - The loop bench has 2,300 s a corner and its chain 1,800 s; every line is set from a
       measured run.
     - The README's CPU table from runs W and Y; in run Y the loop bench took 2,089, 2,039
       and 2,007 s and CI 11,429 s, and the budgets still missed stand in
       ``signoff/pending``.
   * - E3
     - The transistor loop settled 8 to 12 ps from the behavioural run's offset, which the
       2 ps rule over cycles 1 to 20 can't accept.
     - nan at any corner with more than 4 ps of difference
     - The static phase error run lasts 30 cycles, and its figure is the mean of cycles 21
       to 30 within 2 ps of cycles 11 to 20. Two causes of the start transient were found:
       the settling run's stand-in left the ring's bias line unloaded, and a lock voltage
       interpolated across a 0.22 V gap of the curve moved the filter 7 mV at ss.
     - The ``loop`` bench's ``spe_drift_ps`` at every corner;
       ``doc/notes/loop-static-error-start.md``.
   * - E4
     - "Unit k is on for every band above k" makes band 15 the slowest.
     - the search runs away
     - Unit k is on for every band below 15 - k, decoded in the logic.
     - Belongs to the ring's layout work: the logic bench's case over all 16 codes.
   * - E5
     - A 400 kohm res_high_po hold puts some 29 fF on the plate, or needs 1,300 short legs.
     - the off units stay in circuit, or the cost returns
     - The hold and its device count are chosen together, checked against a finely
       segmented hold.
     - Belongs to the ring's layout work: the ``vco`` bench's off-unit capacitance print.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - ff, N = 12, ``ICP`` left at 16: 4.2 MHz of bandwidth against 4 MHz, from the
       schematic cells' ff figures.
     - integration error
     - The documents say to write ``ICP`` equal to ``NDIV``.
     - None: every bench sets the code to N.
