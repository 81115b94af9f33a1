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

Two groups of nodes are held by nothing but the leakage of off devices: the
loop filter's control node, C1 and preset divider (PRESET closes the preset
switches, but both divider legs are off), and the monitor's ladder, taps and
comparator inputs (both ladder switches open). Each settles where the
leakage into it balances the leakage out, 0.3 to 0.9 of the supply over the
corners, and no device behind them conducts, so the IP draws leakage only. The supply stays up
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

The supply current comes from the DC operating point. Newton starts from the
rest state that the logic's outputs and the blocks' EN-low pulls define,
written in the bench for every block with its reason, and gmin and source
stepping are off, because both restart from zero and drop that guess. A
source holds one node of each leakage-held group and is moved until it
carries at most 1 pA, which leaves the group at its own DC level. A
transient from power-up (supply and held inputs ramped in 100 ns with EN low,
10 ns largest step, averaged over the last 2 us of 50 us) runs beside it as a
check and is printed as `power_up_current_ua`. The figures come from the
transient instead, and the log says why, where the operating point fails or
finds a static latch within a fifth of the supply of balance. A negative
supply current from either run, or the two more than 5 % apart, is an error.
A separate small deck starts both comparator latches with q high and checks
that EN's pull flips them.

You run it at one corner with

    build/venv/bin/python -m benches.off_bench --corner CORNER

It prints `supply_current_ua`, each block's `NAME_current_ua` and the CPU
time, and exits non-zero when a simulation fails or a figure is missing. Its
measurements are tested in `tests/test_off.py`.

Figures from the schematic with the extracted detector, pump, ring, divider
and output buffer, each from the command above at its corner on commit
cc9c727 with the bench as it is now. The clean-clone CI run of commit
fbce0f3 printed 0.0939 / 1.191 / 0.0375 uA at tt / ss / ff. No row of the specification holds the off
current, and `signoff run` runs only the benches that its rows use, so CI
runs the three corners from `make test`, beside the project's tests and before
the sign-off runs, and prints each corner's log whole. `make off` adds
ff_1v14_125c. The configuration keeps the bench as `off`, for `signoff sim
signoff/dobrix.toml off`.

| corner | from | supply (uA) | oscillator (uA) | bias (uA) | charge pump (uA) | divider (uA) | output buffer (uA) | 50 us after power-up (uA) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_25c | operating point | 0.0939 | 0.0733 | 0.0103 | 0.0038 | 0.0018 | 0.0013 | 0.0928 | 0.95 |
| ss_1v14_125c | operating point | 1.191 | 0.973 | 0.121 | 0.051 | 0.0098 | 0.0071 | 1.181 | 0.86 |
| ff_1v26_m40c | operating point | 0.0376 | 0.0232 | 0.0016 | 0.0033 | 0.0027 | 0.0017 | 0.0375 | 0.85 |
| ff_1v14_125c | operating point | 11.67 | 9.48 | 0.64 | 0.38 | 0.32 | 0.21 | 11.66 | 3.01 |

The other blocks' shares are in each run's log. The pump's
share at tt is higher than the transient's (0.0011 uA), because in the
operating point the filter sits at its leakage balance rather than near 0 V
where power-up leaves it. Before, the operating point found no solution at
tt_1v20_25c (NaN from the first Newton iterations, then gmin and source
stepping failed), and at ss_1v14_125c only ngspice's transient operating
point finished, at -2.90 uA with the ladder at 0.38 V against its 1.00 V at
rest, so both corners fell back to the transient (0.0929 and 1.1804 uA in the
clean-clone CI run of commit 1b1f9d0). At ff_1v14_125c one held level out of
eleven failed and converged 1 mV away, which the bench does by itself.

The figure grows with temperature by two orders of magnitude, as leakage
does, and the oscillator, with the widest devices, draws most of it.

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
balance, whose share would not be leakage. No run above named one; the
latch check deck now holds the flip from q high. The bench
started the latches with q low until the ring was drawn. The extraction moved
the operating point at ff_1v26_m40c into a latch holding q high against its
pull on qb, 197.3 uA in all, while the transient from power-up read
0.038 uA (clean-clone CI run of commit 6a384fe), which showed that a latch
left in that state by a running monitor keeps fighting.
