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

`benches/drift_bench.py` takes the corner's process and passives and forms two
groups of conditions:

| group | conditions | held at |
|---|---|---|
| temperature | -40 C, 25 C and 125 C | the corner's supply |
| supply | 1.14 V, 1.20 V and 1.26 V | the corner's temperature |

The corner's own point belongs to both groups, so a corner has five distinct
conditions. Each condition's header is the corner's header with only `.temp`
and `.param vdd` changed. The ring is loaded as in the oscillator bench (the
divider's first two stages, the output buffer into 200 fF and the monitor's
filter cell).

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
The bench ends with `ngspice_cpu_min`. A condition's first ring run starts
from zero and skips the ring's start-up time (`START` in
`benches/ringdeck.py`), as the oscillator bench does. A run in a new band
starts from the levels of the nearest band left at that condition and skips
`WARM_START` (Design notes, Oscillator, "Ring runs that start warm"). A run at
either end of the window in a band already run there starts from that band's
own levels at the nearest control voltage and skips `SAME_BAND_START` (20 ns).
The bench times the first such run at 100 steps a cycle and stops where its
period comes within 0.1 % of its final value later than 20 ns (4.6, 5.4 and
5.1 ns at ss, tt and ff, outside signoff on the code of commit d20b8f6). The
session opens again wherever the starting levels change.

To run the bench at one corner outside signoff:

```
build/venv/bin/python -m benches.drift_bench --corner ss_1v14_125c --folder build/runs/drift/ss_1v14_125c
```

