"""Block measurements for the loop model"""

import math
from pathlib import Path

import numpy as np

from benches import lockmeas, pumpcharge, ringdeck, settling, spicerun
from model import loopmodel
from model.blockfit import LOAD_BAND_HZ, LOAD_SPREAD, fit_loaded_filter, window

REFERENCE_HZ = loopmodel.REFERENCE_HZ
LOCAL_STEP = 0.03
CODES = (0, 1, 2, 3)
PUMP_SWEEP = (0.3, 0.05)          # first control voltage and step of the pump's DC sweep
RING_BAND = len(ringdeck.BANDS) // 2
# Start-up that a Ring run skips from the levels of an earlier Ring run: NEAR_START from one at most NEAR_LEVEL away
# in control voltage, in any band, else FAR_START. Levels that other runs left keep ringdeck.WARM_START. At tt and
# ss every such start read within 0.9e-4 of the settled frequency, and within 0.45e-4 after 45 ns.
NEAR_LEVEL = 0.07
NEAR_START = 20e-9
FAR_START = 30e-9

# Ring levels by corner, then by (band, control voltage)
_LEFT = {}


def nearest_levels(header, cells, vdd, band, vctrl):
    """The ring's levels that a Ring run at this corner left nearest the control voltage, then nearest the band, and
    the start-up that a run from them skips. Where only other runs left levels, those of the nearest band and
    ringdeck.WARM_START; where none did, (None, ringdeck.START)."""
    left = _LEFT.get(ringdeck.levels_key(header, cells, vdd))
    if left:
        code, level = min(left, key=lambda point: (abs(point[1] - vctrl), abs(point[0] - band), point))
        start = NEAR_START if abs(level - vctrl) <= NEAR_LEVEL + 1e-9 else FAR_START
        return left[(code, level)], start
    levels = ringdeck.known_levels(header, cells, vdd, band)
    return levels, ringdeck.START if levels is None else ringdeck.WARM_START


