"""Logic testbench cases around the loop model"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from tb import plant as bench
from tb.plant import (ADDR_BAND, ADDR_COUNT_HI, ADDR_COUNT_LO, ADDR_CTRL, ADDR_MARGIN, ADDR_MON, ADDR_PUMP,
                      ADDR_STATUS, DUTY_PASS, LOCK, LOL, RATIO_REFUSED, REFERENCE_LOST, SEARCH_FAIL, SLIPPED,
                      WRITE_REFUSED, ctrl_word, read, write)

LOCK_LIMIT_CYCLES = 400        # 8 us, the specification's cold-lock stretch
SEARCH_LIMIT_CYCLES = 200
TIMEOUT_CYCLES = 75 + 6 * 64   # tracking timeout after release
DUTY_DELAY = 18                # comparator output to duty_pass: two synchronizer flops and 16 samples
# CNT_CLK edges from the last reference edge to lol: three to see the reference's last toggle (one more when the
# first synchronizer flop goes metastable), then 16 without a toggle
WATCHDOG_EDGES = 20
SLIP_CYCLES = 8
WINDOW_CYCLES = bench.sequencer.WINDOW_CYCLES
LONG_LOCK_CYCLES = 10000       # 200 us


def say(text):
    cocotb.log.info(text)


def check(failures, condition, text):
    say(("ok: " if condition else "FAILED: ") + text)
    if not condition:
        failures.append(text)


def finish(failures):
    assert not failures, "; ".join(failures)


async def lock_from_cold(dut, plant, ratio, failures, relock=True, limit=LOCK_LIMIT_CYCLES):
    """Enable the logic at ratio and wait for lock. Returns the enabling edge's cycle and the lock time (us)."""
    taken = await write(dut, ADDR_CTRL, ctrl_word(ratio, relock=relock))
    enabled = bench.cycle_at(plant, taken)
    waited = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, limit)
    if waited is None:
        check(failures, False, f"N = {ratio}: no lock within {limit} reference cycles of enable")
        return enabled, None
    lock_cycle = plant.trace[-1].cycle
    lock_us = (lock_cycle - enabled) * bench.PERIOD_PS * 1e-6
    say(f"N = {ratio}: lock {lock_us:.2f} us after enable, band {bench.value(dut.band)}")
    return enabled, lock_us


async def cold_lock_case(dut, ratio):
    failures = []
    blocks = bench.read_blocks()
    plant = await bench.start(dut, blocks)
    expected = bench.nearest_band(blocks, ratio)
    say(f"N = {ratio}: synthetic plant, mid-window counts "
        + ", ".join(f"{count:.1f}" for count in bench.mid_counts(blocks)) + f", target {8 * ratio}")
    enabled, lock_us = await lock_from_cold(dut, plant, ratio, failures)
    if lock_us is not None:
        check(failures, lock_us < 8.0, f"lock time {lock_us:.2f} us under 8 us")
        check(failures, bench.value(dut.band) == expected, f"band {bench.value(dut.band)}, nearest {expected}")
        samples = plant.samples(enabled)
        found = bench.trials(samples)
        say("trials (code, count): " + ", ".join(f"({code}, {count})" for _, code, count in found))
        check(failures, bench.searches(samples) == 0 and len(found) in (3, 4), "one band search, 3 or 4 trials")
        check(failures, not any(sample.lol for sample in samples), "lol stayed low")

        # Hold lock and read the frequency count
        await bench.cycles(dut, 3 * 128)
        count = bench.value(dut.freq_count)
        check(failures, abs(count - 32 * ratio) <= 1 and bench.value(dut.lock) == 1,
              f"lock held, freq_count {count} against {32 * ratio}")
        times, errors = plant.model.loop.phase_errors()
        worst = max(abs(errors[-20:])) * 1e12
        check(failures, worst < 200, f"model phase error over the last 20 cycles within {worst:.0f} ps")
    finish(failures)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def cold_lock_n8(dut):
    """Cold start and lock at N = 8"""
    await cold_lock_case(dut, 8)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def cold_lock_n10(dut):
    """Cold start and lock at N = 10"""
    await cold_lock_case(dut, 10)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def cold_lock_n12(dut):
    """Cold start and lock at N = 12"""
    await cold_lock_case(dut, 12)


