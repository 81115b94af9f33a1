# dobrix

dobrix is the forwarded-clock PLL on the transmit side of a die-to-die link,
on IHP SG13G2 with 1.2 V core devices. It multiplies a 50 MHz reference by 8,
10 or 12 to a 400, 500 or 600 MHz clock, which drives a 200 fF forwarded-clock
driver beside the data. The loop is a type-II charge-pump PLL with a passive
rppd and cap_cmim filter. Its phase-frequency detector is two true
single-phase-clock flip-flops that reset each other directly: each flop's
reset stack holds two series NMOS devices, gated by UP and by DN, so reset
fires only when both outputs are high and the overlap that removes the dead
zone is one short, matched path.

Every analog block is hand-written SPICE in `analog/`, sized from gm/ID and
delay tables swept from sg13_lv (`make gmid`, plotted in `doc/gmid.png`).

## Block diagram

```
REF_IN --50R--> refbuf --ref--> +-------+ up  +----+ vctrl +-----+  ring  +--------+
                   |            |  pfd  |---->| cp |--+--->| vco |---+--->| outbuf |---> CLK_OUT (200 fF)
                   |       +--->| 2xTSPC|---->|    |  |    +-----+   |    +--------+
                   |       |    +-------+ dn  +----+  |     ^ BAND   |
                   |       |fb                 ^ ICP  lpf   |        |
                   |       +------ div /8/10/12 <----------(-+--------+
                   |               |     ^ NSEL     ^ PRESET
                   v               +--> CNT_CLK (VCO/2)         bias (beta multiplier) --> cp
               REF_CLK, FB_CLK, CNT_CLK --> control logic --> BAND, NSEL, ICP, PRESET, EN
```

| block | file | function |
|---|---|---|
| reference buffer | `analog/refbuf.spice` | separate drivers for the detector (REF) and the logic (REF_CLK) |
| detector | `analog/pfd.spice` | two TSPC flops, UP-and-DN reset stack in each, up/upb/dn/dnb |
| charge pump | `analog/cp.spice` | source-switched unit legs, 3 + ICP0 + 2 ICP1 units, clamped tails, off while PRESET |
| loop filter | `analog/lpf.spice` | R 25 k rppd, C1 18 pF, C2 0.45 pF cap_cmim, PRESET to mid-window from under 5 k |
| oscillator | `analog/vco.spice` | five starved stages, 3-bit cap_cmim bands (code 0 fastest) |
| divider | `analog/div.spice` | TSPC /2, then /4, /5, /6, retimed output; CNT_CLK = VCO/2 |
| bias | `analog/bias.spice` | weak-inversion beta multiplier on rppd, start-up, EN |
| output buffer | `analog/outbuf.spice` | tapered inverters into 200 fF |
| top | `analog/dobrix.spice` | the blocks and the wire loads between them |

## Results

All figures come from the schematic, with estimated wire loads, and none from
a model or an extracted layout. The oscillator figures come from the CI run of
`make test` (oscillator bench, `model/vco_bench.py`, at each corner). The loop
figures at typical come from `make loop-table` (loop bench,
`model/loop_bench.py`, through `signoff sim`), and those at the other corners
from the CI run of `make test`.

| row | limit | result | corner | status |
|---|---|---|---|---|
| f_low | at most 400 MHz | 233 / 146 / 357 MHz | tt / ss / ff | met |
| f_high | at least 600 MHz | 1207 / 814 / 1704 MHz | tt / ss / ff | met |
| band_overlap | at least 3 % | 11.6 / 7.7 / 15.7 % | tt / ss / ff | met |
| lock_typical | locked at N = 8, 10, 12 | locked at all three | tt | met |
| lock | locked at every corner and ratio | locked at all six, 0.96 to 1.92 us after release, 9 to 16 ps p-p | ss, ff at N = 8, 10, 12 | met |
| ref_spur | at most -35 dBc | -57.8 dBc | ss, N = 10 | met |

Every other row of the specification is open (detector and pump bench, buffer
bench, monitor, model, logic and flow), as `signoff/pending` says.

Loop runs at typical (`make loop-table`):

| N | band | Kvco at lock (MHz/V) | control / C1 at release (V) | phase error at release (ns) | lock time (us) | phase error p-p, last 20 cycles (ps) | output (MHz) | supply power (mW) | spur (dBc) |
|---|---|---|---|---|---|---|---|---|---|
| 8 | 4 | 455 | 0.5964 / 0.5958 | 2.99 | 1.30 | 12.7 | 400.01 | 0.704 | -60.1 |
| 10 | 3 | 536 | 0.5961 / 0.5958 | 2.99 | 0.90 | 0.2 | 500.00 | 0.796 | -58.2 |
| 12 | 2 | 639 | 0.5963 / 0.5957 | 2.99 | 0.84 | 0.5 | 600.00 | 0.863 | -56.6 |

The lock time runs from the release of PRESET to the start of the first
window of 20 reference cycles from which every window meets the
specification's lock condition (50 ps peak to peak, frequency within 0.1 %).
The supply power is the whole analog loop and the 200 fF load, without the
monitor, which is not built yet. It is not the specification's power figure.
The pump runs its smallest code at every ratio because Kvco is about
500 MHz/V, 2.5 times the plan (see `doc/notes.md`).

![Lock transient at typical, N = 10](doc/lock_tt_n10.png)

The plot is made by `make plots` from the `make loop-table` run at N = 10.
In lock the feedback edge sits late by 32, 59 and 47 ps at N = 8, 10 and 12
(mean over the last 20 cycles of these runs). That is the detector and pump's
own offset seen in the loop, not the specification's static phase error
figure, which the detector and pump bench will measure.

The open rows, cells and planted faults stand in `signoff/pending`, each with
its reason. The design failures met on the way are in `doc/notes.md`, and the
review of the plan is in `doc/design_review.rst`.

## Using it

You need `signoff`, the project's sign-off command (installed on the design
machines), ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, and
Python 3.11. Only a run of `signoff` whose last line is `SIGNOFF PASS` is
signed off. A last line of `SIGNOFF OPEN` means that every failing item is
on the pending list, which is not a sign-off.

Run the loop on transistors at the typical corner for N = 8, 10 and 12, and
print its table:

```
make loop-table
```

It exits non-zero while a row of the loop bench is still open (the model's
step comparisons and the power with the monitor), after printing the table.

Run the tests, the whole sign-off and the list of open items (this is what CI
runs):

```
make test
```

`make loop CORNER=ss_1v14_125c RATIO=12` runs one loop at one corner, `make
swaps` repeats the closing of the loop from behavioural stand-ins, and `make
gmid` sweeps the device tables.

## Folders

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block, and the top level |
| `benches/` | plain ngspice decks, one a block check |
| `model/` | the loop and oscillator benches, the lock measurement, the run helpers, the gm/ID sweep and the plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | the project's own tests |
| `doc/` | design notes, the review table, the control rules and the plots |
