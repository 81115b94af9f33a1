"""Control sequence of the logic, cycle by cycle, around the loop model"""

from dataclasses import dataclass, field

from model import loopmodel

REFERENCE_PERIOD_PS = 20000
PICO = 1e-12

# Sequence lengths in reference cycles, as in rtl/dobrix_ctrl.sv
BIAS_CYCLES = 16
SETTLE_CYCLES = 4
TRIAL_CYCLES = 32
HOLDOFF_CYCLES = 75
WINDOW_CYCLES = 64
TIMEOUT_WINDOWS = 6
MARGIN_RESET = 7
MANUAL_RESET = 4

# Longest cold start that cold_lock runs
DEFAULT_MAX_CYCLES = 1500

# A count reaches the sequencer this many reference cycles after the cycle in which its edges fell:
# two synchronizer flops and the register that holds the previous sample
COUNT_LATENCY = 3

RATIO_CODES = {8: 0b00, 10: 0b01, 12: 0b10}
RATIOS = {code: ratio for ratio, code in RATIO_CODES.items()}

OFF, BIAS, SETTLE, COUNT, CHOOSE, HOLDOFF, TRACK, HELD = range(8)
STATE_NAMES = ("off", "bias", "settle", "count", "choose", "holdoff", "track", "held")


def to_ps(seconds):
    return int(round(seconds / PICO))


class Plant:
    """The loop model driven by the logic's outputs one reference period at a time.

    Edge times are rounded to the picosecond. An edge that lands on a reference edge is moved 1 ps later,
    so that the logic and this model agree on which cycle holds it."""

    def __init__(self, blocks, start_ps, ratio=10, band=0, code=0):
        self.blocks = blocks
        self.loop = loopmodel.Loop(blocks, ratio, band, code, time=start_ps * PICO)
        self.loop.running = False
        self.loop.preset = True
        self.now_ps = start_ps
        self.enabled_ps = None
        self.counter_pending = []
        self.feedback_pending = []
        self.feedback_read = 0

    def apply(self, en, band, ratio, code, preset):
        """Set the controls that hold from now to the next reference edge."""
        loop = self.loop
        loop.band, loop.ratio, loop.code, loop.preset = band, ratio, code, preset
        if en and self.enabled_ps is None:
            self.enabled_ps = self.now_ps
        if not en:
            self.enabled_ps = None
            loop.running = False

    def half_period_ps(self):
        """Half a CNT_CLK period at the present band and control voltage."""
        frequency = self.blocks.frequency(self.loop.band, self.loop.v2)
        return max(1, to_ps(2 / frequency))

    def advance(self, stop_ps, reference_edge=True):
        """Run the loop to stop_ps, where a reference edge falls unless reference_edge is false. Returns the
        CNT_CLK rising edges and the feedback edges (ps) that fall in [now, stop)."""
        loop = self.loop
        stop = stop_ps * PICO
        reference = [stop] if reference_edge else []
        if self.enabled_ps is not None and not loop.running:
            ready_ps = self.enabled_ps + to_ps(self.blocks.bias_start)
            if ready_ps < stop_ps:
                if ready_ps > self.now_ps:
                    loop.run(ready_ps * PICO, reference)
                loop.running = True
        start = loop.time
        loop.run(stop, reference)

        # Collect the new edges
        self.counter_pending.extend(to_ps(t) for t in loop.ring_edges(4, start, loop.time))
        feedback = loop.record.feedback
        self.feedback_pending.extend(to_ps(t) for t in feedback[self.feedback_read:])
        self.feedback_read = len(feedback)
        del loop.record.knots[:-1]

        counter = self._take(self.counter_pending, stop_ps)
        fed_back = self._take(self.feedback_pending, stop_ps)
        self.now_ps = stop_ps
        return counter, fed_back

    def _take(self, pending, stop_ps):
        due = [t for t in pending if t < stop_ps]
        pending[:] = [t for t in pending if t >= stop_ps]
        return [t + 1 if t == self.now_ps else t for t in due]


@dataclass
class Settings:
    ratio: int = 10
    auto: bool = True
    relock: bool = True
    manual: int = MANUAL_RESET
    code: int = 0
    margin: int = MARGIN_RESET


@dataclass
class Trial:
    cycle: int
    code: int
    count: int


