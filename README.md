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

The ring oscillator's gain is made nearly proportional to its frequency. Its
starving current is a fixed part plus a part that follows the control
voltage through rppd-degenerated devices, and its seven graded cap_cmim
loads per stage are decoded from a 3-bit band code, so every band spans about
1.3 times over the control window. Kvco/f then stays within 0.47 to 0.68 /V
at every operating point of the model bench (schematic blocks, every corner
and ratio, in the CI run below), and the loop's crossover holds its window
with one pump code at every ratio and corner.

Every analog block is hand-written SPICE in `analog/`, sized from gm/ID and
delay tables swept from sg13_lv (`make gmid`, plotted in `doc/gmid.png`). The
detector and the charge pump, whose layout sets the static phase error, are
drawn device for device from their schematics by one gdstk script
(`layout/pfdcp.py`, `make layout`), checked for DRC and LVS in their own
sign-off configuration (`signoff/pfdcp.toml`), and simulated from their
extraction in every bench that holds them. The control logic is
SystemVerilog in `rtl/`, and the loop model is Python in `model/`.

## Block diagram

```
REF_IN --50R--> refbuf --ref--> +-------+ up  +----+ vctrl +-----+  ring  +--------+
                   |            |  pfd  |---->| cp |--+--->| vco |---+--->| outbuf |---> CLK_OUT (200 fF)
                   |       +--->| 2xTSPC|---->|    |  |    +-----+   |    +--------+
                   |       |    +-------+ dn  +----+  |     ^ BAND   |
                   |       |fb                 ^ ICP  lpf   |        |
                   |       +------ div /8/10/12 <----------(-+--------+
                   |               |     ^ NSEL     ^ PRESET
                   v               +--> CNT_CLK (VCO/4)         bias (beta multiplier) --> cp
               REF_CLK, FB_CLK, CNT_CLK --> control logic --> BAND, NSEL, ICP, PRESET, EN
```

| block | file | function |
|---|---|---|
| reference buffer | `analog/refbuf.spice` | separate drivers for the detector (REF) and the logic (REF_CLK) |
| detector | `analog/pfd.spice`, `layout/pfdcp.py` | two TSPC flops, UP-and-DN reset stack in each, up/upb/dn/dnb; drawn |
| charge pump | `analog/cp.spice`, `layout/pfdcp.py` | source-switched unit legs, 3 + ICP0 + 2 ICP1 units, clamped tails, off while PRESET; drawn |
| loop filter | `analog/lpf.spice` | R 25 k rppd, C1 18 pF, C2 0.45 pF cap_cmim, PRESET to mid-window from under 5 k |
| oscillator | `analog/vco.spice` | five starved stages, linear degenerated bias, 3-bit graded cap_cmim bands (code 0 fastest) |
| divider | `analog/div.spice` | TSPC /2, then /4, /5, /6, retimed output; a second TSPC toggle gives CNT_CLK = VCO/4 |
| bias | `analog/bias.spice` | weak-inversion beta multiplier on rppd, start-up, EN |
| output buffer | `analog/outbuf.spice` | tapered inverters into 200 fF |
| top | `analog/dobrix.spice` | the blocks and the wire loads between them |
| control logic | `rtl/dobrix_ctrl.sv` | start-up, band search, lock and loss of lock, counter, registers (`doc/control.md`) |
| loop model | `model/loopmodel.py` | edge-by-edge model fitted from the blocks at each corner |

## Results

Every figure below comes from the clean-clone run of `make test` on
2026-12-21 (commit b4137c1), from the bench named in each row. The detector
and pump are simulated from their extracted layout (capacitance only) in
every bench that holds them; the other blocks are schematics with estimated
wire loads. "Extracted pair" in the table marks those rows. The model figures
come from the edge-by-edge model fitted at each corner to the blocks as the
benches simulate them.

