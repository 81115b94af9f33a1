"""Loop model plant and register access for the logic's testbench"""

import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import loopmodel  # noqa: E402
import sequencer  # noqa: E402
import synthetic_plant  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD_PS = sequencer.REFERENCE_PERIOD_PS
FEEDBACK_HIGH_PS = 5000

ADDR_CTRL, ADDR_BAND, ADDR_PUMP, ADDR_STATUS = 0, 1, 2, 3
ADDR_COUNT_LO, ADDR_COUNT_HI, ADDR_MON, ADDR_MARGIN = 4, 5, 6, 7
ENABLE, AUTO, RELOCK = 0x01, 0x02, 0x10
LOCK, LOL, DUTY_PASS, SEARCH_FAIL, RATIO_REFUSED, WRITE_REFUSED = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20


def ctrl_word(ratio, enable=True, auto=True, relock=True):
    """CTRL value for a ratio of 8, 10 or 12."""
    return ((ENABLE if enable else 0) | (AUTO if auto else 0) | (RELOCK if relock else 0)
            | sequencer.RATIO_CODES[ratio] << 2)


def read_blocks(name="synthetic_nominal.json", scale=1.0):
    return synthetic_plant.read_blocks(CASES / name, scale)


class ScaledBlocks(loopmodel.Blocks):
    """Blocks whose ring frequencies can be scaled while the loop runs (drift, glitches)."""

    scale = 1.0

    def frequency(self, band, vctrl):
        return self.scale * super().frequency(band, vctrl)


def scaled(blocks):
    copy = ScaledBlocks.__new__(ScaledBlocks)
    copy.__dict__.update(blocks.__dict__)
    copy.scale = 1.0
    return copy


def mid_counts(blocks, ratio_cycles=32):
    """Counts of every band at mid-window over a search trial."""
    seconds = ratio_cycles * PERIOD_PS * 1e-12
    return [float(blocks.frequency(code, blocks.vmid)) / 4 * seconds for code in range(8)]


def nearest_band(blocks, ratio):
    counts = mid_counts(blocks)
    return int(np.argmin([abs(count - 8 * ratio) for count in counts]))


def value(signal):
    return int(signal.value)


@dataclass
class Sample:
    cycle: int
    time_ps: int
    en: int
    preset: int
    band: int
    nsel: int
    icp: int
    lock: int
    lol: int
    search_fail: int
    freq_count: int
    state: int
    timer: int
    trial: int
    trial_count: int


class BenchPlant:
    """Closes the logic's loop around the edge model: reads the logic's controls at each REF_CLK edge and
    drives CNT_CLK and FB_CLK one reference period ahead."""

    def __init__(self, dut, blocks):
        self.dut = dut
        self.trace = []
        self.cycle = 0
        self.kick = None
        self.ramp = None
        self.model = None
        self.blocks = scaled(blocks)
        self.carry = []

    def use(self, blocks):
        """Swap the plant's blocks from the next reference edge on."""
        self.blocks = scaled(blocks)
        self.model = None

    def start(self):
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            now = get_sim_time("ps")
            self.cycle += 1
            sample = Sample(self.cycle, now, value(dut.en), value(dut.preset), value(dut.band), value(dut.nsel),
                            value(dut.icp), value(dut.lock), value(dut.lol), value(dut.search_fail),
                            value(dut.freq_count), value(dut.state), value(dut.timer), value(dut.trial),
                            value(dut.trial_count))
            self.trace.append(sample)
            if self.model is None:
                self.model = sequencer.Plant(self.blocks, now)
            if self.kick is not None:
                self.model.loop.v1 = self.model.loop.v2 = self.kick
                self.kick = None
            if self.ramp is not None:
                self.blocks.scale = self.ramp(now)
            self.model.apply(en=sample.en, band=sample.band, ratio=sequencer.RATIOS[sample.nsel],
                             code=sample.icp, preset=sample.preset)
            half = self.model.half_period_ps()
            stop = now + PERIOD_PS
            rises, feedback = self.model.advance(stop)

            # Drive this period's edges
            events = self.carry + [(t, 1, dut.cnt_clk) for t in rises] + [(t + half, 0, dut.cnt_clk) for t in rises]
            events += [(t, 1, dut.fb_clk) for t in feedback] + [(t + FEEDBACK_HIGH_PS, 0, dut.fb_clk) for t in feedback]
            events = [(t + 1 if (t - now) % PERIOD_PS == 0 else t, level, signal) for t, level, signal in events]
            events.sort(key=lambda event: event[0])
            self.carry = [event for event in events if event[0] >= stop]
            for time, level, signal in (event for event in events if event[0] < stop):
                wait = time - get_sim_time("ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                signal.value = level

    def samples(self, since=0):
        return [sample for sample in self.trace if sample.cycle > since]


async def start(dut, blocks):
    """Start the reference clock and the plant, and reset the logic for three cycles."""
    Clock(dut.ref_clk, PERIOD_PS, unit="ps").start()
    for name in ("cnt_clk", "fb_clk", "mon_lo", "mon_hi", "reg_we", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    plant = BenchPlant(dut, blocks)
    plant.start()
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
    return plant


async def write(dut, address, data):
    """One register write, taken at the REF_CLK rising edge that follows. Returns that edge's time (ps)."""
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await RisingEdge(dut.ref_clk)
    taken = get_sim_time("ps")
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0
    return taken


async def read(dut, address):
    """One register read: the address is held over a REF_CLK edge and the data follows that edge."""
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    data = value(dut.reg_rdata)
    await FallingEdge(dut.ref_clk)
    return data


async def wait_for(dut, condition, cycles):
    """Wait for condition() at REF_CLK edges, at most cycles edges. Returns the edges waited, or None."""
    for count in range(1, cycles + 1):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if condition():
            await FallingEdge(dut.ref_clk)
            return count
    await FallingEdge(dut.ref_clk)
    return None


async def cycles(dut, count):
    for _ in range(count):
        await FallingEdge(dut.ref_clk)


def searches(samples):
    """Number of times PRESET rose in the samples (each a fresh band search)."""
    return sum(1 for before, after in zip(samples, samples[1:]) if after.preset and not before.preset)


def trials(samples):
    """(cycle, code, count) at the end of every search trial, read inside the logic."""
    return [(sample.cycle, sample.trial, sample.trial_count) for sample in samples
            if sample.state == sequencer.COUNT and sample.timer == sequencer.TRIAL_CYCLES - 1]


def cycle_at(plant, time_ps):
    for sample in plant.trace:
        if sample.time_ps == time_ps:
            return sample.cycle
    raise ValueError(f"no reference edge at {time_ps} ps")