async def search_once(dut, plant, blocks, ratio):
    """Disable, swap the plant, enable, and wait for the search to end. Returns (band, search_fail, trials)."""
    await write(dut, ADDR_CTRL, ctrl_word(ratio, enable=False))
    plant.use(blocks)
    await bench.cycles(dut, 2)
    taken = await write(dut, ADDR_CTRL, ctrl_word(ratio))
    enabled = bench.cycle_at(plant, taken)
    await bench.wait_for(dut, lambda: bench.value(dut.preset) == 0 or bench.value(dut.search_fail) == 1,
                         SEARCH_LIMIT_CYCLES)
    found = bench.trials(plant.samples(enabled))
    return bench.value(dut.band), bench.value(dut.search_fail), found


@cocotb.test(timeout_time=120, timeout_unit="us")
async def band_edges(dut):
    """Target swept across every band edge: the nearer bracketing code wins"""
    failures = []
    ratio = 10
    nominal = bench.read_blocks()
    plant = await bench.start(dut, nominal)
    base = bench.mid_counts(nominal)
    target = 8 * ratio
    positions = [("above code 0", 1 / 1.05 * target / base[0], 0)]
    for code in range(7):
        for fraction in (0.3, 0.7):
            # Put the target this fraction of the way from code + 1 up to code
            scale = target / (base[code + 1] + fraction * (base[code] - base[code + 1]))
            positions.append((f"{fraction:.0%} from code {code + 1} to {code}", scale,
                              code if fraction > 0.5 else code + 1))
    positions.append(("below code 7", 1.05 * target / base[7], 7))
    for name, scale, expected in positions:
        blocks = bench.read_blocks(scale=scale)
        band, failed, found = await search_once(dut, plant, blocks, ratio)
        codes = [code for _, code, _ in found]
        lower, upper = (expected, expected + 1) if target < bench.mid_counts(blocks)[expected] else (expected - 1, expected)
        bracket = [code for code in (lower, upper) if 0 <= code <= 7]
        check(failures, band == expected and not failed and all(code in codes for code in bracket),
              f"{name}: band {band} (expected {expected}), trials "
              + ", ".join(f"({code}, {count})" for _, code, count in found))
    finish(failures)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def no_band(dut):
    """A band search that cannot find a band: search_fail, lock low, nearest code held"""
    failures = []
    gap = bench.read_blocks("synthetic_gap.json")
    plant = await bench.start(dut, gap)
    for name, blocks, ratio in (("bands 1.44x apart, 500 MHz in a gap", gap, 10),
                                ("every band far too slow for 600 MHz", bench.read_blocks(scale=0.5), 12)):
        expected = bench.nearest_band(blocks, ratio)
        say(f"{name}: mid-window counts " + ", ".join(f"{count:.1f}" for count in bench.mid_counts(blocks))
            + f", target {8 * ratio}")
        band, failed, found = await search_once(dut, plant, blocks, ratio)
        say("trials (code, count): " + ", ".join(f"({code}, {count})" for _, code, count in found))
        check(failures, failed == 1, "search_fail set")
        check(failures, band == expected, f"band {band} held, nearest {expected}")
        start = plant.cycle
        await bench.cycles(dut, 300)
        held = plant.samples(start)
        check(failures, all(sample.lock == 0 and sample.preset == 1 and sample.band == expected
                            and sample.search_fail == 1 for sample in held),
              "lock low, PRESET and the band held for 6 us")
        status = await read(dut, ADDR_STATUS)
        check(failures, status & SEARCH_FAIL and not status & 1, f"STATUS reads 0x{status:02x}")
    finish(failures)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def forced_loss_relock(dut):
    """Loss of lock forced once with relock on: one fresh search, one relock"""
    failures = []
    plant = await bench.start(dut, bench.read_blocks())
    enabled, lock_us = await lock_from_cold(dut, plant, 10, failures)
    if lock_us is not None:
        await bench.cycles(dut, 64)
        say("drive the control node and C1 to the rail")
        plant.kick = 1.2
        forced = plant.cycle
        lost = await bench.wait_for(dut, lambda: bench.value(dut.lol) == 1, 200)
        check(failures, lost is not None, f"lol raised {lost} cycles after the kick")
        relocked = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, LOCK_LIMIT_CYCLES)
        check(failures, relocked is not None, f"relocked {relocked} cycles after lol")
        await bench.cycles(dut, 600)
        after = plant.samples(forced)
        check(failures, bench.searches(after) == 1, f"{bench.searches(after)} band search after the loss")
        check(failures, all(sample.lock for sample in after[-550:]), "lock held for 11 us after relock")
        check(failures, bench.value(dut.lol) == 1, "lol still set")
        await write(dut, ADDR_STATUS, LOL)
        await bench.cycles(dut, 1)
        check(failures, bench.value(dut.lol) == 0 and bench.value(dut.lock) == 1, "lol cleared by writing 1")
    finish(failures)