| row | limit | result | corner | bench, source |
|---|---|---|---|---|
| f_low | at most 400 MHz | 253.7 / 198.5 / 338.7 MHz | tt / ss / ff | `vco`, schematic |
| f_high | at least 600 MHz | 1048.7 / 833.1 / 1334.5 MHz | tt / ss / ff | `vco`, schematic |
| band_overlap | at least 3 % | 13.1 / 6.5 / 18.4 % | tt / ss / ff | `vco`, schematic |
| static_phase_error | at most 120 ps | 11.8 / 67.3 / 15.1 ps | tt / ss / ff | `pfdcp`, extracted pair |
| static_phase_error_mismatch | at most 120 ps | 9.8 to 23.1 ps over 20 samples | tt | `pfdcp`, extracted pair |
| duty_cycle | 47 to 53 % | 50.5 / 50.3 / 50.2 % | tt / ss / ff | `buffer`, schematic |
| duty_cycle_mismatch | 47 to 53 % | 50.0 to 51.4 % over 20 samples | tt | `buffer`, schematic |
| phase_margin | at least 55 deg | 61.0 to 63.6 deg (worst at ff, N = 12) | every corner, N = 8, 10, 12 | `model`, model |
| bandwidth | 1.2 to 4.0 MHz | 1.97 to 3.49 MHz over every operating point | every corner, N = 8, 10, 12 | `model`, model |
| jitter | at most 12 ps | 5.60 ps (estimate) | tt, N = 10 | `model`, model |
| lock_typical | locked | locked at N = 8, 10, 12, 1.12 to 1.46 us after release | tt | `loop`, extracted pair |
| lock | locked | locked at all nine, 1.00 to 2.00 us after release, 0.0 to 10.4 ps p-p | every corner, N = 8, 10, 12 | `loop`, extracted pair |
| lock_whole_typical | locked | locked 1.18 us after release, 42.5 ps p-p | tt, N = 10 | `whole`, extracted pair |
| model_phase_step | at most 20 % | 3.2 to 5.9 % | every corner, N = 8, 10, 12 | `loop`, extracted pair against model |
| model_freq_step | at most 20 % | 1.9 to 4.2 % | every corner, N = 8, 10, 12 | `loop`, extracted pair against model |
| ref_spur | at most -35 dBc | -70.0 dBc | ss, N = 10 | `loop`, extracted pair |
| logic_tests | 0 failing | 0 of 15 cases | once | `logic`, RTL in Icarus |
| logic_reset | 0 unknown bits | 0 | once | `logic`, RTL in Icarus |

