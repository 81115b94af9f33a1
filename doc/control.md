# Control logic

The control logic (`dobrix_ctrl`, in `rtl/`) starts the loop, picks the
oscillator band, raises the lock and loss-of-lock flags, counts the output
frequency, reads the duty-cycle monitor and holds a small register block. It
runs on REF_CLK (50 MHz) and has an asynchronous active-low reset.

## Ports

| port | direction | function |
|---|---|---|
| ref_clk, rst_n | in | 50 MHz clock, reset (asynchronous, active low) |
| fb_clk | in | divider output, not used by this version |
| cnt_clk | in | VCO/4, counted for the band search, the lock windows and freq_count, and the reference watchdog's clock |
| mon_lo, mon_hi | in | monitor comparator outputs |
| slip_up, slip_dn | in | the slip detector's late samples of UP and DN |
| reg_addr[2:0], reg_wdata[7:0], reg_we | in | register port |
| reg_rdata[7:0] | out | register read data, registered |
| band[2:0], nsel[1:0], icp[1:0], preset, en | out | analog controls |
| lock, lol | out | flags; they also follow the reference watchdog on CNT_CLK, with REF_CLK stopped |
| duty_pass, search_fail | out | flags |
| freq_count[11:0] | out | CNT_CLK cycles in 128 reference cycles |

## Start-up

You start the loop by writing CTRL with the enable bit set, the ratio, and
usually the automatic band and relock bits (0x17 starts N = 10). The
sequencer then runs these steps:

1. EN is raised and the ring is placed in the band of the first trial. The
   bias is given 16 reference cycles (0.32 us) to settle, which covers the
   0.29 us of the slow corner. PRESET is held from reset onward, so the
   control node and C1 sit at 0.475 vdd and the pump is off.
2. The band search runs with PRESET still held (see below).
3. PRESET is released at the chosen band, and ICP takes the PUMP code of the
   ratio.
4. After a hold-off of 75 cycles (1.5 us), CNT_CLK is counted in back-to-back
   windows of 64 cycles. Lock is raised at the end of the second window in a
   row whose count is 16 N within one count.

| step | reference cycles | time |
|---|---|---|
| enabling write to EN | 1 | 0.02 us |
| bias wait | 16 | 0.32 us |
| one search trial (4 to settle, 32 counted) | 36 | 0.72 us |
| choice and release | 1 | 0.02 us |
| hold-off after release | 75 | 1.50 us |
| lock window | 64 | 1.28 us |
| cold lock with three trials | 329 | 6.58 us |
| cold lock with four trials | 365 | 7.30 us |
| tracking timeout, from release | 459 | 9.18 us |

A CNT_CLK edge reaches the counters three cycles after the cycle in which it
fell (two synchronizer flops and the register that holds the previous
sample). The four settling cycles of each trial cover this latency.

## Band search

Code 0 is the fastest band. For each trial the band is set, four cycles are
allowed to settle, and CNT_CLK is counted over 32 cycles and compared with
8 N. The search is a bisection between two virtual codes, -1 (faster than
code 0) and 8 (slower than code 7). It starts at code 4 and goes on until the
fastest code that reads at least 8 N and the slowest code that reads below it
are neighbours. This takes three trials, or four when the target lies above
code 1's count, in which case the fourth trial counts code 0. Both codes of
the final pair have then been counted, and the last count above 8 N and the
last one below it are kept, which are those two codes' counts.

The nearer of the two to 8 N is chosen, and on a tie the faster one. When the
target lies above code 0 or below code 7, that end code is chosen. The search
fails when the chosen code misses 8 N by more than the margin, that is, when
8 |count - 8 N| > MARGIN x N. The reset value of 7 allows 10.9 % of 8 N,
about the half-span of a band that covers 1.25x over the window. On a failed
search, search_fail is raised, the nearest code is held with PRESET still on,
and lock stays low until you restart the sequence (clear and set the enable
bit, or write a new ratio).

With the automatic band off, the manual code in BAND is counted in a single
trial, which gives the same PRESET time, and is then released without the
margin check.

## Lock and loss of lock

Lock rises on the count windows of the start-up sequence and is lost on the
phase or on a stopped reference. Loss of lock is armed only while lock is
high. It sets lol, which stays set until you write 1 to it, and a STATUS bit
that gives the cause. With relock on, a fresh band search follows at once.
With relock off, the loop keeps running on the same band, the windows start
again, lock can rise again after two good windows, and the tracking timeout
is restarted.

If lock has not risen by the end of the sixth window after the hold-off,
that is, 459 cycles after release, the tracking timeout acts. With relock on,
the band search is restarted once. If the loop then times out again without
reaching lock, search_fail is raised and the loop is left running. With
relock off, search_fail is raised at the first timeout. Once set by a
timeout, search_fail stays set until the next search, even if lock rises
later.

### Slips