def point_deck(header, cells, vdd, band, vctrl, step, stop, levels=None):
    """One point of the loaded ring, as ringdeck.deck() runs it, from the levels given or from zero."""
    tran = "tran $&step $&stop 0 $&step" + ("" if levels else " uic")
    lines = [f"* oscillator band {band}", *ringdeck.ring_lines(header, cells, vdd, band, True, levels),
             ".control", f"let step = {step:.4g}", f"let stop = {stop:.4g}", f"alter vctrl dc = {vctrl}", tran,
             "wrdata point0.txt v(out) i(vvco)", *ringdeck.level_commands(cells), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Ring:
    """Ring frequencies measured on demand, one short transient a point, kept by band and control voltage. The
    ring is loaded as in the oscillator bench, with the divider's first two stages standing for the divider."""

    def __init__(self, folder, header, cells, vdd, guess):
        self.folder, self.header, self.cells, self.vdd = Path(folder), header, cells, vdd
        self.guess = guess
        self.points = {}
        self.runs = 0

    def _run(self, band, vctrl, period):
        self.runs += 1
        folder = self.folder / f"run{self.runs}" / f"band{band}"
        levels, start = nearest_levels(self.header, self.cells, self.vdd, band, vctrl)

        # Size the transient as ringdeck.measure() sizes a first point, with room for 1.4 times either way
        step, span = period / 1.4 / (ringdeck.STEPS_PER_CYCLE + 1), 10 * 1.4 * period
        log = spicerun.run(point_deck(self.header, self.cells, self.vdd, band, vctrl, step, start + span, levels),
                           folder, "vco")
        kept = ringdeck.keep_levels(log, self.header, self.cells, self.vdd, band)
        _LEFT.setdefault(ringdeck.levels_key(self.header, self.cells, self.vdd), {})[(band, vctrl)] = kept

        figures = ringdeck.cycle_figures(*ringdeck.point_columns(folder, 0), self.vdd, start=start)
        if figures["steps"] < ringdeck.STEPS_PER_CYCLE:
            raise spicerun.SimulationError(f"band {band}: {figures['steps']:.0f} steps a cycle")
        print(f"vco: band {band} at {vctrl} V, {figures['frequency'] / 1e6:.3f} MHz after "
              f"{start * 1e9:.0f} ns", flush=True)
        return float(figures["frequency"])

    def frequency(self, band, vctrl):
        vctrl = round(float(vctrl), 4)
        key = (band, vctrl)
        if key in self.points:
            return self.points[key]

        # Size the transient from the nearest point known, by code and then by control voltage
        known = sorted((abs(code - band), abs(level - vctrl), value) for (code, level), value in self.points.items())
        if known:
            self.points[key] = self._run(band, vctrl, 1 / known[0][2])
            return self.points[key]

        # The first point has only the guess: try it, then 1.6 times slower and faster
        for scale in (1.0, 1.6, 1 / 1.6):
            try:
                self.points[key] = self._run(band, vctrl, scale / self.guess)
                return self.points[key]
            except spicerun.SimulationError as error:
                failed = error
        raise failed

    def table(self):
        """{band: (control voltages, frequencies)} of every band measured."""
        bands = {}
        for (band, vctrl), value in sorted(self.points.items()):
            bands.setdefault(band, []).append((vctrl, value))
        return {band: tuple(np.array(column) for column in zip(*rows)) for band, rows in bands.items()}


def measure_oscillator(folder, header, cells, vdd, ratio):
    """The bands that the logic's search visits at mid-window, then the window ends that tell which bands hold
    N x 50 MHz, and a point on each side of each operating point.

    Band codes run from fast to slow, and the oscillator bench holds neighbours in that order, so once a band
    beyond the bracketing pair misses the target, the bands past it miss it too.
    Returns ({band: (control voltages, frequencies)}, [(band, lock voltage, local gain in Hz/V)], Ring)."""
    ring = Ring(folder, header, cells, vdd, guess=ratio * REFERENCE_HZ)
    low, high = window(vdd)
    middle = loopmodel.preset_level(vdd)
    target = ratio * REFERENCE_HZ

    # Bisect the codes at mid-window as the band search does (first trial code 4), and count both codes that
    # bracket the target
    below, above = -1, len(ringdeck.BANDS)
    while above - below > 1:
        code = (below + above + 1) // 2
        if ring.frequency(code, middle) > target:
            below = code
        else:
            above = code
    fast, slow = below, above

    # Walk outwards from the pair while a band's far window end still reaches the target
    holding = []
    for codes, end, reaches in ((range(fast, -1, -1), low, lambda f: f <= target),
                                (range(slow, len(ringdeck.BANDS)), high, lambda f: f >= target)):
        for code in codes:
            ring.frequency(code, middle)
            if not reaches(ring.frequency(code, end)):
                break
            holding.append(code)

    # Read the local gain on each side of every operating point
    points = []
    for band in sorted(holding):
        voltages, frequencies = ring.table()[band]
        guess = float(np.interp(target, frequencies, voltages))
        close = [float(np.clip(guess - LOCAL_STEP, low, high)), float(np.clip(guess + LOCAL_STEP, low, high))]
        # Take a point already measured within a quarter step instead: two runs a fraction of a millivolt
        # apart differ by less than the transient's own scatter and need not come out in order
        close = [min(voltages, key=lambda level: abs(level - value)) if np.min(np.abs(voltages - value))
                 < LOCAL_STEP / 4 else value for value in close]
        gain = (ring.frequency(band, close[1]) - ring.frequency(band, close[0])) / (close[1] - close[0])
        voltages, frequencies = ring.table()[band]
        if np.any(np.diff(frequencies) <= 0):
            raise spicerun.SimulationError(f"band {band} does not rise over the window: {frequencies / 1e6} MHz")
        points.append((band, float(np.interp(target, frequencies, voltages)), float(gain)))
    return ring.table(), points, ring


PUMP_DECK = """* pump currents per code
{header}
{cells}
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vout out 0 {mid}
{legs}
.dc vout {first} {last} {step}
.control
set filetype=ascii
run
wrdata pump.txt {probes}
quit
.endc
.end
"""


def measure_pump(folder, header, cells, vdd):
    """Up and down currents of every code over the window, each pump from its own bias (EN high, PRESET low).
    Returns (control voltages, {code: up A}, {code: down A})."""
    legs, probes = [], []
    for code in CODES:
        icp0, icp1 = ("hi" if code & 1 else "lo"), ("hi" if code & 2 else "lo")
        for side, switches in (("up", "hi lo lo hi"), ("dn", "lo hi hi lo")):
            name = f"{side}{code}"
            legs += [f"xb_{name} vdd 0 vdd ir_{name} bias",
                     f"xcp_{name} vdd 0 {switches} {icp0} {icp1} lo ir_{name} o_{name} cp",
                     f"vm_{name} out o_{name} 0"]
            probes.append(f"i(vm_{name})")
    first, step = PUMP_SWEEP
    last = vdd - first
    deck = PUMP_DECK.format(header=header, cells=cells, vdd=vdd, mid=vdd / 2, legs="\n".join(legs),
                            first=first, last=round(last + step / 2, 4), step=step, probes=" ".join(probes))
    spicerun.run(deck, folder, "pump")
    data = np.loadtxt(Path(folder) / "pump.txt", ndmin=2)
    vctrl = data[:, 0]
    columns = data[:, 1::2]
    if columns.shape[1] != 2 * len(CODES):
        raise spicerun.SimulationError(f"pump sweep wrote {columns.shape[1]} columns, not {2 * len(CODES)}")
    # Current into the pump's output is positive through vm, so the up current reads negative
    up = {code: -columns[:, 2 * index] for index, code in enumerate(CODES)}
    down = {code: columns[:, 2 * index + 1] for index, code in enumerate(CODES)}
    for code in CODES:
        if np.any(up[code] <= 0) or np.any(down[code] <= 0):
            raise spicerun.SimulationError(f"pump code {code}: a leg gives no current somewhere in the sweep")
    return vctrl, up, down


FILTER_DECK = """* loop filter impedance at the control node, alone and with its loads
{header}
{cells}
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vhold hold 0 {level}
xbare vdd 0 bare lo vdd lpf
lbare bare hold 1meg
iac_bare 0 bare dc 0 ac 1
xf vdd 0 vctrl lo vdd lpf
lhold vctrl hold 1meg
xb vdd 0 vdd ir bias
xcp vdd 0 lo hi lo hi {icp0} {icp1} lo ir vctrl cp
xvco vdd 0 vctrl vdd {band_bits} out lo vco
{ring_loads}
{wires}
iac 0 vctrl dc 0 ac 1
.ac dec 10 10k 100meg
.control
set filetype=ascii
run
wrdata filter.txt vr(bare) vi(bare) vr(vctrl) vi(vctrl)
quit
.endc
.end
"""


def control_node_wires():
    """The top level's wire capacitors on the control node, to ground."""
    lines = settling.top_loads(("vctrl",)).splitlines()
    return "\n".join(" ".join("0" if word == "vss" else word for word in line.split()) for line in lines)


def measure_filter(folder, header, cells, vdd, band=RING_BAND, code=0):
    """R, C1 and C2 of the filter, and C2 with the control node's load beside it, from the small-signal
    impedances of the filter alone and with the load, PRESET low, at the preset level.
    Returns (R, C1, C2, loaded C2).

    The sweep stops at 100 MHz, above which the rppd legs' own capacitance makes R look distributed, and starts
    at 10 kHz, below which the preset switches' leakage at 125 C shows beside C1.

    The load is the pump held off (UP and DN low) on its own bias, the ring enabled in the given band, and the
    top level's wire. The ring is swept at its DC operating point, where it does not run. Only the gates of
    its two V-to-I devices sit on the control node, and at ss, 1.14 V, 125 C the sweep put 68 fF on it, where
    a running ring drew 66 to 73 fF on 30 mV ramps (bands 0, 4 and 7, from 0.35 to 0.79 V)."""
    # Hold both nodes at the preset level through 1 MH, which is open over the sweep. Left floating, they sit
    # where the preset switches' leakage puts them (1.04 V at ss, 125 C), and the load there is not the load in lock.
    bits = " ".join("hi" if band >> bit & 1 else "lo" for bit in range(3))
    deck = FILTER_DECK.format(header=header, cells=cells, vdd=vdd, level=loopmodel.preset_level(vdd),
                              icp0="hi" if code & 1 else "lo", icp1="hi" if code & 2 else "lo", band_bits=bits,
                              ring_loads="\n".join(ringdeck.loads(cells, front=True)), wires=control_node_wires())
    spicerun.run(deck, folder, "filter")
    data = np.loadtxt(Path(folder) / "filter.txt", ndmin=2)
    if data.shape[1] != 8:
        raise spicerun.SimulationError(f"the filter sweep wrote {data.shape[1]} columns, not 8")
    return fit_loaded_filter(data[:, 0], data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7])


