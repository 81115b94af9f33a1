# Run time

CI runs `.ci/run`, which builds the Python environment and then runs `make
test`: the layout and its extraction, the project's tests beside the
power-down bench at the three corners and the sign-offs of the divider and
output buffer (at most `nproc` jobs), the list of
open items, then `signoff run -j $(nproc)` on `signoff/pfdcp.toml`, on
`signoff/vco.toml`, then on `signoff/dobrix.toml`. Every bench run is one single-threaded ngspice at a
time, so no more simulations run at once than there are cores. The one
exception to a single thread is the logic's flow bench, whose OpenROAD and
KLayout steps take `nproc` threads for about 9 minutes beside the ngspice
runs.

## Clean-clone run

The clean-clone run of commit e717149 (the bench cuts, the preset run one
deck again) on an 8-core machine faster than that of commit 38492d2 (the
whole bench's unchanged deck took 21.9 CPU-min against 41.2), with an empty
HOME and nothing else simulating, took 55.8 min (55:45) and 368.5 CPU-min
(21991.8 s user, 119.0 s system). The divider, output buffer, detector and
pump, and ring sign-offs passed, 649 tests passed, and the top's sign-off
passed 26 of 31 rows and its 3 planted faults (benches 2556 s, faults 241 s).
Its five flow rows gave no value: the gate-level activity run read an SDF
warning that a cocotb record had cut inside its file name as an unannotated
delay (`doc/flow.md`, Failures met), mended in the commit after it, whose
parser reads that run's log with no complaint. CI was not run whole again
after that commit. The run of commit d20b8f6 before it took 58.1 min and
373.0 CPU-min and stopped at the preset run's bias check at ss (Design notes,
Settling deck). The landing CI of commit c11bd76 ran past CI's 120 min inside
the top's benches.