async def ratio_write_case(dut, relock):
    failures = []
    blocks = bench.read_blocks()
    plant = await bench.start(dut, blocks)
    taken = await write(dut, ADDR_CTRL, ctrl_word(8, relock=relock))
    enabled = bench.cycle_at(plant, taken)
    released = await bench.wait_for(dut, lambda: bench.value(dut.preset) == 0, SEARCH_LIMIT_CYCLES)
    check(failures, released is not None, f"N = 8 released {released} cycles after enable")
    await bench.cycles(dut, 20)

    say("write N = 12 before lock")
    taken = await write(dut, ADDR_CTRL, ctrl_word(12, relock=relock))
    written = bench.cycle_at(plant, taken)
    await bench.cycles(dut, 3)
    check(failures, plant.trace[-1].preset == 1 and plant.trace[-1].nsel == 2, "PRESET back and NSEL at N = 12")
    waited = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, LOCK_LIMIT_CYCLES)
    check(failures, waited is not None and bench.value(dut.band) == bench.nearest_band(blocks, 12),
          f"locked at N = 12 on band {bench.value(dut.band)}")
    found = bench.trials(plant.samples(written))
    check(failures, found and found[0][1] == 4, "fresh search from code 4")

    say("write N = 10 after lock")
    taken = await write(dut, ADDR_CTRL, ctrl_word(10, relock=relock))
    written = bench.cycle_at(plant, taken)
    await bench.cycles(dut, 3)
    check(failures, plant.trace[-1].preset == 1 and plant.trace[-1].lock == 0, "PRESET back, lock low")
    waited = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, LOCK_LIMIT_CYCLES)
    check(failures, waited is not None and bench.value(dut.band) == bench.nearest_band(blocks, 10),
          f"locked at N = 10 on band {bench.value(dut.band)}")
    after = plant.samples(enabled)
    check(failures, not any(sample.lol for sample in after), "no loss of lock reported for a ratio change")
    finish(failures)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def ratio_write_relock_on(dut):
    """A ratio written before and after lock, relock on"""
    await ratio_write_case(dut, relock=True)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def ratio_write_relock_off(dut):
    """A ratio written before and after lock, relock off"""
    await ratio_write_case(dut, relock=False)


async def timeout_case(dut, relock):
    failures = []
    blocks = bench.read_blocks("synthetic_narrow.json")
    plant = await bench.start(dut, blocks)
    say("bands that tune 2 % over the window, target 5 % from the nearest")
    taken = await write(dut, ADDR_CTRL, ctrl_word(10, relock=relock))
    enabled = bench.cycle_at(plant, taken)
    released = await bench.wait_for(dut, lambda: bench.value(dut.preset) == 0, SEARCH_LIMIT_CYCLES)
    check(failures, released is not None and bench.value(dut.search_fail) == 0,
          f"search passed, band {bench.value(dut.band)}")
    restarts = 1 if relock else 0
    for attempt in range(restarts + 1):
        release = plant.cycle
        ended = await bench.wait_for(dut, lambda: bench.value(dut.preset) == 1 or bench.value(dut.search_fail) == 1,
                                     TIMEOUT_CYCLES + 20)
        after = ended and plant.cycle - release
        last = attempt == restarts
        if last:
            check(failures, after == TIMEOUT_CYCLES and bench.value(dut.search_fail) == 1
                  and bench.value(dut.preset) == 0, f"search_fail {after} cycles after release")
        else:
            check(failures, after == TIMEOUT_CYCLES and bench.value(dut.preset) == 1,
                  f"search restarted {after} cycles after release")
            await bench.wait_for(dut, lambda: bench.value(dut.preset) == 0, SEARCH_LIMIT_CYCLES)
    start = plant.cycle
    await bench.cycles(dut, 500)
    samples = plant.samples(enabled)
    check(failures, bench.searches(samples) == restarts, f"{bench.searches(samples)} restarted search")
    check(failures, not any(sample.lock or sample.lol for sample in samples), "lock and lol stayed low")
    check(failures, all(sample.search_fail for sample in plant.samples(start)), "search_fail held")
    finish(failures)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def tracking_timeout_relock_on(dut):
    """Tracking timeout with relock on: one restarted search, then search_fail"""
    await timeout_case(dut, relock=True)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def tracking_timeout_relock_off(dut):
    """Tracking timeout with relock off: search_fail"""
    await timeout_case(dut, relock=False)


