# Run time

CI runs `.ci/run`, which builds the Python environment and then runs `make
test`: the project's tests, the list of open items and `signoff run -j
$(nproc)`. Every bench run is one single-threaded ngspice at a time, so no
more simulations run at once than there are cores.

## Clean-clone run

The figures below come from one run of `.ci/run` under `/usr/bin/time` on a
clean clone (commit 67cd258, 2026-12-21) on the 8-core machine, with an empty
HOME and nothing else running.

| part | wall time |
|---|---|
| Python environment (`make venv`) | 36 s |
| tests (`pytest`, 290 cases) | 131 s |
| signoff, benches | 42.8 min |
| signoff, three planted faults | 217 s |
| `make test` in all | 48.7 min (2920 s) |

The user and system time of the whole of `.ci/run` was 254.7 CPU-min (15167 s
user, 114 s system). The environment build's share was not timed on its own.

The architecture budgets 250 CPU-min and 30 to 35 min on 8 cores for CI
before the monitor, the layout and the flow. This run is 2 % over the CPU
budget and 14 to 19 min over the wall-time budget, so the budget is not met.

## Where the time goes

Each bench prints its own run time (`run_minutes`). Over this run:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| vco | 3 | 7.6 | 2.7 |
| pfdcp | 23 | 19.2 | 1.0 |
| buffer | 23 | 16.6 | 1.0 |
| model | 9 | 16.2 | 3.0 |
| loop | 9 | 163.8 | 20.1 |
| whole | 1 | 16.7 | 16.7 |
| logic | 1 | 1.4 | 1.4 |

A loop run took 16.1 to 20.1 min: about 0.9 min to measure the ring, 11 to
12.5 min for the settling deck (acquisition, 1 ns phase step and 1 %
frequency step, 9.1 us at reltol 3e-4 and chgtol 1e-16), 0.5 min for the
model and 3.5 to 4.8 min for the 25 whole-deck cycles.

signoff starts the bench runs in the order of the specification's rows, so
the 23 detector and pump runs, the 23 buffer runs and the 9 model runs come
first and the loop runs start 6.9 to 8.8 min in. Eight loop runs then fill
the eight cores, and the ninth (ff, N = 12) and the whole bench start only
when the first loop run ends, at 23.4 min. The ninth loop run ended at
42.8 min.

## Why the wall time stays over

The order of the rows puts a floor under the wall time:

| part | min |
|---|---|
| Python environment and tests | 2.8 |
| short benches ahead of the loop runs (about 60 CPU-min on 8 cores) | about 7 |
| the first loop run to end | about 16 |
| the whole bench, which starts then (or the ninth loop run, if longer) | about 16.7 |
| planted faults | 3.6 |
| floor | about 46 |

Under 35 min would need a loop run and the whole bench together under about
21 min. The whole bench's acquisition alone is about 14 CPU-min: the whole
transistor deck from the specification's preset start (at least 2 ns of
phase error at release) needs about 85 reference cycles at 50 steps a ring
cycle before lock has held for its window. A loop run needs the settling
deck's 455 reference cycles (acquisition and the two 3 us steps) at the
tolerances that keep its edges steady (10 to 12 CPU-min) and at least 25
whole-deck cycles (3.5 to 4.8 CPU-min). doc/notes.md ("CI over its run
budget") records the three attempts made on the budget; the budget stays
open in `signoff/pending` with this run's figures as its best.

## Risk on fewer cores

On a machine with 2 cores the same work would take about 127 min, over CI's
120 min. That is a known risk, not a design point.