RING_INPUT_DECK = """* ring input on the control node
{header}
{cells}
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vctrl vctrl 0 dc {level} ac 1
xvco vdd 0 vctrl vdd {band_bits} out lo vco
{ring_loads}
.ac dec 10 {first} {last}
.control
set filetype=ascii
run
let yr = -real(i(vctrl))
let yi = -imag(i(vctrl))
wrdata ring_input.txt yr yi
quit
.endc
.end
"""


def measure_ring_input(folder, header, cells, vdd, band, level):
    """Capacitance that the ring puts on the control node, enabled in a band with its control input held at a
    level, from its small-signal admittance at its DC operating point over the band in which measure_filter reads
    the control node's load. The ring stands alone with its loads on OUT: no pump, no top-level wire."""
    bits = " ".join("hi" if band >> bit & 1 else "lo" for bit in range(3))
    first, last = LOAD_BAND_HZ
    deck = RING_INPUT_DECK.format(header=header, cells=cells, vdd=vdd, level=level, band_bits=bits,
                                  ring_loads="\n".join(ringdeck.loads(cells, front=True)), first=first, last=last)
    spicerun.run(deck, folder, "ring_input")
    data = np.loadtxt(Path(folder) / "ring_input.txt", ndmin=2)
    if data.shape[1] != 4:
        raise spicerun.SimulationError(f"the ring input sweep wrote {data.shape[1]} columns, not 4")
    return input_capacitance(data[:, 0], data[:, 1] + 1j * data[:, 3])


