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
clean clone of commit 822ded1 (2026-12-23) on the 8-core machine, with an
empty HOME. No other simulation ran on the machine during the run.

| part | wall time |
|---|---|
| Python environment and layout, tests (`pytest`, 457 cases, 171 s, the slip detector's bench at the three corners among them) beside the power-down bench (three corners, 4.7 CPU-min, the longest 2.9 min at tt) | about 3.3 min |
| `signoff/pfdcp.toml`: DRC, LVS, extraction, 3 detector and pump runs, 1 planted fault | about 1.9 min |
| `signoff/vco.toml`: DRC, LVS, extraction, 3 ring runs, 1 planted fault | about 0.8 min |
| `signoff/dobrix.toml`, benches | 35.9 min (2156 s) |
| `signoff/dobrix.toml`, three planted faults | 3.5 min (208 s) |
| `.ci/run` in all | 45.4 min (2724 s) |

The user and system time of the whole of `.ci/run` was 304.1 CPU-min
(18087.8 s user, 157.8 s system). `make test` is `.ci/run` less the
environment build, which took 16 s and 0.3 CPU-min when last timed alone, so
`make test` took about 45.1 min and about 303.8 CPU-min.

The specification aims at 30 minutes and the architecture budgets 30 to
35 min on 8 cores, so this run is over both, by 10.4 min on the
architecture's figure. It took 6.3 min and 39.3 CPU-min more than the run
of commit 1f08656, before the ring was drawn:

- The whole bench took 16.8 min against 13.5, and the loop runs 122.4 min
  against 118.1 (each 12.1 to 15.1 against 11.3 to 14.8). The whole bench
  starts with the longest runs, so it sets the wall time.
- The oscillator, drift and buffer benches, which simulate the ring
  throughout, took 10.7, 18.4 and 21.7 CPU-min against 8.0, 13.0 and 14.2.
- `signoff/vco.toml` added about 0.8 min. The tests took 171 s against 131 s
  and the power-down bench 4.7 CPU-min against 3.3; why was not measured.

An earlier clean-clone run of commit 6a384fe, the same design but for the
comparators' off pull, took 44.3 min and 297.6 CPU-min and printed the same
figures for every row.

## Where the time goes

Each bench prints its own run time (`run_minutes`, `flow_minutes`,
`ngspice_cpu_min`; the oscillator bench prints its CPU time). In the run
above:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop | 9 | 122.4 | 15.1 |
| whole | 1 | 16.8 | 16.8 |
| flow (8 threads) | 1 | 7.6 | 7.6 |
| model | 9 | 26.5 | 4.8 |
| drift | 3 | 18.4 | 6.9 |
| vco | 3 | 10.7 | 3.8 |
| pfdcp | 23 | 37.5 | 1.9 |
| buffer | 23 | 21.7 | 1.2 |
| monitor | 23 | 7.6 | 0.4 |
| logic (cocotb, 30 cases, and the reset test) | 1 | 1.7 | 1.7 |
| off (from `make test`, before the sign-off runs) | 3 | 4.7 | 2.9 |

The rows stand in the locked file longest run first, so the whole bench and
seven loop runs start together, the other two loop runs as soon as cores
free, and the short benches fill in behind them. With ten runs of 12 to
17 min on 8 cores, two rounds of long runs set a floor of about 28 min under
the benches' wall time, and the specification's 30 min would need each long
run under about 12 CPU-min. The flow's own steps on 4 and 2 threads are in
`doc/flow.md` (Run time).

## The drawn ring, timed

Before the ring's layout key went into `signoff/dobrix.toml`, one run of each
kind that holds the ring was timed on its merged extraction (the layout and
netlists of the change that drew it, outside signoff, one run a core, beside
at most six other runs). The runs of the schematic ring are those of the clean-clone
CI run of commit 1f08656.

| run | merged extraction | schematic ring |
|---|---|---|
| oscillator bench, tt / ss / ff | 181 / 153 / 195 CPU-s | 178 / 136 / 163 CPU-s |
| drift bench, ss | 5.3 CPU-min (316 s) | 3.5 CPU-min (209 s) |
| loop bench, tt, N = 10 | 12.8 CPU-min | 13.5 CPU-min |
| loop bench, ss, N = 12 | 11.7 CPU-min | 12.5 CPU-min |
| bands 0 and 7 at tt (`reports/merge_hold.py`) | 41 CPU-s | 198 CPU-s on Magic's netlist of one device a finger |

The loop runs hold the ring as transistors only in their whole deck, so they
barely moved. The drift bench's time-out went from 10 to 15 minutes, and the
oscillator, buffer and loop benches kept theirs (30, 10 and 45 minutes). The
ring's own configuration, `signoff/vco.toml`, runs the fastest band alone at
the three corners, about 0.5 min each, with a 5-minute time-out.

## Runs outside CI

| target | runs | CPU-min | wall on 8 cores |
|---|---|---|---|
| `make crossings BLOCKS=pfdcp` | 8 detector and pump runs | 12.4 | not timed |
| `make -j 6 pfdcp-mismatch` | 20 detector and pump runs at the slow corner | 28.6 (1.37 to 1.46 a run) | not timed |
| `make leak` | 4 DC sweeps | under 0.5 | under 1 min |

## Fewer cores

On 2 cores the same 304.1 CPU-min would take about 152 to 158 min on a
machine as fast as this one, over CI's 120 min, which hold about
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
| 1f08656 | pump's clamp amplifiers, each pump setting from its operating point, loaded C2 | about 38.8 min | 264.8 CPU-min |
| 822ded1 | ring drawn and simulated from its merged extraction, bands graded again | about 45.1 min | 304.1 CPU-min |

Three attempts on the budget before the last run are recorded in
`doc/notes.md` ("CI over its run budget").