The slip detector (`analog/slipdet.spice`) delays REF and FB by about 1 ns
and samples the detector's UP at the delayed reference edge and its DN at the
delayed feedback edge. Each sample is high when the feedback edge lags or
leads the reference edge at the detector by more than the detector's
threshold, 0.6 to 1.3 ns over the corners. The two samples pass through two
synchronizer flops, and every REF_CLK cycle in which either is high counts one
late cycle. Eight late cycles within one 64-cycle window drop lock at once and
set the slip bit of STATUS.

A loop pinned off its target drifts in phase by the offset of a period each
cycle, so a 0.3 % offset reaches a 1.3 ns threshold after 22 cycles and is
flagged about 33 cycles after it begins, and a 1.5 % offset after about 16.
A 1 ns phase step in lock keeps the phase beyond the threshold for a few
cycles only, fewer than eight. The count windows cannot take this role: they
resolve one count in 16 N, which is 2.3 % at N = 8, and a window long enough to
resolve 0.2 % would break the 8 us cold lock.

### Stopped reference

Every register but the CNT_CLK counter runs on REF_CLK, so a stopped
reference freezes the sequencer with lock high. A watchdog on CNT_CLK, which
runs while the ring runs, catches it. A REF_CLK flop toggles every cycle, and
the watchdog takes the toggle through two flops. After 16 CNT_CLK cycles
without a change it sets its flag, which reaches the pins at once: lock falls
and lol rises from the watchdog's flag alone. From the last reference edge to
lol takes at most 20 CNT_CLK edges, that is, 0.20, 0.16 and 0.13 us at
N = 8, 10 and 12 with the ring at its target frequency. The ring slows while
the reference is gone, because the pump then pulls the control node down, so
the time in microseconds grows a little with it.

The flag clears only after the watchdog has seen eight reference edges, so
the REF_CLK side always takes it through its own two-flop synchronizer. When
the reference returns, that side sets the lol and reference-lost bits (lol
only when lock was high), drops lock and handles the gap as a loss of lock.
A search in progress starts again whatever the relock bit, because the trial
that spans the gap is spoiled.

The watchdog reads a reference edge from every change of the toggle. This
holds while CNT_CLK runs faster than 25 MHz (a VCO above 100 MHz), well below
the slowest band.

A band chosen at one supply and temperature is held while the loop runs. The
drift bench shows that a band searched at one end of the temperature or
supply range can need a control voltage outside the window at the other end
(`doc/drift.md`). With relock on, the resulting loss of lock starts a fresh
search. With relock off, you must restart the sequence yourself after a large
drift of supply or temperature.

## Ratio changes and restarts

Every accepted CTRL write that changes the ratio or the automatic-band bit
restarts the sequence from PRESET and the band search, one cycle after the
write, because a band that holds one ratio's frequency cannot reach
another's. So does a BAND write that changes the manual code while the
automatic band is off. A restart drops lock without setting lol. During the
bias wait a restart is not needed, and the search simply uses the new
settings. Clearing the enable bit turns EN off, holds PRESET and clears lock
and search_fail at once.

A ratio code of 11 is refused. The whole CTRL write is dropped, so nothing
else changes, and the ratio-refused bit in STATUS is set.

## Frequency count

freq_count is the number of CNT_CLK cycles in each block of 128 reference
cycles, so the VCO frequency is freq_count x 1.5625 MHz and 400 MHz reads 255
or 256. It is updated every 128 cycles and saturates at 4095.

CNT_CLK runs up to about 300 MHz and is asynchronous to REF_CLK. It drives
only a 4-bit Gray counter and the reference watchdog, with no gate on the
way. The Gray count is brought into
REF_CLK through two flops, converted to binary and differenced once a
reference cycle, and every count in the logic is a sum of these differences.
The CNT_CLK counter is reset asynchronously by rst_n and released without
regard to CNT_CLK, which is harmless because only differences are used.

## Reading COUNT

reg_rdata is registered: after each REF_CLK edge it holds the register that
reg_addr selected at that edge. A register is read by holding its address
over one edge. There is no read strobe, so a read of COUNT low is any edge at
which reg_addr selects COUNT low. It returns the low byte of freq_count and
latches the upper four bits of the same count, which COUNT high then returns.
Read COUNT low first and COUNT high next, and the two bytes always belong to
the same count, even when freq_count updates between them.

## Monitor readout

MON_LO and MON_HI pass through two synchronizer flops, and MON shows these
raw bits. The clock passes when MON_LO is high and MON_HI is low, that is,
when its average is above 45 % and not above 55 % of vdd. Because the
comparator decides once a reference cycle and can toggle near a threshold,
duty_pass changes only after 16 consecutive samples disagree with it. It
therefore follows a steady change of the comparator outputs 18 cycles later,
and a shorter disturbance leaves it unchanged.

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
| 7 | MARGIN | 0x07 | [4:0] search margin in steps of 1/64 of 8 N |

The PUMP reset values equal the loop model's PUMP_RESET. A write to COUNT
low, COUNT high or MON changes nothing and sets the write-refused bit.

The reset is released through two flops on REF_CLK, so writes are taken from
the third REF_CLK edge after rst_n rises. ICP always follows the PUMP field of
the present ratio, so a PUMP write reaches the pump at the next edge.

