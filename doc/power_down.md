# Power-down

dobrix has no power switch. You power it down by clearing the enable bit of
CTRL (bit 0). At the next REF_CLK edge the logic drives EN low and PRESET
high, and clears lock and search_fail. The registers keep their values, and
BAND keeps the last code that the search chose. You power the IP up again by
setting the enable bit, which starts the sequence of `doc/control.md`
(Start-up) from the bias wait.

With EN low and PRESET high the blocks are held as follows.

| block | state |
|---|---|
| bias | mirror gates at the rails, start-up held off, no current into IREF |
| oscillator | V-to-I paths and the fixed-current reference open, first stage held high, ring stopped |
| loop filter | control node and C1 on the preset switches, preset divider off (gated by EN) |
| charge pump | every leg off (PRESET) |
| monitor | ladder switches open, both comparators in reset |
| reference buffer, detector, divider, output buffer | not gated, they stop with REF_IN and the ring |

Gating the preset divider by EN answers finding 23 of the design review. The
supply stays up and the logic keeps running on REF_CLK. While the
reference runs, the reference buffer switches with it, and its switching
current comes on top of the figures below, which are taken with REF_IN held
low.

## Off current

`model/off_bench.py` holds the whole top level with the inputs that the logic
gives after reset with the enable bit clear: EN low, PRESET high, BAND 000,
NSEL 01 (N = 10) and ICP 00. REF_IN is held low through 50 ohm, CLK_OUT drives
200 fF and each logic input 10 fF. The bench reads `analog/dobrix.spice` and
`analog/monitor.spice` and wires each block's VDD pin through its own 0 V
source in a copy of the top level that it makes at run time, so that it can
split the current over the blocks. The copy must differ from the top level in
those pins alone, or the bench stops.

The supply current comes from the DC operating point. Where the operating
point does not converge, it comes from a transient from power-up (supply and
held inputs ramped in 100 ns with EN low, 10 ns largest step), averaged over
the last 2 us of 50 us. Where both run, the transient's figure is printed as
`power_up_current_ua` beside the operating point's `supply_current_ua`.

You run it at one corner with

    build/venv/bin/python model/off_bench.py --corner CORNER

It prints `supply_current_ua`, each block's `NAME_current_ua` and the CPU
time, and exits non-zero when a simulation fails or a figure is missing. Its
measurements are tested in `tests/test_off.py`.

Figures from the schematic with the extracted detector and pump, each from
`make off` (the command above at each corner):

| corner | from | supply (uA) | oscillator (uA) | divider (uA) | detector (uA) | charge pump (uA) | monitor (uA) | 50 us after power-up (uA) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_25c | none: the operating point does not converge and the transient stops (b) | - | - | - | - | - | - | - |
| ss_1v14_125c | operating point | 109.0 | 0.97 | 69.9 | 0.013 | 1.99 | 36.0 (a) | 21.2 |
| ff_1v26_m40c | operating point | 378.6 | 0.025 | 206.2 | 49.0 | 17.4 | 106.0 (a) | 152.9 |
| ff_1v14_125c | operating point | 345.9 | 9.5 | 218.4 | 0.30 | 0.85 | 115.9 (a) | stopped (b) |

(a) Both comparators' SR latches sit at their metastable point in this
operating point (see Notes on the run), so most of this share is not drawn by
a die. (b) The transient stopped with a time step too small.

The bench took 0.63, 1.09 and 0.41 CPU minutes at the three corners where it
gave a figure. It is not part of CI while the off state holds floating nodes,
since its operating point is then neither unique nor sure to converge.

## Faults found

The off current is far above leakage at every corner. Its causes are nodes
that nothing holds while the IP is off. The block-alone figures below come
from DC operating points of the block with its off inputs.

Divider. The TSPC flops of the prescaler and the counter hold their state on
dynamic nodes, which drift on leakage once the ring stops, and the static
gates behind them conduct. At ff, 1.14 V, 125 C the divider alone (schematic)
reads 20.8 uA with its input low (qy at 0.61 V) and 218 uA with its input high
(q2 at 0.65 V, py at 0.61 V), the share that it draws in the top level, where
the ring stops high. A fix is to reset or keep the flops while EN is low.

Detector. With a flop's clock stopped high, its x node is held by nothing
(XPp2 and the reset stack are off). It drifts on leakage, y follows it, and
the output inverters behind y (XPo and XNo in pfd_flop, XPda1 and XNda1 on the
down side) conduct. With the clock stopped low, y is held by nothing in the
same way. At ff, 1.14 V, 125 C the detector alone (extracted) reads 0.30 uA
with REF and FB low and 103 uA with FB stopped high (yd at 0.73 V). FB stops
at whatever level the divider holds. A fix is a weak keeper on x and y, or a
divider that stops with FB low.

Oscillator ring. While EN was low only the first stage was held (high), and
stages 2 to 5 sat between two off devices where leakage put them, so the
inverters on the ring nodes conducted (24.9 uA at tt and 45.9 uA at ff,
-40 C in the top level). Every ring node is now held while EN is low, and
the oscillator draws 0.02 to 9.5 uA in the table above.

Oscillator reference. In the first drift-compensated oscillator, EN low only
pulled q up and x down through 0.5 um devices. The reference's own loop (Xpb
raises y, Xr2 holds q low) won against them: the oscillator alone with its
off inputs at ff, 1.14 V, 125 C drew 773 uA (schematic) with q at
0.55 V, x at 0.38 V and y at 0.71 V, so Ifix and Isub ran as in operation. A
transient that ran the oscillator for 0.3 us and then cleared EN kept that
state (589 uA with the divider and output buffer as loads). The oscillator now
opens the loop with Xenr in series with Xrr and pulls y down with Xofy, and the
same DC run reads q at 1.13 V and y at 0 V.

## Notes on the run

The operating point of the off state is not unique: the dynamic nodes above
and the oscillator's reference each have more than one DC solution, and two
runs of the same netlist that differ only in their ammeters reached different
currents. The transient from power-up is the state that the die reaches, but
the nodes held by leakage alone still drift after 50 us, and more slowly the
colder the die.

The comparators' SR latches see both reset nodes low while EN is low and hold
their state. The operating point starts them with q low, but where gmin or
source stepping takes over it can still land on their metastable point (q and
qb near 0.6 V). The log then names the latch, and part of the monitor's share
is drawn by a state that no die holds.

With the extracted detector and pump the transient from power-up stops with a
time step too small at the hot corners, and with their schematics it runs
through. The operating point converges there, so the figure stands.
