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
loads per stage are decoded from a 3-bit band code, so the bands step 1.10
times and each spans about 1.25 to 1.5 times over the control window. The
fixed part comes from the ring's own Vgs-over-R reference, whose slope
cancels the stage's own with temperature, and a pmos held on from VSS takes
current back as the supply rises, so a band that the search picked stays
usable while the die warms and its supply settles (`doc/drift.md`). That
fixed current is a 13:1 copy of the reference, so its gate sits behind 450 k
and a 5 pF MIM, a pole near 60 kHz, which keeps the reference's noise off the
five stages. A switch shorts the resistor while PRESET is high, so the band
search counts a settled ring. The pump's bias takes its PTAT drop on rsil,
whose value rises about as fast as absolute temperature, so the pump's
current and the loop's gain hold while the die warms. With pump code 00 at
N = 8, 10 and 12 the model bench's bandwidth is 1.34 to 3.40 MHz and its
phase margin 60.8 to 64.2 degrees at each of the 27 crossings of 1.14, 1.20
and 1.26 V with -40, 25 and 125 C and typical, slow and fast transistors
(`make loop-gain-sweep` on commit 09c6678, extracted blocks, model; Loop gain
over supply and temperature), the linear loop built on the pump's gain in
lock, 1.5 to 1.8 times its held current.

Every analog block is hand-written SPICE in `analog/`, sized from gm/ID and
delay tables swept from sg13_lv (`make gmid`, plotted in `doc/gmid.png`). The
detector and the charge pump, whose layout sets the static phase error, and
the ring oscillator, whose wiring sets the frequency plan, are drawn device
for device from their schematics by short gdstk scripts (`layout/pfdcp.py`,
`layout/vco.py`, `make layout`), checked for DRC and LVS in their own
sign-off configurations (`signoff/pfdcp.toml`, `signoff/vco.toml`), and
simulated from their extraction in every bench that holds them. The ring's
extraction has each device's fingers merged back into one instance
(`layout/merge_fingers.py`), which runs five times faster than Magic's
netlist of one device a finger and holds its frequencies within 0.02 %. A duty-cycle monitor averages the
forwarded clock through rppd and cap_cmim and compares it with 45 % and 55 %
of vdd on two StrongARM comparators clocked by the reference. Loss of lock
is judged on the phase: a slip detector samples the detector's outputs at
the reference and feedback edges delayed by about 1 ns, and eight late
samples in a 64-cycle window drop lock. A watchdog clocked by the ring's
CNT_CLK flags a stopped reference, because the logic's other registers stop
with it. The control logic is SystemVerilog in `rtl/`, taken through the kit's stock OpenROAD flow
(`flow/`). The loop model is Python in `model/`, with no simulator in it, and
the benches that measure the blocks and fit it stand beside their decks in
`benches/`. The user guide is `doc/datasheet.md`.

## Block diagram

```
REF_IN --50R--> refbuf --ref--> +-------+ up  +----+ vctrl +-----+  ring  +--------+
                   |            |  pfd  |---->| cp |--+--->| vco |---+--->| outbuf |--+--> CLK_OUT (200 fF)
                   |       +--->| 2xTSPC|---->|    |  |    +-----+   |    +--------+  |
                   |       |    +-------+ dn  +----+  |     ^ BAND   |                v
                   |       |fb                 ^ ICP  lpf   |        |         +-----------+
                   |       +------ div /8/10/12 <----------(-+--------+         |  monitor  |-> MON_LO
                   |               |     ^ NSEL     ^ PRESET                    | RC, ladder|-> MON_HI
                   |               +--> CNT_CLK (VCO/4)                         | StrongARM |
                   v                                    bias (beta multiplier)  +-----------+
 REF_CLK, FB_CLK, CNT_CLK, MON_* --> dobrix_ctrl (SystemVerilog) --> BAND, NSEL, ICP, PRESET, EN, flags, count
```

