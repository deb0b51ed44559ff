Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked concrete
cases through it, some by hand from the kit's model files and some in ngspice on stand-in circuits of
their own. A second review of the plan, by reading alone, added the cases R1 to R3. The table keeps each
fault that was shown, its fix, and the test or run of this project that covers it. A third review,
rows 18 to 25, came after the first cut: 18 to 21 from runs of the first cut at its corners and at
crossings of the specification's ranges, 22 to 25 from reading the plan. Rows 26 to 33 came after
sign-off, from runs of the signed-off converter with the project's own benches and schedule and from
reading its netlists, benches, model, logic and documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the gating devices in the supply path the first inverter's channels form anew at every
       strobe and pull charge out of vh. A stand-in bank at typical moved vh by about 53 mV (2 LSB),
       with the sign set by the previous code.
     - fatal
     - Drain-side gating: the gating devices sit between each first-inverter device's drain and the
       output. The hold capacitor is sized from the kick that remains.
     - ``decision`` and ``ramp`` print ``kick_mv``. ``decision`` converts each case after a conversion
       at the far end of the range. ``ramp_typical`` holds the code errors at zero. At 1 MS/s
       ``ramp_fast`` prints ``kick_mv`` and ``held_error_lsb``. The decision cases are not run at 1
       MS/s.
   * - 2
     - A decision time taken as "within 10% of the final rail" reads 0 ns for a channel that never
       moves, and a shifted but ordered ramp has no sequence fault.
     - serious
     - A code is valid only when it equals the code given by the bench's own DC thresholds. A code
       still wrong when the strobe falls counts in ``wrong_codes`` and sets ``t_valid_ns`` to the
       whole window. ``ramp`` prints ``code_errors`` at every corner.
     - ``tests/test_measure.py`` (a code wrong at the strobe's fall); the project's rows
       ``ramp_code_errors`` and ``decision_wrong_codes`` at every corner.
   * - 3
     - Short first-inverter devices push the threshold sum above the supply at ss 1.08 V -40 C, so
       thresholds bunch and reverse (a DNL of 3.8 LSB in a stand-in).
     - fatal as planned
     - Every first-inverter device is 1 to 2 um long and the ratio is set with width. ss, ff and fs
       are in the sizing loop.
     - ``bank`` at all five corners (rows ``monotonic``, ``dnl``, ``span``).
   * - 4
     - At the end channels the strong device sets the threshold, so a small strong device spoils
       matching (45 missing codes over 20 seeds at ss in a stand-in).
     - serious
     - Both first-inverter devices get about 1 um2 or more, the strong one the area that holds the
       threshold sigma near 1.4 mV at ss.
     - ``bank`` over 20 seeds at tt and ss (rows ``monotonic_mismatch``, ``dnl_mismatch``).
   * - 5
     - 0.25 LSB of overdrive at ss left a third of a stand-in's cases wrong or unresolved within the
       strobe.
     - serious
     - Each first inverter gets the current that the decision at ss needs, with a span near 0.2 V at
       ss and 28 ns of the 40 ns for the array and latch.
     - ``decision`` at ss from both ends of the range (row ``decision_time``).
   * - 6
     - The threshold (tk at vdd/2) differs from the first inverter's switching voltage by up to
       0.4 LSB, and diode-connected characterisation misses DIBL and the narrow-width shift.
     - serious
     - The model characterises each device at its own size with its gating device in series and its
       drain held at the trip level of the second inverter and the booster.
     - ``model`` at all five corners (row ``model_agreement``), which prints each channel's difference
       from the bank's DC sweep. ``tests/test_model.py`` (the solution of two square-law stacks, a
       swapped pair of stacks that must fail). The planted fault ``tests/faults/wrong_length.patch``.
   * - 7
     - A noise bench biased at the threshold from a 0.5 mV sweep sat at a rail and read volts of
       input noise.
     - serious
     - Noise is taken at each first inverter's output, biased where that output equals the second
       inverter's trip level, divided by the stage's gain, plus the hold capacitor's kT/C. A gain
       under the floor (10 V/V) fails the run.
     - ``noise`` at all five corners prints each channel's bias and gain.
       ``tests/test_measure.py`` (gain under the floor).
   * - 8
     - A channel that never crosses vdd/2 has no threshold and reads as no missing code.
     - serious
     - A channel without a crossing fails the run.
     - ``tests/test_measure.py`` (a stuck channel raises).
   * - 9
     - The sequencer was undefined at reset, at enable and at mode changes (an untracked first hold, a
       strobe held on by reset, a lost clear).
     - serious
     - Reset holds smp high and stb low, the first hold comes a full track time after enable, inputs
       from the core are synchronised and act at the period boundary.
     - ``logic`` (rows ``logic_bench`` and ``logic_reset``). The testbench moves enable (both edges),
       fast and clear in every cycle of both periods, drops enable during a strobe, and tries count 0,
       1 and 2 and low above high. The reset test checks every output against its reset value with the
       clock stopped and the inputs unknown, with the clock running, and with reset during a strobe.
       The planted fault ``tests/faults/stb_two_cycles.patch``.
   * - 10
     - The logic bench has no thresholds in a clean clone.
     - serious
     - A fixed threshold table in tests/cases, written by the model and committed with its generator.
     - ``tests/cases/thresholds_tt.txt``, written by ``python3 -m tiqadc.bench_model --table`` (``make
       thresholds``). The converter model reads it and fails on a missing, short, long or garbled
       table (``tests/test_logic.py``). ``logic`` runs in a clean clone in CI.
   * - 11
     - The charge budget was 15 times too high, and a 1/2 um switch leaves about 1 LSB at 1 MS/s.
     - minor (stretch)
     - Charge budgeted at about 9 pC. The 8/16 um switch serves 100 kS/s, and a 12/24 um switch
       beside it, enabled by the fast pin, serves 1 MS/s.
     - ``ramp`` and ``ramp_fast`` print ``charge_pc``. ``settling`` (``make settling``, outside CI)
       steps from either end of the range to levels across it. Through 1 kohm the pair
       with the wide switch leaves at most 0.0034 LSB at 1 MS/s, against 0.17 LSB for the 8/16 um
       pair alone at ss 1.08 V -40 C.
   * - 12
     - A ramp with a 1 ns step limit runs for over an hour a corner.
     - serious for CI
     - Every transient sets its maximum step explicitly (1 us in the converter's benches, 10 us in a
       run with a 1 ms wait) and lets the sources' breakpoints set the rest. The ramp runs in
       segments of 16 judged conversions and the decision cases in runs of 3, two runs at a time
       under sign-off.
     - ``tests/test_benches.py`` (the step of the converter's transient). CPU times in the README.
   * - 13
     - The DC operating point leaves the latches at mid-supply, which drew 945 pC in the first period
       and gave a false backward step at ss.
     - serious
     - Every transient bench runs warm-up conversions that are not judged and averages power over the
       judged ones.
     - ``ramp`` (one warm-up conversion in each segment, rows ``power`` and ``ramp``). In the
       decision bench the first far conversion of each run is its warm-up.
   * - 14
     - A second inverter that copies the first did not switch within the strobe at ss.
     - serious
     - The second inverter is unratioed and sized for speed. The model includes it.
     - ``decision`` at ss. The model solves the first inverter at the trip level of the second
       inverter and the booster together (``model`` prints ``trip_v``).
   * - 15
     - Transient runs stopped with "timestep too small" at the bare node behind the 1 kohm source.
     - minor
     - The input pin carries 1 pF of pad and wire estimate.
     - Every transient bench at every corner.
   * - 16
     - An nMOS of 1 um length leaks 12 nA/um at ff 1.32 V 85 C.
     - serious for idle current
     - No long nMOS sits off and ungated across the supply, and the benches' kit cells run from their
       own supply.
     - ``idle`` at every corner (row ``idle_current`` at ff).
   * - 17
     - Ramp steps of 0.13 LSB hide a kick that depends on the previous input.
     - serious
     - The decision bench converts each case after a conversion at the far end of the range and
       judges the code.
     - ``decision`` at every corner (``wrong_codes``).
   * - R1
     - The decision bench made the tested channel switch in only half of its cases. After a low-end
       conversion a case just below an upper threshold leaves that latch at 0, so its falling decision
       was never timed.
     - serious
     - Each case above a threshold follows a conversion at the low end of the range, and each case
       below one follows a conversion at the high end, so the tested latch always changes state.
     - ``tests/test_benches.py`` (every case changes the tested latch); ``decision`` at every corner.
   * - R2
     - The window and count buses cross from the core's clock domain bit by bit, so a mixed value
       (low = 15 while it moves from 7 to 8) can be used for a whole period and wake the core falsely.
     - serious
     - The core writes window, count and fast together. At the period boundary the group is loaded
       only when two successive synchronised samples of all its bits agree.
     - ``logic``: window bits crossing with up to 45 ns of skew between them, 7 to 8 and back for
       both low and high in both bit orders. The testbench fails if a result is ever judged against a
       mix of two writes.
   * - R3
     - It was undefined whether wake returns after a clear while the value stays outside the window.
     - serious
     - A clear restarts the outside-window count, so wake returns after count further results
       outside. A wake raised in the same cycle as a clear wins.
     - ``logic``: clears in every cycle at both rates with every count, and clears in the cycle of a
       new wake.
   * - 18
     - At reltol=1e-3 the kit flip-flop of b2 changed state with its clock low, 56 ns after its hold,
       in a ramp segment at ff 1.32 V 85 C (3 code errors, 5 sequence faults).
     - serious
     - Every converter transient runs at 1e-4 or tighter. A stopped segment runs again with gear
       integration or a tighter tolerance, never a looser one.
     - ``tests/test_benches.py`` (the retry list never loosens). ``ramp`` at ff and sf (rows
       ``ramp``, ``ramp_code_errors``).
   * - 19
     - Gated nodes floated while the strobe was low. At the next rise both write stacks conducted and
       a latch took a stale answer, rewritten about 5 ns later.
     - serious
     - A minimum-size tri-state keeper from t drives o1 while the strobe is low, and the second
       inverter and booster are ungated, so every node of a channel stays at its stored answer. The
       latches' write stacks open on a late enable from tiq_clkbuf, 11 to 22 ns after the rise, after
       the charge that the input device's drain shares with o1 has passed.
     - ``decision`` with cases after 1 ms with the strobe low (channels 1, 8 and 15 from each end)
       and ``latch_moves`` in ``decision`` and ``ramp`` (rows ``decision_latch_moves`` and
       ``ramp_latch_moves``, every corner). ``tests/test_measure.py`` (latch moves).
   * - 20
     - Benches could not run at cold. The idle deck found no operating point at ss 1.32 V -40 C and
       stopped at ff 1.32 V -40 C with slow passives. At ss 1.08 V -40 C every transient segment fell
       back to a transient operating point and the decision bench stopped at every retry.
     - serious
     - The holding devices of row 19. Every converter transient shows in its log how it started and
       fails when a latch is off its rails before the first judged strobe. The idle deck counts
       latches off their rails.
     - ``idle`` at the eight crossings of ``signoff/tiq_crossings.toml`` (rows ``idle_crossings``
       and ``idle_latches_settled_crossings``), row ``idle_latches_settled`` at every corner,
       ``tests/test_benches.py`` (latches at mid-supply fail, a fallback is reported).
       ``make crossings`` and doc/crossings.rst.
   * - 21
     - The kick was 0.13 LSB on 10 pF at tt and ff and tracked the input.
     - moderate
     - A 20 pF hold capacitor.
     - ``decision`` prints ``held_error_lsb`` (row ``decision_held_error``, every corner).
   * - 22
     - tk and tbk are complementary in both answers, so one write input is always active at the rise.
     - serious
     - As row 19: both are held at the stored answer, so only the agreeing input is active.
     - As row 19.
   * - 23
     - Separate budgets of 0.1 LSB for settling, pedestal and kick add up to more than the 0.25 LSB
       overdrive.
     - moderate
     - One budget of 0.1 LSB from vin at the sampling instant to vh at the decision.
     - ``decision`` (row ``decision_held_error``). ``tests/test_measure.py`` (held error).
   * - 24
     - A strobe lead returns almost none of the kick.
     - moderate
     - No lead. smp falls 50 ns before stb rises.
     - None needed.
   * - 25
     - At 1e-4 one corner costs about 38 CPU-minutes, and one ramp run at ff 24 minutes on one thread.
     - serious for CI
     - Every long transient runs in segments of at most 16 judged conversions, each
       after one warm-up conversion, side by side.
     - ``tests/test_benches.py`` (segments keep their order). CI's time and each bench's CPU time in
       the README.
   * - 26
     - en is two stages from stb and en_b three, so at the strobe's fall a channel could be left with
       its pull-up alone while its latch is still open.
     - checked, not a fault
     - None needed. In the review's runs, the upper channels from below and the lower channels from
       above at the five corners and four crossings moved no latch and gave no wrong registered code.
     - ``decision`` judges the code registered at the capture edge as well as the code at the
       strobe's fall (row ``decision_registered_codes``, every corner).
   * - 27
     - Every decision case follows a conversion on the other side of its threshold, so a case whose
       latch keeps its state is never judged at 0.25 LSB.
     - coverage
     - Decision cases 0.25 LSB from channels 1 to 3, 8 and 13 to 15 after a conversion 1.5 LSB
       further on the same side, with en_w's delay after en at the rise and the fall printed.
     - ``decision_same`` in ``make decision-extra`` (five corners) and ``make crossings``, outside CI.
       Results in the Crossings document.
   * - 28
     - The blocks other than the array carried no wire load, though their sizes were set for wire
       that no netlist held.
     - serious (specification)
     - A floor plan in the datasheet, and an estimate from it on every net between blocks and every
       long net inside the undrawn blocks, beside the instance that drives it. Once every block was
       drawn, each block's own wire came from its extraction and only the nets between blocks kept
       an estimate. With the converter drawn whole, those estimates follow its drawn routes, and the
       macro's configuration simulates the flat extraction, which carries every wire.
     - Every converter bench at every corner, in particular ``decision`` at ss (row
       ``decision_time``) and ``ramp`` at tt (row ``power``), and the same rows in
       ``signoff/tiq_adc_macro.toml`` on the flat extraction.
   * - 29
     - The sequencer drove the transistors only at typical, outside CI, with a window of 0 to 15 and
       count 0, so wake never rose, and fast low.
     - serious (specification)
     - The co-simulation is a command bench of the converter's configuration at the five corners,
       with a window that the input leaves, a wake after its count, a clear and a change to 1 MS/s at
       a period boundary.
     - ``cosim`` (rows ``cosim_code_errors``, ``cosim_wake_errors`` and ``cosim_sequence_errors``,
       every corner). ``tests/test_cosim.py`` (a wake one result early or late, a strobe a clock
       late, a dropped valid pulse, a change of rate a period late).
   * - 30
     - The model's agreement holds by construction, and its sigma is never compared with the seeds.
     - moderate
     - Left for the model built on the Vm equation.
     - Not covered yet.
   * - 31
     - Two window writes about 50 ns apart in opposite bit orders can be sampled twice as the same
       mix and load a value never written (low = 15, a false wake). The testbench's reference copied
       the RTL's synchroniser rule, so it agreed with the RTL whatever that rule said.
     - moderate
     - The datasheet states the least spacing between two writes (one clock and 1 ns, 51 ns) and the
       latency from a write to the boundary where it acts. The RTL is unchanged. The testbench checks
       writes as transactions: the group in force must have been written, must act from the boundary
       that its latency allows, and wake must follow the written window and count.
     - ``logic``: close writes at 51 ns load no value that was not written, and at 50 ns and 30 ns
       the hazard must be shown (row ``logic_bench``).
   * - 32
     - The thresholds follow the supply, and no figure says how much.
     - serious for the product
     - Left for the trim of the end thresholds.
     - Not covered yet.
   * - 33
     - Smaller items: the latch's unused en_b port and stale comment, stale figures in comments and
       in this table, noise integrated to 10 MHz, idle never run with fast high, no largest source
       impedance, settling figures from decks that were not committed, no word on a clock that
       stops during a strobe, decision cases never run at 1 MS/s.
     - minor
     - en_b removed from the latch. Comments and rows 6, 12, 13 and 25 made to agree with the code.
       Noise integrated to 50 MHz, the decision's own bandwidth. idle has a window with fast high.
       The settling bench gives the largest source resistance at both rates. The datasheet states the
       swing of smp, stb and fast and the requirement on a stopped clock.
     - ``noise`` and ``idle`` at every corner (rows ``noise`` and ``idle_every_corner``).
       ``settling`` in ``make settling`` and ``decision_fast`` in ``make decision-extra``, outside
       CI, with results in the datasheet.
