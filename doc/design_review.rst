Design review
=============

The findings below were raised against the plan before design work, each with
a concrete failing case, and the plan was changed for each. The last column
names the test or run that covers the finding, or the part of the work in
which that test will come. The second table holds the cases of a later
reading of the plan, checked here by simulation where a block exists.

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
       offset. The cases at the other corners and on mismatch samples, and the
       planted fault, come with the detector and pump bench.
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
       The oscillator bench prints Kvco/f. Phase margin and bandwidth at every
       corner and ratio come with the model.
   * - 3
     - The band search ends on the wrong side of the target and rejects a
       reachable band (N = 10, codes reading 178 and 154 against 160).
     - Costs a row
     - Every trial's count is kept, and the nearer of the two bracketing codes
       wins, with a fourth trial counting the unmeasured one.
     - Comes with the logic: a cocotb sweep of the target across every band
       edge, and a case where no band reaches it.
   * - 4
     - Lock qualification alone overran the 8 us cold lock (8.28 us).
     - Costs a stretch row
     - Bias wait from the bias bench, 36-cycle search trials, lock on two
       32-cycle windows from 1.5 us after release (6.2 us budget).
     - Comes with the model: cold lock time at every corner and ratio.
   * - 5
     - Loss of lock judged on any window is raised by the first window after
       release, so relock restarts the search forever.
     - Blocks lock with relock on
     - Loss of lock is armed only while lock is high.
     - Comes with the logic: cold start with relock on, and a forced loss of
       lock that relocks once.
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
       N = 12 run is timed before the CI budget is settled.
     - The timed loop run at the slow corner, N = 12, in the run-time page
       (``doc/run_time.md``).
   * - 8
     - Comparator kickback into the monitor's 100 k nodes is about 80 mV, about
       3 points of duty cycle.
     - Costs a row
     - Each ladder tap goes through a matched copy of the averaging filter,
       with about 2 pF on both inputs' last node.
     - Comes with the monitor: its bench at the corners and on mismatch.
   * - 9
     - The source-switched pump's turn-off tail was missing from the static
       phase error: about 200 ps up and 75 ps down, about 120 ps of offset.
     - Costs a row at the slow corner
     - The tails are budgeted, and matched by sizing or by clamping the
       floating source nodes.
     - The pump's tail deck (``benches/cp_tail.sp``) at the three corners. The
       static phase error over corners and mismatch comes with the detector
       and pump bench.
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
       chosen at 1.14 V and 125 C cannot at 1.26 V and -40 C (schematic,
       ``model/vco_bench.py --drift``). The held band reaches only 459 MHz
       even at 0.99 V, beyond the window's 0.79 V, so a wider overlap alone
       would not save it. The logic must relock with a fresh band search on
       loss of lock. Still open, and listed.
     - ``model/vco_bench.py --drift`` (outside CI). The relock case comes
       with the logic.
   * - 12
     - A ratio change after the band search leaves the loop in a band that
       cannot reach the new frequency, with no flag and no relock, because
       loss of lock is armed only while lock is high.
     - Blocks lock with no error flag
     - Every accepted ratio change restarts the sequence from PRESET and the
       band search. A tracking timeout after release restarts the search when
       relock is on, and otherwise raises search_fail.
     - Comes with the logic: cocotb cases of a ratio write before and after
       lock, with relock on and off.
   * - 13
     - The 12-bit count read as two bytes across an update (255 to 256 at
       N = 8) returns 511 or 0.
     - Costs a wrong reading
     - Reading COUNT low latches the upper bits, and COUNT high returns the
       latched bits. The read order is low, then high.
     - Comes with the logic: a cocotb case that reads across a 255 to 256
       update.