def input_capacitance(frequency, admittance):
    """Mean capacitance of an admittance over LOAD_BAND_HZ, refused when it is not one capacitance there."""
    frequency = np.asarray(frequency, float)
    low, high = LOAD_BAND_HZ
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 6:
        raise lockmeas.MeasurementError(f"the ring input needs at least six points from {low / 1e6:g} to "
                                        f"{high / 1e6:g} MHz")
    capacitance = np.asarray(admittance, complex)[inside].imag / (2 * math.pi * frequency[inside])
    if not np.all(np.isfinite(capacitance)) or np.min(capacitance) <= 0:
        raise lockmeas.MeasurementError("the ring's input is not capacitive somewhere in the sweep")
    mean = float(np.mean(capacitance))
    if np.ptp(capacitance) > LOAD_SPREAD * mean:
        raise lockmeas.MeasurementError(
            f"the ring's input reads {np.min(capacitance) * 1e15:.1f} to {np.max(capacitance) * 1e15:.1f} fF from "
            f"{low / 1e6:g} to {high / 1e6:g} MHz, which is not one capacitance")
    return mean


DETECTOR_DECK = """* detector overlap and delay on the pump
{header}
{cells}
{fb_stage}
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vref rsrc 0 pulse(0 {vdd} {first}n 125p 125p 9.875n 20n)
rr rsrc rin 50
xrb vdd 0 rin ref rclk vdd refbuf
crclk rclk 0 20f
vfb fsrc 0 pulse(0 {vdd} {fb_delay}n 125p 125p 9.875n 20n)
rf fsrc fq 50
xfb fq fb vdd 0 fb_stage
cfb fb 0 5f
xpfd vdd 0 ref fb up upb dn dnb pfd
xb vdd 0 vdd ir bias
xcp vdd 0 up upb dn dnb {icp0} {icp1} lo ir out cp
vout out 0 {mid}
* Both flops start in reset: they hold either state with both inputs low, and from a fired state at
* the operating point the detector at ss, 125 C kept DN high for the whole run
.ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}
.tran 20p {stop}n
.control
set filetype=ascii
run
wrdata detector.txt v(ref) v(fb) v(up) v(dn)
quit
.endc
.end
"""