async def drift_case(dut, span_ps, slow):
    """The ring slows to 85 % over span_ps after lock; the held band runs out of reach."""
    failures = []
    blocks = bench.read_blocks()
    plant = await bench.start(dut, blocks)
    enabled, lock_us = await lock_from_cold(dut, plant, 10, failures)
    if lock_us is not None:
        first = bench.value(dut.band)
        start_ps = plant.trace[-1].time_ps
        final = 0.85
        plant.ramp = lambda now: 1 - (1 - final) * min(max(now - start_ps, 0) / span_ps, 1.0)
        span_cycles = span_ps // bench.PERIOD_PS
        say(f"ring slows to {final:.0%} over {span_ps / 1e6:.0f} us, band {first} held")
        drifting = plant.cycle
        lost = await bench.wait_for(dut, lambda: bench.value(dut.lol) == 1, span_cycles + 600)
        check(failures, lost is not None, f"lol {lost} cycles into the drift, ring at {plant.blocks.scale:.3f}")
        if slow:
            # A slow drift is followed within the threshold until the band runs out
            check(failures, plant.blocks.scale < 0.95, "lol only once the ring has slowed by more than 5 %")
            relocked = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, 600)
            check(failures, relocked is not None,
                  f"relocked {relocked} cycles after lol on band {bench.value(dut.band)}")
            check(failures, bench.value(dut.band) == first - 1, f"a faster band than {first}")
            left = max(span_cycles - (plant.cycle - drifting), 0)
            await bench.cycles(dut, left + 400)
            after = plant.samples(drifting)
            check(failures, bench.searches(after) == 1, f"{bench.searches(after)} fresh search")
            check(failures, all(sample.lock for sample in plant.samples(plant.cycle - left - 400)),
                  "lock held to the end of the drift and 8 us after it")
        else:
            # A drift this fast makes the loop lag by more than the late-edge threshold, so lock can be lost
            # and regained more than once while the ring moves. Once it stops, the loop must settle on a
            # faster band.
            check(failures, plant.cycle - drifting < span_cycles, "lol during the drift")
            left = max(span_cycles - (plant.cycle - drifting), 0)
            await bench.cycles(dut, left)
            settled = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, TIMEOUT_CYCLES + LOCK_LIMIT_CYCLES)
            check(failures, settled is not None,
                  f"locked {settled} cycles after the drift ended, on band {bench.value(dut.band)}")
            check(failures, bench.value(dut.band) == first - 1, f"a faster band than {first}")
            mark = plant.cycle
            await bench.cycles(dut, 400)
            check(failures, all(sample.lock for sample in plant.samples(mark)), "lock held for 8 us")
            say(f"{bench.searches(plant.samples(drifting))} band searches from the start of the drift")
    finish(failures)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def drift_relock(dut):
    """A drift of 15 % in 6 us, faster than the loop follows: loss of lock, and relock on a faster band once
    it ends"""
    await drift_case(dut, 6_000_000, slow=False)


