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
clean clone of commit 44df1e9 (2026-12-22) on the 8-core machine, with an
empty HOME. No other simulation ran on the machine during the run.

| part | wall time |
|---|---|
| Python environment and layout, tests (`pytest`, 442 cases, 101 s, the slip detector's bench at the three corners among them) beside the power-down bench (three corners, 2.9 CPU-min, the longest 1.9 min at tt) | about 2.2 min |
| `signoff/pfdcp.toml`: DRC, LVS, extraction, 3 detector and pump runs, 1 planted fault | about 1.1 min |
| `signoff/dobrix.toml`, benches | 27.9 min (1671 s) |
| `signoff/dobrix.toml`, three planted faults | 3.5 min (207 s) |
| `.ci/run` in all | 34.5 min (2073 s) |

`make test` is `.ci/run` less the environment build. Built again alone from a
clean clone with pip's cache warm, the environment took 16 s and 0.3 CPU-min,
so `make test` took about 34.3 min and about 227 CPU-min. The user and system
time of the whole of `.ci/run` was 227.5 CPU-min (13525.4 s user, 126.6 s
system).

The specification aims at 30 minutes and the architecture budgets 30 to
35 min on 8 cores, so this run is within the architecture's budget and
4.5 min over the specification's aim. It took 2.2 min and 25.7 CPU-min less
than the run of commit ad61e33, although the slip detector now runs in every
transistor loop and detector and pump bench. The loop runs took 97.6 min
against 121.8 (each 9.0 to 13.6 min against 11.9 to 15.8), the whole run
12.4 min against 15.4 and the model bench 22.1 against 27.5, with no change
to their decks but the slip detector; why they ran faster was not measured,
and the two runs may have met the machine in different states. The detector
and pump bench doubled, 21.4 min against 10.2 (0.9 to 1.0 min a run against
about 0.45); the slip detector, with its two RC delays and two flops, was
the deck's only change, and which of its nodes holds the time step down was
not measured. The power-down bench
took 2.9 CPU-min against 3.5.

## Where the time goes

Each bench prints its own run time (`run_minutes`, `flow_minutes`,
`ngspice_cpu_min`; the oscillator bench prints its CPU time). In the run
above:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop | 9 | 97.6 | 13.6 |
| whole | 1 | 12.4 | 12.4 |
| flow (8 threads) | 1 | 6.9 | 6.9 |
| model | 9 | 22.1 | 3.9 |
| drift | 3 | 13.5 | 5.3 |
| vco | 3 | 8.4 | 3.2 |
| pfdcp | 23 | 21.4 | 1.0 |
| buffer | 23 | 17.2 | 1.0 |
| monitor | 23 | 7.2 | 0.4 |
| logic (cocotb, 30 cases, and the reset test) | 1 | 2.0 | 2.0 |
| off (from `make test`, before the sign-off runs) | 3 | 2.9 | 1.9 |
| slip detector (from `make test`, three corners at once, 29 s wall) | 3 | about 1.5 (88.6 s user in a separate run of `tests/test_slipdet.py` the same day) | 0.5 |

The rows stand in the locked file longest run first, so the whole bench and
seven loop runs start together, the other two loop runs as soon as cores
free, and the short benches fill in behind them. The flow's own steps on 4
and 2 threads are in `doc/flow.md` (Run time).

## Fewer cores

On 2 cores the same 227.5 CPU-min would take about 114 to 118 min on a
machine as fast as this one, at the edge of CI's 120 min, which hold about
200 CPU-min, so the run budget is listed as open (`ci-budget`). On the slower machine of the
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
| 44df1e9 | slip detector, reference watchdog, 13 more logic cases | about 34.3 min | 227.5 CPU-min |

Three attempts on the budget before the last run are recorded in
`doc/notes.md` ("CI over its run budget").
