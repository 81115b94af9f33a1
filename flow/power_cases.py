"""Gate-level cases for the logic's activity"""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadWrite, RisingEdge

from tb import plant as bench
from tb.plant import ADDR_COUNT_HI, ADDR_COUNT_LO, ADDR_CTRL, ADDR_MON, ADDR_STATUS, DUTY_PASS, LOCK, ctrl_word, write

RATIO = 10
LOCK_LIMIT_CYCLES = 400
FREQ_CYCLES = 128
# Comparator edge to duty_pass: two synchronizer flops, then 16 agreeing samples
DUTY_DELAY = 18
DUTY_HOLD_CYCLES = 24


def say(text):
    cocotb.log.info(text)


def check(failures, condition, text):
    say(("ok: " if condition else "FAILED: ") + text)
    if not condition:
        failures.append(text)


async def lock(dut, plant, failures):
    """Enable at N = 10 and wait for lock. Returns the lock time in us, or None."""
    taken = await write(dut, ADDR_CTRL, ctrl_word(RATIO))
    enabled = bench.cycle_at(plant, taken)
    waited = await bench.wait_for(dut, lambda: bench.value(dut.lock) == 1, LOCK_LIMIT_CYCLES)
    if waited is None:
        check(failures, False, f"no lock within {LOCK_LIMIT_CYCLES} reference cycles of enable")
        return None
    lock_us = (plant.trace[-1].cycle - enabled) * bench.PERIOD_PS * 1e-6
    say(f"N = {RATIO}: lock {lock_us:.2f} us after enable, band {bench.value(dut.band)}")
    return lock_us


async def read(dut, address):
    """One register read, the data taken half a reference cycle after the edge that loads it.

    The netlist's read data arrive a clock-to-output delay after the edge, where the RTL's are there at the
    edge itself."""
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    return bench.value(dut.reg_rdata)


async def read_count(dut):
    low = await read(dut, ADDR_COUNT_LO)
    high = await read(dut, ADDR_COUNT_HI)
    return high << 8 | low


@cocotb.test(timeout_time=40, timeout_unit="us")
async def lock_n10(dut):
    """Cold start and lock at N = 10, then two frequency counts in lock"""
    failures = []
    blocks = bench.read_blocks()
    plant = await bench.start(dut, blocks)

    # Open the activity window once reset is released
    dut.window.value = 1
    say(f"activity window opens at {get_sim_time('ns'):.1f} ns")

    lock_us = await lock(dut, plant, failures)
    if lock_us is not None:
        expected = bench.nearest_band(blocks, RATIO)
        check(failures, lock_us < 8.0, f"lock time {lock_us:.2f} us under 8 us")
        check(failures, bench.value(dut.band) == expected, f"band {bench.value(dut.band)}, nearest {expected}")

        # Hold lock over two frequency counts and read the count over the bus
        await bench.cycles(dut, 2 * FREQ_CYCLES)
        count = await read_count(dut)
        check(failures, abs(count - 32 * RATIO) <= 1 and bench.value(dut.lock) == 1,
              f"lock held, COUNT reads {count} against {32 * RATIO}")
    assert not failures, "; ".join(failures)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def monitor_readout_n10(dut):
    """Monitor readout in lock at N = 10: duty_pass, MON and STATUS from driven MON_LO and MON_HI"""
    failures = []
    plant = await bench.start(dut, bench.read_blocks())
    lock_us = await lock(dut, plant, failures)
    if lock_us is not None:
        cases = [("average between the thresholds", 1, 0, 1), ("average above 55 %", 1, 1, 0),
                 ("average below 45 %", 0, 0, 0), ("back between the thresholds", 1, 0, 1)]
        for name, low, high, final in cases:
            before = bench.value(dut.duty_pass)
            dut.mon_lo.value, dut.mon_hi.value = low, high
            history = []
            for _ in range(DUTY_HOLD_CYCLES):
                await bench.cycles(dut, 1)
                history.append(bench.value(dut.duty_pass))
            expected = [before] * (DUTY_DELAY - 1) + [final] * (DUTY_HOLD_CYCLES - DUTY_DELAY + 1)
            check(failures, history == expected, f"{name}: duty_pass {before} to {final}")
            mon = await read(dut, ADDR_MON)
            status = await read(dut, ADDR_STATUS)
            check(failures, mon == (high << 1 | low) and bool(status & DUTY_PASS) == bool(final)
                  and status & LOCK, f"{name}: MON 0x{mon:02x}, STATUS 0x{status:02x}")
        count = await read_count(dut)
        check(failures, abs(count - 32 * RATIO) <= 1, f"COUNT reads {count} against {32 * RATIO}")

    # Close the window last, so that the dump ends with it
    dut.window.value = 0
    await ReadWrite()
    say(f"activity window closes at {get_sim_time('ns'):.1f} ns")
    assert not failures, "; ".join(failures)