The clean-clone run of commit 38492d2 (the warm start of the ring runs, every
time-out tripled) on the slower 8-core machine, with an empty HOME and no
other simulation beside it, passed whole: SIGNOFF PASS for the divider, output
buffer, detector and pump, ring and top (31 of 31 rows, 3 of 3 planted faults
in the top's configuration), 626 tests passed. `.ci/run` took 128.9 min
(2:08:55) and 852.9 CPU-min (50805.9 s user, 365.7 s system), over CI's
120 min; `make test` took about 128.4 min of it (from the end of `make venv`
to the end of the run, by the files' times). The top's benches took 6082 s and its planted faults 505 s; the
tests 264.7 s, and the divider's sign-off bench 723 s beside them.

The clean-clone run of commit d8aa1b4 (documents only, after commit e457cde)
on a slower 8-core machine stopped after 12.9 min (3724.6 s user, 34.8 s
system): the divider's sign-off bench had not finished any of its three
corners within its 11-minute time-out. Each corner had finished five of its
at most seven runs, at 95 to 173 s a run, against 41 to 49 s when that time-out was
set, and the first run's deck on the code of commit cc9c727 also took 149 s on
that machine, so the change is the machine's. The
tests (618 passed), the power-down runs and the output buffer's sign-off had
passed; the rest did not run. The landing CI of commit e457cde, the same
circuits and benches, passed in 82.4 min (4946 s) on its own machine.

The clean-clone run of commit 38c9328 (the bias on rsil and the filter at
13.5 k and 32 pF) stopped after 6.0 min (1554.4 s user, 16.7 s system) at one
failing unit test, the fallback pump code's, whose gains were worked for the
old filter (mended in commit 19de542). Its power-down runs and the divider and
output buffer sign-offs had passed. No whole run of that design was timed in
this session; the figures below are the last whole run's.

The figures below come from one run of `.ci/run` under `/usr/bin/time -v` on a
clean clone of commit 314a90e (2026-12-24) on the 8-core machine, with an
empty HOME. No other simulation ran on the machine during the run.

| part | wall time |
|---|---|
| `signoff/dobrix.toml`, benches | 66.2 min (3970 s) |
| `signoff/dobrix.toml`, three planted faults | 8.6 min (517 s) |
| `.ci/run` in all | 89.5 min (5368 s) |

The user and system time of the whole of `.ci/run` was 582.5 CPU-min
(34688.5 s user, 263.3 s system). Every analog and logic row passed, and the
flow's five rows gave no value: the gate-level activity run read a warning cut
by a cocotb record as an unannotated delay (`doc/flow.md`, Failures met), so
that run ended on SIGNOFF FAIL. The parser was mended in the commit after it,
and the whole of CI was not run again on that commit.

The specification aims at 30 minutes and the architecture budgets 30 to
35 min on 8 cores, so this run is far over both. Against the run of commit
abd707d (51.7 min, 338.7 CPU-min) it adds the ring's start-up: every ring run
now skips 90 ns while the fixed current's filter charges, against 26 ns
before, and the oscillator bench times that start-up once a corner. The ring
runs of the oscillator, drift, buffer and model benches and the ring and
divider run of the loop and whole benches grew with it, and the power-down
bench's search for the floating groups' levels needed more Newton runs on the
new ring (6.8 to 9.4 CPU-min at tt against 1.1). The clean-clone run of commit
3883e02, the same decks without the loop bench's fix, took 72.7 min and
478.8 CPU-min, with `make views` beside it for its first 10 minutes; the
detector and pump bench, whose decks did not change, took 55.8 min in all in
the later run against 38.7 in the run of commit abd707d, so part of the spread
is the machine's.

## The bench cuts of commits fdf2b68 to e717149

Four benches were made cheaper without a change to what they simulate or
check (Design notes: Output buffer, "Buffer bench at 3 CPU-min a run"; Charge
pump, "Detector and pump bench at 1.5 CPU-min a run"; Loop model, "Model bench
at 7 CPU-min a run"; and `doc/drift.md`). A fifth, a preset run split at the
power-up, failed its bias check at ss in CI and was taken back (Settling deck,
"A preset run split at the power-up missed its bias check at ss"). Each bench was run outside signoff on one
8-core machine, with up to four other runs beside it, before and after its
change; the same deck's CPU time moved by up to a quarter with the load.

| bench | before | after |
|---|---|---|
| buffer, tt / ss / ff | 2.99 / 3.41 / 3.29 CPU-min | 0.86 / 0.80 / 0.92 CPU-min |
| detector and pump, tt / ss / ff | 1.55 to 1.70 / 1.43 / 1.66 CPU-min | 1.52 / 1.36 to 1.42 / 1.61 CPU-min |
| model, tt, N = 10 (with the jitter) | 6.28 and 7.65 CPU-min | 4.94 and 6.08 CPU-min |
| model, ss, N = 12 / ff, 125 C, N = 12 | 2.93 / 7.04 CPU-min | 2.30 / 4.71 CPU-min |
| drift, ss / tt / ff | 13.56 / 12.92 / 14.01 CPU-min | 11.38 / 11.06 / 10.45 CPU-min |

The loop bench's settling and whole decks, about four fifths of its time, did
not get cheaper (Design notes, Settling deck).

## Time-outs

Every time-out is three times what was set from the runs on the earlier
machine: `patience = 3` in each signoff configuration multiplies its benches'
`minutes`, and `PATIENCE` in `benches/spicerun.py` the limit of each ngspice
run that a bench starts. On the slower machine of the run of commit d8aa1b4
above, the divider's runs took two to four times their earlier time.

## The warm start, timed

Every ring run after a corner's first starts from the ring's levels at the end
of the run before it (Design notes, Oscillator, "Ring runs that start warm")
and skips 45 ns instead of 90 ns. These runs were made outside signoff on the
slower machine, one bench a process with up to seven other runs beside it:

| bench | runs from zero, commit d03e267 | warm, commit 38492d2 |
|---|---|---|
| oscillator, tt | 1365 CPU-s | 806 CPU-s |
| oscillator, ss | 1067 CPU-s | 694 CPU-s |
| oscillator, ff | 1504 CPU-s | 1051 CPU-s (first version) |
| model, tt, N = 10 | 16.71 CPU-min | 9.65 CPU-min |
| drift, ss | 32.8 CPU-min | 24.4 CPU-min (first version) |
| loop, tt, N = 10 | not run | 34.35 CPU-min (first version) |

The first version started every run from the levels of the corner's first
run; its oscillator and drift runs are otherwise those of commit 38492d2. The
loop run spent 5.01 CPU-min measuring the blocks, 18.91 on the settling deck,
0.93 on the model and 9.49 on the whole deck, so the warm start, which
reaches only the first part, takes little from the loop bench: the settling
and whole decks hold most of its time.

## Figures that changed

Every analog row of the three sign-offs printed the same figures in the run
of commit abd707d as in the run of commit fbce0f3, to the last digit. The
logic's flow rows moved with the cuts of the RTL for its power:
flow_setup_slack from 1.177 to 1.094 ns and flow_hold_slack from 0.098 to
0.095 ns.

The run of commit fbce0f3 against the one before it, commit 1b1f9d0:

| row | 1b1f9d0 | fbce0f3 |
|---|---|---|
| duty_cycle_mismatch | 49.55 to 51.44 % | 49.63 to 51.38 % |
| monitor_trip | 0.13 / 0.16 / 0.08 points | 0.14 / 0.20 / 0.11 points |
| monitor_trip_mismatch | 0.09 to 0.38 points | 0.09 to 0.29 points |
| phase_margin | 60.0 to 60.9 deg | 60.0 to 61.0 deg |
| jitter | 6.95 ps | 6.93 ps |
| lock_typical | 0.98 to 1.42 us | 1.00 to 1.42 us |
| lock | 0.44 to 1.64 us, 0.16 to 4.44 ps p-p | 0.46 to 1.64 us, 0.04 to 4.02 ps p-p |
| lock_whole_typical | 1.38 us, 45.7 ps p-p | 1.36 us, 35.5 ps p-p |
| model_phase_step | 3.4 to 4.6 % | 3.3 to 4.2 % |
| model_freq_step | 1.6 to 3.3 % | 2.5 to 5.8 % |
| power | 2.51 mW | 2.50 mW |
| ref_spur (ss, N = 10) | -61.1 dBc | -61.2 dBc |

These follow the change in what the benches simulate: the divider and the
output buffer from their extraction without wire loads, the detector's FB
through the project's own copy of the divider's output stage, and the
settling deck's ring stand-in loaded with the ring's input measured in the
same run (78.1 fF at ss) instead of its gate area (264 fF). The largest
change, model_freq_step at ss, came with the lighter stand-in: the settling
deck rises faster than the model in the first cycles of the frequency step,
as it did before, and the lighter load makes the gap larger (`doc/notes.md`,
"The ring stand-in's control input at 3.4 times the ring's").

## Where the time goes

Each bench prints its own run time (`run_minutes`, `flow_minutes`; the
oscillator bench prints its CPU time, and the logic bench its CPU time). In
the clean-clone run of commit 38492d2 on the slower machine (CPU-min of the
simulator):

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop | 9 | 293.5 | 34.7 |
| buffer | 23 | 109.9 | 6.5 |
| model | 12 | 85.8 | 11.2 |
| pfdcp | 23 | 74.5 | 4.0 |
| drift | 3 | 68.0 | 25.5 |
| vco | 3 | 43.4 | 15.9 |
| whole | 1 | 41.2 | 41.2 |
| monitor | 23 | 12.7 | 0.6 |
| flow | 1 | 12.2 (wall) | 12.2 |

Each loop run spent about 17 of its 29 to 35 CPU-min on the settling deck and
7 to 10 on the whole deck, which the warm start does not reach; the buffer
bench's runs hold the whole divider and start from zero.

In the clean-clone run of commit 314a90e on the earlier machine:

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| loop | 9 | 177.0 | 21.9 |
| whole | 1 | 26.2 | 26.2 |
| model | 9 | 53.7 | 9.2 |
| drift | 3 | 63.0 | 24.8 |
| vco | 3 | 37.7 | 14.4 |
| pfdcp | 23 | 55.8 | 2.9 |
| off (from `make test`, before the sign-off runs) | 3 | 12.0 (CPU) | 9.4 |

The other benches were not summed for this run.

The rows stand in the locked file longest run first, so the whole bench and
seven loop runs start together, the other two loop runs as soon as cores
free, and the short benches fill in behind them. With ten runs of 14 to
26 min on 8 cores, two rounds of long runs set a floor of about 35 to
45 min under the benches' wall time, and the specification's 30 min would
need each long run under about 12 CPU-min with the rest of the run around
them. The flow's own steps on 4 and 2 threads are in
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

## The drawn divider and buffer, timed

Before their layout keys went into `signoff/dobrix.toml`, the runs that
hold the divider and buffer were timed on their extraction (outside CI, at
most six other runs beside them):

| run | extracted divider and buffer | schematics with wire loads |
|---|---|---|
| loop bench, ss, N = 10 | 11.6 CPU-min (11.58 min) | 11.6 CPU-min |
| `signoff/div.toml`, three corners at once | 5.6 min wall, 15.9 CPU-min, 5.0 to 5.5 CPU-min a corner | 4.8 to 5.4 min a corner |
| `signoff/outbuf.toml` | 22 s wall | about 1 s a corner |
| oscillator bench, ff | 959.19 MHz at the top, as before | |
| drift bench, ss | 5.7 CPU-min | 5.3 CPU-min |

The schematic column's loop run is the same bench on the code of commit
9b7f1f9 before the layout keys, the divider's times come from its
configuration run on the schematic, and the drift bench's from the ring's
timing above.
The divider's extraction adds 79 fF of wiring to 122 devices, and the buffer's
19 fF to 21 fingers, so the loop, oscillator, drift and buffer benches kept
their time-outs. The divider bench's seven runs of 41 to 49 s a corner set
its time-out at 11 minutes, and the buffer bench's one run at one minute. In
CI both configurations run beside the tests and the power-down bench, the
divider's three corners at once on eight cores, so they add little to the
wall time.

## Runs outside CI

| target | runs | CPU-min | wall on 8 cores |
|---|---|---|---|
| `make crossings`, commit 369b268 | 64 runs of the blocks' shortest benches | 71.1 | about 25 min with 4 at once, beside other runs |
| `make venv` and `make loop-table` from a fresh clone, commit 369b268 | 3 loop runs at tt | 37.6 | 13.5 min |
| `make lock-plot`, commit 6909fa2 | 1 whole run at tt, N = 10, on to the lock flag | 33.1 (15.0 to the bench's usual end, 18.1 on to the flag) | 33 min |
| `make crossings BLOCKS=pfdcp` | 8 detector and pump runs | 12.4 | not timed |
| `make -j 6 pfdcp-mismatch` | 20 detector and pump runs at the slow corner | 28.6 (1.37 to 1.46 a run) | not timed |
| `make leak` | 4 DC sweeps | under 0.5 | under 1 min |
| `make cold-start` (as `benches.cold_start`), 2026-12-23 | 1 whole deck at tt, N = 10, with the RTL in d_cosim, to the lock flag (6.97 us), and the model's block fit | 43.07 and 2.57 | about 44 min |
| `make views CORNER=tt_1v20_25c` (as `views.params`), 2026-12-23 | block measurements at N = 8, 10 and 12 | 6.66 | not timed |

## Fewer cores

On 2 cores the same 338.7 CPU-min would take about 170 to 176 min on a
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
| 1b1f9d0 | files moved to `model/`, `benches/` and `reports/`, the monitor's filter on CLK_OUT in the ring decks | about 51.5 min | 347.2 CPU-min |
| fbce0f3 | divider and output buffer drawn on the kit's PCells, signed off alone and simulated from their extraction | about 43.9 min | 288.0 CPU-min |
| abd707d | macro model and its comparison, the logic's power from gate-level activity, RTL cut for power | about 51.4 min | 338.7 CPU-min |
| 3883e02 | ring's fixed current filtered, ring runs skip 90 ns of start-up (loop runs read unlocked) | about 72.4 min | 478.8 CPU-min |
| 314a90e | the same with the loop bench's whole deck started in lock (flow rows errored) | about 89.2 min | 582.5 CPU-min |
| 38492d2 | the bias on rsil, the filter at 13.5 k and 32 pF, ring runs started warm, on a slower machine | about 128.4 min | 852.9 CPU-min |
| e717149 | buffer, detector and pump, model and drift benches cut, on a faster machine (flow rows errored) | about 55 min | 368.5 CPU-min |

Three attempts on the budget before the last run are recorded in
`doc/notes.md` ("CI over its run budget").