| block | file | function |
|---|---|---|
| reference buffer | `analog/refbuf.spice` | separate drivers for the detector (REF) and for the logic and monitor (REF_CLK) |
| detector | `analog/pfd.spice`, `layout/pfdcp.py` | two TSPC flops, UP-and-DN reset stack in each, up/upb/dn/dnb; drawn |
| slip detector | `analog/slipdet.spice` | REF and FB delayed about 1.1 to 1.5 ns through rppd and a gate capacitor; static flops sample UPB and DNB at the delayed edges for loss of lock |
| charge pump | `analog/cp.spice`, `layout/pfdcp.py` | source-switched unit legs, 3 + ICP0 + 2 ICP1 units, each off leg's source held at OUT by one of two clamp amplifiers, off while PRESET; drawn |
| loop filter | `analog/lpf.spice` | R 13.5 k rppd, C1 32 pF, C2 0.8 pF cap_cmim, PRESET to 0.475 vdd from under 5 k, gated by EN |
| oscillator | `analog/vco.spice`, `layout/vco.py` | five starved stages, linear degenerated bias, 3-bit graded cap_cmim bands (code 0 fastest); drawn |
| divider | `analog/div.spice`, `layout/div.py` | TSPC /2, then /4, /5, /6, retimed output; a second TSPC toggle gives CNT_CLK = VCO/4; drawn |
| bias | `analog/bias.spice` | weak-inversion beta multiplier on rsil, start-up, EN |
| output buffer | `analog/outbuf.spice`, `layout/outbuf.py` | tapered inverters into 200 fF; drawn |
| comparator | `analog/strongarm.spice` | StrongARM with an SR latch, clocked by REF_CLK and gated by EN |
| monitor filter | `analog/monfilt.spice` | two rppd/cap_cmim poles on CLK_OUT, an rppd ladder at 45 % and 55 %, a matched filter on each tap, 2 pF on each comparator input |
| monitor | `analog/monitor.spice` | the filter and two comparators (MON_LO, MON_HI); a level, not a cell |
| top | `analog/dobrix.spice` | the blocks and the wire loads between them |
| control logic | `rtl/dobrix_ctrl.sv` | start-up, band search, lock and loss of lock, counter, monitor readout, registers (`doc/control.md`) |
| reference watchdog | `rtl/ctrl_watchdog.sv` | counts CNT_CLK cycles without a reference edge and drives lock and lol with the reference stopped |
| logic flow | `flow/` | the stock OpenROAD flow's configuration, SDC and bench (`doc/flow.md`) |
| loop model | `model/loopmodel.py` | edge-by-edge model fitted from the blocks at each corner |
| macro model | `views/` | the logic's RTL around a real-number model of the analog top, for simulation in Icarus or Verilator (datasheet, Integration) |
| cold start | `benches/cold_start.py` | the whole transistor deck with the logic's RTL in ngspice's d_cosim, from enable to lock, outside CI (`doc/cold_start.md`) |

## Results