@cocotb.test(timeout_time=160, timeout_unit="us")
async def drift_relock_slow(dut):
    """A drift of 15 % in 60 us, which carries the held band out of reach: one loss of lock, one fresh search
    and relock on the next faster band"""
    await drift_case(dut, 60_000_000, slow=True)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def count_read_across_update(dut):
    """COUNT read as two bytes across a 255 to 256 update at N = 8"""
    failures = []
    # Band 4 at 399.2 MHz reads 255.5 on average, and a pump 10 000 times weaker holds it there after release
    nominal = bench.read_blocks()
    blocks = bench.read_blocks(scale=399.2e6 / float(nominal.frequency(4, nominal.vmid)))
    for table in (blocks.pump_up, blocks.pump_down):
        for code in table:
            table[code] = table[code] * 1e-4
    await bench.start(dut, blocks)
    await write(dut, ADDR_CTRL, ctrl_word(8, relock=False))
    await bench.wait_for(dut, lambda: bench.value(dut.preset) == 0, SEARCH_LIMIT_CYCLES)
    say(f"released on band {bench.value(dut.band)}")
    seen = set()
    for _ in range(40):
        # Hold COUNT low over the edge at which the count updates, then read COUNT high
        await bench.wait_for(dut, lambda: bench.value(dut.freq_cycle) == 127, 130)
        dut.reg_addr.value = ADDR_COUNT_LO
        before = bench.value(dut.freq_count)
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        low, after = bench.value(dut.reg_rdata), bench.value(dut.freq_count)
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = ADDR_COUNT_HI
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        high = bench.value(dut.reg_rdata)
        await FallingEdge(dut.ref_clk)
        if {before, after} == {255, 256} and (before, after) not in seen:
            seen.add((before, after))
            check(failures, (high << 8 | low) == before,
                  f"count {before} updated to {after} between the reads: read {high << 8 | low}")
        if len(seen) == 2:
            break
    check(failures, len(seen) == 2, f"both updates met ({sorted(seen)})")
    finish(failures)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def registers(dut):
    """Register reset values, reads and writes; ratio code 11 refused"""
    failures = []
    plant = await bench.start(dut, bench.read_blocks())
    reset = {ADDR_CTRL: 0x16, ADDR_BAND: 0x04, ADDR_PUMP: 0x00, ADDR_STATUS: 0x00, ADDR_COUNT_LO: 0x00,
             ADDR_COUNT_HI: 0x00, ADDR_MON: 0x00, ADDR_MARGIN: 0x07}
    for address, expected in reset.items():
        data = await read(dut, address)
        check(failures, data == expected, f"address {address} reads 0x{data:02x} after reset, 0x{expected:02x} expected")

    # Write and read back, reserved bits ignored
    for address, written, expected in ((ADDR_PUMP, 0xff, 0x3f), (ADDR_MARGIN, 0xe9, 0x09), (ADDR_BAND, 0xfe, 0x06)):
        await write(dut, address, written)
        data = await read(dut, address)
        check(failures, data == expected, f"address {address} written 0x{written:02x} reads 0x{data:02x}")
    await write(dut, ADDR_PUMP, 0b10_01_11)
    await bench.cycles(dut, 2)
    check(failures, bench.value(dut.icp) == 0b01, f"ICP {bench.value(dut.icp)} from PUMP for N = 10")
    for address, written in ((ADDR_PUMP, 0x00), (ADDR_MARGIN, 0x07), (ADDR_BAND, 0x04)):
        await write(dut, address, written)

    # Read-only registers refuse writes and keep their contents
    for address in (ADDR_COUNT_LO, ADDR_COUNT_HI, ADDR_MON):
        await write(dut, address, 0x5a)
        status = await read(dut, ADDR_STATUS)
        data = await read(dut, address)
        check(failures, status & WRITE_REFUSED and data == 0, f"write to address {address} refused")
        await write(dut, ADDR_STATUS, WRITE_REFUSED)
        status = await read(dut, ADDR_STATUS)
        check(failures, not status & WRITE_REFUSED, "write refused cleared by writing 1")

    # Ratio code 11 while locked
    enabled, lock_us = await lock_from_cold(dut, plant, 10, failures)
    if lock_us is not None:
        ctrl = await read(dut, ADDR_CTRL)
        mark = plant.cycle
        await write(dut, ADDR_CTRL, 0x0c)
        await bench.cycles(dut, 4)
        status = await read(dut, ADDR_STATUS)
        check(failures, status & RATIO_REFUSED and status & 1, f"STATUS 0x{status:02x}: refused, still locked")
        check(failures, await read(dut, ADDR_CTRL) == ctrl, f"CTRL still 0x{ctrl:02x}")
        unchanged = all(sample.preset == 0 and sample.lock == 1 and sample.en == 1 and sample.nsel == 1
                        for sample in plant.samples(mark))
        check(failures, unchanged, "PRESET, lock, EN and NSEL unchanged")
        await write(dut, ADDR_STATUS, RATIO_REFUSED | LOL)
        status = await read(dut, ADDR_STATUS)
        check(failures, status == 0x01, f"STATUS 0x{status:02x} after clearing")
    finish(failures)


