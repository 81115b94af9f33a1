# Monitor readout

The duty-cycle monitor was run once on transistors with CLK_OUT at 44, 50 and
56 %, and the logic read what it gave. The run is

```
build/venv/bin/python -m benches.monitor_bench --corner tt_1v20_25c \
  --readout tests/cases/monitor_readout.json --folder build/runs/monitor/readout
```

at typical, from the schematic of the reference buffer, output buffer,
comparators and filter with estimated wire loads. It took 5.24 CPU-min and is
not part of CI.

## Run

The bench first sets the clock source against CLK_OUT at 50 % and at 44 %, as
the monitor bench does (`doc/monitor.md`). One continuous transient then holds
the source at each duty cycle for 60 reference cycles (1.2 us), 3.6 us in all.
It starts from the filter settled at 44 %, and the filter settles from one duty
cycle to the next within the run. MON_LO and MON_HI are taken at every rising
edge of REF_CLK, where the logic's synchronizer samples them. A sample holds
the decision of the edge before, so the first edge of the run is left out.

The samples are written to `tests/cases/monitor_readout.json`, whose first key
names this run.

## Sequences

| CLK_OUT target | CLK_OUT duty (vdd/2) | samples | MON_LO high | MON_HI high | pass flag (MON_LO and not MON_HI) |
|---|---|---|---|---|---|
| 44 % | 43.997 % | 59 | 0 | 0 | 0 in every sample |
| 50 % | 50.000 % | 60 | 56 (from the 5th) | 0 | 0 for 4 samples, then 1 |
| 56 % | 56.003 % | 60 | 60 | 35 (from the 26th) | 1 for 25 samples, then 0 |

After each step the average needs a few samples to cross the 45 % tap and 25
samples (0.5 us) to cross the 55 % tap. The picture in `doc/monitor.md`
(Readout run) shows the comparator inputs over the run.

## Readout by the logic

The cocotb case `monitor_transistor_readout` in `tb/test_logic.py` drives the
recorded samples into mon_lo and mon_hi of the RTL, one a reference cycle, and
reads duty_pass at the end of each duty cycle. The logic's own readout applies
(pass = mon_lo and not mon_hi, changed after 16 agreeing samples behind two
synchronizer flops).

| CLK_OUT target | duty_pass expected | duty_pass read |
|---|---|---|
| 44 % | 0 | 0 |
| 50 % | 1 | 1 |
| 56 % | 0 | 0 |

`make logic` ran the whole logic bench with this case: 16 cases, 0 failures,
and 0 unknown output bits in the reset test (RTL in Icarus).