## Verification

The testbench closes the logic's loops around the edge-by-edge loop model
with cocotb on Icarus. A plant drives REF_CLK, reads BAND, NSEL, ICP, PRESET
and EN at each of its rising edges, runs the model one reference period
ahead, and drives CNT_CLK and FB_CLK at the model's edge times. It also drives
SLIP_UP and SLIP_DN from the model's detector: each late sample is the
detector's output at its edge plus the threshold and the detector's overlap,
150 ps later. The plant can delay or stop the reference, and pin the ring at
one frequency whatever its control voltage. A case that must not lose lock
takes the lowest threshold of the slip detector (0.6 ns), and a case that
must flag a slip the highest (1.3 ns). The ring starts only once EN has been
high for the plant's bias start-up. The plants are synthetic (`tests/cases/`):
eight bands 1.18x apart, each covering 1.25x over the window, the pump at
13.1 uA plus 4.4 uA a code, R 25 k, C1 18 pF, C2 0.45 pF. A separate Icarus
test counts output bits that are still X or Z from the second reset cycle on,
through the search and lock. `model/sequencer.py` follows the same sequence
cycle by cycle in Python and gives the model bench its cold-lock time.

Run the bench with `build/venv/bin/python -m tb.run_logic` (output in
`build/runs/logic`) or `signoff sim signoff/dobrix.toml logic`. It prints
`failures` (failing cases, each listed by name) and `reset_unknown_outputs`,
and exits non-zero when it cannot run. The results below come from
`build/venv/bin/python -m tb.run_logic build/runs/logic` on 2026-12-22 (RTL in
Icarus around the model, 30 cases, 1.7 min).

| case | checks | result |
|---|---|---|
| cold_lock_n8, n10, n12 | one search, nearest band, lock under 8 us, count 32 N within one | pass, 6.58 us at each ratio |
| band_edges | target at 30 % and 70 % between every pair of codes, and beyond codes 0 and 7 | pass, 16 positions |
| no_band | bands with a gap at the target, and bands far too slow: search_fail, nearest band and PRESET held | pass |
| forced_loss_relock | control node driven to the rail once: lol, one search, one relock | pass |
| ratio_write_relock_on, off | ratio written before and after lock | pass |
| tracking_timeout_relock_on, off | a band that cannot reach the target: one restart, then search_fail | pass, 459 cycles |
| drift_relock | ring slowed to 85 % over 6 us after lock, faster than the loop follows within the threshold: lol during the drift, and after it lock on a faster band, held for 8 us | pass, lol 34 cycles into the drift, lock 614 cycles after it ends |
| drift_relock_slow | ring slowed to 85 % over 60 us: lol once the band runs out, one search, lock on the next faster band held to the end | pass, lol at 88.4 % |
| reference_stop_n8, n10, n12 | reference stopped in lock: lol within 20 CNT_CLK edges with lock low, the sequencer frozen for 2 us; back: one search, lock, STATUS 0x43 | pass, 19 edges (0.22, 0.19, 0.16 us) |
| reference_stop_relock_off | the same at N = 10 with relock off: lock again on the same band, no search | pass |
| slip_n8, n10, n12 | ring pinned 0.3 % and 1.5 % fast and slow in lock: lol within the threshold's cycles, eight late cycles, a window and the synchronizer; STATUS slip bit; relock once freed | pass, 33 cycles at 0.3 %, 16 at 1.5 % |
| phase_step_n8, n10, n12 | 1 ns reference phase step late, then early, in lock: some late samples and fewer than eight, lock held, lol low | pass, 4 late samples a step |
| long_lock_n8, n10, n12 | 200 us of lock: lock held, lol low | pass, no late sample |
| count_read_across_update | COUNT low then high across 255 to 256 and back | pass |
| registers | reset values, writes, refused writes, ratio code 11 while locked | pass |
| monitor_readout | duty_pass and MON from driven comparator outputs | pass |
| sequencer_mirror | Python and RTL: same trials and counts, band and lock cycle | pass, exact |
| reset test | output bits X or Z after two reset cycles | 0 |

The same bench runs the RTL around the macro's real-number model of the
analog top (`views/dobrix_analog.sv`, the datasheet's Integration section)
beside a second copy of the RTL around the Python loop model, both on the
synthetic plant, and builds and runs `views/example_top.sv` in Icarus and in
Verilator. It prints `macro_failures`, which counts failing comparison
cases, an example that does not lock and two simulators that print
different lines. These figures come from `build/venv/bin/python -m
tb.run_logic build/runs/macro/logic` on 2026-12-23 (RTL in Icarus and
Verilator, 2.0 CPU-min for the whole bench).

| case | checks | result |
|---|---|---|
| macro_n8, n10, n12 | same band and lock time within 20 % around both models | pass, bands 4, 3, 2, 6.58 us in both |
| example top, Icarus and Verilator | lock, freq_count, the same printed lines | lock 6.58 us, freq_count 320 in both |
