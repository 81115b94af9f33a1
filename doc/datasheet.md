# dobrix datasheet

dobrix is the forwarded-clock PLL on the transmit side of a die-to-die link,
on IHP SG13G2 with the 1.2 V core devices. It multiplies a 50 MHz reference
by 8, 10 or 12 and forwards the 400, 500 or 600 MHz clock beside the data,
into a 200 fF driver load. The control logic searches the oscillator band,
flags lock and loss of lock, counts the output frequency, and reads a
duty-cycle monitor, so that the chip can check its own clock before the link
trains.

The loop is a type-II charge-pump PLL with a passive rppd and cap_cmim filter.
Its phase-frequency detector is two true single-phase-clock flip-flops that
reset each other directly, with no separate AND gate: each flop's reset stack
holds two series NMOS gated by UP and by DN, so reset fires only when both
outputs are high, and the overlap that removes the dead zone is one short
path, the same on both sides. No trim acts on phase or duty cycle, so every
offset below is untrimmed.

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

| block | function |
|---|---|
| reference buffer | separate inverter chains for the detector (REF) and for the logic and the monitor (REF_CLK) |
| detector | two TSPC flops with an UP-and-DN reset stack in each; drawn and extracted |
| slip detector | REF and FB each delayed about 1.1 to 1.5 ns through rppd and a gate capacitor, and two static flops that sample UPB and DNB at the delayed edges, for loss of lock |
| charge pump | source-switched unit legs, 3 + ICP0 + 2 ICP1 units from the bias, each off leg's source held at OUT by one of two clamp amplifiers so that no off leg leaks, off while PRESET; drawn and extracted |
| loop filter | R 13.5 k (rppd), C1 32 pF and C2 0.8 pF (cap_cmim), PRESET holds the control node and C1 at 0.475 vdd, the middle of the narrowest window |
| oscillator | five current-starved stages, a fixed and a control-proportional current, 3-bit graded cap_cmim bands (code 0 fastest); the fixed current's gate filtered by 450 k and 5 pF, the resistor shorted while PRESET is high; drawn and extracted |
| divider | TSPC /2, then /4, /5 or /6 and a retimed output; a second TSPC toggle gives CNT_CLK = VCO/4; drawn and extracted |
| bias | weak-inversion beta multiplier on rsil with start-up, enabled by EN |
| output buffer | tapered inverters into 200 fF; drawn and extracted |
| monitor | two rppd/cap_cmim poles on CLK_OUT, an rppd ladder at 45 % and 55 % of vdd with a matched filter on each tap, and two StrongARM comparators clocked by REF_CLK |
| control logic | start-up sequencer, band search, lock and loss of lock, frequency counter, monitor readout, registers |

## Ports

Analog top level (`analog/dobrix.spice`):

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V +/- 5 % |
| REF_IN | in | 50 MHz reference, 0 V to vdd, 100 ps edges through 50 ohm |
| CLK_OUT | out | forwarded clock into 200 fF |
| REF_CLK | out | buffered reference, to the logic and the monitor |
| FB_CLK | out | divider output |
| CNT_CLK | out | VCO/4, to the frequency counter |
| MON_LO, MON_HI | out | the average of CLK_OUT above 45 % and above 55 % of vdd, decided at each REF_CLK rising edge |
| SLIP_UP, SLIP_DN | out | high when the feedback edge lagged (SLIP_UP) or led (SLIP_DN) the reference edge at the detector by more than 0.78 to 0.84 ns at the last delayed edge |
| BAND0 to BAND2 | in | band code, 0 is the fastest band |
| NSEL0, NSEL1 | in | 00: N = 8, 01 (NSEL0 high): N = 10, 10 (NSEL1 high): N = 12 |
| ICP0, ICP1 | in | pump code: 3 units, plus one with ICP0 and two with ICP1 |
| PRESET | in | holds the control node and C1 at 0.475 vdd and the pump off, and shorts the resistor of the ring's fixed-current filter; the preset divider draws current only while EN is high too |
| EN | in | bias, oscillator, pump, filter preset and monitor on; with EN low these draw leakage only (see Powering down) |

Control logic (`rtl/dobrix_ctrl.sv`, clocked by REF_CLK with an asynchronous
active-low reset):

