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
| oscillator | V-to-I paths and the fixed-current reference open, every ring node held, ring stopped with its output high |
| loop filter | control node and C1 on the preset switches, preset divider off (gated by EN) |
| charge pump | every leg off, the down bias diode's cascode shorted (PRESET) |
| reference buffer | detector path gated by EN, so REF stays low; REF_CLK follows REF_IN for the logic |
| detector | both clocks low, each flop's y node held by its keeper in whatever state the flop stopped |
| divider | input gated by EN, so its clock stops low, every dynamic node held low, FB, FB_CLK and CNT_CLK low |
| output buffer | input held high by the ring |
| monitor | ladder switches open, both comparators in reset, each SR latch held with its output low |

No node is left floating, so the IP draws leakage only. The supply stays up
and the logic keeps running on REF_CLK. While the reference runs, the
reference buffer's REF_CLK path switches with it, and its switching current
comes on top of the figures below, which are taken with REF_IN held low.

## Off current

`benches/off_bench.py` holds the whole top level with the inputs that the logic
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

    build/venv/bin/python -m benches.off_bench --corner CORNER

It prints `supply_current_ua`, each block's `NAME_current_ua` and the CPU
time, and exits non-zero when a simulation fails or a figure is missing. Its
measurements are tested in `tests/test_off.py`.

Figures from the schematic with the extracted detector and pump, each from
the command above at its corner. No row of the specification holds the off
current, and `signoff run` runs only the benches that its rows use, so CI
runs the three corners from `make test`, beside the project's tests and before
the sign-off runs, and prints each corner's log whole. `make off` adds
ff_1v14_125c. The configuration keeps the bench as `off`, for `signoff sim
signoff/dobrix.toml off`.

| corner | from | supply (uA) | oscillator (uA) | divider (uA) | detector (uA) | charge pump (uA) | bias (uA) | monitor (uA) | 50 us after power-up (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_25c | transient (a) | 0.092 | 0.075 | 0.0018 | 0.0010 | 0.0010 | 0.010 | 0.0011 | 0.092 |
| ss_1v14_125c | operating point | 1.19 | 0.97 | 0.0098 | 0.0067 | 0.050 | 0.12 | 0.012 | 1.18 |
| ff_1v26_m40c | operating point | 0.037 | 0.025 | 0.0029 | 0.0017 | 0.0020 | 0.0016 | 0.0011 | 0.038 |
| ff_1v14_125c | operating point | 11.56 | 9.47 | 0.32 | 0.18 | 0.41 | 0.64 | 0.15 | 11.58 |

The table's rows come from the runs before the slip detector was added.
With it, in the clean-clone CI run of commit 44df1e9, the three corners drew
0.093 / 1.19 / 0.038 uA at tt / ss / ff (0.0932, 1.1931 and 0.0379 uA), of
which the slip detector took 0.0009 / 0.0032 / 0.0014 uA; ff_1v14_125c was
not run again. With the pump's clamp amplifiers, in the clean-clone CI run of
commit 1f08656, they drew 0.0934 / 1.1957 / 0.0394 uA. The bench now takes
the transient from power-up instead of an operating point whose supply
current reads negative: one such solution (-3.94 uA at ss_1v14_125c, with the
oscillator at -3.60 uA) came up in a run outside CI while the pump changed.
With the drawn ring and the comparators' stronger off pull, in the
clean-clone CI run of commit 822ded1, they drew 0.0929 / 1.1804 / 0.0379 uA,
the first two from the transient, and `make off` on the same netlists read
11.69 uA at ff_1v14_125c, 9.48 uA of it in the ring.

(a) At tt_1v20_25c the operating point does not converge: the first Newton
iterations give NaN, and gmin and source stepping fail. The transient from
power-up runs through, and where both run they agree within 3 %.

The figure grows with temperature by two orders of magnitude, as leakage
does, and the oscillator, with the widest devices, draws most of it. Each
run took 0.6 CPU minutes, and 2.5 at tt_1v20_25c, where the failed operating
point costs 1.8.

## Faults found

The first run of this bench found the IP far above leakage at every corner:
109 uA at ss_1v14_125c, 379 uA at ff_1v26_m40c and 346 uA at ff_1v14_125c,
with no figure at tt_1v20_25c. Each cause was a node that nothing held while
the IP was off, and each is fixed in the block named (design notes, by
block).

| block | cause | share before (uA) | fix |
|---|---|---|---|
| divider | TSPC nodes floating once the ring stopped | 70 to 218 | input NAND with EN, dynamic nodes pulled low |
| detector | y floating with the clock low, x with the clock high | up to 49, and 66 at tt 50 us after power-up | keeper on y, REF held low by the reference buffer |
| charge pump | down bias diode's cascode off, vbn floating up | 13 to 18 | cascode shorted while PRESET is high |
| monitor | SR latches balanced in the operating point | 36 to 116 | qb held high while EN is low |
| oscillator | ring stages between two off devices, reference loop running | 25 to 773 | every ring node held, the reference's loop opened |
| monitor | an SR latch left with q high: the 0.3u pull on qb lost to the NOR's 0.5u nmos | 197 at ff_1v26_m40c, both comparators | the pull on qb is 2 um and flips the latch |

## Notes on the run

The detector's flops hold either of their states with both clocks low, so the
operating point can find a flop reset or fired. Both states draw leakage only
(0.25 uA at most for the extracted detector alone, at ff_1v14_125c). The
bench starts each comparator's latch with q high, the state that a running
monitor can leave and that EN must flip, and its log names a latch found near
balance, whose share would not be leakage. No run above named one. The bench
started the latches with q low until the ring was drawn. The extraction moved
the operating point at ff_1v26_m40c into a latch holding q high against its
pull on qb, 197.3 uA in all, while the transient from power-up read
0.038 uA (clean-clone CI run of commit 6a384fe), which showed that a latch
left in that state by a running monitor keeps fighting.
