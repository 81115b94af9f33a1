# Run time

CI runs `.ci/run`, which builds the Python environment and then runs `make
test`: the layout and its extraction, the project's tests beside the
power-down bench at the three corners (at most `nproc` jobs), the list of
open items, then `signoff run -j $(nproc)` on `signoff/pfdcp.toml` and on
`signoff/dobrix.toml`. Every bench run is one single-threaded ngspice at a
time, so no more simulations run at once than there are cores. The one
exception to a single thread is the logic's flow bench, whose OpenROAD and
KLayout steps take `nproc` threads for about 9 minutes beside the ngspice
runs.

## Clean-clone run

The figures below come from one run of `.ci/run` under `/usr/bin/time -v` on a
clean clone of commit ad61e33 (2026-12-22) on the 8-core machine, with an
empty HOME. No other simulation ran on the machine during the run.

| part | wall time |
|---|---|
| Python environment and layout, tests (`pytest`, 414 cases, 110 s) beside the power-down bench (three corners, 3.5 CPU-min, the longest 2.2 min at tt) | about 2.4 min |
| `signoff/pfdcp.toml`: DRC, LVS, extraction, 3 detector and pump runs, 1 planted fault | about 0.8 min |
| `signoff/dobrix.toml`, benches | 30.1 min (1805 s) |
| `signoff/dobrix.toml`, three planted faults | 3.4 min (203 s) |
| `.ci/run` in all | 36.7 min (2204 s) |

`make test` is `.ci/run` less the environment build, about 36.3 min. The user
and system time of the whole of `.ci/run` was 253.2 CPU-min (15038.7 s user,
151.2 s system).

The specification aims at 30 minutes and the architecture budgets 30 to
35 min on 8 cores, so this run is 1.7 min over the architecture's budget and
6.7 min over the specification's aim. It took 5.0 min and 33.6 CPU-min more
than the run of commit 8e2a097. The loop runs took 121.8 min against 104.4
(each 11.9 to 15.8 min against 9.4 to 14.6), the whole run 15.4 min against
12.7, the model bench 27.5 against 23.8 and the buffer bench 18.9 against
15.4; the power-down bench adds 3.5 CPU-min. Between the two runs the
detector gained its y keepers and its new placement, the pump its preset
switch, the reference buffer its gated detector path, and the divider its
gated input and its held nodes; the transistor loops simulate the first three
at every step. How much of the added time each one costs was not measured. The oscillator bench took 8.4 CPU-min against 9.1. Note that
machines differ by about a factor of two: the same benches, with the
extracted detector and pump but before the monitor and the flow, took 65.5
and 67.7 min and 333 to 338 CPU-min on the machine of the earlier clean-clone
runs (commits b4137c1 and 2df0f37), where a loop run took 20.5 to 26.6 min
against 9.4 to 14.6 min on the machine of commit 8e2a097.

## Where the time goes

Each bench prints its own run time (`run_minutes`, `flow_minutes`,
`ngspice_cpu_min`; the oscillator bench prints its CPU time). In the run
above:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop | 9 | 121.8 | 15.8 |
| whole | 1 | 15.4 | 15.4 |
| flow (8 threads) | 1 | 9.9 | 9.9 |
| model | 9 | 27.5 | 4.8 |
| drift | 3 | 14.8 | 5.5 |
| vco | 3 | 8.4 | 3.1 |
| pfdcp | 23 | 10.2 | 0.5 |
| buffer | 23 | 18.9 | 1.2 |
| monitor | 23 | 8.0 | 0.5 |
| off (from `make test`, before the sign-off runs) | 3 | 3.5 | 2.2 |

The rows stand in the locked file longest run first, so the whole bench and
seven loop runs start together, the other two loop runs as soon as cores
free, and the short benches fill in behind them. The flow's own steps on 4
and 2 threads are in `doc/flow.md` (Run time).

## Fewer cores

On 2 cores the same 253 CPU-min would take about 127 to 130 min on a machine
as fast as this one, over CI's 120 min, which hold about 200 CPU-min, so
the run budget is listed as open (`ci-budget`). On the slower machine of the
earlier runs it would take about twice that. The flow alone takes about 12 min on 2
threads (`doc/flow.md`), so CI does not need to stop it at `make grt`.

## History

The clean-clone runs, each on the machine of its day:

| commit | what was built | `make test` | `.ci/run` CPU |
|---|---|---|---|
| 67cd258 | schematic loop, every corner | 48.7 min | 254.7 CPU-min |
| 341f2df | the same, settling deck at looser time-step control | about 49.7 min | 264.1 CPU-min |
| b4137c1 | detector and pump drawn and extracted | about 67 min | 337.8 CPU-min |
| 2df0f37 | the same | about 65 min | 332.8 CPU-min |
| ee1e2ae | monitor, flow, monitor in the loop's power | 27.8 min | 183.8 CPU-min |
| 8e2a097 | drift bench, ring with its own current reference | about 31.3 min | 219.6 CPU-min |
| ad61e33 | every node held with EN low, power-down bench | about 36.3 min | 253.2 CPU-min |

Three attempts on the budget before the last run are recorded in
`doc/notes.md` ("CI over its run budget").