Under signoff it reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` with the cells
vco, div, outbuf and lpf, works in `$SIGNOFF_DIR`, and exits non-zero when any
simulation fails.

## Results

All figures in this section come from the drawn ring's merged extraction. The
rows' figures come from the drift bench in the clean-clone CI run of commit
3883e02 (commit 314a90e printed the same margins), the same as

```
build/venv/bin/python -m benches.drift_bench --corner CORNER --folder build/runs/drift/CORNER
```

at each corner. The ring draws its fixed current from its own reference and
the preset divider sits at 0.475 vdd (analog/vco.spice and analog/lpf.spice).

| corner | `margin_temperature_v` | worst temperature case | `margin_supply_v` | worst supply case | ngspice CPU |
|---|---|---|---|---|---|
| tt_1v20_25c | 0.0718 | N = 8, band 5 searched at -40 C, held at 125 C (0.422 V) | 0.1122 | N = 8, band 5 searched at 1.14 V, held at 1.20 V (0.462 V) | 21.8 min |
| ss_1v14_125c | 0.1068 | N = 8, band 4 searched at 125 C, held at -40 C (0.457 V) | 0.0753 | N = 10, band 3 searched at 1.26 V, held at 1.14 V (0.715 V) | 18.3 min |
| ff_1v26_m40c | 0.1725 | N = 8, band 7 searched at -40 C, held at 125 C (0.523 V) | 0.1395 | N = 12, band 2 searched at 1.14 V, held at 1.20 V (0.490 V) | 17.3 min |

Both rows are met at every corner. The least margin is the typical corner's
temperature case, a band searched cold and held hot near the bottom of the
window (72 mV). In the runs of the table every ring run skipped 90 ns of
start-up while the fixed current's filter charged, about three times the CPU
of a 26 ns start. With the warm start the bench took 24.4 CPU-min at ss on a
slower machine, against 32.8 CPU-min for the runs from zero there, and its
margins read 0.1050 and 0.0747 V (outside signoff, on the change's first
version, whose drift runs are those of commit 38492d2, against commit
d03e267). The preset levels were 0.537 V at 1.14 V, 0.567 V at 1.20 V and
0.597 V at 1.26 V, within 1 mV from -40 to 125 C.

The window-end runs from their own band's levels (commit d20b8f6) cut the
bench's ring time points by 20 % at ss, 22 % at tt and 19 % at ff, and every
case margin moved by at most 0.1 mV (0.2 mV at ff). Outside signoff on one
machine, with other runs beside it:

| corner | ngspice CPU, commit c11bd76 | commit d20b8f6 | margins, d20b8f6 |
|---|---|---|---|
| ss_1v14_125c | 13.56 min | 11.38 min | 0.1050 and 0.0746 V |
| tt_1v20_25c | 12.92 min | 11.06 min | 0.0718 and 0.1120 V |
| ff_1v26_m40c | 14.01 min | 10.45 min | 0.1723 and 0.1402 V, the same as before |

### Warming while the supply sags

A die that is searched cold at the top of the supply range and then warms
while its supply sags needs both drifts at once. No row holds this case.

```
build/venv/bin/python -m benches.drift_bench --combined --corner CORNER --folder build/runs/drift_combined/CORNER
```

searches at 1.26 V and -40 C and holds at 1.14 V and 125 C, and the reverse.
The figures below come from the drawn ring's merged extraction, on the
layout and netlists of the change that drew the ring (run outside CI). They
were not run again on the ring with its fixed current filtered.

| corner | `margin_combined_v` | worst case | ngspice CPU |
|---|---|---|---|
| tt_1v20_25c | 0.1192 | N = 12, band 1 searched at 1.26 V and -40 C, held at 1.14 V and 125 C (0.469 V) | 2.01 min |
| ss_1v14_125c | 0.1303 | N = 8, band 4, the same order (0.480 V) | 1.87 min |
| ff_1v26_m40c | 0.1331 | N = 8, band 7, the same order (0.483 V) | 1.89 min |

Before the ring was drawn and its bands graded again, the schematic ring
kept 0.1021 / 0.0488 / 0.1310 V, the slow corner's case set by band 0, which
reached only 615 MHz at the window's top.

## Oscillator slopes

After its tuning sweep the oscillator bench holds the band nearest 500 MHz at
mid-window at the control voltage where it gives 500 MHz at the corner, and
moves the supply to 1.14 V and 1.26 V (at the corner's temperature) and the
temperature to -40 C and 125 C (at the corner's supply). It prints
`supply_pushing_pct_per_v` = (f(1.26 V) - f(1.14 V)) / (0.12 V x f) x 100 and
`temperature_slope_ppm_per_c` = (f(125 C) - f(-40 C)) / (165 C x f) x 1e6,
both against the frequency at the corner and with their signs.

From the oscillator bench in the same CI run (`build/venv/bin/python -m benches.vco_bench --corner CORNER`, extracted ring):

| corner | band | held control (V) | `supply_pushing_pct_per_v` | `temperature_slope_ppm_per_c` |
|---|---|---|---|---|
| tt_1v20_25c | 4 | 0.6495 | -5.3 | +177 |
| ss_1v14_125c | 2 | 0.5226 | +10.8 | -48 |
| ff_1v26_m40c | 5 | 0.5987 | -9.1 | +36 |

The architecture's budget is about 200 ppm per degree and a supply pushing
between about -40 % and 0 % per volt. The slow corner pushes +10.5 % per
volt, outside it, and both rows are still met.

## Design

A search leaves the target up to half a band step plus one count from the
picked band's frequency at the preset level, so the room for drift is the
control window's half-width at the narrowest supply less that offset, divided
into Kvco/f. Three choices keep it positive:

- The bands step 1.10 times. Half a step and one count is then 6.3 % at
  N = 8, about 0.13 V at the slow corner's 0.48 per volt.
- The preset divider sits at 0.475 vdd, the middle of the 1.14 V window
  (0.35 V to 0.79 V) at 1.14 V and 1.26 V once the small supply pushing is
  counted.
- The ring's fixed current comes from a Vgs-over-R reference whose slope
  cancels the stage's own, and a pmos held on from VSS takes current back as
  the supply rises (analog/vco.spice).

Before this, the fixed current was (vdd - Vsg)/Rf, the ring pushed +79 to
+106 % per volt and drifted +380 to +1020 ppm per degree, the preset sat at
vdd/2, and the drift bench read -0.062 / -0.168 / +0.023 V for temperature and
-0.129 / -0.228 / -0.143 V for supply at tt / ss / ff (same commands, doc/notes.md).