| port | direction | function |
|---|---|---|
| ref_clk, rst_n | in | 50 MHz clock, reset |
| fb_clk | in | divider output, not used by this version |
| cnt_clk | in | VCO/4 |
| mon_lo, mon_hi | in | monitor comparator outputs |
| slip_up, slip_dn | in | the slip detector's late samples |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register write port |
| reg_rdata[7:0] | out | register read data, registered |
| band[2:0], nsel[1:0], icp[1:0], preset, en | out | analog controls |
| lock, lol | out | flags, which also follow the reference watchdog on CNT_CLK |
| duty_pass, search_fail | out | flags |
| freq_count[11:0] | out | CNT_CLK cycles in 128 reference cycles |

## Registers

Reserved bits read 0 and are ignored on writes.

| address | name | reset | contents |
|---|---|---|---|
| 0 | CTRL | 0x16 | [0] enable, [1] automatic band, [3:2] ratio (00: N = 8, 01: N = 10, 10: N = 12), [4] relock |
| 1 | BAND | 0x04 | [2:0] manual code, [6:4] current code (read only) |
| 2 | PUMP | 0x00 | [1:0] pump code at N = 8, [3:2] at N = 10, [5:4] at N = 12 |
| 3 | STATUS | 0x00 | [0] lock, [1] loss of lock (write 1 to clear), [2] duty pass, [3] search failed, [4] ratio refused (write 1 to clear), [5] write refused (write 1 to clear), [6] reference lost (write 1 to clear), [7] slip (write 1 to clear) |
| 4 | COUNT low | 0x00 | freq_count[7:0]; reading it latches freq_count[11:8] (read only) |
| 5 | COUNT high | 0x00 | [3:0] the latched freq_count[11:8] (read only) |
| 6 | MON | 0x00 | [0] MON_LO, [1] MON_HI, synchronized (read only) |
| 7 | MARGIN | 0x07 | [4:0] band search margin in steps of 1/64 of 8 N |

A write to COUNT low, COUNT high or MON changes nothing and sets the
write-refused bit. A ratio code of 11 is refused: the whole CTRL write is
dropped, the old ratio stays, and the ratio-refused bit is set. Writes are
taken from the third REF_CLK edge after rst_n rises.

## Operation

### Start-up

You start the loop by writing CTRL with the enable bit, the ratio, and
usually the automatic band and relock bits: 0x13 starts N = 8, 0x17 starts
N = 10 and 0x1B starts N = 12. The sequencer then runs these steps:

1. EN rises, and the bias is given 16 reference cycles (0.32 us) to settle,
   which covers the 0.30 us that the bias needs at the slow corner (model bench, ss, N = 10, commit 09c6678). PRESET is
   held from reset on, so the control node and C1 sit at 0.475 vdd and the
   pump is off.
2. The band search counts CNT_CLK over 32 reference cycles for each trial
   code, after four cycles to settle, and compares the count with 8 N. It
   bisects the eight codes in three trials, or four when the target lies
   above code 1, keeps the last count above and below 8 N, and picks the nearer of the two codes
   that bracket the target.
3. PRESET is released on the chosen band, and ICP takes the PUMP code of the
   ratio.
4. After a hold-off of 75 cycles (1.5 us), CNT_CLK is counted in 64-cycle
   windows. Lock rises at the end of the second window in a row whose count is
   16 N within one count.

A cold start takes 6.58 us with three trials and 7.30 us with four.

If no code brings the target within the margin (MARGIN, reset to 10.9 % of
8 N), search_fail rises, the nearest code is held with PRESET on, and lock
stays low until you restart the sequence. If lock has not risen 459 cycles
after release, the search restarts once when relock is on, and search_fail
rises otherwise.

### Changing the ratio

Every accepted CTRL write that changes the ratio or the automatic-band bit
restarts the sequence from PRESET and the band search one cycle later,
because a band that holds one ratio's frequency cannot reach another's. So
does a BAND write of a new manual code while the automatic band is off. A
restart drops lock without setting the loss-of-lock bit. Clearing the enable
bit turns EN off, holds PRESET, and clears lock and search_fail at once.

### Lock and loss of lock

Loss of lock is armed only while lock is high. It drops lock and sets lol,
which stays set until you write 1 to its STATUS bit, and a second STATUS bit
gives the cause. With relock on, a fresh band search starts at once. With
relock off, the loop keeps running on its band, and lock can rise again
after two good windows. Two events cause it:

| cause | rule | STATUS bit | reaction time |
|---|---|---|---|
| slip | the slip detector's late sample high in 8 REF_CLK cycles of one 64-cycle window | 7 | about 33 cycles for a loop pinned 0.3 % off, 16 for 1.5 % |
| stopped reference | 16 CNT_CLK cycles without a reference edge | 6 | 20 CNT_CLK edges from the last reference edge at most, 0.16 to 0.22 us |

The slip detector samples UPB at the reference edge and DNB at the feedback
edge, each delayed by about 1.1 to 1.5 ns. A sample is high when the
feedback edge lags or leads by more than 0.78 to 0.84 ns at the three corners
(slip detector bench, schematic with the extracted detector and pump), far
beyond the static phase error. A 1 ns phase step of the reference in lock
raises four late samples and no loss of lock.

| slip detector figure | tt | ss | ff | limit in its bench |
|---|---|---|---|---|
| REF and FB delay | 1254 / 1274 ps | 1442 / 1466 ps | 1094 / 1101 ps | 700 to 1500 ps |
| threshold, UP side / DN side | 841 / 809 ps | 812 / 788 ps | 781 / 818 ps | 600 to 1300 ps |
| supply power, locked at 50 MHz | 10.3 uW | 8.9 uW | 12.8 uW | under 20 uW |
| supply current with EN low | 0.89 nA | 3.75 nA | 1.42 nA | under 50 nA |
| load on REF and FB / on UPB and DNB | 0.89 / 1.17 fF | 0.85 / 1.12 fF | 0.94 / 1.24 fF | under 2 fF, matched within 0.1 fF |

The figures come from `make slipdet` (the bench `benches/slipdet_check.sp`
at the three corners, run by `tests/test_slipdet.py`) on 2026-12-22, on the
slip detector's schematic with the extracted detector and pump. The logic's
testbench takes the bench's range, 0.6 to 1.3 ns, for the threshold.

With the reference stopped, the logic's REF_CLK registers stand still, so a
watchdog on CNT_CLK, which runs while the ring runs, drives lock low and lol
high directly at the pins. When the reference returns, the logic records the
loss in STATUS and reacts as for a slip, and a band search in progress starts
again. The lock windows themselves count 16 N within one count, so they can
see frequency only to 2.3 % at N = 8 and are used for lock alone.

### Powering down

You power the IP down by clearing the enable bit. EN then falls and PRESET
rises, which turns off the bias, the pump, the ring with its current
reference, the filter's preset divider and the monitor, and holds the
divider, the detector and the reference buffer's detector path in a defined
state. With REF_IN held low the IP then draws leakage only:

| corner | supply current with EN low (uA) |
|---|---|
| tt_1v20_25c | 0.094 |
| ss_1v14_125c | 1.23 |
| ff_1v26_m40c | 0.038 |
| ff_1v14_125c | 11.7 |

These come from `benches/off_bench.py` at each corner, schematic with the
extracted detector, pump, ring, divider and buffer (`doc/power_down.md`): the
three corners from `make test` in the clean-clone CI run of commit 314a90e,
the hot crossing from the same bench on commit cc9c727, outside CI and
before the ring's fixed-current filter. The
bench starts the monitor's latches in the state that a running monitor can
leave, which EN must flip. A running
reference adds the switching current of the reference buffer's REF_CLK path,
which the logic needs while the IP is off.
When you set the enable bit again, the preset brings the control node to its
level within the bias wait.

### Reading the frequency

freq_count holds the CNT_CLK cycles of each block of 128 reference cycles,
so the VCO frequency is freq_count x 1.5625 MHz: 400 MHz reads 255 or 256,
500 MHz 320 and 600 MHz 384. It is updated every 128 cycles. You read COUNT
low first and COUNT high next. Reading COUNT low latches the upper four bits
of the same count, so the two bytes always belong to one count, even when
freq_count updates between the reads.

### Checking the duty cycle

The monitor averages CLK_OUT and compares the average with 45 % and 55 % of
vdd once a reference cycle. The clock passes when MON_LO is high and MON_HI
is low. duty_pass (STATUS bit 2) changes only after 16 consecutive samples
disagree with it, so it follows a steady change 18 reference cycles later and
ignores a comparator that toggles near a threshold. The monitor's filter
settles to within 1 % of a step in about 1.1 us at typical (1.4 us at the
slow corner), so you read duty_pass once lock has risen, before the link
trains. MON gives the two raw comparator bits.

## Integration

### The macro and its model