def measure_detector(folder, header, cells, vdd, code=0, lead=1e-9, cycles=5, first=20e-9):
    """With the reference ahead by `lead` at the sources, the overlap (DN's width, both outputs high) and the
    delay from REF at the detector to UP, averaged over the cycles after the first, which starts at `first`."""
    start = round(first * 1e9, 6)
    stop = start + 20 * cycles
    deck = DETECTOR_DECK.format(header=header, cells=cells, fb_stage=settling.FB_STAGE.read_text(), vdd=vdd,
                                mid=vdd / 2, first=f"{start:g}", fb_delay=start + lead * 1e9,
                                icp0="hi" if code & 1 else "lo", icp1="hi" if code & 2 else "lo", stop=f"{stop:g}")
    spicerun.run(deck, folder, "detector")
    data = np.loadtxt(Path(folder) / "detector.txt", ndmin=2)
    time = data[:, 0]
    ref, fb, up, down = (data[:, column] for column in (1, 3, 5, 7))
    return overlap_and_delay(time, ref, fb, up, down, vdd, skip=time[0] + first + 10e-9)


def overlap_and_delay(time, ref, fb, up, down, vdd, skip=0.0):
    """Mean width of DN's pulses (the overlap, with REF leading) and mean REF-to-UP delay after skip."""
    level = vdd / 2
    edges = lambda wave: lockmeas.rising_edges(time, wave, level)
    falls = lambda wave: lockmeas.rising_edges(time, -wave, -level)
    ref_edges, fb_edges = edges(ref), edges(fb)
    up_rises, down_rises, down_falls = edges(up), edges(down), falls(down)
    widths, delays = [], []
    for rise in down_rises[down_rises > skip]:
        after = down_falls[down_falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    for edge in ref_edges[ref_edges > skip]:
        after = up_rises[up_rises > edge]
        if after.size and after[0] - edge < 1e-9:
            delays.append(after[0] - edge)
    if len(widths) < 3 or len(delays) < 3 or fb_edges.size < 3:
        raise lockmeas.MeasurementError("too few detector pulses to read the overlap and delay")
    return float(np.mean(widths)), float(np.mean(delays))


DIVIDER_DECK = """* divider delay from its input edge to FB
{header}
{cells}
vdd vdd 0 {vdd}
vclk csrc 0 pulse(0 {vdd} 0.2n 50p 50p {high}p {period}p)
rclk csrc clk 50
vn0 n0 0 {nsel0}
vn1 n1 0 {nsel1}
xdiv vdd 0 clk n0 n1 fb fbclk cntclk vdd div
cfb fb 0 5f
cfbclk fbclk 0 10f
ccnt cntclk 0 10f
.tran {step}p {stop}n
.control
set filetype=ascii
run
wrdata divider.txt v(clk) v(fb)
quit
.endc
.end
"""


def measure_divider(folder, header, cells, vdd, ratio):
    """Delay from the divider's input edge to FB's rising edge at N x 50 MHz, and the FB period check."""
    nsel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[ratio]
    period = 1e12 / (ratio * REFERENCE_HZ)
    deck = DIVIDER_DECK.format(header=header, cells=cells, vdd=vdd, high=round(period / 2 - 50, 1),
                               period=round(period, 1), nsel0=nsel[0] * vdd, nsel1=nsel[1] * vdd,
                               step=round(period / 50, 2), stop=85)
    spicerun.run(deck, folder, "divider")
    data = np.loadtxt(Path(folder) / "divider.txt", ndmin=2)
    time = data[:, 0]
    clock = lockmeas.rising_edges(time, data[:, 1], vdd / 2)
    feedback = lockmeas.rising_edges(time, data[:, 3], vdd / 2)
    return divider_delay(clock, feedback, period * 1e-12, ratio)


def divider_delay(clock, feedback, period, ratio):
    """Mean delay from the last input edge to each FB edge, once the FB period is N input periods."""
    feedback = np.asarray(feedback, float)[1:]
    if feedback.size < 3:
        raise lockmeas.MeasurementError("fewer than four FB edges")
    spacing = np.diff(feedback) / period
    if np.any(np.abs(spacing - ratio) > 0.05):
        raise lockmeas.MeasurementError(f"FB edges are {spacing} input periods apart, not {ratio}")
    delays = []
    for edge in feedback:
        before = clock[clock < edge]
        if before.size == 0:
            raise lockmeas.MeasurementError("an FB edge with no input edge before it")
        delays.append(edge - before[-1])
    return float(np.mean(delays))


BIAS_DECK = """* bias start-up into the pump
{header}
{cells}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.2001u {vdd})
xb vdd 0 en iref bias
vm ip iref 0
vmid mid 0 {mid}
xcp vdd 0 0 vdd 0 vdd vdd 0 0 ip mid cp
.option method=gear
.tran 1n 1.5u
.control
set filetype=ascii
run
wrdata bias.txt i(vm)
quit
.endc
.end
"""


def measure_bias_start(folder, header, cells, vdd, start=0.2e-6):
    """Time from EN to the bias current within 1 % of its final value, with the pump as its load.
    Gear integration: trapezoidal steps leave a slow 1 % error after IREF slews into the pump's decoupling.
    The run ends at 1.5 us, where the current at tt, ss and ff (-40 C and 125 C) was within 1e-8 of its value at
    3 us, and the settling time read the same."""
    spicerun.run(BIAS_DECK.format(header=header, cells=cells, vdd=vdd, mid=vdd / 2), folder, "bias")
    data = np.loadtxt(Path(folder) / "bias.txt", ndmin=2)
    return settling_time(data[:, 0], data[:, 1], start)


def settling_time(time, current, start, tolerance=0.01):
    """Time after start from which the current stays within tolerance of its value at the end."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    final = current[-1]
    if not math.isfinite(final) or abs(final) < 1e-9:
        raise lockmeas.MeasurementError("the bias current at the end is zero or not finite")
    outside = np.nonzero(np.abs(current / final - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    settled = time[outside[-1] + 1]
    # The value at the end counts as final only after a quiet last quarter of the run
    if settled > time[0] + 0.75 * (time[-1] - time[0]):
        raise lockmeas.MeasurementError("the bias current has not settled by the last quarter of the run")
    return float(settled - start)


def measure_blocks(folder, header, cells, vdd, ratio, log=print):
    """Every block's figures at this corner, as loopmodel.Blocks, and the operating points for the ratio."""
    folder = Path(folder)
    tuning, points, ring = measure_oscillator(folder / "oscillator", header, cells, vdd, ratio)
    log(f"blocks: oscillator, {ring.runs} transients; mid-window " + ", ".join(
        f"band {band} {value / 1e6:.1f}" for (band, level), value in sorted(ring.points.items())
        if level == loopmodel.preset_level(vdd)) + f" MHz; {len(points)} bands hold {ratio * 50} MHz")
    pump_vctrl, up, down = measure_pump(folder / "pump", header, cells, vdd)
    log("blocks: pump currents per code")
    resistance, c1, bare_c2, c2 = measure_filter(folder / "filter", header, cells, vdd,
                                                 code=loopmodel.PUMP_RESET[ratio])
    log(f"blocks: filter R {resistance / 1e3:.2f} k, C1 {c1 * 1e12:.2f} pF, C2 {bare_c2 * 1e12:.3f} pF, "
        f"with the control node's load {c2 * 1e12:.3f} pF")
    # Nothing moves before the first reference edge, and the cycles after the first read the same to 0.06 ps, so
    # the model takes three of them from an edge at 5 ns
    overlap, detector_delay = measure_detector(folder / "detector", header, cells, vdd,
                                               code=loopmodel.PUMP_RESET[ratio], cycles=4, first=5e-9)
    log(f"blocks: detector overlap {overlap * 1e12:.0f} ps, delay {detector_delay * 1e12:.0f} ps")
    divider = measure_divider(folder / "divider", header, cells, vdd, ratio)
    log(f"blocks: divider delay {divider * 1e12:.0f} ps")
    bias_start = measure_bias_start(folder / "bias", header, cells, vdd)
    log(f"blocks: bias settles {bias_start * 1e6:.3f} us after EN")
    blocks = loopmodel.Blocks(vdd=vdd, tuning=tuning, pump_vctrl=pump_vctrl, pump_up=up, pump_down=down,
                              resistance=resistance, c1=c1, c2=c2, overlap=overlap, divider_delay=divider,
                              bias_start=bias_start)
    return blocks, points, detector_delay


def step_blocks(folder, header, cells, vdd, ratio, band, voltages, frequencies, divider_delay, log=print):
    """The blocks a step comparison needs: one band's measured curve, and the pump, filter and detector
    measured again at this corner."""
    folder = Path(folder)
    pump_vctrl, up, down = measure_pump(folder / "pump", header, cells, vdd)
    resistance, c1, bare_c2, c2 = measure_filter(folder / "filter", header, cells, vdd, band=band,
                                                 code=loopmodel.PUMP_RESET[ratio])
    overlap, _ = measure_detector(folder / "detector", header, cells, vdd, code=loopmodel.PUMP_RESET[ratio])
    log(f"blocks: filter R {resistance / 1e3:.2f} k, C1 {c1 * 1e12:.2f} pF, C2 {bare_c2 * 1e12:.3f} pF, with the "
        f"control node's load {c2 * 1e12:.3f} pF, detector overlap {overlap * 1e12:.0f} ps")
    return loopmodel.Blocks(vdd=vdd, tuning={band: (np.asarray(voltages), np.asarray(frequencies))},
                            pump_vctrl=pump_vctrl, pump_up=up, pump_down=down, resistance=resistance, c1=c1, c2=c2,
                            overlap=overlap, divider_delay=divider_delay)


# Offsets at the detector inputs, feedback late positive, about the balance points that the detector and pump
# bench reads (within 60 ps of zero over the corners and the mismatch run)
CHARGE_OFFSETS_PS = (-100, -60, -20, 20, 60, 100)


def measure_pump_gain(folder, header, cells, vdd, vctrl, code=0, offsets_ps=CHARGE_OFFSETS_PS):
    """The pump's gain in lock: the slope of the net charge that the pump puts on a control node held at vctrl in
    each reference cycle, against the offset at the detector, where that charge is zero. The detector and pump
    bench's deck, one offset a cycle. Returns (balance offset in s, gain in A, offsets, charges in C per cycle)."""
    rows = pumpcharge.setting_schedule("lock", vctrl, code, offsets_ps)
    spicerun.run(pumpcharge.deck(header, cells, vdd, rows, "charge.raw"), folder, "charge")
    offsets_read, charges = pumpcharge.offsets_and_charges(spicerun.read_raw(Path(folder) / "charge.raw"), rows, vdd)
    (Path(folder) / "charge.raw").unlink()
    picked = [index for index, row in enumerate(rows) if row[4]]
    offsets_read, charges = offsets_read[picked], charges[picked]
    order = np.argsort(offsets_read)
    balance, gain = charge_slope(offsets_read[order], charges[order])
    return balance, gain, offsets_read[order], charges[order]


def charge_slope(delays, charges):
    """Delay where the net charge per cycle crosses zero, and its slope there, from the parabola through the
    three delays nearest that crossing. The charge must rise with the delay, as UP widens against DN."""
    delays, charges = np.asarray(delays, float), np.asarray(charges, float)
    if delays.size < 3 or np.any(np.diff(delays) <= 0) or not np.all(np.isfinite(charges)):
        raise lockmeas.MeasurementError("the charge run needs three or more rising delays with finite charges")
    crossing = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    if crossing.size != 1:
        raise lockmeas.MeasurementError(
            f"the net charge does not cross zero once, rising, from {delays[0] * 1e12:.0f} to "
            f"{delays[-1] * 1e12:.0f} ps: " + ", ".join(f"{value * 1e15:.2f}" for value in charges) + " fC")
    # The crossing's two delays, and the neighbour on whichever side has the smaller charge
    low = int(crossing[0])
    if low == 0:
        first = 0
    elif low + 2 >= delays.size:
        first = low - 1
    else:
        first = low - 1 if abs(charges[low - 1]) < abs(charges[low + 2]) else low
    scale = 1e-10
    x, y = delays[first:first + 3] / scale, charges[first:first + 3]
    a, b, c = np.polyfit(x, y, 2)
    straight = delays[low] / scale - charges[low] * (delays[low + 1] - delays[low]) / scale / (
        charges[low + 1] - charges[low])
    roots = [root.real for root in np.roots([a, b, c]) if abs(root.imag) < 1e-12
             and delays[low] / scale - 1e-9 <= root.real <= delays[low + 1] / scale + 1e-9]
    if not roots:
        raise lockmeas.MeasurementError("the parabola through the charges has no zero between the crossing's delays")
    zero = min(roots, key=lambda root: abs(root - straight))
    slope = (2 * a * zero + b) / scale
    if slope <= 0:
        raise lockmeas.MeasurementError("the net charge falls with the delay at the lock point")
    return float(zero * scale), float(slope)
