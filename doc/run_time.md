# Run time

CI runs `.ci/run`, which builds the Python environment and then runs `make
test`: the layout and its extraction, the project's tests, the list of open
items, then `signoff run -j $(nproc)` on `signoff/pfdcp.toml` and on
`signoff/dobrix.toml`. Every bench run is one single-threaded ngspice at a
time, so no more simulations run at once than there are cores. The one
exception to a single thread is the logic's flow bench, whose OpenROAD and
KLayout steps take `nproc` threads for about 9 minutes beside the ngspice
runs.

## Clean-clone run

The figures below come from one run of `.ci/run` under `/usr/bin/time -v` on a
clean clone of commit 8e2a097 (2026-12-21) on the 8-core machine, with an
empty HOME. One other single-threaded ngspice run, outside CI, shared the
machine for part of the run, so up to 9 ngspice processes ran on the 8 cores
then, and the wall time may read a little long.

| part | wall time |
|---|---|
| Python environment and layout, tests (`pytest`, 411 cases, 77 s) | about 2.7 min |
| `signoff/pfdcp.toml`: DRC, LVS, extraction, 3 detector and pump runs, 1 planted fault | about 1 min |
| `signoff/dobrix.toml`, benches | 26.5 min (1592 s) |
| `signoff/dobrix.toml`, three planted faults | 3.1 min (183 s) |
| `.ci/run` in all | 31.7 min (1904 s) |

`make test` is `.ci/run` less the environment build, about 31.3 min. The user
and system time of the whole of `.ci/run` was 219.6 CPU-min (13093.3 s user,
82.2 s system).

The specification aims at 30 minutes, and the architecture budgets 30 to
35 min on 8 cores, so this run is inside the architecture's budget and
1.7 min over the specification's aim. It took 3.5 min and 36 CPU-min more than
the run of commit ee1e2ae: the drift bench (14.7 CPU-min over three corners),
the ring's longer start before the oscillator, noise and buffer benches count
(the oscillator bench from 4.4 to 9.1 CPU-min, the buffer bench from 8.1 to
15.4), and the model bench's noise run (12.8 to 23.8 CPU-min). Note that
machines differ by about a factor of two: the same benches, with the
extracted detector and pump but before the monitor and the flow, took 65.5
and 67.7 min and 333 to 338 CPU-min on the machine of the earlier clean-clone
runs (commits b4137c1 and 2df0f37), where a loop run took 20.5 to 26.6 min
against 9.4 to 14.6 min here.

## Where the time goes

Each bench prints its own run time (`run_minutes`, `flow_minutes`,
`ngspice_cpu_min`; the oscillator bench prints its CPU time). In the run
above:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop | 9 | 104.4 | 14.6 |
| whole | 1 | 12.7 | 12.7 |
| flow (8 threads) | 1 | 9.0 | 9.0 |
| model | 9 | 23.8 | 4.1 |
| drift | 3 | 14.7 | 5.7 |
| vco | 3 | 9.1 | 3.3 |
| pfdcp | 23 | 10.6 | 0.5 |
| buffer | 23 | 15.4 | 0.9 |
| monitor | 23 | 7.2 | 0.4 |

The rows stand in the locked file longest run first, so the whole bench and
seven loop runs start together, the other two loop runs as soon as cores
free, and the short benches fill in behind them. The flow's own steps on 4
and 2 threads are in `doc/flow.md` (Run time).

## Fewer cores

On 2 cores the same 220 CPU-min would take about 110 to 115 min on a machine
as fast as this one, against CI's 120 min, which hold about 200 CPU-min, so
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

Three attempts on the budget before the last run are recorded in
`doc/notes.md` ("CI over its run budget").