@cocotb.test(timeout_time=10, timeout_unit="us")
async def monitor_readout(dut):
    """duty_pass and MON from driven MON_LO and MON_HI"""
    failures = []
    await bench.start(dut, bench.read_blocks())

    async def hold(low, high, count):
        """Drive the comparator outputs for count cycles; duty_pass after each rising edge."""
        dut.mon_lo.value, dut.mon_hi.value = low, high
        history = []
        for _ in range(count):
            await bench.cycles(dut, 1)
            history.append(bench.value(dut.duty_pass))
        return history

    cases = [("average between the thresholds", 1, 0, 1), ("average above 55 %", 1, 1, 0),
             ("average below 45 %", 0, 0, 0), ("back between the thresholds", 1, 0, 1)]
    for name, low, high, final in cases:
        before = bench.value(dut.duty_pass)
        history = await hold(low, high, 24)
        expected = [before] * (DUTY_DELAY - 1) + [final] * (24 - DUTY_DELAY + 1)
        first = next((index + 1 for index, level in enumerate(history) if level != before), None)
        check(failures, history == expected, f"{name}: duty_pass {before} to {final}, changed after {first} cycles")
        mon = await read(dut, ADDR_MON)
        status = await read(dut, ADDR_STATUS)
        check(failures, mon == (high << 1 | low) and bool(status & DUTY_PASS) == bool(final),
              f"{name}: MON 0x{mon:02x}, STATUS 0x{status:02x}")
        if final:
            history = await hold(1, 1, 1) + await hold(1, 0, DUTY_DELAY + 2)
            check(failures, all(history), "a one-cycle upper trip leaves duty_pass set")
    finish(failures)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def sequencer_mirror(dut):
    """The Python sequence against the logic: same trials, band and lock cycle"""
    failures = []
    # Both sides count the same model edges, rounded to the same picosecond, through the same three-cycle
    # latency, so no counting jitter separates them and every figure must agree exactly
    nominal = bench.read_blocks()
    base = bench.mid_counts(nominal)
    fast = bench.read_blocks(scale=80 / (base[1] + 0.7 * (base[0] - base[1])))
    plant = await bench.start(dut, nominal)
    for ratio, blocks in ((8, nominal), (10, nominal), (12, nominal), (10, fast)):
        await write(dut, ADDR_CTRL, ctrl_word(ratio, enable=False))
        plant.use(blocks)
        await bench.cycles(dut, 4)
        taken = await write(dut, ADDR_CTRL, ctrl_word(ratio))
        enabled = bench.cycle_at(plant, taken)
        await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, LOCK_LIMIT_CYCLES)
        logic_trials = [(cycle + 1 - enabled, code, count) for cycle, code, count in bench.trials(plant.samples(enabled))]
        logic_lock = plant.trace[-1].cycle - enabled if bench.value(dut.lock) else None
        mirror = bench.sequencer.cold_lock(blocks, ratio, start_ps=taken)
        mirror_trials = [(trial.cycle, trial.code, trial.count) for trial in mirror.trials]
        say(f"N = {ratio}: logic trials {logic_trials}, lock at cycle {logic_lock}, band {bench.value(dut.band)}")
        say(f"N = {ratio}: model trials {mirror_trials}, lock at cycle {mirror.lock_cycle}, band {mirror.band}")
        check(failures, logic_trials == mirror_trials, f"N = {ratio}: same trial cycles, codes and counts")
        check(failures, bench.value(dut.band) == mirror.band, f"N = {ratio}: same band")
        check(failures, logic_lock is not None and logic_lock == mirror.lock_cycle, f"N = {ratio}: same lock cycle")
    finish(failures)


@cocotb.test(timeout_time=20, timeout_unit="us")
async def monitor_transistor_readout(dut):
    """duty_pass from MON_LO and MON_HI as the transistor monitor gave them at 44, 50 and 56 % duty"""
    import json
    from pathlib import Path

    failures = []
    record = json.loads((Path(__file__).resolve().parent.parent / "tests/cases/monitor_readout.json").read_text())
    say(f"recorded by {record['generated_by']}")
    await bench.start(dut, bench.read_blocks())
    for segment, expected in zip(record["segments"], (0, 1, 0)):
        # Drive each recorded sample for one reference cycle, as the comparators hold it between edges
        for low, high in zip(segment["mon_lo"], segment["mon_hi"]):
            dut.mon_lo.value, dut.mon_hi.value = low, high
            await bench.cycles(dut, 1)
        passed = bench.value(dut.duty_pass)
        lows, highs = sum(segment["mon_lo"]), sum(segment["mon_hi"])
        check(failures, passed == expected,
              f"{segment['target_pct']:g} % target, CLK_OUT {segment['clk_out_duty_pct']:.2f} %: MON_LO high in "
              f"{lows} and MON_HI in {highs} of {len(segment['mon_lo'])} samples, duty_pass {passed} "
              f"(expected {expected})")
    check(failures, len(record["segments"]) == 3, f"{len(record['segments'])} recorded duty cycles")
    finish(failures)


async def locked_case(dut, ratio, relock=True, threshold=bench.SLIP_THRESHOLD_PS):
    """Start the plant, lock at ratio and hold lock for one window. Returns (plant, failures), the plant None
    when the loop did not lock."""
    failures = []
    plant = await bench.start(dut, bench.read_blocks())
    plant.slip_threshold_ps = threshold
    _, lock_us = await lock_from_cold(dut, plant, ratio, failures, relock=relock)
    if lock_us is None:
        return None, failures
    check(failures, lock_us < 8.0, f"cold lock {lock_us:.2f} us, within the 8 us stretch")
    await bench.cycles(dut, WINDOW_CYCLES)
    return plant, failures


