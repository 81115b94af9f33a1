"""Loop model plant and register access for the logic's testbench"""

from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model import loopmodel, sequencer
from tests.cases import synthetic_plant

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"
PERIOD_PS = sequencer.REFERENCE_PERIOD_PS
FEEDBACK_HIGH_PS = 5000

# Slip detector: the feedback lag (SLIP_UP) or lead (SLIP_DN) at the detector's inputs above which a late
# sample reads high. The range is the one its bench holds at every corner (tests/test_slipdet.py); a case
# takes the end that is harder for it.
SLIP_THRESHOLD_LOW_PS = 600
SLIP_THRESHOLD_HIGH_PS = 1300
SLIP_THRESHOLD_PS = 950
SLIP_CLOCK_TO_OUTPUT_PS = 150

ADDR_CTRL, ADDR_BAND, ADDR_PUMP, ADDR_STATUS = 0, 1, 2, 3
ADDR_COUNT_LO, ADDR_COUNT_HI, ADDR_MON, ADDR_MARGIN = 4, 5, 6, 7
ENABLE, AUTO, RELOCK = 0x01, 0x02, 0x10
LOCK, LOL, DUTY_PASS, SEARCH_FAIL, RATIO_REFUSED, WRITE_REFUSED = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20
REFERENCE_LOST, SLIPPED = 0x40, 0x80


def ctrl_word(ratio, enable=True, auto=True, relock=True):
    """CTRL value for a ratio of 8, 10 or 12."""
    return ((ENABLE if enable else 0) | (AUTO if auto else 0) | (RELOCK if relock else 0)
            | sequencer.RATIO_CODES[ratio] << 2)


def read_blocks(name="synthetic_nominal.json", scale=1.0):
    return synthetic_plant.read_blocks(CASES / name, scale)


class ScaledBlocks(loopmodel.Blocks):
    """Blocks whose ring frequencies can be scaled while the loop runs (drift, glitches), or pinned at one
    frequency whatever the control voltage (a loop that cannot follow)."""

    scale = 1.0
    pinned = None

    def frequency(self, band, vctrl):
        if self.pinned is not None:
            return self.pinned + 0.0 * np.asarray(vctrl, dtype=float)
        return self.scale * super().frequency(band, vctrl)


