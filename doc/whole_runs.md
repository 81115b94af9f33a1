# Whole transistor runs

This page is written by `reports/whole_sweep.py acquisitions` (make target `whole-sweep`), run on commit b5706bc. These runs stand outside CI; every figure is from the schematic.

## Acquisitions

Whole transistor loop (`benches/whole_bench.py`, every block as transistors, schematic) from the preset state, run until the last 20 reference cycles meet the lock condition or 150 cycles after release. The model column compares the run cycle by cycle with the edge model fitted at its corner (model).

| corner | N | locked | lock time (us) | phase error p-p (ps) | output (MHz) | error at release (ns) | model difference (% of the largest phase error) | simulator CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_25c | 8 | 1 | 1.481 | 47.18 | 399.9546 | 2.985 | 2.26 | 17.96 |
| tt_1v20_25c | 10 | 1 | 1.281 | 48.66 | 500.0585 | 2.982 | 2.23 | 18.34 |
| tt_1v20_25c | 12 | 1 | 1.421 | 39.45 | 600.0601 | 2.978 | 2.46 | 22.96 |
| ss_1v14_125c | 8 | 1 | 1.841 | 44.86 | 400.0464 | 2.979 | 2.5 | 18.9 |
| ss_1v14_125c | 10 | 1 | 2.021 | 39.21 | 499.9489 | 2.973 | 4.72 | 22.71 |
| ss_1v14_125c | 12 | 1 | 1.901 | 33.3 | 599.9455 | 2.985 | 6.68 | 25.13 |
| ff_1v26_m40c | 8 | 1 | 1.141 | 40.07 | 399.9634 | 2.984 | 1.23 | 16.12 |
| ff_1v26_m40c | 10 | 1 | 1.081 | 42.74 | 500.0477 | 2.984 | 3.48 | 17.93 |
| ff_1v26_m40c | 12 | 1 | 1.121 | 33.53 | 599.974 | 2.976 | 3.19 | 20.42 |
