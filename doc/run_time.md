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
clean clone of commit 1f08656 (2026-12-22) on the 8-core machine, with an
empty HOME. No other simulation ran on the machine during the run.

| part | wall time |
|---|---|
| Python environment and layout, tests (`pytest`, 452 cases, 131 s, the slip detector's bench at the three corners among them) beside the power-down bench (three corners, 3.3 CPU-min, the longest 2.2 min at tt) | about 2.5 min |
| `signoff/pfdcp.toml`: DRC, LVS, extraction, 3 detector and pump runs, 1 planted fault | about 1.8 min |
| `signoff/dobrix.toml`, benches | 31.7 min (1901 s) |
| `signoff/dobrix.toml`, three planted faults | 3.1 min (186 s) |
| `.ci/run` in all | 39.1 min (2345 s) |

The user and system time of the whole of `.ci/run` was 264.8 CPU-min
(15747.2 s user, 140.3 s system). `make test` is `.ci/run` less the
environment build, which took 16 s and 0.3 CPU-min when last timed alone, so
`make test` took about 38.8 min and about 264.5 CPU-min.

The specification aims at 30 minutes and the architecture budgets 30 to
35 min on 8 cores, so this run is over both, by 4.1 min on the
architecture's figure. It took 4.6 min and 37.3 CPU-min more than the run
of commit 44df1e9. Two changes account for most of it:

- The detector and pump bench took 36.2 min against 21.4. It now runs each
  of the 12 settings (four codes at three control levels) as its own
  transient from its operating point, 8 reference cycles each, against one
  transient of 63 cycles, so that every setting is measured as a locked loop
  holds it. Its 23 runs (three corners and 20 samples) are short, so they fill
  in beside the long runs.
- The loop runs took 118.1 min against 97.6 (each 11.3 to 14.8 min against
  9.0 to 13.6). The pump gained 14 devices for its clamp amplifiers (83
  against 73 in LVS) and 231 fF of extracted wiring, and the ten long runs
  start together, so the longest of them sets the wall time. How much of the
  increase each change caused was not measured.

## Where the time goes

Each bench prints its own run time (`run_minutes`, `flow_minutes`,
`ngspice_cpu_min`; the oscillator bench prints its CPU time). In the run
above:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop | 9 | 118.1 | 14.8 |
| whole | 1 | 13.5 | 13.5 |
| flow (8 threads) | 1 | 7.0 | 7.0 |
| model | 9 | 22.9 | 4.0 |
| drift | 3 | 13.0 | 5.0 |
| vco | 3 | 8.0 | 3.0 |
| pfdcp | 23 | 36.2 | 1.7 |
| buffer | 23 | 14.2 | 0.8 |
| monitor | 23 | 6.6 | 0.3 |
| logic (cocotb, 30 cases, and the reset test) | 1 | 1.7 | 1.7 |
| off (from `make test`, before the sign-off runs) | 3 | 3.3 | 2.2 |

The rows stand in the locked file longest run first, so the whole bench and
seven loop runs start together, the other two loop runs as soon as cores
free, and the short benches fill in behind them. With ten runs of 11 to
15 min on 8 cores, two rounds of long runs set a floor of about 25 min under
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
| bands 0 and 7 at tt (`model/merge_hold.py`) | 41 CPU-s | 198 CPU-s on Magic's netlist of one device a finger |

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

On 2 cores the same 264.8 CPU-min would take about 133 to 138 min on a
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

Three attempts on the budget before the last run are recorded in
`doc/notes.md` ("CI over its run budget").