class Sequencer:
    """The logic's sequencer up to lock, one reference edge a call, enabled from the start. Loss of lock
    comes from the slip detector and the reference watchdog, which this model has not got."""

    def __init__(self, settings):
        self.settings = settings
        self.state = OFF
        self.timer = 0
        self.en = False
        self.preset = True
        self.band = 0
        self.ratio = 10
        self.lock = False
        self.search_fail = False
        self.known_above = 0
        self.known_below = 8
        self.trial = 0
        self.counts = [0] * 8
        self.measure = 0
        self.windows = 0
        self.streak = False
        self.retried = False
        self.timeout_armed = False
        self.cycle = 0
        self.trials = []
        self.windows_seen = []

    def outputs(self):
        return dict(en=self.en, band=self.band, ratio=self.ratio, code=self.settings.code, preset=self.preset)

    def choice(self):
        """Band chosen from the kept counts, and whether it misses the target by more than the margin."""
        s = self.settings
        target = 8 * s.ratio
        if not s.auto:
            return s.manual, False
        if self.known_above == 0:
            best = 0
        elif self.known_below == 8:
            best = 7
        else:
            lower, upper = self.known_above - 1, self.known_below
            excess = self.counts[lower] - target
            shortfall = target - self.counts[upper]
            best = lower if excess <= shortfall else upper
        return best, 8 * abs(self.counts[best] - target) > s.margin * s.ratio

    def clock(self, delta):
        """One reference edge; delta is the count of CNT_CLK edges that reaches the logic at this edge."""
        s = self.settings
        self.cycle += 1
        total = min(self.measure + delta, 1023)
        trial_count = min(total, 511)
        above = total >= 8 * s.ratio
        above_next = self.trial + 1 if above else self.known_above
        below_next = self.known_below if above else self.trial
        midpoint = (above_next + below_next) >> 1
        best, fail = self.choice()
        error = abs(total - 16 * s.ratio)
        good = error <= 1
        window_end = self.state == TRACK and self.timer == WINDOW_CYCLES - 1
        acquire = window_end and not self.lock and good and self.streak
        timeout = (window_end and not self.lock and not acquire and self.timeout_armed
                   and self.windows == TIMEOUT_WINDOWS - 1)
        retry = timeout and s.relock and not self.retried
        begin = (self.state == BIAS and self.timer == BIAS_CYCLES - 1) or retry
        first = 4 if s.auto else s.manual
        self.ratio = s.ratio

        state = self.state
        if state == OFF:
            self.state, self.en, self.band, self.timer, self.retried = BIAS, True, first, 0, False
        elif state == BIAS:
            self.timer += 1
        elif state == SETTLE:
            if self.timer == SETTLE_CYCLES - 1:
                self.state, self.timer, self.measure = COUNT, 0, 0
            else:
                self.timer += 1
        elif state == COUNT:
            self.measure, self.timer = total, self.timer + 1
            if self.timer == TRIAL_CYCLES:
                self.counts[self.trial] = trial_count
                self.trials.append(Trial(self.cycle, self.trial, trial_count))
                self.known_above, self.known_below = above_next, below_next
                if not s.auto or above_next == below_next:
                    self.state = CHOOSE
                else:
                    self.state, self.timer, self.trial, self.band = SETTLE, 0, midpoint, midpoint
        elif state == CHOOSE:
            self.band = best
            if fail:
                self.search_fail, self.state = True, HELD
            else:
                self.preset, self.state, self.timer = False, HOLDOFF, 0
        elif state == HOLDOFF:
            if self.timer == HOLDOFF_CYCLES - 1:
                self.state, self.timer, self.measure, self.windows = TRACK, 0, 0, 0
                self.streak, self.timeout_armed = False, True
            else:
                self.timer += 1
        elif state == TRACK:
            self.measure, self.timer = total, self.timer + 1
            if window_end:
                self.windows_seen.append((self.cycle, total))
                self.measure, self.timer = 0, 0
                self.windows = min(self.windows + 1, 7)
                if not self.lock:
                    self.streak = good
                    if acquire:
                        self.lock, self.retried = True, False
                    if timeout:
                        self.timeout_armed = False
                        if not retry:
                            self.search_fail = True

        # Start or restart the band search with PRESET held
        if begin:
            self.state, self.timer, self.preset, self.lock = SETTLE, 0, True, False
            self.search_fail, self.streak = False, False
            self.known_above, self.known_below = 0, 8
            self.trial = self.band = first
            self.retried = retry


@dataclass
class Result:
    lock_time: float            # s from the enabling write to the lock flag, or None
    band: int                   # band held at the end
    trials: list                # Trial of each search step, in order
    release_cycle: int = None   # reference edge that released PRESET
    lock_cycle: int = None      # reference edge that raised lock
    search_fail: bool = False
    windows: list = field(default_factory=list)   # (cycle, count) of each lock window


def cold_lock(blocks, ratio, code=None, margin=MARGIN_RESET, relock=True, auto=True, manual=MANUAL_RESET,
              start_ps=0, max_cycles=DEFAULT_MAX_CYCLES):
    """Run the sequence from the write that enables the logic (reference edge 0) to the lock flag, or for
    max_cycles reference cycles. The pump code defaults to the PUMP register's reset value for the ratio."""
    if ratio not in RATIO_CODES:
        raise ValueError(f"ratio {ratio} is not one of {sorted(RATIO_CODES)}")
    if code is None:
        code = loopmodel.PUMP_RESET[ratio]
    settings = Settings(ratio=ratio, auto=auto, relock=relock, manual=manual, code=code, margin=margin)
    sequencer = Sequencer(settings)
    plant = Plant(blocks, start_ps)
    edges = {}
    release = None

    plant.apply(**sequencer.outputs())
    edges[0] = len(plant.advance(start_ps + REFERENCE_PERIOD_PS)[0])
    for cycle in range(1, max_cycles + 1):
        was_preset = sequencer.preset
        sequencer.clock(edges.get(cycle - COUNT_LATENCY, 0))
        if was_preset and not sequencer.preset:
            release = cycle
        if sequencer.lock or (sequencer.search_fail and sequencer.state == HELD):
            break
        plant.apply(**sequencer.outputs())
        edges[cycle] = len(plant.advance(start_ps + (cycle + 1) * REFERENCE_PERIOD_PS)[0])

    lock_cycle = sequencer.cycle if sequencer.lock else None
    return Result(lock_time=None if lock_cycle is None else lock_cycle * REFERENCE_PERIOD_PS * PICO,
                  band=sequencer.band, trials=sequencer.trials, release_cycle=release, lock_cycle=lock_cycle,
                  search_fail=sequencer.search_fail, windows=sequencer.windows_seen)
