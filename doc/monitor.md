# Duty-cycle monitor

The monitor averages CLK_OUT with two rppd and cap_cmim poles and compares the
average with 45 % and 55 % of vdd, taken from an rppd ladder. Two StrongARM
comparators decide once a reference cycle, on each rising edge of REF_CLK.
MON_LO is high while the average lies above the 45 % tap and MON_HI while it
lies above the 55 % tap. The logic reads the pass flag as MON_LO and not
MON_HI, and changes duty_pass after 16 agreeing samples (`doc/control.md`).

```
CLK_OUT ---+--- clock path ---> avg_lo ---> strongarm lo, INP ---> MON_LO
           +--- clock path ---> avg_hi ---> strongarm hi, INP ---> MON_HI
VDD -[EN]- ladder, 45 % tap --- tap path ---> ref_lo ---> strongarm lo, INN
VSS -[EN]-         55 % tap --- tap path ---> ref_hi ---> strongarm hi, INN
REF_CLK ---> both comparators
```

Every path has the same shape: about 101 k of rppd, 0.2 pF, one 14.5 k unit
and 2 pF on the comparator's input. Each comparator input has its own path, so
a comparator's kick lands on two matched nodes and stays common mode, and the
other comparator's kick never reaches it. This answers finding 8 of the design
review.

| cell | file | ports |
|---|---|---|
| monitor | `analog/monitor.spice` | VDD VSS EN CLK_OUT REF_CLK MON_LO MON_HI |
| monfilt | `analog/monfilt.spice` | VDD VSS EN CLK_OUT AVG_LO REF_LO AVG_HI REF_HI |
| strongarm | `analog/strongarm.spice` | VDD VSS EN CLK INP INN OUT (OUT high while INP is above INN) |

`monitor` is a level above its two cells. Decks read it as text, and
`benches/spicerun.py` leaves it out of the block netlist, as it does the top.

## Filter and ladder

The 2 pF on each comparator input set the filter's speed. The clock paths
dissipate vdd^2 D (1 - D) / R in their first resistor, so at about 3.5 uW a
path the dominant pole is near 250 ns (63 % of a one-point step in 248 ns, 99 %
in 1.13 us at typical). The 0.2 pF and the last unit take the 500 MHz triangle
on the middle node down to about 0.2 mV at the comparator's input.

The clock paths use 0.5 um wide units, whose parasitics load CLK_OUT with
about 5.5 fF a path at 500 MHz. The tap paths use the ladder's own 1 um unit and two units make up the
clock path's 101.7 k within 1.3 %, because the ladder seen from either tap is
0.45 x 0.55 x 289 k = 71.5 k.

The ladder is 20 equal units, 9 above the 55 % tap, 2 between the taps and 9
below the 45 % tap, so that the contacts and heads of every unit cancel in the
ratio. Its 1120 um2 give a tap spread of 0.37 to 0.42 mV (1 sigma, 20 samples).
EN opens a pmos switch at the top and an nmos switch at the bottom, each about
100 ohm, which move the taps by under 0.16 mV.

`benches/monfilt_check.sp` holds the cell alone with 15 fF on each output. You
run it with `build/venv/bin/python -m benches.rundeck benches/monfilt_check.sp
--corner CORNER`. Figures from the schematic:

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| 45 % tap less 0.45 vdd (mV) | -0.055 | -0.060 | -0.015 |
| 55 % tap less 0.55 vdd (mV) | -0.139 | -0.157 | -0.090 |
| ladder power (uW) | 4.98 | 4.00 | 6.15 |
| input capacitance at 500 MHz (fF) | 12.8 | 12.4 | 13.2 |
| one-point step at avg_lo, 63 % (ns) | 248 | 305 | 200 |
| one-point step at avg_lo, 99 % (ns) | 1133 | 1395 | 912 |
| supply current with EN low (nA) | 0.25 | 2.26 | 0.11 |

## Comparator

The input pair is pmos, because the kit's pmos mismatch is 2.2 mV um against
3.9 mV um for the nmos. The pair's drains and the latch nodes reset to VSS
while REF_CLK is low, and the winning side rises during evaluation. A NAND of
REF_CLK and EN makes the internal clock, so a disabled comparator holds its
last decision and draws leakage only. The SR latch of two NOR gates holds the
decision through the reset phase.

Each pair's share of the offset was found by shifting one device's gate by
10 mV through a series source (on a copy of the cell in a build folder, not in
the project) and reading the move of the trip on a slow ramp. With the kit's
threshold spread for each device this gives:

| pair | size | threshold spread (1 sigma, one device) | weight | share of the offset (1 sigma) |
|---|---|---|---|---|
| input pmos | 12 um / 1.5 um, 6 fingers | 0.52 mV | 1 | 0.73 mV |
| cross-coupled pmos | 2 um / 0.5 um | 2.2 mV | 0.09 | 0.28 mV |
| cross-coupled nmos | 1 um / 0.5 um | 5.5 mV | 0.08 | 0.62 mV |
| drain resets | 0.5 um / 0.13 um | 15 mV | 0.01 | 0.2 mV |

The sum is about 1.0 mV (1 sigma). The tail is weak (1 um at L = 0.5 um) so
that the tail node settles low and the pair integrates at a higher gm/ID. With
a 2 um, L = 0.26 um tail the drain resets weighed 0.07, because the pair's
channel charge pulled its drains about 0.4 V below VSS and turned the reset
devices on backwards.

`benches/strongarm_offset.sp` ramps one input past the other at the 45 %
level and times decisions 50 uV either side of the trip. You run it with
`benches/rundeck.py` as above. Figures from the schematic, for one comparator:

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| offset, no mismatch (mV) | -0.06 | -0.05 | -0.07 |
| decision of 50 uV, rising (ns) | 4.70 | 6.44 | 3.38 |
| power (uW) | 10.9 | 8.6 | 14.3 |

At the 55 % level the pair sees less gate drive, and a 100 uV decision took
8.3 ns at the slow corner on the sizing copy. The high phase of REF_CLK is
10 ns long, and a decision that has not resolved by the reset leaves the SR
latch at its last state.

## Bench

`benches/monitor_bench.py` is the command bench `monitor` in
`signoff/dobrix.toml`. It drives the monitor as the top level does. The
reference comes from a 50 ohm source with 100 ps edges into the reference
buffer, whose REF_CLK clocks the comparators beside a 10 fF logic load. The
clock comes from a 60 ps source through 100 ohm and a copy of the ring's
output inverter into the output buffer, which drives 200 fF and the monitor on
CLK_OUT. The monitor has its own supply, and its CLK_OUT pin sits behind a
0 V ammeter, so its power can be read apart from the buffers'. Every run holds
the reference buffer, output buffer, comparators and filter as transistors and
kit passives (schematic).

The filter needs about 1 us to settle after a change of duty cycle, and one
microsecond of this deck costs about 2.4 CPU-min. A ramp up and down through
each threshold would take several microseconds a threshold. The bench
therefore steps the duty cycle in short runs that start from the filter's
settled state.

1. A short run and then a two-decision run at 50 % read CLK_OUT's duty at
   vdd/2 and its mean level, the source's offset from CLK_OUT, the power over
   one reference period, the kick and the ripple.
2. Each step sets the source's width and starts with every node of the clock
   paths at CLK_OUT's mean, predicted by a line through the steps so far. The
   tap paths start from the operating point. The run starts halfway through a
   low phase of CLK_OUT, where the ripple crosses its mean.
3. The step reads its own CLK_OUT duty and mean over its whole cycles. A step
   whose start lies more than 0.25 mV from that mean runs again from it.
4. One decision is read 11 ns after the REF_CLK edge, where the SR latch holds
   it through the reset.
5. The search steps 0.25 points from the threshold, doubling away from it
   until the pass flag changes, then halves the bracket down to 0.04 points.
   The trip is the middle of the last bracket, in CLK_OUT's measured duty.

The settled state is exact for this filter, because no DC current flows into
a comparator's gates, so each path settles to CLK_OUT's mean. The kick is what
a short run leaves out: its steady pattern builds up over the filter's time
constant. `benches/monitor_bench.py --kick` holds each comparator's clock input
0.3 mV above its tap for 120 reference cycles and reads what the kicks leave
at a decision over the last 40 (schematic):

| corner | low comparator (mV) | high comparator (mV) |
|---|---|---|
| tt_1v20_25c | -0.15 | -0.19 |
| ss_1v14_125c | -0.16 | -0.20 |
| ff_1v26_m40c | -0.11 | -0.17 |

At balance the kick leaves under 0.2 mV, 0.02 points. The decisions there
alternate, so the kick acts against the last decision and gives no
hysteresis. Away from balance the matched paths keep the kick common mode.
The comparator inputs then sit about 8 mV below the clock's mean at each
decision (the readout picture under Results), on both inputs alike.

The bench prints, with `trip_error_pts` last:

| figure | meaning |
|---|---|
| clk_out_duty_pct | CLK_OUT's duty at vdd/2 with the source at 50 % |
| edge_offset_pts | CLK_OUT's mean over vdd, less its duty at vdd/2, in points, at 50 % |
| tap_lo_error_mv, tap_hi_error_mv | ladder taps less 0.45 vdd and 0.55 vdd |
| offset_lo_mv, offset_hi_mv | the comparator's input difference at its decisions either side of the trip |
| kick_mv | largest move of avg_lo during the first evaluation |
| kick_residue_lo_mv, kick_residue_hi_mv | change of the input difference from the first decision to the second, at 50 % |
| ripple_mv | avg_lo peak to peak over the two clock cycles before a decision, trend removed |
| input_cap_ff | the monitor's input capacitance at CLK_OUT at 500 MHz (small signal) |
| monitor_supply_uw, monitor_clock_input_uw, monitor_power_uw | the monitor's supply power, the power it draws from CLK_OUT, their sum, at 50 % |
| trip_low_pct, trip_high_pct | duty at which the pass flag changes at each threshold |
| resolution_pts | the wider of the two last brackets |
| steps, simulator_cpu_minutes, run_minutes | the run's cost |
| trip_error_pts | the larger distance of the trips from 45 % and 55 % |

You run one corner with `make monitor CORNER=ss_1v14_125c`, or under signoff
with `signoff sim signoff/dobrix.toml monitor --corner ss_1v14_125c --samples
0`. Each run also writes `steps.json`, every step's duty, mean and decisions,
in its folder. `tests/test_monitor.py` checks the measurements on synthetic
waveforms, on a stand-in pair of comparators, and on the recorded steps of the
typical run (`tests/cases/monitor_search_tt.json`).

## Results

The corner figures come from `signoff sim signoff/dobrix.toml monitor --corner
CORNER --samples 0 -j 1`, one run a corner, and the mismatch figures from
`signoff sim signoff/dobrix.toml monitor --corner tt_1v20_25c -j 3`, which ran
the 20 fixed-seed samples. All are from the schematic.

| figure | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| trip_low_pct | 45.134 | 45.164 | 45.076 |
| trip_high_pct | 55.120 | 55.154 | 55.052 |
| trip_error_pts (at most 1) | 0.134 | 0.164 | 0.076 |
| resolution_pts | 0.030 | 0.035 | 0.031 |
| edge_offset_pts | -0.116 | -0.156 | -0.047 |
| offset_lo_mv, offset_hi_mv | 0.26, 0.16 | 0.14, 0.12 | 0.40, 0.15 |
| ripple_mv | 0.23 | 0.16 | 0.38 |
| input_cap_ff | 12.8 | 12.4 | 13.1 |
| monitor_supply_uw | 22.7 | 18.2 | 29.2 |
| monitor_clock_input_uw | 12.3 | 10.0 | 14.9 |
| monitor_power_uw | 35.1 | 28.2 | 44.0 |
| simulator_cpu_minutes | 0.34 | 0.34 | 0.33 |

Both trips sit above their thresholds by about the edge offset. CLK_OUT's
edges are not mirror images, so its mean lies 0.05 to 0.16 points of vdd below
its duty at vdd/2, and the average reaches a tap at a slightly higher duty. No
trim acts on this.

Over the 20 samples at typical, trip_error_pts runs from 0.074 to 0.355 points
(worst at sample 19: 45.355 % and 55.022 %). The comparators' offsets in place
run from -2.36 to 2.99 mV (1.27 mV and 1.22 mV, 1 sigma), under the 4 mV of
the comparator's budget in every sample. Each run took 0.32 to 0.43 CPU-min.

The monitor's input capacitance at CLK_OUT is 12.4 to 13.1 fF (12.38, 12.78
and 13.14 fF at ss, tt and ff). The benches that hold the ring without the top
level carry the filter cell itself on CLK_OUT, and where a bench's netlist
lacks it, a capacitor of that corner's value. Driving it
costs the output buffer about 9 uW (C vdd^2 f at typical), which the bench's
power figures leave out. At typical the filter takes 17.3 uW (ladder and clock
paths) and each comparator about 9 uW, within the 20 uW that each block is
budgeted.

### Crossings

`build/venv/bin/python -m reports.crossings --blocks monitor --processes 3` ran
the bench at the eight crossings (schematic, 0.32 to 0.37 CPU-min a run).
Every case passes the monitor_trip limit.