Two stretch rows are printed and gate nothing. The cold lock time on the
model is 6.58 us at every corner and ratio (at most 8 us; three band trials
and the lock windows of the logic's sequence). The static phase error's
stretch limit of 60 ps is met over the 20 samples and at typical and fast,
and missed at slow (67.3 ps on the extracted pair), where the pump's off legs
leak through their clamps at 125 C (`doc/notes.md`).

The loop bench also prints the supply power of the analog loop and the
200 fF load, without the monitor: 1.90 mW at typical, N = 10 (extracted
pair). It is not the specification's power figure, which waits for the
monitor.

### Drawn detector and pump

`signoff run signoff/pfdcp.toml` ends on `SIGNOFF PASS` in the same run: zero
errors in the kit's KLayout DRC deck, an LVS match of both cells, and the
static phase error on the extracted pair alone at the three corners (11.8 /
67.3 / 15.1 ps against 120 ps). A layout slip planted by
`tests/faults/layout_leg_source.patch` (one up unit's source left without its
via) is caught by LVS.

| cell | devices | ports | area (um2) | wiring (fF, sum of the extraction's capacitors) |
|---|---|---|---|---|
| pfd | 32 transistors | 8 | 714.3 | 113.8 |
| cp | 66 transistors, 5 cap_cmim, 1 rppd | 11 | 6906.9 | 334.7 |

Each row of transistors sits in its own tap ring, with horizontal tracks
above and below it and a vertical spine for each net that spans channels.
In the detector the two flops mirror each other about the middle, where their
reset stacks sit side by side. In the pump both rows end in the unit legs,
interleaved in the same order, and the MIM capacitors sit above the rows on
their supply plates.

![Detector layout](doc/layout_pfd.png)

![Charge pump layout](doc/layout_cp.png)

The pictures are drawn by `layout/plot.py` (`make layout-plots`, KLayout's
Python) from the GDS that `make layout` draws at commit b4137c1.

The power row and the monitor's rows wait for the duty-cycle monitor, and the
flow's rows for the logic's OpenROAD run. They and the cases listed below
stand in `signoff/pending`, each with its reason:

- static phase error at one hot crossing (143.0 ps at ff, 1.14 V, 125 C,
  against 120 ps, extracted pair), from `make crossings` (`doc/crossings.md`);
- a held band that cannot follow the whole temperature or supply range
  (`doc/drift.md`), where the logic's relock stands in;
- the run budget: in this run `make test` took about 67 min and `.ci/run`
  337.8 CPU-min (65.5 min and 332.8 CPU-min in a second clean-clone run, of
  commit 2df0f37) against the architecture's 30 to 35 min and 290 CPU-min
  with the layout; before the layout the best clean-clone figures were 48.7 min
  and 254.7 CPU-min against 250 CPU-min (`doc/run_time.md`; three attempts
  in `doc/notes.md`).

The loop rows come from the specification's two runs at every corner and
ratio. The settling deck holds the reference buffer, detector, pump, filter
and bias as transistors and the oscillator and divider as a phase integrator
fitted to their transistor runs at that corner. It acquires from the preset
state with about 3 ns of phase error, then takes a 1 ns phase step and a 1 %
frequency step, both compared cycle by cycle with the model. Then 25
reference cycles of the whole transistor deck, started in lock from the
settling deck's voltages, must show the right count and a correction of the
right sign. One whole transistor acquisition at typical, N = 10, is its own
bench (`whole`).

Outside CI, `make whole-sweep` ran the whole transistor acquisition at every
corner and ratio (commit b5706bc, schematic): all nine locked, 1.08 to
2.02 us after release, and each stayed within 1.2 to 6.7 % of the model
fitted at its corner (`doc/whole_runs.md`). `make whole-step` took the 1 ns
phase step on the whole transistor loop at typical, N = 10: over 3 us it
stays within 27.4 ps (2.7 % of its largest phase error) of the settling
deck's (`doc/whole_step.md`, same commit, schematic).

![Lock transient at typical, N = 10](doc/lock_tt_n10.png)

The lock plot is the settling deck at typical with N = 10 (schematic),
drawn by `model/plots.py lock` from a run of `model/loop_bench.py --corner
tt_1v20_25c --ratio 10 --step-check` (commit b5706bc with the settling deck's
present tolerances). In that run the stand-in's feedback edges moved by
0.32 ps when the maximum time step was halved.

![Tuning curves of every band at three corners](doc/tuning_curves.png)

The tuning curves come from the oscillator bench at the three corners
(`make tuning`, schematic, ring loaded by the divider's first stages, the
output buffer into 200 fF and the 20 fF monitor-input stand-in).

![Phase noise by source at typical, N = 10](doc/phase_noise.png)

The phase noise is an estimate, because ngspice has no periodic noise
analysis: the ring's impulse sensitivity from 24 small charge kicks in one
transient and .noise of its devices at the cycle's bias points, the pump,
resistor, reference buffer and divider from .noise, each shaped by its loop
transfer (`make noise`, schematic blocks at typical, N = 10).

## Using it

You need `signoff`, the project's sign-off command (installed on the design
machines), ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, Magic,
netgen and KLayout (which `signoff` uses for extraction, LVS and DRC), Icarus
Verilog, Yosys and Python 3.11; `make venv` installs numpy, scipy,
matplotlib, pytest, cocotb and gdstk. Only a run of `signoff` whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
failing item is on the pending list, which is not a sign-off.

Run the loop on transistors at the typical corner for N = 8, 10 and 12, and
print its table:

```
make loop-table
```

It exits non-zero while a row of the loop bench is still open (the power
with the monitor), after printing the table.

Draw the detector and pump, run the tests, both sign-off configurations
(`signoff/pfdcp.toml`, then `signoff/dobrix.toml`) and the list of open items
(this is what CI runs):

```
make test
```

| target | runs |
|---|---|
| `make layout` | the detector's and pump's GDS in `build/gds/` and their extraction in `build/extracted/` |
| `make layout-plots` | the layout pictures in `doc/`, with KLayout's Python (`$PYTHON_EXE`) |
| `make loop CORNER=ss_1v14_125c RATIO=12` | one loop bench run at one corner and ratio |
| `make model CORNER=... RATIO=...` | the model bench: blocks measured, model fitted, margin, bandwidth, lock time |
| `make whole`, `make whole-sweep`, `make whole-step` | whole transistor acquisitions and the whole phase step, outside CI |
| `make logic` | the logic's cocotb bench and its reset test |
| `make noise` | the jitter estimate and `doc/phase_noise.png` |
| `make tuning` | the oscillator bench at three corners and `doc/tuning_curves.png` |
| `make drift` | a held band's drift with temperature and supply (`doc/drift.md`) |
| `make crossings` | every block's shortest bench at the crossings (`doc/crossings.md`) |
| `make swaps`, `make gmid`, `make plots` | the stand-in swaps, the device tables, the lock plot |

## Folders

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block, and the top level |
| `layout/` | the gdstk script of the detector and pump, and the layout pictures' script |
| `rtl/` | the control logic |
| `tb/` | the logic's cocotb bench, its plant model and the reset test |
| `benches/` | plain ngspice decks, one a block check |
| `model/` | the loop model, the benches, the measurements, the run helpers and the plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | design notes, the review table, the control rules, run times and the plots |
