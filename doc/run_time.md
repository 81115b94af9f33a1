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
clean clone of commit ee1e2ae (2026-12-21) on the 8-core machine, with an
empty HOME and nothing else running.

| part | wall time |
|---|---|
| Python environment (`make venv`, timed on its own in a second clean clone) | 21 s |
| layout and extraction, tests (`pytest`, 351 cases, 94 s) | about 2.5 min |
| `signoff/pfdcp.toml`: DRC, LVS, extraction, 3 detector and pump runs, 1 planted fault | about 1 min |
| `signoff/dobrix.toml`, benches | 23.8 min (1430 s) |
| `signoff/dobrix.toml`, three planted faults | 1.8 min (106 s) |
| `.ci/run` in all | 28.2 min (1691 s) |

`make test` is `.ci/run` less the environment build, about 27.8 min. The user
and system time of the whole of `.ci/run` was 183.8 CPU-min (10946.2 s user,
82.8 s system).

The specification aims at 30 minutes, and the architecture budgets 30 to
35 min on 8 cores and about 290 CPU-min with the layout, so this run meets
both. Note that machines differ by about a factor of two: the same benches,
with the extracted detector and pump but before the monitor and the flow,
took 65.5 and 67.7 min and 333 to 338 CPU-min on the machine of the earlier
clean-clone runs (commits b4137c1 and 2df0f37), where a loop run took 20.5 to
26.6 min against 10.1 to 13.5 min here.

## Where the time goes

Each bench prints its own run time (`run_minutes`, `flow_minutes`; the
oscillator and logic benches print their CPU time). In the run above:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop | 9 | 105.3 | 13.5 |
| whole | 1 | 12.1 | 12.1 |
| flow (8 threads) | 1 | 9.3 | 9.3 |
| model | 9 | 12.8 | 2.2 |
| vco | 3 | 4.4 | 1.5 |
| pfdcp | 23 | 14.4 | 0.9 |
| buffer | 23 | 8.1 | 0.4 |
| monitor | 23 | 7.1 | 0.4 |
| logic | 1 | 0.5 CPU | |

A loop run spends about 6.6 CPU-min on the settling deck and 3.2 on the 25
whole-deck cycles (ss, N = 12). The rows stand in the locked file longest run
first, so the whole bench and seven loop runs start together, the other two
loop runs as soon as cores free, and the short benches fill in behind them.
The flow's own steps on 4 and 2 threads are in `doc/flow.md` (Run time).

## Fewer cores

On 2 cores the same 184 CPU-min would take about 95 to 100 min, inside CI's
120 min, if a machine as fast as this one served. On the slower machine of
the earlier runs it would take about twice that, over CI's 120 min. That is
a known risk, not a design point. The flow alone takes about 12 min on 2
threads (`doc/flow.md`), so CI does not need to stop it at `make grt`.

## History

The clean-clone runs before this one, each on the machine of its day:

| commit | what was built | `make test` | `.ci/run` CPU |
|---|---|---|---|
| 67cd258 | schematic loop, every corner | 48.7 min | 254.7 CPU-min |
| 341f2df | the same, settling deck at looser time-step control | about 49.7 min | 264.1 CPU-min |
| b4137c1 | detector and pump drawn and extracted | about 67 min | 337.8 CPU-min |
| 2df0f37 | the same | about 65 min | 332.8 CPU-min |
| ee1e2ae | monitor, flow, monitor in the loop's power | 27.8 min | 183.8 CPU-min |

Three attempts on the budget before the last run are recorded in
`doc/notes.md` ("CI over its run budget").