| crossing | CLK_OUT at 50 % (%) | edge offset (points) | low trip (%) | high trip (%) | power (uW) | trip error (points) |
|---|---|---|---|---|---|---|
| ss_1v14_m40c | 50.27 | -0.154 | 45.168 | 55.132 | 26.5 | 0.168 |
| ff_1v14_125c | 50.37 | -0.018 | 45.043 | 55.022 | 36.0 | 0.043 |
| ss_1v14_125c_bcs | 50.16 | -0.159 | 45.163 | 55.156 | 30.0 | 0.163 |
| ff_1v26_m40c_wcs | 50.35 | -0.050 | 45.077 | 55.052 | 41.7 | 0.077 |
| sf_1v14_m40c | 50.48 | -0.043 | 45.072 | 55.057 | 31.3 | 0.072 |
| fs_1v14_m40c | 50.26 | -0.156 | 45.166 | 55.153 | 28.9 | 0.166 |
| tt_1v26_m40c | 50.36 | -0.112 | 45.137 | 55.118 | 39.5 | 0.137 |
| tt_1v14_125c | 50.32 | -0.108 | 45.135 | 55.124 | 31.8 | 0.135 |

The crossings page (`doc/crossings.md`) holds the same cases beside every other block's.

### Readout run

`doc/monitor_readout.md` holds the continuous transistor run at 44, 50 and
56 % and its readout by the logic.

![Readout run](monitor.png)

The picture is drawn by `benches/monitor_bench.py --plot doc/monitor.png
--folder build/runs/monitor/readout` from that run's raw file (typical,
schematic). It shows each comparator's inputs at its decisions. The taps sit
about 8 mV below 45 % and 55 % of vdd there, and the averages by as much below
CLK_OUT's mean, because the kick's steady pattern shifts both inputs of a
comparator alike.

## Design notes

Each design failure met on the way, with its cause and its fix.

**Comparator offset of about 2 mV (1 sigma).** The first comparator, with an
8 um by 1.5 um input pair, gave -2.9 to 4.9 mV over 20 samples at typical (the
sizing copy, schematic). The latch pairs and the drain resets carried most of
it: weights of 0.16 and 0.14 on small latch devices, and 0.06 on reset
devices whose threshold spread is 15 mV. The weak tail removed the resets'
share, the latch devices were sized from their weights, and the pair grew to
18 um2 (about 1.0 mV, 1 sigma, on the schematic).

**Decisions of 7 ns at typical.** Long latch devices (nmos 1 um by 2 um,
pmos 3 um by 1 um) cut their weights, but loaded the latch nodes so much that
a 100 uV decision took 7 ns at typical, too close to the 10 ns high phase for
the slow corner. Latch devices at L = 0.5 um keep the weights near
0.09 and decide in 4.7 ns.

**Time step too small in the offset ramp.** With mismatch, the first offset
ramp stopped at a regeneration with a 0.5 ns maximum step. The decks keep
0.2 ns.

**Decisions read too early.** The first bench read each decision 2 ns after
its edge and took an unresolved latch as the decision. It now reads 11 ns
after the edge, after the reset, where the SR latch holds the decision.

**A reset kick before the first decision.** A first bench started with
REF_CLK high, so that the comparators passed through a reset before their
first decision. The operating point then held the evaluation's gate charge,
and the reset at 0.2 ns kicked both inputs of a comparator by -20 mV, which
decayed over the filter's 250 ns. Each step now starts with the comparators
in reset.

**CLK_OUT's mean 0.1 point low at 50 steps a cycle.** At a 40 ps maximum step
the simulated CLK_OUT read 1.2 mV low in mean and 0.05 points low in duty
against 200 steps a cycle. At 100 steps a cycle both agree with 200 within
0.01 points, for 5 % more CPU time.

**A slow filter against the run budget.** The 2 pF on each input and about
3.5 uW in each clock path put the filter's pole near 250 ns, so the ramps
first planned for the bench would have cost about 10 CPU-min a threshold
(estimated from the deck's 2.4 CPU-min a microsecond). The
bench steps from the settled state instead, and `--kick` covers the kick's
steady pattern that the short steps leave out.

## Not run

No layout of the monitor exists, so every figure here is from the schematic
with estimated wire loads. The ring-only benches (oscillator, drift, buffer
and the loop bench's ring runs) carry the monitor's filter cell on CLK_OUT,
the ring alone in `signoff/vco.toml` and the jitter estimate's edge paths a
capacitor of the input's value at the corner, and the whole decks of the loop
and whole benches hold the monitor itself.