async def stop_reference(dut, plant, failures, ratio):
    """Stop the reference in lock and wait for lol on CNT_CLK alone. Returns the frozen sample."""
    plant.stop_reference()
    await RisingEdge(dut.ref_clk)
    last = plant.reference_edges[-1]
    await ReadOnly()
    frozen = (bench.value(dut.state), bench.value(dut.timer), bench.value(dut.band), bench.value(dut.preset))
    edges = None
    for count in range(1, 3 * WATCHDOG_EDGES):
        await RisingEdge(dut.cnt_clk)
        await ReadOnly()
        if bench.value(dut.lol):
            edges = count
            break
    waited_ns = (bench.get_sim_time("ps") - last) / 1000
    check(failures, edges is not None and edges <= WATCHDOG_EDGES,
          f"N = {ratio}: lol {edges} CNT_CLK edges ({waited_ns:.0f} ns) after the last reference edge, "
          f"within {WATCHDOG_EDGES}")
    check(failures, bench.value(dut.lock) == 0, "lock low with lol")
    await Timer(2, unit="us")
    await ReadOnly()
    still = (bench.value(dut.state), bench.value(dut.timer), bench.value(dut.band), bench.value(dut.preset))
    check(failures, still == frozen and bench.value(dut.lol) == 1 and bench.value(dut.lock) == 0,
          "2 us later: sequencer, band and PRESET as they were, lol high, lock low")
    await Timer(1, unit="ns")
    return last


async def reference_stop_case(dut, ratio, relock=True):
    plant, failures = await locked_case(dut, ratio, relock=relock)
    if plant is not None:
        band = bench.value(dut.band)
        await stop_reference(dut, plant, failures, ratio)
        say("start the reference again")
        plant.resume_reference()
        await RisingEdge(dut.ref_clk)
        back = plant.cycle
        relocked = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, TIMEOUT_CYCLES + LOCK_LIMIT_CYCLES)
        after = plant.samples(back)
        searches = bench.searches(after)
        check(failures, relocked is not None, f"lock again {relocked} cycles after the reference came back")
        if relock:
            check(failures, searches == 1, f"{searches} band search after the reference came back")
        else:
            check(failures, searches == 0 and bench.value(dut.band) == band,
                  f"{searches} band searches, band {bench.value(dut.band)} kept")
        status = await read(dut, ADDR_STATUS)
        check(failures, status & (LOCK | LOL | REFERENCE_LOST) == LOCK | LOL | REFERENCE_LOST and not status & SLIPPED,
              f"STATUS 0x{status:02x}: lock, lol and reference lost")
        await write(dut, ADDR_STATUS, LOL | REFERENCE_LOST)
        status = await read(dut, ADDR_STATUS)
        check(failures, status == LOCK, f"STATUS 0x{status:02x} after clearing")
    finish(failures)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def reference_stop_n8(dut):
    """Reference stopped in lock at N = 8: lol from the watchdog, one relock when it comes back"""
    await reference_stop_case(dut, 8)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def reference_stop_n10(dut):
    """Reference stopped in lock at N = 10: lol from the watchdog, one relock when it comes back"""
    await reference_stop_case(dut, 10)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def reference_stop_n12(dut):
    """Reference stopped in lock at N = 12: lol from the watchdog, one relock when it comes back"""
    await reference_stop_case(dut, 12)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def reference_stop_relock_off(dut):
    """Reference stopped in lock at N = 10 with relock off: lol, and lock again on the same band"""
    await reference_stop_case(dut, 10, relock=False)