For simulation inside your SoC, `views/dobrix_macro.sv` holds the control
logic's RTL (`rtl/*.sv`, as it is synthesised) around `dobrix_analog`
(`views/dobrix_analog.sv`), an event-driven real-number model of the analog
top with the ports of `analog/dobrix.spice` less the supplies. The model
follows the equations of the project's Python loop model: the band table and
the ring's frequency by monotone cubic interpolation, the detector with its
reset overlap, the pump's up and down currents for each code over the control
voltage, the filter's R, C1 and C2 solved in closed form between events, the
divider with its delay to FB_CLK, CNT_CLK at VCO/4 and the bias start after
EN. PRESET holds the control node at 0.475 vdd with the pump off, and EN low
stops the ring. It runs unchanged in Icarus (`-g2012`) and in Verilator
(`--binary --timing`), at a time precision of 1 ps or finer.

| port | direction | reset | function |
|---|---|---|---|
| REF_IN | in | | 50 MHz reference |
| CLK_OUT | out | low | forwarded clock, N x REF_IN |
| rst_n | in | | asynchronous reset, active low, of the logic |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | | register write port, sampled at REF_CLK rising edges |
| reg_rdata[7:0] | out | 0x00 | register read data, registered, of the address held over the previous edge |
| lock, lol, duty_pass, search_fail | out | 0 | flags, as STATUS bits 0 to 3 |
| freq_count[11:0] | out | 0 | CNT_CLK cycles in the last 128 reference cycles |

