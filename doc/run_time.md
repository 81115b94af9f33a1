# Loop run time

One transistor loop run was timed at the slow corner with N = 12, the longest
case, before the CI budget was settled. It was made by
`make loop CORNER=ss_1v14_125c RATIO=12` (`model/loop_bench.py`, schematic,
every block as transistors, 3 us of settling after release).

| part | simulated time | contents |
|---|---|---|
| oscillator measurement | 14 short transients | every band at mid-window, the chosen band over 0.1 V, and again at the lock point |
| pre-run | 0.49 us | supply ramp, enable, preset held, pump off, to find the feedback phase |
| loop run | 3.46 us | supply ramp, preset, release with 3 ns of phase error, 3 us of settling |

| figure | value |
|---|---|
| wall time of the whole bench | 41.5 min |
| ngspice CPU time (user and system, every run of the bench) | 37.5 min |
| cost of the loop run | about 8 CPU-min per simulated microsecond |
| result | locked, 1.92 us after release, 16 ps peak to peak |

The run shared the machine's 8 cores with about 17 other ngspice runs, so
both times are high. Each run uses one thread. The loop bench runs nine times
in CI (three corners, three ratios), side by side with the oscillator bench,
which makes about 300 CPU-min and 45 to 60 min on 8 cores. That is within
CI's limit of 120 min and over its aim of 30. A run under 30 min per corner
keeps the specification's whole transistor run, so no two-run fallback is
used.

The one whole run of `make test` on a clean clone took 101 min, while up to
ten other loop runs shared the machine. It ran the benches with signoff's
default of 8 threads, so the ninth loop run waited for a free slot and ran
alone at the end. `make test` now starts all twelve bench runs together.

About 8 CPU-min per simulated microsecond comes from 244 PSP devices at about
15 ms a time point, with the step held at 50 a cycle. KLU and a looser reltol
were tried on a 300 ns slice and gave the same time within 5 %.
