# Drift of a held band

The band search picks the band whose frequency at mid-window lies nearest the
target (N x 50 MHz), and the loop then holds that band while it tracks. When
the temperature or the supply moves after lock, the ring's speed moves with
it, and the control voltage must follow inside the window (0.35 V to
vdd - 0.35 V). Where it cannot, the lock detector sees the count drift and the
logic, with relock on, restarts the band search. At typical the bands span
1.33 to 1.37 times over the window and neighbouring codes sit 1.17 to 1.18
apart, so a held band has room for roughly one code step of drift, less the
distance between the target and the picked band's mid-window frequency.

All figures below come from the schematic, at the typical process, with the
ring loaded as in the oscillator bench (the divider's first two stages, the
output buffer into 200 fF and 20 fF for the monitor input). They were made by

```
build/venv/bin/python model/vco_bench.py --drift --folder build/runs/vco
```

which measures every band at 0.25 V, at the five window points and at
vdd - 0.25 V, for each of the five conditions below, and writes the tuning
tables into `build/runs/vco/drift/`. The run takes about 14 CPU-min.

## Temperature at 1.2 V

The ring runs faster when hot, because the fixed part of the bias current,
(vdd - Vsg) / Rf, rises as the diode voltage falls. For a fixed frequency the
control voltage falls by 1.1 to 1.4 mV for each degree.

| target (MHz) | search at | band | VCTRL at -40 C (V) | at 25 C (V) | at 125 C (V) | least margin (mV) |
|---|---|---|---|---|---|---|
| 400 | -40 C or 25 C | 5 | 0.617 | 0.543 | 0.411 | 61 |
| 400 | 125 C | 6 | 0.889 | 0.816 | 0.701 | -39 |
| 500 | any | 4 | 0.712 | 0.640 | 0.518 | 138 |
| 600 | -40 C | 2 | 0.507 | 0.423 | 0.276 | -74 |
| 600 | 25 C or 125 C | 3 | 0.750 | 0.678 | 0.560 | 100 |

The window is 0.35 V to 0.85 V, and a negative margin means the control
voltage must leave it. The bench prints `drift_margin_temperature_v = -0.0744`.

## Supply at 25 C

The supply moves the ring through the same fixed current: for a fixed
frequency the control voltage falls by 1.5 to 1.7 V for each volt of supply.

| target (MHz) | search at | band | VCTRL at 1.14 V (V) | at 1.2 V (V) | at 1.26 V (V) | least margin (mV) |
|---|---|---|---|---|---|---|
| 400 | 1.14 V or 1.2 V | 5 | 0.638 | 0.543 | 0.459 | 109 |
| 400 | 1.26 V | 6 | above 0.89 | 0.816 | 0.724 | under -100 |
| 500 | 1.14 V | 3 | 0.489 | 0.388 | 0.278 | -72 |
| 500 | 1.2 V or 1.26 V | 4 | 0.743 | 0.640 | 0.554 | 47 |
| 600 | 1.14 V | 2 | 0.524 | 0.423 | 0.323 | -27 |
| 600 | 1.2 V or 1.26 V | 3 | 0.786 | 0.678 | 0.589 | 4 |

The window is 0.35 V to 0.79 V at 1.14 V and 0.35 V to 0.91 V at 1.26 V. The
bench prints `drift_margin_supply_v = -0.1000` and says that it is a bound,
since the 400 MHz band picked at 1.26 V misses its target over the whole sweep
at 1.14 V.

## What you should expect

A band picked at 25 C and 1.2 V holds every target over the whole temperature
range and the whole supply range. A band picked at one end of either range can
lose its target at the other end, at 400 and 600 MHz for temperature and at
every target for supply. The lock detector then raises loss of lock, and with
relock on the logic searches the bands again.

In every case above the search leaves at least 138 mV between the control
voltage and the nearer window edge. By interpolation between the measured
conditions, a held band therefore follows a temperature change of up to about
95 C, or a supply change of up to about 80 mV, in either direction from where
the search ran. The tightest held case is 600 MHz picked at 1.2 V or 1.26 V
and held at 1.14 V, 4 mV inside the window.