def scaled(blocks):
    copy = ScaledBlocks.__new__(ScaledBlocks)
    copy.__dict__.update(blocks.__dict__)
    copy.scale = 1.0
    copy.pinned = None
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
    """Closes the logic's loop around the edge model: drives REF_CLK, reads the logic's controls at each of its
    rising edges, and drives CNT_CLK, FB_CLK, SLIP_UP and SLIP_DN one reference period ahead.

    The reference can be delayed or stopped. A change takes effect at the first rising edge not yet given to
    the model, that is, the one after the next. While it is stopped the model runs on in steps of one period
    with the controls last read."""

    def __init__(self, dut, blocks):
        self.dut = dut
        self.trace = []
        self.cycle = 0
        self.kick = None
        self.ramp = None
        self.model = None
        self.blocks = scaled(blocks)
        self.carry = []
        self.slip_threshold_ps = SLIP_THRESHOLD_PS
        self.slip_samples = []         # (probe time ps, "up" or "dn", level) of every late sample
        self.reference_running = True
        self.reference_edges = []      # every rising edge of REF_CLK (ps)
        self._shift_ps = 0
        self._stopping = False
        self._resuming = False
        self._probes = []
        self._levels = {"up": 0, "dn": 0}

    def use(self, blocks):
        """Swap the plant's blocks from the next reference edge on."""
        self.blocks = scaled(blocks)
        self.model = None

    def shift_reference(self, delay_ps):
        """Move every reference edge from the one after the next by delay_ps (a phase step)."""
        self._shift_ps += delay_ps

    def stop_reference(self):
        """Give no reference edge after the next one."""
        self._stopping = True

    def resume_reference(self):
        """Start the reference again one period after the model's present step."""
        self._resuming = True

    def start(self):
        self.task = cocotb.start_soon(self.run())

    def _new_model(self, now):
        self.model = sequencer.Plant(self.blocks, now)
        self._probes = []
        self._reference_read = self._feedback_read = 0

    def _slip_events(self):
        """Late samples whose detector state the model now knows, as (time, level, signal) changes."""
        loop = self.model.loop
        record = loop.record
        delay = self.slip_threshold_ps + sequencer.to_ps(self.blocks.overlap)
        self._probes += [(sequencer.to_ps(t) + delay, "up") for t in record.reference[self._reference_read:]]
        self._probes += [(sequencer.to_ps(t) + delay, "dn") for t in record.feedback[self._feedback_read:]]
        self._reference_read, self._feedback_read = len(record.reference), len(record.feedback)
        self._probes.sort()
        known = sequencer.to_ps(loop.time)
        times = [sequencer.to_ps(t) for t, _, _ in record.detector]
        events = []
        while self._probes and self._probes[0][0] <= known:
            at, side = self._probes.pop(0)
            index = bisect_right(times, at) - 1
            up, down = (record.detector[index][1], record.detector[index][2]) if index >= 0 else (False, False)
            level = int(up if side == "up" else down)
            self.slip_samples.append((at, side, level))
            if level != self._levels[side]:
                self._levels[side] = level
                signal = self.dut.slip_up if side == "up" else self.dut.slip_dn
                events.append((at + SLIP_CLOCK_TO_OUTPUT_PS, level, signal))

        # Keep the detector's history from the state that the oldest waiting probe needs
        oldest = self._probes[0][0] if self._probes else known
        keep = max(bisect_right(times, oldest) - 1, 0)
        del record.detector[:keep]
        return events

    async def run(self):
        dut = self.dut
        dut.ref_clk.value = 0
        await Timer(PERIOD_PS, unit="ps")
        dut.ref_clk.value = 1
        at_edge = True
        sample = None
        while True:
            await ReadOnly()
            now = get_sim_time("ps")
            if at_edge:
                self.cycle += 1
                self.reference_edges.append(now)
                sample = Sample(self.cycle, now, value(dut.en), value(dut.preset), value(dut.band), value(dut.nsel),
                                value(dut.icp), value(dut.lock), value(dut.lol), value(dut.search_fail),
                                value(dut.freq_count), value(dut.state), value(dut.timer), value(dut.trial),
                                value(dut.trial_count))
                self.trace.append(sample)
            if self.model is None:
                self._new_model(now)
            if self.kick is not None:
                self.model.loop.v1 = self.model.loop.v2 = self.kick
                self.kick = None
            if self.ramp is not None:
                self.blocks.scale = self.ramp(now)
            self.model.apply(en=sample.en, band=sample.band, ratio=sequencer.RATIOS[sample.nsel],
                             code=sample.icp, preset=sample.preset)

            # Plan the next reference edge
            next_edge = None
            if at_edge and self._stopping:
                self._stopping = False
                self.reference_running = False
            if self.reference_running and at_edge:
                next_edge = now + PERIOD_PS + self._shift_ps
                self._shift_ps = 0
            elif not self.reference_running and self._resuming:
                self._resuming = False
                self.reference_running = True
                next_edge = now + PERIOD_PS
            stop = now + PERIOD_PS if next_edge is None else next_edge
            half = self.model.half_period_ps()
            rises, feedback = self.model.advance(stop, reference_edge=next_edge is not None)

            # Drive this period's edges, none on a reference edge
            events = self.carry + [(t, 1, dut.cnt_clk) for t in rises] + [(t + half, 0, dut.cnt_clk) for t in rises]
            events += [(t, 1, dut.fb_clk) for t in feedback] + [(t + FEEDBACK_HIGH_PS, 0, dut.fb_clk) for t in feedback]
            events += self._slip_events()
            events = [(t + 1 if t in (now, stop) else t, level, signal) for t, level, signal in events]
            if at_edge:
                events.append((now + PERIOD_PS // 2, 0, dut.ref_clk))
            events.sort(key=lambda event: event[0])
            self.carry = [event for event in events if event[0] >= stop]
            for time, level, signal in (event for event in events if event[0] < stop):
                wait = time - get_sim_time("ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                signal.value = level
            wait = stop - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, unit="ps")
            at_edge = next_edge is not None
            if at_edge:
                dut.ref_clk.value = 1

    def samples(self, since=0):
        return [sample for sample in self.trace if sample.cycle > since]

    def slips_high(self, since_ps=0):
        """Late samples that read high since a time."""
        return sum(level for at, _, level in self.slip_samples if at >= since_ps)


async def start(dut, blocks):
    """Start the plant, which drives the reference clock, and reset the logic for three cycles."""
    for name in ("cnt_clk", "fb_clk", "mon_lo", "mon_hi", "slip_up", "slip_dn", "reg_we", "reg_addr", "reg_wdata"):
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
