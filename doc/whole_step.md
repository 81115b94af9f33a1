# Whole transistor runs

This page is written by `reports/whole_sweep.py phase-step` (make target `whole-step`), run on commit b5706bc. These runs stand outside CI; every figure is from the schematic.

## Phase step

A 1 ns delay of the reference after lock, typical corner, N = 10, schematic: the whole transistor loop (`benches/whole_bench.py --phase-step`) against the settling deck of the loop bench (`benches/loop_bench.py`, oscillator and divider as the fitted phase integrator). Phase error at the detector once a reference cycle for 3 us, each less its mean over the 20 cycles before the step.

| figure | whole deck | settling deck |
|---|---|---|
| largest phase error after the step (ps) | -1009.2 | -999.8 |
| mean over the last 20 cycles (ps) | -17.3 | -0.4 |

Largest difference over 150 cycles: 27.4 ps, 2.7 % of the whole deck's largest phase error.
