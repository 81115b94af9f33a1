Design review
=============

The findings below were raised against the plan before design work, each with
a concrete failing case, and the plan was changed for each. The last column
names the test or run that covers the finding. Where that test is not built
yet, the column says so, and the finding stands in the open items
(``signoff/pending``). The second table holds the cases of a later reading of
the plan, checked here by simulation where a block exists.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A cross-reset detector whose reset is gated by the other output alone
       latches. With the reference 2 ns ahead, UP rises and holds DN in reset,
       the feedback edge is lost and the pump drives the control line to the
       rail.
     - Blocks the design
     - Each flop's reset stack holds two series NMOS, gated by UP and by DN, so
       reset fires only when both outputs are high.
     - Detector cases deck at typical (``benches/pfd_cases.sp``, run by
       ``tests/test_detector.py``): +/-2 ns, +/-15 ns and a 10 % frequency
       offset at the typical, slow and fast corners. The detector and pump
       bench (``benches/pfdcp_bench.py``, bench ``pfdcp``) at every corner and
       on 20 mismatch samples. The planted fault
       ``tests/faults/detector_reset.patch`` gates each reset stack by the
       other output alone and must fail the static_phase_error row.
   * - 2
     - Without the half-period sampling delay the bandwidth window was mapped
       wrongly, and a strong-inversion bias spreads Icp R by 1/(mu R), which
       takes N = 12 to 4.5 MHz at the slow corner.
     - Costs a row
     - Nominal crossover 1.4 MHz (17.5 uA at N = 10). The bias pair runs in
       weak inversion on rppd matched to the filter, so Icp R is PTAT and free
       of the sheet-resistance corner. Pump code per ratio, as a register
       field.
     - The bias bench prints Icp R over the corners (``benches/bias_check.sp``).
       The oscillator bench prints each band's Kvco/f spread
       (``kvco_spread_pct``) and the range of Kvco/f at 400, 500 and 600 MHz.
       The model bench (``benches/model_bench.py``, bench ``model``) prints the
       phase margin and the bandwidth of every operating point at every corner
       and ratio (rows phase_margin and bandwidth).
   * - 3
     - The band search ends on the wrong side of the target and rejects a
       reachable band (N = 10, codes reading 178 and 154 against 160).
     - Costs a row
     - Every trial's count is kept, and the nearer of the two bracketing codes
       wins, with a fourth trial counting the unmeasured one.
     - cocotb cases ``band_edges`` (the target at 16 positions across every
       band edge, codes 0 and 7 included) and ``no_band`` (a plant with a gap
       and one far too slow), in ``tb/test_logic.py``, bench ``logic``.
   * - 4
     - Lock qualification alone overran the 8 us cold lock (8.28 us).
     - Costs a stretch row
     - Bias wait from the bias bench, 36-cycle search trials, lock on two
       32-cycle windows from 1.5 us after release (6.2 us budget).
     - The model bench prints ``lock_time_us`` at every corner and ratio
       (stretch row cold_lock_time), from ``model/sequencer.py``, which the
       cocotb case ``sequencer_mirror`` holds cycle for cycle against the
       RTL.
   * - 5
     - Loss of lock judged on any window is raised by the first window after
       release, so relock restarts the search forever.
     - Blocks lock with relock on
     - Loss of lock is armed only while lock is high.
     - cocotb cases ``cold_lock_n8``, ``cold_lock_n10``, ``cold_lock_n12``
       (relock on) and ``forced_loss_relock`` (exactly one search and one
       relock).
   * - 6
     - PRESET held only the control node, so C1 lagged (60 to 67 % of
       mid-window after 0.5 us) and the control voltage fell below the window
       at release.
     - Costs margin and the defined start
     - PRESET drives both the control node and C1 from under 5 k and holds the
       pump off.
     - The loop bench prints the control voltage and C1's voltage at release.
   * - 7
     - The loop run was never timed, and the fallback gave too few transistor
       cycles for power, spur and the steps.
     - Costs up to four rows
     - The transistor deck runs in parts from preset states, and one slow,
       N = 12 run is timed before the CI budget is settled. Replaced after the
       first loop by the specification's two runs (finding 16).
     - The loop bench (``benches/loop_bench.py``) names its runs in its log:
       the settling deck, the steps and 25 whole-deck cycles, which give the
       power and the spur. The run-time page (``doc/run_time.md``).
   * - 8
     - Comparator kickback into the monitor's 100 k nodes is about 80 mV, about
       3 points of duty cycle.
     - Costs a row
     - Each ladder tap goes through a matched copy of the averaging filter,
       with about 2 pF on both inputs' last node.
     - The monitor bench (``benches/monitor_bench.py``, bench ``monitor``) at
       every corner and on 20 mismatch samples (rows monitor_trip and
       monitor_trip_mismatch), and its kick run (``--kick``, 120 reference
       cycles at balance), which moves the trip by under 0.2 mV at the three
       corners (``doc/monitor.md``).
   * - 9
     - The source-switched pump's turn-off tail was missing from the static
       phase error: about 200 ps up and 75 ps down, about 120 ps of offset.
     - Costs a row at the slow corner
     - The tails are budgeted, and matched by sizing or by clamping the
       floating source nodes.
     - The pump's tail deck (``benches/cp_tail.sp``), and the detector and
       pump bench at every corner and on 20 mismatch samples (rows
       static_phase_error and static_phase_error_mismatch).
   * - 10
     - The CI budget left out the planted faults and the drawn block.
     - Costs margin
     - Faults aim at rows with few runs. The budget counts them.
     - The CI log's time, read at each review.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The band is held after the search. A later drift of supply and
       temperature can move the control voltage needed for the same frequency
       out of the window.
     - Costs lock in operation
     - The case holds. At tt, a band chosen at 1.26 V and -40 C cannot reach
       500 MHz at 1.14 V and 125 C anywhere from 0.15 V to 0.99 V, and a band
       chosen at 1.14 V and 125 C cannot at 1.26 V and -40 C (schematic, an
       earlier oscillator bench run). The held band reaches only 459 MHz
       even at 0.99 V, beyond the window's 0.79 V, so a wider overlap alone
       would not save it. The logic must relock with a fresh band search on
       loss of lock. The drift bench now measures it in CI (finding 20).
     - The drift bench (``doc/drift.md``) and the cocotb case
       ``drift_relock``: the held band is lost, loss of lock is raised and a
       fresh search relocks on the next band.
   * - 12
     - A ratio change after the band search leaves the loop in a band that
       cannot reach the new frequency, with no flag and no relock, because
       loss of lock is armed only while lock is high.
     - Blocks lock with no error flag
     - Every accepted ratio change restarts the sequence from PRESET and the
       band search. A tracking timeout after release restarts the search when
       relock is on, and otherwise raises search_fail.
     - cocotb cases ``ratio_write_relock_on``, ``ratio_write_relock_off``,
       ``tracking_timeout_relock_on`` and ``tracking_timeout_relock_off``.
   * - 13
     - The 12-bit count read as two bytes across an update (255 to 256 at
       N = 8) returns 511 or 0.
     - Costs a wrong reading
     - Reading COUNT low latches the upper bits, and COUNT high returns the
       latched bits. The read order is low, then high.
     - cocotb case ``count_read_across_update`` (255 to 256 and back).

