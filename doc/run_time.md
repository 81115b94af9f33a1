# Run time

CI runs `.ci/run`, which builds the Python environment and then runs `make
test`: the layout and its extraction, the project's tests, the list of open
items, then `signoff run -j $(nproc)` on `signoff/pfdcp.toml` and on
`signoff/dobrix.toml`. Every bench run is one single-threaded ngspice at a
time, so no more simulations run at once than there are cores.

## Clean-clone run

The figures below come from one run of `.ci/run` under `/usr/bin/time` on a
clean clone (commit b4137c1, 2026-12-21) on the 8-core machine, with an empty
HOME and nothing else running. From this commit on, every bench that holds
the detector and pump simulates their extraction.

| part | wall time |
|---|---|
| layout and extraction (`make layout`, twice) | about 20 s |
| tests (`pytest`, 293 cases) | 208 s |
| `signoff/pfdcp.toml`: DRC, LVS, extraction, 3 detector and pump runs, 1 planted fault | about 100 s |
| `signoff/dobrix.toml`, benches | 57.4 min (3444 s) |
| `signoff/dobrix.toml`, three planted faults | 276 s |
| Python environment, list of open items, signoff start-up | about 40 s |
| `.ci/run` in all | 67.7 min (4062.1 s) |

`make test` is `.ci/run` less the environment build, about 67 min; it was
not timed on its own. The user and system time of the whole of `.ci/run` was
337.8 CPU-min (20117.7 s user, 148.7 s system). A second clean-clone run, of
commit 2df0f37 (which only changed how a bench adds schematic blocks beside
signoff's netlist, and documents), gave the same figures in 65.5 min
(3931.4 s) and 332.8 CPU-min (19830.1 s user, 137.3 s system).

The architecture budgets 290 CPU-min and 30 to 35 min on 8 cores with every
part built, and 250 CPU-min before the monitor, the layout and the flow. This
run is 17 % over the first in CPU and twice the second in wall time. The two
runs before the layout (commits 67cd258 and 341f2df) took 48.7 and about
49.7 min for `make test` and 254.7 and 264.1 CPU-min for `.ci/run`.

## Where the time goes

Each bench prints its own run time (`run_minutes`; the oscillator and logic
benches print their CPU time). Over the run of commit b4137c1, against the
run of commit 341f2df (schematic detector and pump):

| bench | runs | minutes in all | longest run | minutes in all, 341f2df |
|---|---|---|---|---|
| vco | 3 | 8.8 | 3.0 | 7.4 |
| pfdcp | 23 | 28.3 | 1.3 | 19.1 |
| buffer | 23 | 21.6 | 1.0 | 19.0 |
| model | 9 | 24.7 | 4.4 | 19.8 |
| loop | 9 | 207.9 | 26.6 | 169.6 |
| whole | 1 | 22.4 | 22.4 | 16.5 |
| logic | 1 | 1.5 | 1.5 | 1.3 |

The benches without the detector and pump (vco, buffer, logic) ran 11 to 19 %
longer than in the earlier run, so part of the rise is the machine. The
benches that hold the extracted pair rose by 23 to 48 %: a loop run took 20.5
to 26.6 min, of which 13.9 to 17.4 CPU-min was the settling deck (10.9 to
14.1 before), because the extraction adds about 520 capacitors to the
detector and pump. A loop run at ss, N = 12, alone on the machine took 18.6
min with the extracted pair (`make loop`).

signoff starts the bench runs in the order of the specification's rows, so
the 23 detector and pump runs, the 23 buffer runs and the 9 model runs come
first, and the loop runs start 9.3 to 12.0 min into the `dobrix.toml` run.
Eight loop runs then fill the eight cores, and the ninth (ff, N = 12) and the
whole bench start only when the first loop run ends, 30.4 min in. The whole
bench ended at 53.3 min and the ninth loop run at 57.1 min.

## Why the wall time stays over

The order of the rows puts a floor under the wall time:

| part | min |
|---|---|
| Python environment, layout and tests | about 4 |
| the detector and pump's own configuration | about 2 |
| short benches ahead of the loop runs (about 75 CPU-min on 8 cores) | about 10 |
| the first loop run to end | about 20 |
| the whole bench, which starts then (or the ninth loop run, if longer) | about 22 to 27 |
| planted faults | about 4.5 |
| floor | about 62 to 67 |

These are the figures with the extracted detector and pump; before the
layout the floor was about 46 min. Under 35 min would need a loop run and the whole bench together under about
21 min. The whole bench's acquisition alone was about 14 CPU-min with the
schematic detector and pump: the whole
transistor deck from the specification's preset start (at least 2 ns of
phase error at release) needs about 85 reference cycles at 50 steps a ring
cycle before lock has held for its window. A loop run needs the settling
deck's 455 reference cycles (acquisition and the two 3 us steps) at the
tolerances that keep its edges steady (11 to 14 CPU-min with the schematic
pair, 14 to 17 with the extracted one) and at least 25 whole-deck cycles (4
to 7 CPU-min). doc/notes.md ("CI over its run
budget") records the three attempts made on the budget; the budget stays
open in `signoff/pending` with the best figures.

## Risk on fewer cores

On a machine with 2 cores the same work would take about 170 min, over CI's
120 min. That is a known risk, not a design point.