async def slip_case(dut, ratio):
    """The ring pinned off its target after lock, at 0.3 % and 1.5 % either way."""
    plant, failures = await locked_case(dut, ratio, threshold=bench.SLIP_THRESHOLD_HIGH_PS)
    if plant is not None:
        target = ratio / (bench.PERIOD_PS * 1e-12)
        for offset in (0.003, -0.003, 0.015, -0.015):
            # The lag grows by the offset of a period each cycle; then SLIP_CYCLES late samples, up to a window
            # to align with, and the synchronizer
            drift_ps = abs(offset) * bench.PERIOD_PS / (1 + offset)
            limit = int(bench.SLIP_THRESHOLD_HIGH_PS / drift_ps) + 1 + SLIP_CYCLES + WINDOW_CYCLES + 3
            plant.blocks.pinned = target * (1 + offset)
            pinned = plant.cycle
            lost = await bench.wait_for(dut, lambda: bench.value(dut.lol) == 1, limit)
            windows = [sample.freq_count for sample in plant.samples(pinned)]
            check(failures, lost is not None,
                  f"N = {ratio}, ring {offset:+.1%} off: lol {lost} cycles after pinning, within {limit} "
                  f"(freq_count {min(windows)} to {max(windows)}, target {32 * ratio})")
            status = await read(dut, ADDR_STATUS)
            check(failures, status & SLIPPED and not status & REFERENCE_LOST, f"STATUS 0x{status:02x}: slip seen")
            plant.blocks.pinned = None
            await write(dut, ADDR_STATUS, LOL | SLIPPED)
            relocked = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1 and bench.value(dut.lol) == 0,
                                            TIMEOUT_CYCLES + LOCK_LIMIT_CYCLES)
            check(failures, relocked is not None, f"locked again {relocked} cycles after the ring was freed")
            if relocked is None:
                break
            await bench.cycles(dut, WINDOW_CYCLES)
    finish(failures)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def slip_n8(dut):
    """Ring pinned 0.3 % and 1.5 % off in lock at N = 8: lol from the late samples"""
    await slip_case(dut, 8)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def slip_n10(dut):
    """Ring pinned 0.3 % and 1.5 % off in lock at N = 10: lol from the late samples"""
    await slip_case(dut, 10)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def slip_n12(dut):
    """Ring pinned 0.3 % and 1.5 % off in lock at N = 12: lol from the late samples"""
    await slip_case(dut, 12)


async def phase_step_case(dut, ratio):
    """A 1 ns reference phase step in lock, late then early, with the lowest threshold."""
    plant, failures = await locked_case(dut, ratio, threshold=bench.SLIP_THRESHOLD_LOW_PS)
    if plant is not None:
        mark = plant.cycle
        for step in (1000, -1000):
            plant.shift_reference(step)
            since = bench.get_sim_time("ps")
            await bench.cycles(dut, 3 * WINDOW_CYCLES)
            high = plant.slips_high(since)
            say(f"N = {ratio}: reference stepped {step:+d} ps, {high} late samples high")
            check(failures, 0 < high < SLIP_CYCLES, f"{high} late samples high, some and fewer than {SLIP_CYCLES}")
        held = plant.samples(mark)
        check(failures, all(sample.lock and not sample.lol for sample in held),
              f"lock held and lol low over {len(held)} cycles")
    finish(failures)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def phase_step_n8(dut):
    """1 ns phase steps in lock at N = 8: no loss of lock"""
    await phase_step_case(dut, 8)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def phase_step_n10(dut):
    """1 ns phase steps in lock at N = 10: no loss of lock"""
    await phase_step_case(dut, 10)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def phase_step_n12(dut):
    """1 ns phase steps in lock at N = 12: no loss of lock"""
    await phase_step_case(dut, 12)


async def long_lock_case(dut, ratio):
    """200 us of lock on the model's edges with the lowest threshold."""
    plant, failures = await locked_case(dut, ratio, threshold=bench.SLIP_THRESHOLD_LOW_PS)
    if plant is not None:
        mark, since = plant.cycle, bench.get_sim_time("ps")
        await bench.cycles(dut, LONG_LOCK_CYCLES)
        held = plant.samples(mark)
        _, errors = plant.model.loop.phase_errors()
        worst = max(abs(errors[-LONG_LOCK_CYCLES:])) * 1e12
        check(failures, len(held) >= LONG_LOCK_CYCLES and all(sample.lock and not sample.lol for sample in held),
              f"N = {ratio}: lock held and lol low over {len(held)} cycles, phase error within {worst:.1f} ps, "
              f"{plant.slips_high(since)} late samples high")
    finish(failures)


@cocotb.test(timeout_time=260, timeout_unit="us")
async def long_lock_n8(dut):
    """200 us of lock at N = 8: no loss of lock"""
    await long_lock_case(dut, 8)


@cocotb.test(timeout_time=260, timeout_unit="us")
async def long_lock_n10(dut):
    """200 us of lock at N = 10: no loss of lock"""
    await long_lock_case(dut, 10)


@cocotb.test(timeout_time=260, timeout_unit="us")
async def long_lock_n12(dut):
    """200 us of lock at N = 12: no loss of lock"""
    await long_lock_case(dut, 12)
