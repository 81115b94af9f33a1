# Cold start with the RTL in the loop

The whole transistor deck starts cold at typical (tt_1v20_25c) with N = 10,
and the logic in the loop is its own RTL (`rtl/*.sv`, unchanged) running in
Icarus inside ngspice's d_cosim. The run goes from power-up through the
enabling write, the band search and the release of PRESET to the lock flag.
It stands outside CI. Its figures come from the extracted detector, pump,
ring, divider and output buffer, the schematic of every other block, and the
RTL.

## Running it

```
make cold-start
```

runs `build/venv/bin/python -m benches.cold_start --folder build/runs/cold_start --plot doc/cold_start_tt_n10.png`
after `make layout`. The run folder holds the deck (`cold_start.sp`), the
compiled logic and a copy of its sources (`rtl/`), ngspice's log, the raw
file and the logic's own record of the run (`cold_start_events.txt`: the
enabling write, each trial's code and count, each lock window's sum, and every
change of EN, PRESET, BAND, lock and the frequency count). The script fits the
model at the same corner beside the deck, so two ngspice processes run at
once, each on one thread, and it prints both cold starts side by side.
`--proof` stops the deck 24 reference cycles after the enabling write, without
the model, which is enough to check d_cosim and the ring's start.

## The deck

The analog side is the top level as the benches' whole deck builds it: a
supply ramp to 1.2 V in 100 ns, the 50 MHz reference from 150 ns with 100 ps
edges through 50 ohm, 200 fF on CLK_OUT and 10 fF on each logic input. The
time step is at most 40 ps (50 steps of a 500 MHz cycle), with trap.

The logic runs in the wrapper `benches/cold_start_ctrl.sv`, which has one
input vector and one output vector and a 1 ps timescale, because d_cosim maps
the ports by order. The wrapper pulls the reset low at 1 ps, releases it after
the third REF_CLK edge and writes CTRL = 0x17 (enable, automatic band,
N = 10, relock) at the seventh edge, which is edge 0 of every figure below.
Five cycles after the lock flag, a failed search or 600 cycles, it raises a
done bit on which ngspice stops.

| bridge | signals | setting |
|---|---|---|
| adc_bridge, analog to logic | REF_CLK, FB_CLK, CNT_CLK, MON_LO, MON_HI, SLIP_UP, SLIP_DN | threshold 0.6 V, delays 1 ps |
| dac_bridge, logic to analog | EN, PRESET, BAND[2:0], NSEL[1:0], ICP[1:0], lock, lol, search_fail, done | 0 to 1.2 V, edges 50 ps |

Note that ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices.
The deck sets `xtrtol=7` so that its steps are those of the whole deck: on the
proof run it cut the CPU time from 6.23 to 3.94 CPU-min with the same CNT_CLK
counts.

The model's cold start is `model.sequencer.cold_lock` on the blocks measured
at the same corner (`blockmeas.measure_blocks`: R 24.84 k, C1 17.48 pF, C2
with the control node's load 0.679 pF, detector overlap 154 ps, divider delay
456 ps, bias settled 0.165 us after EN), with edge 0 at the enabling write.

## Results

The loop locks in band 3 on the same edge as the model. The trials, the
release and both lock windows fall on the same reference edges, and the
counts agree but for the first trial, which reads 76 against the model's 75.

| figure | transistors with the RTL | model |
|---|---|---|
| trials (code: count, target 80) | 4: 76, 2: 91, 3: 83 | 4: 75, 2: 91, 3: 83 |
| trial ends (reference edge) | 53, 89, 125 | 53, 89, 125 |
| band held | 3 | 3 |
| PRESET released (edge) | 126 | 126 |
| lock windows (edge: sum, target 160) | 265: 160, 329: 160 | 265: 160, 329: 160 |
| lock flag (edge) | 329 | 329 |
| lock time from the enabling write | 6.580 us | 6.580 us |

In the transistor run EN rises at 0.2912 us, 21 ns after the write, and the
lock pin crosses mid-supply at 6.8512 us, 6.560 us after EN. At lock the
control node averages 0.5208 V over the last two windows, and the phase error
at the detector lies between 26.8 and 28.2 ps over the last 32 cycles.

![Control voltage and CNT_CLK count against time](cold_start_tt_n10.png)

The upper panel shows the control node and C1: PRESET holds them at its level
from EN until the release (dotted line), and the loop settles to 0.52 V well
before the lock flag (solid line). The lower panel shows the CNT_CLK edges over
the last 32 reference cycles, the count a trial takes, with the RTL's trial
counts and the model's.

The run was made twice, with the same figures to the last digit: once with
the RTL before the cuts for the logic's power (commit 4f552e3), and once with
the RTL as it now stands, with the 4-bit Gray counter and only the two
bracketing trial counts kept. The plot is from the second.

## CPU time

The cold start simulates 6.97 us and took 43.07 CPU-min (6.18 CPU-min a
simulated microsecond) in ngspice with Icarus in the same process, and 42.59
CPU-min with the committed RTL. The model's block fit beside it took
2.57 CPU-min. The proof run (0.77 us, 24 cycles after the write) took
3.94 CPU-min.

| run | folder | simulated | CPU-min |
|---|---|---|---|
| proof, d_cosim and the ring's start | build/runs/cold_start/proof | 0.771 us | 3.94 |
| cold start, RTL as it now stands | build/runs/cold_start/tree | 6.971 us | 43.07 |
| cold start, RTL of commit 4f552e3 | build/runs/cold_start/head | 6.971 us | 42.59 |
| model's block fit | build/runs/cold_start/tree/blocks | | 2.57 |
