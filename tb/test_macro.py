"""The macro's real-number model against the Python loop model, around the same logic"""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from tb import plant as bench
from tb.plant import ADDR_CTRL, ctrl_word, write

PLANT = "synthetic_nominal.json"
LOCK_LIMIT_CYCLES = 600
LOCK_TOLERANCE = 0.20

# Signals of the bare logic that the plant reads inside it
INNER = ("state", "timer", "trial", "trial_count")


def write_params(folder):
    """The real-number model's include file for the comparison's plant, in the run folder."""
    from views import params

    blocks = bench.read_blocks(PLANT)
    return params.write(blocks, folder, f"the plant file tests/cases/{PLANT}")


def say(text):
    cocotb.log.info(text)


class BarePins:
    """The bare logic's pins as the plant expects them on a top of its own."""

    def __init__(self, dut):
        self._dut = dut

    def __getattr__(self, name):
        if name in INNER:
            return getattr(self._dut.bare, name)
        return getattr(self._dut, name)


async def compare(dut, ratio):
    blocks = bench.read_blocks(PLANT)
    pins = BarePins(dut)
    plant = await bench.start(pins, blocks)
    taken = await write(pins, ADDR_CTRL, ctrl_word(ratio))
    say(f"N = {ratio}: enabled both at {taken / 1e6:.2f} us")

    # Wait for both lock flags at the reference edges
    locked = {}
    for _ in range(LOCK_LIMIT_CYCLES):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        now = get_sim_time("ps")
        for name, flag, band in (("python", dut.lock, dut.band), ("macro", dut.macro_lock, dut.macro_band)):
            if name not in locked and str(flag.value) == "1":
                locked[name] = ((now - taken) * 1e-6, int(band.value))
        if len(locked) == 2:
            break
    await FallingEdge(dut.ref_clk)

    failures = []
    for name in ("python", "macro"):
        if name not in locked:
            failures.append(f"{name} model: no lock within {LOCK_LIMIT_CYCLES} reference cycles")
    if failures:
        say(f"N = {ratio}: " + "; ".join(failures))
        assert False, "; ".join(failures)

    # Both control nodes, the plant's taken one reference period ahead
    await bench.cycles(dut, 64)
    python_v = plant.model.loop.v2
    macro_v = float(dut.macro.analog.v2.value)

    (python_us, python_band), (macro_us, macro_band) = locked["python"], locked["macro"]
    difference = (macro_us - python_us) / python_us
    say(f"compare N = {ratio}: Python model band {python_band}, lock {python_us:.2f} us; "
        f"SystemVerilog model band {macro_band}, lock {macro_us:.2f} us; difference {100 * difference:+.1f} %; "
        f"control node 64 cycles on {python_v:.4f} and {macro_v:.4f} V")
    if macro_band != python_band:
        failures.append(f"bands differ ({python_band} and {macro_band})")
    if abs(difference) > LOCK_TOLERANCE:
        failures.append(f"lock times differ by {100 * difference:+.1f} %, over {100 * LOCK_TOLERANCE:.0f} %")
    assert not failures, "; ".join(failures)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def macro_n8(dut):
    """Band and lock time of both models at N = 8"""
    await compare(dut, 8)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def macro_n10(dut):
    """Band and lock time of both models at N = 10"""
    await compare(dut, 10)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def macro_n12(dut):
    """Band and lock time of both models at N = 12"""
    await compare(dut, 12)