Every figure below comes from the clean-clone run of `.ci/run` on 2026-12-24
(commit 314a90e), from the bench named in each row, unless its row names
another commit. The detector, pump, ring,
divider and output buffer are simulated from their extracted layout
(capacitance only, the ring's fingers merged) in every bench that holds them
("extracted pair" for the detector and pump, "extracted ring" for the ring
with the divider and buffer, "extracted buffer" for the monitor bench's
buffer, or "extracted" for all five). The other analog blocks, the monitor
among them, are schematics with estimated wire loads. The model figures come from
the edge-by-edge model fitted at each corner to the blocks as the benches
simulate them, and the flow figures from the routed logic. Stretch rows are
printed and gate nothing.

| row | limit | result | corner | bench, source |
|---|---|---|---|---|
| f_low | at most 400 MHz | 304.3 / 276.1 / 338.0 MHz | tt / ss / ff | `vco`, extracted ring |
| f_high | at least 600 MHz | 819.0 / 696.5 / 960.9 MHz | tt / ss / ff | `vco`, extracted ring |
| band_overlap | at least 3 % | 22.7 / 12.7 / 33.1 % | tt / ss / ff | `vco`, extracted ring |
| static_phase_error | at most 120 ps | 40.1 / 39.6 / 38.5 ps | tt / ss / ff | `pfdcp`, extracted pair |
| static_phase_error_mismatch | at most 120 ps | 25.1 to 57.5 ps over 20 samples | tt | `pfdcp`, extracted pair |
| duty_cycle | 47 to 53 % | 50.6 / 50.6 / 50.2 % | tt / ss / ff | `buffer`, extracted ring |
| duty_cycle_mismatch | 47 to 53 % | 49.21 to 51.48 % over 20 samples | tt | `buffer`, extracted ring |
| monitor_trip | at most 1 point | 0.14 / 0.20 / 0.11 points | tt / ss / ff | `monitor`, schematic, extracted buffer |
| monitor_trip_mismatch | at most 1 point | 0.09 to 0.29 points over 20 samples | tt | `monitor`, schematic, extracted buffer |
| phase_margin | at least 55 deg | 60.0 to 61.0 deg (worst at ff, N = 12), C2 with the control node's load | every corner, N = 8, 10, 12 | `model`, model |
| bandwidth | 1.2 to 4.0 MHz | 1.74 to 3.32 MHz at the three corners, 1.34 to 3.40 MHz over the 27 supply and temperature crossings, pump code 00, linear loop on the gain in lock (`make loop-gain-sweep`, commit 09c6678) | every corner, N = 8, 10, 12 | `model`, model |
| jitter | at most 12 ps | 10.23 ps (estimate, model bench at tt, N = 10, commit 09c6678) | tt, N = 10 | `model`, model |
| lock_typical | locked | locked at N = 8, 10, 12, 0.94 to 1.38 us after release | tt | `loop`, extracted |
| lock | locked | locked at all nine, 0.36 to 1.66 us after release, 0.05 to 4.45 ps p-p | every corner, N = 8, 10, 12 | `loop`, extracted |
| lock_whole_typical | locked | locked 1.42 us after release, 34.2 ps p-p | tt, N = 10 | `whole`, extracted |
| model_phase_step | at most 20 % | 3.3 to 4.5 % | every corner, N = 8, 10, 12 | `loop`, extracted against model |
| model_freq_step | at most 20 % | 2.2 to 5.8 % | every corner, N = 8, 10, 12 | `loop`, extracted against model |
| power | at most 14 mW | 2.97 mW, monitor included | tt, N = 10 | `loop`, extracted |
| ref_spur | at most -35 dBc | -64.5 dBc | ss, N = 10 | `loop`, extracted |
| logic_tests | 0 failing | 0 of 30 cases (and 0 of 3 comparison cases of the macro model) | once | `logic`, RTL in Icarus |
| logic_reset | 0 unknown bits | 0 | once | `logic`, RTL in Icarus |
| flow_setup_slack | at least 0 | 1.094 ns (slow Liberty, 5 % derate) | slow and fast | `flow`, routed logic |
| flow_hold_slack | at least 0 | 0.095 ns (fast Liberty, 5 % derate) | slow and fast | `flow`, routed logic |
| flow_drc | 0 | 0 (density rules left to the chip) | once | `flow`, routed logic |
| flow_lvs | 0 | 0 | once | `flow`, routed logic |
| flow_antenna | 0 | 0 | once | `flow`, routed logic |
| drift_temperature | at least 0 V | 0.072 / 0.107 / 0.173 V | tt / ss / ff | `drift`, extracted ring |
| drift_supply | at least 0 V | 0.112 / 0.075 / 0.140 V | tt / ss / ff | `drift`, extracted ring |
| cold_lock_time (stretch) | at most 8 us | 6.58 to 7.30 us | every corner, N = 8, 10, 12 | `model`, model |
| static_phase_error_stretch (stretch) | at most 60 ps | 40.1 / 39.6 / 38.5 ps | tt / ss / ff | `pfdcp`, extracted pair |
| static_phase_error_mismatch_stretch (stretch) | at most 60 ps | 25.1 to 57.5 ps over 20 samples | tt | `pfdcp`, extracted pair |

In that run `signoff run` of `signoff/pfdcp.toml` and `signoff/vco.toml`
ended on `SIGNOFF PASS`, and `signoff/dobrix.toml` met 23 of its 28 gating
rows and caught every planted fault. Its five flow rows gave no value, because
the gate-level activity run read a log line cut by a cocotb record as an
unannotated delay; the parser was mended in the next commit, on which CI was
not run again. The flow figures above come from the run of commit 3883e02 on
the same RTL, where all 28 rows but the two loop lock rows were met. The drift
bench holds the band that the search picked over -40 to 125 C and over 1.14
to 1.26 V, and the oscillator bench prints the ring's slopes at 500 MHz:
-5.3 / +10.8 / -9.1 %/V and +177 / -48 / +36 ppm/C at tt / ss / ff
(`doc/drift.md`).

### Power

| part | power | run, source |
|---|---|---|
| analog loop with the monitor and the 200 fF load (row power) | 2.97 mW | `loop`, tt, N = 10, extracted |
| the same at the other points | 2.49 to 3.61 mW | `loop`, every corner and ratio, extracted |
| the monitor alone, supply and its share of CLK_OUT | 35 uW | `monitor`, tt, schematic |
| control logic at 500 MHz | 1.05 mW, of which 0.31 mW in the clock trees | `flow`, the same run, routed netlist with SDF delays at typical, activity of a gate-level lock and readout at N = 10 (`doc/flow.md`, Power) |
| control logic, default activity | 1.24 mW slow, 1.89 mW fast | `flow`, the same run, the flow's own final report, OpenSTA's default activity with CNT_CLK at its fastest (334 MHz) |
| the IP with EN low and REF_IN held low | 0.094 / 1.23 / 0.038 uA at tt / ss / ff | power-down bench from `make test`, schematic with the extracted detector, pump, ring, divider and buffer (`doc/power_down.md`) |

The logic's figure comes from a gate-level simulation of the routed netlist,
not from the transistors. With it the IP takes about 4.02 mW at 500 MHz,
against the specification's 14 mW for the analog part with the monitor. The
logic is over the architecture's 0.4 mW, mostly in its clock pins and clock
trees (`doc/flow.md`, Power). The ring's own
current reference and its supply-pushing path take about 0.5 mW of the
analog loop's share, and the mirror input that charges the fixed current's
filter at enable about 0.47 mW more (`doc/notes.md`, Oscillator).

### Open items

`signoff/pending` lists every row not yet met and every part not yet built,
each with its reason. After the run above these are:

- the pair and ring drawn again on the kit's own devices and any ratio
  beyond 8, 10 and 12, which are later steps of the plan (design review,
  findings 33 and 34);
- the logic's power budget: 1.05 mW at typical and 500 MHz from simulated
  activity after three cuts of the RTL, against 0.4 mW;
- the nets that only leakage holds while EN is low (the loop filter's and
  the monitor ladder's), which have no pull device yet (`doc/power_down.md`);
- the run budget: the clean-clone run took 89.5 min and 582.5 CPU-min, over
  the architecture's 30 to 35 min on 8 cores, the specification's aim of
  30 min and the about 200 CPU-min that CI's 120 min hold on a 2-core
  machine (`doc/run_time.md`).

### Drawn blocks

Five blocks are drawn. The divider and the output buffer are each a short
KLayout script (`layout/div.py`, `layout/outbuf.py`) that places the kit's
own PCells and draws the block's wires, with only the layer numbers, a wire,
a via and a port label shared (`layout/kit.py`). The detector, pump and ring
are still drawn on the project's own row placer and channel router
(`layout/draw.py`), which the plan replaces.

`signoff run signoff/div.toml` and `signoff run signoff/outbuf.toml` hold
DRC, LVS and each block's row on its extraction alone at the three corners.
The divider divides right at N = 8, 10 and 12 and VCO/4 up to the search's
highest run, 2468.8 MHz, at every corner (at least 1100 MHz), found by
bisection in seven runs a corner from copies of the ring's output inverter.
The buffer gives 50.27 / 50.25 / 50.34 % at tt / ss / ff into 200 fF and the
monitor's input from an ideal 50 % edge (49 to 51 %). Planted slips,
`tests/faults/layout_div_clock_driver.patch` (the counter clock driver's
gate left off) and `tests/faults/layout_outbuf_drain.patch` (the output
nmos drains left off OUT), are caught by LVS.

`signoff run signoff/pfdcp.toml` holds zero errors in the kit's KLayout DRC
deck, an LVS match of the detector and pump, and the static phase error on
the extracted pair alone at the three corners (40.1 / 39.6 / 38.5 ps against
120 ps, same run, with the slip detector's taps on the detector).
`signoff run signoff/vco.toml` holds the same checks on the ring, and its
f_high row on the extracted ring alone: 819.0 / 696.5 / 960.8 MHz at tt / ss / ff
against 600 MHz. The cell areas come from those runs' LVS and the wiring from
their extraction. Two layout slips are planted and caught by LVS:
`tests/faults/layout_leg_source.patch` (one up unit's source left without its
via) and `tests/faults/layout_band_switch.patch` (the BAND1 switch's drain
left off its MIM's bottom plate).

| cell | devices | ports | area (um2, from LVS) | wiring (fF, sum of the extraction's capacitors) |
|---|---|---|---|---|
| pfd | 38 transistors | 8 | 839.4 | 133.2 |
| cp | 77 transistors, 5 cap_cmim, 1 rppd | 11 | 8939.4 | 566.7 |
| vco | 126 transistors (653 fingers), 41 cap_cmim, 13 rppd | 9 | 26920.7 | 1859.1 |
| div | 122 transistors | 9 | 397.7 | 79.1 |
| outbuf | 8 transistors (21 fingers) | 4 | 133.9 | 18.5 |

Each row of transistors sits in its own tap ring, with horizontal tracks
above and below it and a vertical spine for each net that spans channels.
In the detector the two flops mirror each other about the middle, where their
reset stacks sit side by side. In the pump both rows end in the unit legs,
interleaved in the same order, and the MIM capacitors sit above the rows on
their supply plates. The ring's five stages are one drawing placed in the
order 1, 5, 2, 4, 3, so that no ring wire spans more than two stages, each
with its eight MIMs over its devices, and every ring wire is drawn equally
long on its own third-metal track: each ring node carries 25.0 to 25.5 fF of
wiring. The bias generator, reference, band decode and resistors sit below
the stages, drawn in rows like the pump's, and the fixed current's 5 pF
filter MIM stands between them and the stages.

The divider stands in three rows that share their rails, with the TSPC
prescaler and the CNT_CLK toggle kept compact (their dynamic nodes carry 2.5
to 3.1 fF) and each gate and flop drawn once and placed for every copy. A
fourth-metal spine carries the counter clock from its driver in the middle
row to short branches at the four flops (10.7 fF in all). The buffer's four
stages stand in a row from IN to OUT, each stage's nmos and pmos meeting on
a short drain strap between mirrored gate straps, and the output stage's
fingers join OUT on second metal alike for both device kinds (9.0 fF on OUT).

![Detector layout](doc/layout_pfd.png)

![Charge pump layout](doc/layout_cp.png)

![Ring oscillator layout](doc/layout_vco.png)

![Divider layout](doc/layout_div.png)

![Output buffer layout](doc/layout_outbuf.png)

The pictures are drawn by `layout/plot.py` (`make layout-plots`, KLayout's
Python) from the GDS that `make layout` draws.

### Routed logic

The control logic routes to 2017 cells (33,200 um2 of cells) in a block of
337 by 337 um, from the SystemVerilog through the stock OpenROAD flow
(flow bench, 2026-12-22, `doc/flow.md`).

![Routed control logic](doc/layout_logic.png)

The picture is drawn by `layout/plot.py` from the routed GDS of `make flow`
(`make flow-plot`).

### Loop runs

The loop rows come from the specification's two runs at every corner and
ratio. The settling deck holds the reference buffer, detector, pump, filter
and bias as transistors and the oscillator and divider as a phase integrator
fitted to their transistor runs at that corner. It acquires from the preset
state with about 3 ns of phase error, then takes a 1 ns phase step and a 1 %
frequency step, both compared cycle by cycle with the model. Then 25
reference cycles of the whole transistor deck, the monitor included, started
in lock from the settling deck's voltages, must show the right count and a
correction of the right sign, and give the power and the spur. One whole
transistor acquisition at typical, N = 10, is its own bench (`whole`).

Outside CI, `make whole-sweep` ran the whole transistor acquisition at every
corner and ratio (commit b5706bc, schematic): all nine locked, 1.08 to
2.02 us after release, and each stayed within 1.2 to 6.7 % of the model
fitted at its corner (`doc/whole_runs.md`). `make whole-step` took the 1 ns
phase step on the whole transistor loop at typical, N = 10: over 3 us it
stays within 27.4 ps (2.7 % of its largest phase error) of the settling
deck's (`doc/whole_step.md`, same commit, schematic).

![Lock transient at typical, N = 10](doc/lock_tt_n10.png)

The lock plot is the whole transistor loop at typical with N = 10, every
block as transistors and the detector, pump and ring extracted, from the
preset state with 2.98 ns of phase error at release. It is drawn by
`reports/plots.py lock` from `make lock-plot` on commit 6909fa2, which runs
the whole bench as CI does (lock 1.381 us after release, 45.7 ps p-p) and
then on until the lock flag rises. The flag is the logic's rule applied to
the run's own CNT_CLK edges (75 cycles of hold-off, then two 64-cycle windows
that each count 16 N = 160): it rises 4.061 us after release. The run took
33.1 CPU-min.

![Settling deck's steps at typical, N = 10](doc/steps_tt_n10.png)

The steps plot is the loop bench's settling deck at typical with N = 10
(detector and pump extracted, oscillator and divider the fitted phase
integrator), with its 1 ns phase step and 1 % frequency step, drawn by
`reports/plots.py steps` from the tt, N = 10 run of `make loop-table` on a
fresh clone of commit 369b268.

![Tuning curves of every band at three corners](doc/tuning_curves.png)

The tuning curves come from the oscillator bench at the three corners in the
clean-clone CI run of commit 1b1f9d0 (extracted ring, loaded by the
divider's first stages, the output buffer into 200 fF and the monitor's
filter, the divider and buffer then schematics). The run of the table above,
with both extracted, printed the same band edges to the digit.

![Phase noise by source at typical, N = 10](doc/phase_noise.png)

The phase noise is an estimate, because ngspice has no periodic noise
analysis: the ring's impulse sensitivity from 24 small charge kicks in one
transient and .noise of its devices at the cycle's bias points, the pump,
resistor, reference buffer and divider from .noise, each shaped by its loop
transfer. It is the model bench's jitter estimate at typical, N = 10, in the
clean-clone CI run of commit 314a90e (detector, pump, ring, divider and buffer
extracted, jitter 9.31 ps, 8.90 ps of it from the oscillator). The plot and
its 9.31 ps are of the filter at 25 k and 18 pF, before the change to
13.5 k, 32 pF and 0.8 pF. On the current filter the model bench gives
10.23 ps at typical, N = 10, with the same five blocks extracted (commit
09c6678). Each bias line's noise is its Norton current, with the lines and
the ring held and the bias network free.

## Using it

You need `signoff`, the project's sign-off command (installed on the design
machines), ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, Magic,
netgen and KLayout (which `signoff` uses for extraction, LVS and DRC), the
stock OpenROAD flow under `FLOW_HOME` with OpenROAD and a Python with the
klayout module as `PYTHON_EXE` (for the logic's flow and the kit's DRC and
LVS decks), Icarus Verilog, Yosys and Python 3.11; `make venv` installs
numpy, scipy, matplotlib, pytest, cocotb and gdstk. Only a run of `signoff`
whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF
OPEN` means that every failing item is on the pending list, which is not a
sign-off.

Run the loop on transistors at the typical corner for N = 8, 10 and 12, and
print its table:

```
make loop-table
```

It draws the detector and pump first, and exits non-zero while a row of the
loop bench is still open, after printing the table. From a fresh clone after
`make venv`, with an empty HOME, `make venv` and `make loop-table` took
13.5 min (37.6 CPU-min) and exited 0 (commit 369b268).

Draw the detector, pump and ring, run the tests and the power-down bench at
the three corners, print the list of open items, and run the three sign-off
configurations (`signoff/pfdcp.toml`, `signoff/vco.toml`, then
`signoff/dobrix.toml`; this is what CI runs):

```
make test
```

| target | runs |
|---|---|
| `make layout` | the detector's, pump's and ring's GDS in `build/gds/`, their extraction in `build/extracted/` and the ring's with its fingers merged in `build/merged/` |
| `make layout-plots` | the detector, pump and ring pictures in `doc/`, with KLayout's Python (`$PYTHON_EXE`) |
| `make loop CORNER=ss_1v14_125c RATIO=12` | one loop bench run at one corner and ratio |
| `make model CORNER=... RATIO=...` | the model bench: blocks measured, model fitted, margin, bandwidth, lock time |
| `make monitor CORNER=...` | the monitor bench at one corner |
| `make flow`, `make flow-plot` | the logic's flow with its DRC, LVS and antenna figures, and `doc/layout_logic.png` |
| `make whole`, `make whole-sweep`, `make whole-step` | whole transistor acquisitions and the whole phase step, outside CI |
| `make slipdet` | the slip detector's bench at the three corners, on the extracted detector and pump |
| `make logic` | the logic's cocotb bench and its reset test |
| `make noise` | the jitter estimate and `doc/phase_noise.png` |
| `make tuning` | the oscillator bench at three corners and `doc/tuning_curves.png` |
| `make drift` | the drift bench at three corners (`doc/drift.md`) |
| `make off` | the power-down current at the three corners and the hot crossing (`doc/power_down.md`) |
| `make loop-gain-sweep` | the model bench at the 27 crossings of supply and temperature with tt, ss and ff transistors, every ratio (`doc/loop_gain.md`), outside CI |
| `make crossings` | every block's shortest bench at the crossings (`doc/crossings.md` and its record `doc/crossings.json`); `BLOCKS=... CROSSINGS=...` reruns part and keeps the rest |
| `make leak` | each off pump leg's current at the three control levels at 125 C (`doc/charge_pump.md`) |
| `make -j 8 pfdcp-mismatch` | the detector and pump bench on 20 mismatch samples at the slow corner (`doc/charge_pump.md`) |
| `make lock-plot` | the whole transistor acquisition at typical, N = 10, run on until the lock flag rises, and `doc/lock_tt_n10.png` |
| `make swaps`, `make gmid`, `make plots` | the stand-in swaps, the device tables, the settling deck's steps (`doc/steps_tt_n10.png`, after `make loop-table`) |
| `make band-plan` | the band capacitor plan from the oscillator bench's tables at the slow and fast corners (after `make tuning`) |
| `make merge-hold CORNER=...` | the merged ring's frequencies against Magic's netlist of one device a finger |

CI's clean-clone run of `.ci/run` took 51.8 min and 347.2 CPU-min on 8 cores
(`doc/run_time.md`).

## Folders

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block, and the levels above them (monitor, top) |
| `layout/` | the gdstk scripts of the detector and pump and of the ring, the finger merge of the ring's extraction, and the layout pictures' script |
| `rtl/` | the control logic |
| `flow/` | the logic's OpenROAD configuration, SDC, hooks and bench |
| `tb/` | the logic's cocotb bench, its plant model and the reset test |
| `model/` | the loop model alone: the edge model, the linear gain, the block fit, the jitter estimate and the control sequence, with the oscillator's SPICE stand-ins |
| `benches/` | each bench command beside its plain ngspice decks, and what the benches share: the ngspice session and netlists (`spicerun`), the loaded ring's deck (`ringdeck`), the block measurements (`blockmeas`), the settling and whole decks (`settling`), the lock measurements (`lockmeas`), the operating point (`operating`), the jitter estimate's decks (`noise`) and the deck runner (`rundeck`) |
| `reports/` | what only make targets run: the crossings, swaps and whole sweeps, the gm/ID tables, the band plan, the merge check and the plots |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | datasheet, design notes, the review table, the control rules, run times and the plots |