Review of the first loop
------------------------

The first loop on transistors and the revised plan were read again by a
reviewer with no part in the revision, working by reading and calculation.
Each case below was checked and the design changed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The first loop's gain was over the bandwidth limit: Kvco 455 to
       639 MHz/V at the lock points (Kvco/f 0.8 to 1.1 per volt, S-shaped,
       +/-41 % at ff) at the pump's smallest code gave 4.7 to 5.1 MHz of
       closed-loop bandwidth at typical and about 52 degrees at ff.
     - Costs two rows
     - The ring's stage current is a fixed part plus a linear, rppd-degenerated
       part of the control voltage, so Kvco/f is flat (within about 13 % of
       each band's mean over the window), and seven graded capacitors a stage
       space the bands evenly (about 1.17 apart), so each band spans 1.3 to
       1.4 times. Kvco is about 310 MHz/V at 500 MHz.
     - Model bench at every corner and ratio (rows phase_margin and
       bandwidth, each operating point printed). The oscillator bench prints
       ``kvco_spread_pct`` and the Kvco/f range.
   * - 15
     - Scaling the pump current with N spreads the gain, because Kvco/N does
       not depend on N once Kvco/f is flat.
     - Costs a row
     - The PUMP register holds a code for each ratio, reset to the model's
       values. With the flat ring the model puts every ratio on the smallest
       code (13.1 uA), which keeps the bandwidth from 2.0 to 3.6 MHz over the
       corners and ratios, so the codes come out equal and no calibration is
       needed.
     - Model bench at every corner and ratio; ``tests/test_rtl.py`` holds the
       RTL's PUMP reset value equal to the model's.
   * - 16
     - The run budget left out the steps and used the old lock time; CI came
       to 340 to 380 CPU-min.
     - Makes CI infeasible
     - The specification's two runs at every corner and ratio: the settling
       deck, whose oscillator and divider are one phase integrator, with both
       steps, and 25 whole-deck cycles in lock. One whole acquisition at
       typical, N = 10, as the bench ``whole``.
     - ``doc/run_time.md``: the clean-clone CI time, wall and CPU.
       ``doc/whole_runs.md`` (``make whole-sweep``): the whole transistor
       acquisition locks at every corner and ratio, within 1.2 to 6.7 % of the
       model. ``doc/whole_step.md`` (``make whole-step``): the whole phase step
       at typical, N = 10, within 2.7 % of the settling deck's.
   * - 17
     - No behavioural oscillator was accurate enough for the step rows: the
       XSPICE stand-in moved its edges by nanoseconds with the time step.
     - Costs two rows
     - The phase is an analog state integrated against the reference grid,
       and its feedback edge is 1 ns long and sharpened by the divider's own
       output cells.
     - ``tests/test_ring_standin.py``: at a fixed control voltage the
       frequency is within 0.1 % of the fit and the edges move by under 5 ps
       when the step is halved. In closed loop the edges moved by 13 ps over
       25 cycles after release at the default tolerances; at reltol 1e-3,
       chgtol 1e-15 and trtol 1 they move by 0.32 ps (``benches/loop_bench.py
       --step-check``, tt, N = 10).
   * - 18
     - A counter clocked at VCO/2 misses timing at the slow corner (about
       1.82 ns needed, 1.62 ns given at 1.23 GHz).
     - Costs a row
     - CNT_CLK is VCO/4 from one more TSPC stage. The search counts against
       8 N over 32 cycles, lock takes two 64-cycle windows against 16 N, and
       freq_count spans 128 cycles.
     - ``benches/div_check.sp`` at the ring's top frequency at ss and ff, the
       cocotb cases (which count VCO/4), and the flow bench (``flow/flow_bench.py``,
       bench ``flow``), which times CNT_CLK at its fastest at the slow and fast
       Liberty corners with a 5 % derate (rows flow_setup_slack and
       flow_hold_slack).
   * - 19
     - Nine whole runs of 35 to 40 CPU-min, twelve at a time on 8 cores, took
       101 min on a loaded machine.
     - Blocks landing
     - The budget of finding 16, and never more ngspice processes than cores
       (``make test`` runs the sign-off with as many jobs as ``nproc``).
       With every part built, the clean-clone run of commit ee1e2ae took
       28.2 min and 183.8 CPU-min on 8 cores. The same benches took about
       twice as long on the machine of the earlier runs (65.5 to 67.7 min
       before the monitor and the flow).
     - ``doc/run_time.md``.
   * - minor
     - The detector cases deck was six hand copies of one case.
     - Minor
     - One case subcircuit placed six times, with its offsets as parameters.
     - ``tests/test_detector.py`` at tt, ss and ff.
   * - minor
     - The loop deck lacked the 20 fF monitor-input stand-in that the
       oscillator bench carries.
     - Minor
     - The whole decks of the loop and whole benches hold the monitor itself
       on CLK_OUT beside the 200 fF load. The ring-only runs carry the
       monitor's filter cell on CLK_OUT, or where their netlist lacks it a
       capacitor of its input at the corner (12.4 to 13.1 fF).
     - Bench ``loop`` (whole-deck cycles, row power) and bench ``whole``.


Findings of the layout
----------------------

The detector and pump are drawn by ``layout/pfdcp.py`` from their schematics
and checked in ``signoff/pfdcp.toml``. The findings below came from the drawn
pair; figures are from its extraction unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The drawn wiring put 5 to 10 fF on each flop's x and 8 to 13 fF on
       its y, against the 1 fF estimated, and the overlap grew to 284 to
       319 ps at ss, over the 250 ps that the detector cases allow.
     - Costs a test at ss
     - The reset stack and the evaluate pull-up are 3 um instead of 1.5 um,
       and the two flops mirror each other with their reset stacks side by
       side in the middle, which halved qu and qd. The overlap is now 203 to
       223 ps at ss.
     - ``tests/test_detector.py`` on the extracted detector at tt, ss and ff
       (the cases deck, overlap between 60 and 250 ps).
   * - L2
     - Once the pair is simulated from its extraction, a change to either
       schematic reaches no bench unless the layout follows it.
     - Hides a fault
     - The layout script reads the schematic device by device, so the drawing
       follows it, and LVS holds the two together. The planted detector fault
       redraws the layout before its run.
     - LVS in ``signoff/pfdcp.toml``; the fault ``detector-reset`` in
       ``signoff/dobrix.toml``, with its build step.
   * - L3
     - A slip in the drawing, such as a unit leg's source left without its
       via, would leave a leg open while every device is still drawn.
     - Costs a row
     - LVS on both cells in every CI run.
     - The planted fault ``layout-leg-source``
       (``tests/faults/layout_leg_source.patch``), caught by LVS.
   * - L4
     - The pump's switched source nodes carry 9 to 12 fF of wiring, against
       2 fF estimated, from the interleaved unit legs.
     - Costs margin at ss
     - None beyond the clamps: the extracted pair's static phase error is
       11.8, 67.3 and 15.1 ps at tt, ss and ff, and 9.8 to 23.1 ps over 20
       mismatch samples at tt (clean-clone CI run of commit b4137c1).
     - Rows static_phase_error in ``signoff/pfdcp.toml`` and
       static_phase_error and static_phase_error_mismatch in
       ``signoff/dobrix.toml``; the tails in ``doc/notes.md`` (Detector and
       pump layout).


Review of the drawn detector and pump
-------------------------------------

The landing that drew the detector and pump was read again by a reviewer with
no part in the design, by reading and arithmetic, and the plan was revised; a
second reading of the revised plan added findings 26 to 28. Two rows were
added (drift_temperature and drift_supply) and none was eased. Where the last
column names a test that is not built yet, the finding is listed in the open
items under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The ring's fixed current, (vdd - Vsg)/Rf, costs 1.5 to 1.7 V of control
       per volt of supply and 1.1 to 1.4 mV per degree, so a band searched at
       -40 C misses 600 MHz by 74 mV at 125 C, and one searched at 1.14 V
       misses 500 MHz by 72 mV at 1.26 V.
     - Blocks use in the field
     - A fixed current that grows with vdd and cancels the stage's own
       temperature slope, drawn from the bias block.
     - Rows drift_temperature and drift_supply at every corner from the
       drift bench in CI, which runs the logic's search at the preset level
       (``doc/drift.md``). The ring's fixed current now comes from its own
       Vgs-over-R reference, with a pmos that takes current back as the supply
       rises (``doc/notes.md``, Oscillator). The cocotb case ``drift_relock``
       still shows a relock after a larger drift.
   * - 21
     - Every register but the counter runs on REF_CLK, so with the reference
       stopped lock stays high and lol never rises. A loop pinned 1.5 % off at
       N = 8 slips a cycle every 1.3 us and stays locked.
     - Blocks a flag
     - A watchdog on CNT_CLK that clears lock and sets lol without the
       reference, and loss of lock judged on the phase (finding 28).
     - The watchdog is ``rtl/ctrl_watchdog.sv`` (``doc/control.md``, Lock and
       loss of lock). The cocotb cases ``reference_stop_n8``, ``_n10`` and
       ``_n12`` stop the reference in lock: lol rises 19 CNT_CLK edges after
       the last reference edge with lock low, and one relock follows its
       return. ``reference_stop_relock_off`` locks again on the same band.
       The cases ``slip_n8``, ``_n10`` and ``_n12`` pin the ring 0.3 % and
       1.5 % off in lock, either way: lol in 33 and 16 cycles (logic bench,
       RTL on the edge model).
   * - 22
     - The pump's off legs leak about 160 nA through their clamps at 125 C:
       143.0 ps of static phase error at ff, 1.14 V, 125 C (extracted pair).
       The bench also measures code 00 right after codes 3, 2 and 1, a state
       the loop never holds.
     - Costs the stretch row and a crossing
     - Cut the off legs' leak path, and measure code 00 with the disabled
       groups settled as the loop holds them.
     - Each off leg's switched source is now clamped to OUT by its own
       amplifier, so an off leg has no voltage across it. The leak bench
       (``make leak``, ``benches/leak_bench.py``) reads each leg group's current
       at the three control levels at 125 C: 50.5 nA out of OUT at
       ff_1v14_125c before, 3.2 nA or less after (schematic pump). The pfdcp
       bench runs each code and control level from its own operating point,
       so the disabled groups are settled as a locked loop holds them.
       ``make crossings`` passes at every crossing on the extracted pair,
       51.5 ps at ff_1v14_125c (``doc/crossings.md``), and ``make
       pfdcp-mismatch`` runs the 20 samples at the slow corner
       (``doc/notes.md``, Charge pump). The stretch rows are printed at the
       three corners in CI.
   * - 23
     - With enable clear PRESET is high, and the filter's mid-supply divider
       draws about 142 uA while the IP is off.
     - Costs the power-down current
     - The divider is gated by EN: its legs are on only while PRESET and EN
       are both high. The monitor's ladder and comparators are gated by EN
       too and draw 0.1 to 2.3 nA with EN low (``benches/monfilt_check.sp``,
       schematic).
     - The filter alone with EN low draws 0.24 nA at tt and 4.1 nA at ss
       (DC operating point, schematic). The power-down bench
       (``benches/off_bench.py``) holds the whole top with EN low at the three
       corners in CI, from ``make test``, and ``make off`` adds the hot
       crossing (``doc/power_down.md``). Its first runs found the ring's
       reference and stages, the divider's and the detector's dynamic nodes,
       the pump's down bias and the comparators' latches left floating or on
       (109 to 379 uA); each is now held. The IP then draws 0.092 uA at tt,
       1.19 uA at ss, 0.037 uA at ff, -40 C and 11.6 uA at ff, 1.14 V, 125 C
       (``benches/off_bench.py`` at each corner, schematic with the extracted
       detector and pump).
   * - 24
     - The model's C2 leaves out the control node's load (the ring's control
       gates, the wire and the pump's drains, about 0.1 pF beside 0.45 pF),
       which a linear estimate puts at 1 to 2 degrees of margin.
     - Costs margin
     - Fit the filter with the ring's control input and the top-level wire
       attached.
     - The filter is fitted beside the pump held off, the ring enabled and
       the top level's wire on the control node, and the model takes C2 with
       that load, read from 1 to 10 MHz: 0.571 pF alone and 0.730 pF loaded
       at ss_1v14_125c, 0.480 and 0.625 pF at ff_1v26_m40c. The model bench
       prints both. Its phase_margin row reads 59.8 deg at ff_1v26_m40c,
       N = 12 and 60.3 deg at ss_1v14_125c, N = 8 (``make model``, extracted
       pair), against 61.3 and 62.9 deg before, and 59.8 to 62.0 deg over
       every corner and ratio in the clean-clone CI run of commit 1f08656.
   * - 25
     - signoff starts the bench runs in the order of the rows, so the loop runs
       started 9 to 12 min in and the whole bench only after the first loop
       run, a floor of 62 to 67 min.
     - Costs CI time
     - The locked rows stand longest run first.
     - The clean-clone CI time in ``doc/run_time.md``: the whole bench and
       seven loop runs now start together. The run of commit 1f08656 took
       39.1 min and 264.8 CPU-min, of which the benches of
       ``signoff/dobrix.toml`` took 31.7 min.
   * - 26
     - The drift budget was worked at 1.2 V as if the window were symmetric.
       At 1.14 V it is 0.35 V to 0.79 V, and a search at 1.26 V that presets
       to vdd/2 leaves 5 mV under its top.
     - Costs two rows
     - The preset level near the middle of the narrowest window at every
       supply, bands about 1.13x apart, about 200 ppm per degree and a supply
       pushing between -40 % and 0 % per volt.
     - The drift bench at every corner and the oscillator bench's two slopes
       (``doc/drift.md``). The preset divider now sits at 0.475 vdd and the
       bands step 1.10 times. Before the change the ring pushed +79 to
       +106 %/V and drifted +380 to +1020 ppm/C (schematic).
   * - 27
     - Ten runs of over 20 min on 8 cores take two rounds, about 58 min, and
       about 380 to 400 CPU-min with every part built.
     - Costs CI time
     - The budget states the expected figures beside the specification's
       aim, which stays open.
     - The clean-clone CI time in ``doc/run_time.md``: 39.1 min and
       264.8 CPU-min with the monitor, flow, drift bench, slip detector,
       clamp amplifiers and planted faults (commit 1f08656), on a machine
       about twice as fast as the one these figures were worked on. The ten
       long runs took 11.3 to 14.8 min each, against the about 12 CPU-min
       that 35 min would need; the budget stays open (``ci-budget``).
   * - 28
     - Longer count windows for loss of lock break the 8 us cold lock, and a
       loss rule finer than the lock rule toggles the flag.
     - Costs the cold-lock stretch row and the lock flag
     - Loss of lock on the phase: UP or DN still high at a reference edge
       delayed by about 1 ns, on 8 or more cycles of a 64-cycle window.
     - The slip detector (``analog/slipdet.spice``) samples UPB at the
       reference edge and DNB at the feedback edge, each delayed by 1.09 to
       1.47 ns through rppd and a gate capacitor. A reference edge alone
       cannot see a leading feedback edge, because DN falls at the reference
       edge. Its bench (``benches/slipdet_check.sp``, ``tests/test_slipdet.py``)
       gives thresholds of 0.78 to 0.84 ns at the three corners (schematic
       with the extracted detector and pump). The cocotb cases ``slip_n*``,
       ``phase_step_n*`` (four late samples a 1 ns step, no loss),
       ``long_lock_n*`` (200 us, no loss) and the cold-lock cases (6.58 us)
       test the rule, and all 30 logic cases passed in the clean-clone CI
       run of commit 44df1e9. With the taps the static phase error is
       10.7 / 71.3 / 13.3 ps at tt / ss / ff in that run, against 12.3 /
       74.6 / 11.6 ps without them (pfdcp bench, extracted pair).


Review of the plan after the specification
------------------------------------------

With every row met, the plan gained its steps beyond the specification: the
files moved to one place for each kind, the ring drawn, the macro for
integration, the other blocks and modes. A reviewer with no part in the
design read that plan with the specification and the project's files, by
reading and arithmetic, and reported five faults. No row was eased. Finding
33 belongs to a step not built yet and stands in the open items under the key
given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The extraction keeps one device for each drawn gate, and the ring's 122
       devices carry 611 fingers, so the ring's benches would simulate about
       five times the devices, and the jitter estimate would count nd0 and q
       as bias lines.
     - Makes rows fail to run
     - Merge the extraction's parallel fingers back into one instance for
       each schematic device and sign off on that netlist; time the
       oscillator, drift and loop runs on it before the ring's layout key
       goes into the top's configuration.
     - ``layout/merge_fingers.py`` (``make layout``) turns Magic's 611 ring
       fingers into 122 instances, each one finger under m, since the kit's
       model gives ng fingers less overlap capacitance than ng one-finger
       devices and a merge into ng ran the ring 4.4 to 8.0 % fast.
       ``reports/merge_hold.py`` holds it within 0.016 % of Magic's netlist on
       bands 0 and 7 at tt, in 43 against 205 CPU-s (``doc/notes.md``,
       Ring layout). Both sign-off
       configurations simulate it (``extracted`` on the cell), and
       ``signoff/vco.toml`` passes its pex and lvs checks. The timed runs
       are in ``doc/run_time.md``. The jitter estimate finds pbias and nbias
       in the merged netlist, where the nbias diode's drain is named its
       source, and prints them (``tests/test_noise.py``).
   * - 30
     - Gating the counter's clock blinds the reference watchdog and shortens
       the count windows.
     - Blocks a flag and the lock
     - No gate on the counter's or the watchdog's clock; the logic's power
       from simulated activity.
     - The flow bench traces CNT_CLK through the routed netlist
       (``flow/clock_gates.py``): six clock buffers and inverters and no
       other cell reach 15 flops, the counter's Gray register and the
       watchdog's, and a netlist with a gate on CNT_CLK fails it
       (``tests/test_clock_gates.py``). The logic's power from the activity
       of a gate-level lock and readout at N = 10 is 1.051 mW at typical
       against 0.4 mW, after three recorded RTL cuts from 1.720 mW
       (``doc/flow.md``, Power); the budget stays open
       (``logic-power-budget``).
   * - 31
     - Runs outside CI read only the detector and pump extracted, so once
       the ring's wire loads are gone they would simulate a bare ring and
       call it the schematic.
     - Hides failures
     - The ring joins the drawn blocks that every run reads extracted, and a
       run that would read a drawn block's schematic stops with an error.
     - ``benches/spicerun.py`` reads the detector, pump and ring only from
       their extraction, and stops when a netlist holds one of them as a
       schematic or lacks it. The ring's schematic has lost its wire loads.
       ``make crossings`` and the combined drift case ran on the extraction
       (``doc/crossings.md``, ``doc/drift.md``).
   * - 32
     - The integration model would be a second loop model that nothing
       checks.
     - Makes a document untrue
     - The real-number model takes the Python model's fitted parameters as a
       build product, and a cocotb case runs the RTL around both.
     - ``views/dobrix_analog.sv`` and the cocotb cases ``macro_n8``,
       ``macro_n10`` and ``macro_n12`` (``tb/test_macro.py``) in the logic
       bench, which CI runs: the same band (4, 3, 2) and the same lock time
       (6.58 us) around both models on the synthetic plant, in the
       clean-clone CI run of commit abd707d. ``tests/test_views.py``
       holds the model's ring, pump and filter functions in Icarus to the
       Python model's.
   * - 33
     - New ratios would be admitted on coverage alone, while the divider
       makes even ratios only and N = 6 and 14 are out of reach at some
       corner.
     - Makes a mode untrue
     - Choose the divider's topology before it is drawn, and offer a ratio
       only where the model, loop and drift benches run it.
     - Not built yet: open item ``divider-ratios``.

Review of the plan after the ring was drawn
-------------------------------------------

With the ring drawn, the plan's next steps were set again: the divider and
output buffer drawn on the kit's own devices with two new locked rows, the
macro for integration, the pair and ring drawn again the same way, the other
blocks and the top, then modes and a quieter ring. Finding 34 comes from
reading the layout scripts, and a reviewer with no part in the design
reported 35 to 39 by reading and arithmetic. No row was eased. The findings
of steps not built yet stand in the open items under the keys given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - The detector, pump and ring rest on ``layout/draw.py``, the project's
       own row placer, channel router and device drawing, where a layout must
       be a short script for its block on the kit's own device cells.
     - The method's rule
     - New blocks place the kit's PCells and draw their own wires net by
       net; the pair and ring are drawn again the same way and
       ``layout/draw.py`` is removed.
     - The divider and output buffer are drawn this way (``layout/div.py``,
       ``layout/outbuf.py``, on ``layout/kit.py``), with drc, lvs and a
       planted layout fault each in ``signoff/div.toml`` and
       ``signoff/outbuf.toml``; a test holds that neither script imports
       the old drawing. The pair and ring are still drawn on
       ``layout/draw.py``: open item ``kit-device-layout``.
   * - 35
     - The extraction of a drawn block is flat, so once the divider is drawn
       the settling deck, the model's detector deck, the detector and pump
       bench and three plain decks lose the divider's inner inverters that
       they instantiate.
     - Most binding rows fail to run
     - No bench or deck uses a drawn block's inner subcircuits before the
       divider's layout key goes in.
     - The decks place the project's copy of the divider's output stage
       (``benches/fb_stage.spice``) and the ring run probes the divider's
       own nets; ``tests/test_fb_stage.py`` holds that no deck places a
       divider inner cell. Every dobrix row runs on the extracted divider in
       the clean-clone CI run, and one loop run on it is timed in
       ``doc/run_time.md``.
   * - 36
     - Two new locked files (``signoff/div.limits.toml`` and
       ``signoff/outbuf.limits.toml``) fail the lock check of every
       configuration while the project lacks their copies.
     - CI fails on an unrelated change
     - The locked files are copied into the project unchanged at once, and
       both rows stand in the open items as not built until their blocks are
       drawn.
     - The lock item of ``signoff/pfdcp.toml``, ``signoff/vco.toml`` and
       ``signoff/dobrix.toml`` in the clean-clone CI run, with both copies
       present. Both rows are now built and signed off by
       ``signoff/div.toml`` and ``signoff/outbuf.toml``.
   * - 37
     - A frequency sweep in 2 % steps for the divider's row would take 13 to
       30 points a corner.
     - Costs CI time
     - The divider's highest frequency is found by bisection between 500 and
       2500 MHz to 2 %, at most seven runs a corner.
     - ``benches/div_bench.py`` halves the bracket in log frequency, seven
       runs to 1.26 %; the divider configuration's time is in
       ``doc/run_time.md``.
   * - 38
     - A slow filter on the ring's fixed current would still be settling
       during the band search, which would pick too fast a code.
     - Costs lock, drift and cold-lock rows
     - A switch shorts the filter's resistor from EN until PRESET is
       released.
     - The ring benches run with PRESET high and skip 90 ns of start-up,
       which the oscillator bench times at every corner (``start_ns``); the
       whole bench's acquisition and the loop runs release PRESET on the
       filtered ring.
   * - 39
     - Fitted parameters written at build time and read by the logic bench
       would be a cache.
     - A row rests on stale data
     - The cocotb case runs both models on one fixed parameter set in
       ``tests/cases/``, and the per-corner parameter files are a make target
       that no bench reads.
     - The logic bench writes its own parameter file from
       ``tests/cases/synthetic_nominal.json`` in its run folder, and
       ``make views CORNER=...`` writes ``build/views/CORNER/`` from
       transistor runs at the corner, which no bench reads and which is not
       committed.
   * - 40
     - The jitter bench held the bias network's gates, so the reference's
       13:1 noise never reached pbias.
     - Misses the jitter row
     - Norton current of each bias line; Ifix's gate filtered (450 k, 5 pF).
     - ``model.jitter_ps``, tt, N = 10.
   * - 41
     - PTAT bias on rppd: pump 1.6 times typical at ff, 1.26 V, 125 C;
       linear loop on held current, not gain in lock.
     - Misses bandwidth
     - rsil bias; R 13.5 k, C1 32 pF; loop on charge slope.
     - Rows bandwidth_fast_hot and pump_gain.
