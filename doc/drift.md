# Drift of a held band

The band search picks a band with the control voltage held at its preset
level, and the loop then holds that band for as long as it stays locked. When
the die warms up or its supply settles after the link has trained, the ring's
speed moves, and the control voltage must follow it inside the window
(0.35 V to vdd - 0.35 V). Where it cannot, the loop loses lock and a relock
forces the link to train again. The specification's rows drift_temperature and
drift_supply hold the least room that the control voltage has left to the
nearer window edge, over every ratio and every pair of search and held
conditions, at 0 V or more.

## What the drift bench measures

`model/drift_bench.py` takes the corner's process and passives and forms two
groups of conditions:

| group | conditions | held at |
|---|---|---|
| temperature | -40 C, 25 C and 125 C | the corner's supply |
| supply | 1.14 V, 1.20 V and 1.26 V | the corner's temperature |

The corner's own point belongs to both groups, so a corner has five distinct
conditions. Each condition's header is the corner's header with only `.temp`
and `.param vdd` changed. The ring is loaded as in the oscillator bench (the
divider's first two stages, the output buffer into 200 fF and 20 fF for the
monitor input).

At each condition the bench does the following:

1. The preset level is found by a DC operating point of the loop filter alone
   with PRESET and EN high, and printed.
2. For N = 8, 10 and 12 the logic's band search runs on the sequencer model
   (`model/sequencer.py`), clocked one reference edge at a time, with the ring
   at the preset level. A trial reads f x 160 ns counts of CNT_CLK (the ring
   over 4, 32 reference cycles of 20 ns), which the logic sees as the floor or
   the ceiling depending on phase. A trial whose count can read two ways
   splits the search, and every band that some combination of readings picks
   is held.
3. Each held band is measured at every condition of its group at three
   control voltages (0.35 V, the preset level and vdd - 0.35 V of that
   condition). The voltage that gives N x 50 MHz comes from the quadratic in
   ln f through those three points. Outside the window it is an
   extrapolation, which the log marks.

The margin of a case is the distance from that voltage to the nearer window
edge, negative outside. `margin_temperature_v` and `margin_supply_v` are the
least margins of each group over every ratio, search condition and held
condition other than the search condition itself. The cases held at their own
search condition are printed too, marked, and `margin_at_search_v` gives
their least margin (the room that the search alone leaves).

Each band at each control voltage and condition is simulated once, in one
ngspice session per condition, and only one ngspice process runs at a time.
A run takes about 2 CPU-min a corner and ends with `ngspice_cpu_min`. The
ring's start-up time (`START` in `model/vco_bench.py`) is shared with the
oscillator bench.

To run the bench at one corner outside signoff:

```
build/venv/bin/python model/drift_bench.py --corner ss_1v14_125c --folder build/runs/drift/ss_1v14_125c
```

Under signoff it reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` with the cells
vco, div, outbuf and lpf, works in `$SIGNOFF_DIR`, and exits non-zero when any
simulation fails.

## Results on the present ring

All figures in this section come from the schematic. They were made with

```
build/venv/bin/python model/drift_bench.py --corner CORNER --folder build/runs/drift/CORNER
```

on `analog/vco.spice` as committed in ef89208, whose fixed current is
(vdd - Vsg)/Rf, and on `analog/lpf.spice` with its EN port and the preset
divider at vdd/2.

| corner | `margin_temperature_v` | worst temperature case | `margin_supply_v` | worst supply case | ngspice CPU |
|---|---|---|---|---|---|
| tt_1v20_25c | -0.0623 | N = 12, band 2 searched at -40 C, held at 125 C (0.288 V) | -0.1285 | N = 8, band 6 searched at 1.26 V, held at 1.14 V (0.919 V) | 2.17 min |
| ss_1v14_125c | -0.1684 | N = 10, band 1 searched at -40 C, held at 125 C (0.182 V) | -0.2276 | N = 8, band 5 searched at 1.26 V, held at 1.14 V (1.018 V) | 2.01 min |
| ff_1v26_m40c | 0.0225 | N = 12, band 4 searched at -40 C, held at 125 C (0.373 V) | -0.1430 | N = 12, band 5 searched at 1.26 V, held at 1.14 V (0.933 V) | 1.94 min |

On this ring both rows fail at every corner except drift_temperature at the
fast corner. The ring's fixed current (vdd - Vsg)/Rf rises with the supply and
with temperature, so a band searched at one end of either range runs too fast
or too slow at the other end. A search alone leaves at least 0.10 V
(`margin_at_search_v` 0.1358, 0.1104 and 0.1026 V at tt, ss and ff).

The preset levels were 0.596 V at 1.20 V, 0.566 V at 1.14 V and 0.626 V at
1.26 V (tt). At the fast corner, N = 12 split on a floor or ceiling reading at
-40 C: at 1.26 V the search picks band 4 or 5, and at 1.14 V band 3 or 4.
Both picks were held.

Every worst case above except the fast corner's temperature case lies outside
the window, so its voltage is extrapolated. To check the extrapolation, the
ring was run once at each of these voltages at the held condition (one point
each through `vco_bench.measure`, same ring and loads). The ring gave the
target within 4 % (tt -1.1 % and +0.6 %, ss -2.8 % and +3.8 %, ff -1.2 % and
+1.1 %), which is about 0.07 V of control at the slow corner's gain. The
sign of every negative margin is certain, because the window-edge point on
the far side of the target is measured.

## Oscillator slopes

After its tuning sweep the oscillator bench holds the band nearest 500 MHz at
mid-window at the control voltage where it gives 500 MHz at the corner, and
moves the supply to 1.14 V and 1.26 V (at the corner's temperature) and the
temperature to -40 C and 125 C (at the corner's supply). It prints
`supply_pushing_pct_per_v` = (f(1.26 V) - f(1.14 V)) / (0.12 V x f) x 100 and
`temperature_slope_ppm_per_c` = (f(125 C) - f(-40 C)) / (165 C x f) x 1e6,
both against the frequency at the corner and with their signs.

These figures come from the schematic, on the same ring as above, from
`build/venv/bin/python model/vco_bench.py --corner CORNER --folder build/runs/vco/CORNER`:

| corner | band | held control (V) | `supply_pushing_pct_per_v` | `temperature_slope_ppm_per_c` | ngspice CPU |
|---|---|---|---|---|---|
| tt_1v20_25c | 4 | 0.6413 | 93.404 | 690.0 | 87 s |
| ss_1v14_125c | 2 | 0.4638 | 106.304 | 1020.1 | 69 s |
| ff_1v26_m40c | 6 | 0.7088 | 78.628 | 382.4 | 74 s |

The architecture (Holding lock in the field) budgets about 200 ppm per degree
and a supply pushing between about -40 % and 0 % per volt. The present ring
is well outside both at every corner.

## Design notes

The present ring cannot hold a band over temperature or supply. Its fixed
current, (vdd - Vsg)/Rf, grows with the supply and as Vsg falls when hot, and
it sets about 80 % of the stage current, so the ring pushes +79 to +106 % per
volt and drifts +380 to +1020 ppm per degree. The fix is to draw the fixed
current from a reference of its own, with a temperature slope that cancels the
stage's own and a supply pushing between about -40 % and 0 % per volt, and to
keep the preset level near the middle of the narrowest window (0.35 V to
0.79 V at 1.14 V) at every supply.
