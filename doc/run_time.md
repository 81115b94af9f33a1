# Run time

CI runs `.ci/run`, which builds the Python environment and then runs `make
test`: the project's tests, the list of open items and `signoff run -j
$(nproc)`. Every bench run is one single-threaded ngspice at a time, so no
more simulations run at once than there are cores.

## Clean-clone run

The figures below come from one run of `.ci/run` under `/usr/bin/time` on a
clean clone (commit 341f2df, 2026-12-21) on the 8-core machine, with an empty
HOME and nothing else running.

| part | wall time |
|---|---|
| tests (`pytest`, 290 cases) | 156 s |
| signoff, benches | 43.7 min (2620 s) |
| signoff, three planted faults | 204 s |
| Python environment, list of open items, signoff start-up | about 38 s |
| `.ci/run` in all | 50.3 min (3018.5 s) |

`make test` is `.ci/run` less the environment build, about 49.7 min; it was
not timed on its own. The user and system time of the whole of `.ci/run` was
264.1 CPU-min (15731.5 s user, 111.8 s system).

The run of commit 67cd258 earlier the same day took 48.7 min for `make test`
and 254.7 CPU-min for `.ci/run`. Between the two runs the settling deck moved
to reltol 1e-3, chgtol 1e-15 and trtol 1, which cut its Newton iterations by
10 to 16 % (doc/notes.md, "The settling deck's time-step control"), and
nothing else that CI runs changed; yet the buffer bench's 23 runs took 19.0
CPU-min against 16.6, the model bench's 9 runs 19.8 against 16.2 and the
tests 156 s against 131, so the machine ran 14 to 22 % slower than in the
earlier run. The best figures of the two runs are 48.7 min and 254.7 CPU-min.

The architecture budgets 250 CPU-min and 30 to 35 min on 8 cores for CI
before the monitor, the layout and the flow. Neither run meets it: the CPU
time is 2 to 6 % over, and the wall time 14 to 20 min over.

## Where the time goes

Each bench prints its own run time (`run_minutes`; the oscillator and logic
benches print their CPU time). Over the run of commit 341f2df:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| vco | 3 | 7.4 | 2.6 |
| pfdcp | 23 | 19.1 | 1.0 |
| buffer | 23 | 19.0 | 0.9 |
| model | 9 | 19.8 | 3.3 |
| loop | 9 | 169.6 | 21.4 |
| whole | 1 | 16.5 | 16.5 |
| logic | 1 | 1.3 | 1.3 |

A loop run took 17.4 to 21.4 min: 0.9 to 1.3 min to measure the ring, 10.9
to 14.1 min for the settling deck (its preset run, then the acquisition, the
1 ns phase step and the 1 % frequency step, 9.1 us), about 0.5 min for the
model and 4.0 to 6.0 min for the 25 whole-deck cycles.

signoff starts the bench runs in the order of the specification's rows, so
the 23 detector and pump runs, the 23 buffer runs and the 9 model runs come
first and the loop runs start 7.7 to 9.6 min in. Eight loop runs then fill
the eight cores, and the ninth (ff, N = 12) and the whole bench start only
when the first loop run ends, at 25.2 min. The whole bench ended at 41.8 min
and the ninth loop run at 43.7 min.

## Why the wall time stays over

The order of the rows puts a floor under the wall time:

| part | min |
|---|---|
| Python environment and tests | about 3 |
| short benches ahead of the loop runs (about 60 CPU-min on 8 cores) | about 8 |
| the first loop run to end | about 17 |
| the whole bench, which starts then (or the ninth loop run, if longer) | about 17 |
| planted faults | about 3.5 |
| floor | about 46 |

Under 35 min would need a loop run and the whole bench together under about
21 min. The whole bench's acquisition alone is about 14 CPU-min: the whole
transistor deck from the specification's preset start (at least 2 ns of
phase error at release) needs about 85 reference cycles at 50 steps a ring
cycle before lock has held for its window. A loop run needs the settling
deck's 455 reference cycles (acquisition and the two 3 us steps) at the
tolerances that keep its edges steady (11 to 14 CPU-min) and at least 25
whole-deck cycles (4 to 6 CPU-min). doc/notes.md ("CI over its run
budget") records the three attempts made on the budget; the budget stays
open in `signoff/pending` with the best figures.

## Risk on fewer cores

On a machine with 2 cores the same work would take about 127 to 132 min,
over CI's 120 min. That is a known risk, not a design point.