The registers and their reset values are those of the table under Registers.
Compile the macro with its parameter file's folder on the include path:

    iverilog -g2012 -I DIR -s example_top views/example_top.sv views/dobrix_macro.sv views/dobrix_analog.sv rtl/*.sv
    verilator --binary --timing -IDIR --top-module example_top views/example_top.sv views/dobrix_macro.sv views/dobrix_analog.sv rtl/*.sv

`views/example_top.sv` is a top to copy: a 50 MHz reference, reset, CTRL
written with 0x17 (N = 10, automatic band, relock), lock awaited, CLK_OUT's
period measured and the frequency count read from COUNT low and high. Assert
rst_n with a falling edge after time zero. The CNT_CLK counter takes its
reset from that edge while the ring is still off, so a reset held low from
time zero leaves the count unknown in simulation.

### Parameters for a corner

The model reads `dobrix_params.svh`, which you generate and never edit. Its
first lines name the generator, its source and the corner.

    make views CORNER=tt_1v20_25c

measures the blocks at that corner by transistor runs at N = 8, 10 and 12,
fits them as the model bench does, and writes
`build/views/tt_1v20_25c/dobrix_params.svh` (14.1 CPU-min of ngspice at
typical on commit 3883e02). The file is a build product and is not in the repository. A plant
file gives a fixed set instead:

    build/venv/bin/python -m views.params --plant tests/cases/synthetic_nominal.json --out DIR

The slip detector's threshold (950 ps), the output's duty cycle (50 %) and
the monitor's filter (248 ns) and decision time (4.7 ns) are nominal values
in `dobrix_analog.sv`, not fitted. The model has no noise, leakage, supply or
temperature drift.

### Timing for the integrator

| event | timing |
|---|---|
| first accepted register write | the third REF_CLK rising edge after rst_n rises |
| EN after the enabling CTRL write | the next REF_CLK edge |
| PRESET released | after the bias wait (16 cycles) and three or four search trials of 36 cycles |
| lock after the enabling write | 6.58 us with three trials, 7.30 us with four (model at every corner) |
| loss of lock on slips | about 33 cycles for a loop pinned 0.3 % off, 16 for 1.5 % |
| lock low and lol high after the reference stops | 20 CNT_CLK edges from its last edge at most, 0.16 to 0.22 us |
| freq_count | every 128 reference cycles (2.56 us), the count of the block just ended |
| duty_pass | 18 reference cycles after a steady change of the monitor's bits |

### Warnings

The model prints a line beginning `dobrix_analog: warning`, with the
simulation time and the values, when the reference asks for N times its
frequency and no band's table holds it, when the control node leaves the
measured range of the band in use (the ring is then held at the table's
end, and a short excursion during acquisition is normal for a corner's
table, which covers the control window only), and when NSEL is 11, which the
logic never sets.

### Checking the model against the loop model

The logic bench runs the same RTL around `dobrix_analog` and around the
Python loop model, both on the synthetic plant of
`tests/cases/synthetic_nominal.json`, and requires the same band and lock
times within 20 % at N = 8, 10 and 12. It also runs `example_top` in Icarus
and in Verilator, which must print the same lines.

| N | band, both models | lock after the enabling write, both models |
|---|---|---|
| 8 | 4 | 6.58 us |
| 10 | 3 | 6.58 us |
| 12 | 2 | 6.58 us |

The control voltage 64 cycles after lock agrees to 0.1 mV at each ratio. The
figures come from the logic bench in the clean-clone CI run of commit
abd707d (RTL in Icarus around both models, synthetic plant).

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.14 V to 1.26 V |
| junction temperature | -40 C to 125 C |
| reference | 50 MHz, 0 V to vdd, 100 ps edges (10 to 90 %) through 50 ohm |
| divide ratio | 8, 10 or 12 |
| output load | 200 fF on CLK_OUT |
| devices | sg13_lv_nmos and sg13_lv_pmos, rppd, cap_cmim |

The corners below are the specification's: typical (tt, 1.20 V, 25 C,
typical passives), slow (ss, 1.14 V, 125 C, worst-case passives) and fast
(ff, 1.26 V, -40 C, best-case passives). Mismatch figures come from 20
fixed-seed samples at typical.

## Results

Every figure below comes from the clean-clone CI run of commit 314a90e on
2026-12-24, from the bench named in each row, unless its row names another
commit. "Extracted pair" marks the
benches that simulate the detector and pump from their extracted layout
(capacitance only), "extracted ring" those that simulate the ring from its
extraction with each device's fingers merged, with the extracted divider and
output buffer, "extracted buffer" the monitor bench's output buffer, and
"extracted" those that hold all five drawn blocks. The other analog blocks,
the monitor among them, are schematics with estimated wire loads. Model figures come from the
edge-by-edge model fitted at each corner to the blocks as the benches
simulate them, and the flow figures from the routed logic. Stretch rows gate
nothing.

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

A band that the search picked stays usable while the die warms or cools over
-40 to 125 C and while its supply moves over 1.14 to 1.26 V: the drift rows
leave at least 75 mV between the control voltage and the window's edge
(supply row at the slow corner) and 72 mV for temperature (typical). A die
searched cold at 1.26 V that warms to 125 C while its supply sags to 1.14 V
kept 119 / 130 / 133 mV at tt / ss / ff before the fixed current was filtered
(drift bench with `--combined`, extracted ring, `doc/drift.md`, not run
again since); no row holds that case. At a fixed control
voltage the ring moves -5.3 / +10.8 / -9.1 % per volt of supply and
+177 / -48 / +36 ppm per degree at tt / ss / ff (oscillator bench, 500 MHz,
extracted ring). A larger drift raises loss of lock, and with relock on the logic
searches again, which costs about 6 us of unsettled clock.

| figure | result | run, source |
|---|---|---|
| supply power, analog loop with the monitor and 200 fF | 2.97 mW (tt, 500 MHz), 2.49 to 3.61 mW over every corner and ratio (400 to 600 MHz) | `loop`, extracted |
| monitor alone, supply and its share of CLK_OUT | 35 uW (tt), 28 to 44 uW at the corners | `monitor`, schematic, extracted buffer |
| control logic at 500 MHz | 1.05 mW (typical), 0.31 mW of it in the clock trees | `flow` in the same run, routed netlist with SDF delays at typical, activity of a gate-level lock and readout at N = 10 |
| control logic, default activity | 1.24 mW slow, 1.89 mW fast | the same run, the flow's final report, OpenSTA's default activity, CNT_CLK at 334 MHz |
| monitor trip points | 45.14 % and 55.12 % (tt) | `monitor`, schematic, extracted buffer |
| monitor input at CLK_OUT | 12.4 to 13.1 fF | `monitor`, schematic |
| output frequency in lock, over 25 whole-deck cycles | 500.10 MHz (tt, N = 10) | `loop`, extracted |
| reference spur, typical | -56.3 dBc (N = 10) | `loop`, extracted |
| static phase error at the crossings | 26.0 to 56.5 ps, 51.5 ps at ff, 1.14 V, 125 C | `make crossings` on commit 369b268, extracted pair (`doc/crossings.md`) |
| ring at the crossings | 242 to 384 MHz at the bottom, 711 to 886 MHz at the top, overlap 10.2 % or more | `make crossings` on commit 369b268, extracted ring with the monitor's filter on CLK_OUT (`doc/crossings.md`) |
| static phase error over 20 mismatch samples at the slow corner | 36.3 to 74.8 ps | `make pfdcp-mismatch` on commit 84566bc's netlists, extracted pair (`doc/charge_pump.md`) |

The analog side and the logic stand side by side at typical and 500 MHz:
2.97 mW for the analog loop with the monitor (transistors, extracted) and
1.05 mW for the logic (gate-level activity on the routed netlist), about
4.02 mW in all. The logic is over the 0.4 mW that the architecture gives it,
mostly in its registers' clock pins and its clock trees.

## Plots

![Tuning curves of every band at three corners](tuning_curves.png)

The tuning curves come from the oscillator bench at the three corners in the
clean-clone CI run of commit 1b1f9d0 (extracted ring, loaded by the divider's
first stages, the output buffer into 200 fF and the monitor's filter, the
divider and buffer then schematics). The run of commit fbce0f3, with both
extracted, printed the same band edges to the digit.

![Lock transient at typical, N = 10](lock_tt_n10.png)

The lock transient is the whole transistor loop at typical, N = 10, every
block as transistors and the detector, pump and ring extracted, from the
preset state with 2.98 ns of phase error at release. It comes from
`make lock-plot` on commit 6909fa2, which runs the whole bench as CI does and
then on until the lock flag rises, and is drawn by `reports/plots.py lock`.
The flag follows the logic's rule on the run's own CNT_CLK edges and rises
4.061 us after release, at the end of the second 64-cycle window after the
75-cycle hold-off.

![Settling deck's steps at typical, N = 10](steps_tt_n10.png)

The steps are the loop bench's settling deck at typical, N = 10 (detector and
pump extracted, oscillator and divider the phase integrator fitted to their
transistor runs), with the 1 ns phase step and the 1 % frequency step, drawn
by `reports/plots.py steps` from `make loop-table` on a fresh clone of commit
369b268.

![Phase noise by source at typical, N = 10](phase_noise.png)

The phase noise is an estimate, because ngspice has no periodic noise
analysis. The ring's share comes from its impulse sensitivity (24 small
charge kicks in one transient) and from .noise of its devices at the cycle's
bias points. The pump, resistor, reference buffer and divider come from
.noise. Each is shaped by its loop transfer. The plot is the model bench's
estimate at typical, N = 10, in the clean-clone CI run of commit 314a90e
(detector, pump, ring, divider and buffer extracted, jitter 9.31 ps). The
plot and its 9.31 ps are of the filter at 25 k and 18 pF, before the change
to 13.5 k, 32 pF and 0.8 pF. On the current filter the model bench gives
10.23 ps at typical, N = 10, with the same five blocks extracted (commit
09c6678). Each bias line's noise is its Norton current, with the lines and
the ring held and the bias network free.

![Detector layout](layout_pfd.png)

![Charge pump layout](layout_cp.png)

![Ring oscillator layout](layout_vco.png)

The five stages are one drawing placed in the order 1, 5, 2, 4, 3 along the
top, so that no ring wire spans more than two stages, with each stage's eight
MIMs over its devices and the output inverter beside stage 3. The bias
generator, reference, band decode and resistors sit below, and the fixed
current's 5 pF filter MIM stands between them and the stages. The pictures are
drawn by `layout/plot.py` (`make layout-plots`) from the GDS that
`layout/pfdcp.py` and `layout/vco.py` draw.

![Divider layout](layout_div.png)

![Output buffer layout](layout_outbuf.png)

The divider (397.7 um2, 122 transistors) and the output buffer (133.9 um2)
are drawn on the kit's own PCells by `layout/div.py` and `layout/outbuf.py`.
The divider's three rows share their rails, and a fourth-metal spine carries
the counter clock to its four flops. The buffer's stages stand in a row from
IN at the left to OUT at the right. Areas come from signoff's LVS of each
block.

![Routed control logic](layout_logic.png)

The routed logic is drawn by `layout/plot.py` from the GDS of `make flow`
(`make flow-plot`, run of 2026-12-22): 2017 cells in a block of 337 by 337 um.

![Monitor trip search and readout at typical](monitor.png)

The monitor picture is drawn by `benches/monitor_bench.py --plot` from its
readout run at typical (schematic).
