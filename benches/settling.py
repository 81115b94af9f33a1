"""Settling deck and whole-deck cycles."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from benches import lockmeas, ringdeck, spicerun

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RAMP = 125e-12
RELEASE = 60e-9
FIRST_REFERENCE = 4e-9
GATE_LEAD = 3e-9
PRESET_TIME = 1.6e-6
PRESET_CYCLES = 5
# At 200 ps the ff, N = 12 preset deck stopped with a time step too small just after a REF_IN edge
PRESET_MAX_STEP = 100e-12
PRESET_WINDOW = 200e-9
PRESET_DRIFT = 1e-3
PHASE_AT_RELEASE = 3e-9
ACQUIRE_CYCLES = 150
STEP_CYCLES = 150
PHASE_STEP = 1e-9
FREQUENCY_STEP = 0.01
BEFORE_STEP_CYCLES = 20
SETTLE_MAX_STEP = 400e-12
SETTLE_OPTIONS = "reltol=1e-3 chgtol=1e-15 trtol=1"
CHECK_CYCLES = 25
EDGE_TOLERANCE = 5e-12
STANDIN_EDGE = 1e-9
WHOLE_CYCLES = 25
WHOLE_LEAD = 4e-9
WHOLE_OFFSET = 100e-12
WHOLE_STEPS_PER_CYCLE = 50
OXIDE_F_PER_UM2 = 15.4e-15
TABLE_POINTS = 5
TABLE_MARGIN = 0.05
FUNC_STEP = 0.005
STANDIN = spicerun.ROOT / "model/ring_standin.spice"
FB_STAGE = spicerun.ROOT / "benches/fb_stage.spice"
# the divider's counter clock and the flop behind FB, nets of its own scope
DIVIDER_NETS = ("clk", "fbq")
CORE_BLOCKS = ("refbuf", "pfd", "cp", "lpf", "bias")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORE_NETS = ("ref", "fb", "up", "upb", "dn", "dnb", "vctrl", "iref")
# the monitor filter's clock and average nodes, which start at mid-supply
MONITOR_NODES = ([f"xmon.xfilt.c{side}{index}" for side in "lh" for index in (1, 2, 3, 4, 5, 6, "n")]
                 + ["xmon.avg_lo", "xmon.avg_hi"])


# ---- netlist reading

@dataclass
class Subckt:
    name: str
    pins: list
    lines: list


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    """Every .subckt of a netlist by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            pins = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = found[words[1]] = Subckt(words[1], pins, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.lines.append(line)
    return found


def instance(line):
    """(nets, model, parameters) of an X line."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split()]
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not plain:
        raise spicerun.SimulationError(f"instance without a model: {line}")
    return plain[:-1], plain[-1], parameters


def flat_nodes(library, name, prefix, pins):
    """Node names of a subcircuit's own nets, flattened the way ngspice names them."""
    cell = library[name]
    mapping = dict(zip(cell.pins, pins))
    nodes = set()

    def net(word):
        if word == "0":
            return "0"
        if word not in mapping:
            mapping[word] = f"{prefix}.{word}"
            nodes.add(mapping[word])
        return mapping[word]

    for line in cell.lines:
        kind = line[0]
        if kind == "x":
            nets, model, _ = instance(line)
            outer = [net(word) for word in nets]
            if model in library:
                nodes |= flat_nodes(library, model, f"{prefix}.{line.split()[0]}", outer)
        elif kind in "rclvib":
            for word in line.split()[1:3]:
                net(word)
        elif kind in "eg":
            for word in line.split()[1:5]:
                net(word)
    return nodes


def own_nets(cell):
    """Every net named in a subcircuit's own lines, its ports included."""
    nets = set(cell.pins)
    for line in cell.lines:
        words = line.split()
        kind = line[0]
        if kind == "x":
            nets |= set(instance(line)[0])
        elif kind in "rclvibfh":
            nets |= set(words[1:3])
        elif kind in "egm":
            nets |= set(words[1:5])
    return nets


def divider_nets(library, names=DIVIDER_NETS):
    """The divider's counter clock and output flop nets, which are nets of the div subcircuit's own scope and so
    keep their names in its flat extraction."""
    if "div" not in library:
        raise spicerun.SimulationError("the netlist holds no div")
    nets = own_nets(library["div"])
    for name in names:
        if name not in nets:
            raise spicerun.SimulationError(f"the divider has no net {name}")
    return names


def control_input(library, name="vco", net=None):
    """Gate area (um2) of the kit devices on the oscillator's control net, and its wire capacitance (F)."""
    cell = library[name]
    net = net or cell.pins[cell.pins.index("vctrl")]
    area, wire = 0.0, 0.0
    for line in cell.lines:
        words = line.split()
        if line[0] == "x":
            nets, model, parameters = instance(line)
            if model in KIT_DEVICES and nets[1] == net:
                count = spice_number(parameters.get("m", "1"))
                area += count * spice_number(parameters["w"]) * spice_number(parameters["l"]) * 1e12
            elif model in library and net in nets:
                inner = library[model].pins[nets.index(net)]
                more_area, more_wire = control_input(library, model, inner)
                area, wire = area + more_area, wire + more_wire
        elif line[0] == "c" and net in words[1:3]:
            wire += spice_number(words[3])
    return area, wire


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not found:
        raise spicerun.SimulationError(f"not a number: {word}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


# ---- tuning curve

class TuningCurve:
    """A band's measured frequency against control voltage, with a monotone fit between the points."""

    def __init__(self, voltages, frequencies):
        voltages, frequencies = np.asarray(voltages, float), np.asarray(frequencies, float)
        if voltages.ndim != 1 or voltages.shape != frequencies.shape or voltages.size < 3:
            raise lockmeas.MeasurementError("a tuning curve needs at least three voltages and as many frequencies")
        if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
            raise lockmeas.MeasurementError("a tuning curve holds a value that is not finite")
        if np.any(np.diff(voltages) <= 0):
            raise lockmeas.MeasurementError("the tuning curve's voltages do not rise strictly")
        if np.any(frequencies <= 0):
            raise lockmeas.MeasurementError("the tuning curve holds a frequency that is not positive")
        steps = np.diff(frequencies)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise lockmeas.MeasurementError("the tuning curve is not monotonic")
        self.voltages, self.frequencies = voltages, frequencies
        self.fit = PchipInterpolator(voltages, frequencies, extrapolate=False)

    @property
    def low(self):
        return float(self.voltages[0])

    @property
    def high(self):
        return float(self.voltages[-1])

    def frequency(self, voltage):
        value = self.fit(voltage)
        if np.any(np.isnan(value)):
            raise lockmeas.MeasurementError(f"{voltage} V is outside the measured {self.low:.3f} to {self.high:.3f} V")
        return value

    def gain(self, voltage):
        """Kvco in Hz/V."""
        self.frequency(voltage)
        return self.fit.derivative()(voltage)

    def voltage(self, frequency):
        """Control voltage for a frequency, inside the measured range."""
        order = np.argsort(self.frequencies)
        if not self.frequencies[order[0]] <= frequency <= self.frequencies[order[-1]]:
            raise lockmeas.MeasurementError(
                f"{frequency / 1e6:.2f} MHz is outside the measured {self.frequencies.min() / 1e6:.2f} "
                f"to {self.frequencies.max() / 1e6:.2f} MHz")
        low, high = self.low, self.high
        rising = self.frequencies[-1] > self.frequencies[0]
        for _ in range(60):
            middle = (low + high) / 2
            if (self.frequency(middle) < frequency) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def func(self, step=FUNC_STEP):
        """The .func line that the stand-in reads, the fit sampled every step volts, clamped to the
        measured range so that nothing is extrapolated."""
        count = max(int(math.ceil((self.high - self.low) / step)), 2)
        grid = np.linspace(self.low, self.high, count + 1)
        pairs = ", ".join(f"{voltage:.6g}, {frequency:.9g}" for voltage, frequency in zip(grid, self.frequency(grid)))
        return f".func ring_hz(x) {{pwl(max(min(x, {self.high:.6g}), {self.low:.6g}), {pairs})}}"

    def with_point(self, voltage, frequency, spacing=1e-3):
        """The curve with one more measured point; a table point closer than spacing gives way to it."""
        keep = np.abs(self.voltages - voltage) >= spacing
        voltages = np.append(self.voltages[keep], voltage)
        frequencies = np.append(self.frequencies[keep], frequency)
        order = np.argsort(voltages)
        return TuningCurve(voltages[order], frequencies[order])

    def table_lines(self):
        return [f"{voltage:.4f} {frequency:.1f}" for voltage, frequency in zip(self.voltages, self.frequencies)]


def table_voltages(vdd, count=TABLE_POINTS, margin=TABLE_MARGIN):
    """Control voltages of the stand-in's table: the window and a margin either side."""
    return [round(value, 4) for value in np.linspace(0.35 - margin, vdd - 0.35 + margin, count)]


# ---- reference and schedule

@dataclass
class Schedule:
    """Times of a settling run: source edges of the reference, release, the steps and the snapshot."""
    edges: np.ndarray
    release: float
    phase_step: int
    frequency_step: int
    new_period: float
    snapshot: float
    stop: float

    @property
    def phase_step_time(self):
        return float(self.edges[self.phase_step])

    @property
    def frequency_step_time(self):
        return float(self.edges[self.frequency_step])

    @property
    def gate(self):
        """Time from which the stand-in's output may rise: two reference edges reach the detector before its first
        edge, so the detector pairs each reference edge with the feedback edge after it, whatever its state."""
        return float(self.edges[1]) - GATE_LEAD


def plan(ratio, curve, vdd, delay, direction, acquire=ACQUIRE_CYCLES, steps=STEP_CYCLES, release=RELEASE,
         first_reference=FIRST_REFERENCE):
    """Reference edges placed 3 ns ahead of a feedback edge, PRESET released 1 ns before that reference edge,
    then the two steps."""
    # Find the stand-in's output edges, which sit on the grid while its phase is held
    preset = curve.frequency(vdd / 2)
    offset = delay * preset / ratio / REFERENCE_HZ
    first_feedback = math.ceil((release + 1e-9 + PHASE_AT_RELEASE - offset) * REFERENCE_HZ) * PERIOD + offset
    aligned = first_feedback - PHASE_AT_RELEASE
    release = aligned - 1e-9
    first = aligned - math.floor((aligned - first_reference) / PERIOD) * PERIOD

    # Count edges to each step; the phase step delays every later edge by 1 ns at once
    before = int(round((aligned - first) / PERIOD))
    phase_step = before + acquire
    frequency_step = phase_step + steps
    new_period = PERIOD / (1 + direction * FREQUENCY_STEP)
    count = frequency_step + steps + 2
    index = np.arange(count)
    edges = first + index * PERIOD + np.where(index >= phase_step, PHASE_STEP, 0.0)
    late = index >= frequency_step
    edges[late] = edges[frequency_step - 1] + (index[late] - frequency_step + 1) * new_period
    snapshot = edges[phase_step - 1] - WHOLE_LEAD
    return Schedule(edges, release, phase_step, frequency_step, new_period, snapshot, float(edges[-1]) + 2e-9)


def reference_source(schedule, vdd):
    """PWL of the reference: 100 ps edges (10 to 90 %), high for half of each period."""
    points = [(0.0, 0.0)]
    for index, start in enumerate(schedule.edges[:-1]):
        period = schedule.edges[index + 1] - start
        points += [(start, 0.0), (start + RAMP, vdd), (start + period / 2, vdd), (start + period / 2 + RAMP, 0.0)]
    text = " ".join(f"{time * 1e9:.6f}n {level:g}" for time, level in points)
    chunks = re.findall(r"(?:\S+ \S+ ?){1,8}", text)
    return "vref ref_source 0 pwl(" + "\n+ ".join(chunk.strip() for chunk in chunks) + ")"


# ---- ring and divider run

@dataclass
class RingRun:
    delay: float
    duty: float
    frequency: float
    vectors: dict
    feedback_edges: np.ndarray


def ring_part():
    """The oscillator, divider and output buffer as in the top level, the detector on FB."""
    return "\n".join([
        ".subckt ring_part VDD VSS vctrl CLK_OUT FB_CLK CNT_CLK BAND0 BAND1 BAND2 NSEL0 NSEL1 EN",
        "* PRESET high, as in the preset state that the whole deck starts from",
        "Xvco VDD VSS vctrl EN BAND0 BAND1 BAND2 ring VDD vco",
        "Xdiv VDD VSS ring NSEL0 NSEL1 fb FB_CLK CNT_CLK EN div",
        "Xoutbuf VDD VSS ring CLK_OUT outbuf",
        "* the detector loads FB as in the top level; its reference input is held low",
        "Xpfd VDD VSS VSS fb up upb dn dnb pfd",
        top_loads(("fb", "ring")),
        ".ends ring_part"])


def control_levels(ratio, band, code, vdd):
    nsel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[ratio]
    levels = {"band0": band & 1, "band1": band >> 1 & 1, "band2": band >> 2 & 1,
              "nsel0": nsel[0], "nsel1": nsel[1], "icp0": code & 1, "icp1": code >> 1 & 1}
    return [f"v{name} {name} 0 {level * vdd}" for name, level in levels.items()]


def run_ring(folder, header, cells, vdd, ratio, band, vctrl):
    """The transistor ring and divider at one control voltage: the delay from a ring edge to the output
    flop, that flop's duty cycle, the feedback frequency, and every node for the whole deck's start."""
    clock, flop = divider_nets(subckts(cells))
    ring_period = 1 / (ratio * REFERENCE_HZ)
    step = ring_period / WHOLE_STEPS_PER_CYCLE
    stop = ringdeck.START + 4 * PERIOD
    lines = [f"* ring and divider at {vctrl:.4f} V, N = {ratio}, band {band}", header, cells, ring_part(),
             "vdd vdd 0 {vdd}", f"ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})", f"vctrl vctrl 0 {vctrl:.6f}",
             *control_levels(ratio, band, 0, vdd),
             "xdut vdd 0 vctrl clk_out fb_clk cnt_clk band0 band1 band2 nsel0 nsel1 en ring_part",
             "cload clk_out 0 200f", *ringdeck.monitor_load(cells, "clk_out"),
             "clogic_fb fb_clk 0 10f", "clogic_count cnt_clk 0 10f",
             ".option method=trap",
             f".tran {step * 1e12:.3f}p {stop * 1e9:.3f}n 0 {step * 1e12:.3f}p uic",
             ".control", "set filetype=binary", "run", "write ring.raw all", ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", folder, "ring")
    vectors = {key[2:-1] if key.startswith("v(") else key: value
               for key, value in spicerun.read_raw(Path(folder) / "ring.raw").items()}
    time = vectors["time"]
    ring = lockmeas.rising_edges(time, vectors["xdut.ring"], vdd / 2)
    clocks = lockmeas.rising_edges(time, vectors[f"xdut.xdiv.{clock}"], vdd / 2)
    flops = lockmeas.rising_edges(time, vectors[f"xdut.xdiv.{flop}"], vdd / 2)
    feedback = lockmeas.rising_edges(time, vectors["xdut.fb"], vdd / 2)
    flop_falls = lockmeas.rising_edges(time, -vectors[f"xdut.xdiv.{flop}"], -vdd / 2)
    flops = flops[flops > ringdeck.START]
    if flops.size < 3:
        raise lockmeas.MeasurementError(f"the divider gave {flops.size} output edges after start-up, fewer than 3")

    # Take each flop edge's clock edge and that clock edge's ring edge: the latest before it
    delays = []
    for edge in flops:
        clock_edge = clocks[clocks < edge][-1]
        ring_edge = ring[ring < clock_edge][-1]
        delays.append(edge - ring_edge)
    periods = np.diff(flops)
    falls = np.array([flop_falls[flop_falls > edge][0] for edge in flops[:-1]])
    duty = float(np.mean((falls - flops[:-1]) / periods))
    frequency = float(1 / np.mean(periods))
    return RingRun(float(np.mean(delays)), duty, frequency, vectors, feedback[feedback > ringdeck.START])


def ring_snapshot(run, at):
    """Every node voltage of the ring run at one time."""
    time = run.vectors["time"]
    if not time[0] <= at <= time[-1]:
        raise lockmeas.MeasurementError(f"the ring run holds no point at {at * 1e9:.3f} ns")
    return {name: float(np.interp(at, time, values)) for name, values in run.vectors.items()
            if name != "time" and not name.startswith("i(") and "#" not in name}


# ---- settling deck

def top_loads(nets=CORE_NETS):
    """The top level's wire load capacitors on some of its nets."""
    top = subckts((spicerun.ROOT / "analog/dobrix.spice").read_text())["dobrix"]
    loads = [line for line in top.lines if line[0] == "c" and line.split()[1] in nets]
    if {line.split()[1] for line in loads} != set(nets):
        raise spicerun.SimulationError("the top level has no wire load on some of " + ", ".join(nets))
    return "\n".join(loads)


def slip_taps(library):
    """Capacitors that stand in for the slip detector on the detector's nets: the gate area of its input
    devices at the oxide capacitance, beside its own wire on each net."""
    if "slipdet" not in library:
        raise spicerun.SimulationError("the netlist holds no slipdet, which the top level puts on the detector")
    lines = []
    for net in ("ref", "fb", "upb", "dnb"):
        area, wire = control_input(library, "slipdet", net)
        if area <= 0:
            raise spicerun.SimulationError(f"slipdet has no gate on {net}")
        lines.append(f"Cslip_{net} {net} VSS {area * OXIDE_F_PER_UM2 + wire:.4g}")
    return lines


def core(ratio, delay, duty, schedule, control_load, slip_loads):
    """The reference buffer, detector, pump, filter and bias, named as in the top level, with the phase
    integrator and a copy of the divider's output stage on FB."""
    grid_switch = schedule.edges[schedule.frequency_step - 1]
    return "\n".join([
        ".subckt settle_core VDD VSS REF_IN REF_CLK ICP0 ICP1 PRESET EN",
        "Xrefbuf VDD VSS REF_IN ref REF_CLK EN refbuf",
        "Xpfd VDD VSS ref fb up upb dn dnb pfd",
        "Xcp VDD VSS up upb dn dnb ICP0 ICP1 PRESET iref vctrl cp",
        "Xlpf VDD VSS vctrl PRESET EN lpf",
        "Xbias VDD VSS EN iref bias",
        f"Xring VDD VSS vctrl fbq ring_standin ratio={ratio} fgrid={REFERENCE_HZ:.9g} "
        f"fnext={1 / schedule.new_period:.12g} tnext={grid_switch:.12g} start={schedule.release:.12g} "
        f"delay={delay:.6g} duty={duty:.4f} edge={STANDIN_EDGE:.3g} gate={schedule.gate:.12g}",
        "* the divider's output stage into the detector",
        "Xfb fbq fb VDD VSS fb_stage",
        "Cw_fbq fbq VSS 1f",
        "* wire loads of the top level",
        top_loads(),
        "* the ring's input on the control net, read from its small-signal admittance at its operating point",
        f"Cring_control vctrl VSS {control_load:.4g}",
        "* the slip detector's taps",
        *slip_loads,
        ".ends settle_core"])


def save_lines(vectors):
    """.save lines for some vectors, each once, eight to a line."""
    vectors = list(dict.fromkeys(vectors))
    return [".save " + " ".join(vectors[first:first + 8]) for first in range(0, len(vectors), 8)]


def initial_lines(initial):
    """.ic lines for node voltages, six to a line."""
    names = sorted(initial)
    return [".ic " + " ".join(f"v({name})={initial[name]:.6g}" for name in names[first:first + 6])
            for first in range(0, len(names), 6)]


def settling_deck(header, cells, vdd, ratio, band, code, curve, delay, duty, schedule, control_load,
                  max_step, stop, snapshot_nodes, raw, initial=None):
    """The settling deck from the preset state (initial), PRESET released as planned; without initial, from power-up
    with PRESET held throughout."""
    if initial is None:
        start = ["* supply ramp, then enable; PRESET holds the filter and the pump",
                 "vdd vdd 0 pwl(0 0 100n {vdd})",
                 "ven en 0 pwl(0 0 150n 0 160n {vdd})",
                 "vpreset preset 0 pwl(0 0 100n {vdd})"]
        # Gear at 200 ps: the trapezoidal rule stalls at the first reference edge after long steps, and Gear
        # does too at 1 ns at the fast corner and at 400 ps on the stand-in's first edge (typical, N = 12); only
        # the state at the end is used
        method, probes = "gear", ""
    else:
        start = ["* from the preset state; PRESET holds the filter until release",
                 "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
                 f"vpreset preset 0 pwl(0 {{vdd}} {schedule.release * 1e9:.4f}n {{vdd}} "
                 f"{schedule.release * 1e9 + 0.05:.4f}n 0)",
                 *initial_lines(initial)]
        # A tight truncation error and charge tolerance: at the defaults the pump's charge per cycle, and so the
        # lock offset, followed the maximum step by about 10 ps. Trtol 1 with chgtol 1e-15 holds the edges as
        # reltol 3e-4 with chgtol 1e-16 did, for about 13 % fewer iterations
        method, probes = f"trap {SETTLE_OPTIONS}", (" v(xdut.ref) v(xdut.fb) v(xdut.fbq) v(xdut.vctrl)"
                                                     " v(xdut.xlpf.c1) v(ref_in)")
    # Keep only the vectors that are written or measured. Every node of a full settling run held about 0.7 GB
    saved = save_lines(probes.split() + [f"v({node})" for node in snapshot_nodes]) if probes else []
    lines = [f"* settling deck, N = {ratio}, band {band}, pump code {code}", header, cells,
             STANDIN.read_text(), curve.func(), FB_STAGE.read_text(),
             core(ratio, delay, duty, schedule, control_load, slip_taps(subckts(cells))),
             *start,
             "* reference: 100 ps edges through 50 ohm",
             reference_source(schedule, vdd),
             "rref ref_source ref_in 50",
             *control_levels(ratio, band, code, vdd),
             "xdut vdd 0 ref_in ref_clk icp0 icp1 preset en settle_core",
             "clogic_ref ref_clk 0 10f",
             *saved,
             f".option method={method}",
             f".tran {max_step * 1e12:.2f}p {stop * 1e9:.3f}n 0 {max_step * 1e12:.2f}p",
             ".control", "set filetype=binary", "run", f"write {raw}{probes}"]
    for index, node in enumerate(snapshot_nodes):
        lines.append(f"meas tran snap{index} find v({node}) at={schedule.snapshot:.12g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_nodes(cells):
    """Nets of the settling deck's transistor blocks that the whole deck also has."""
    library = subckts(cells)
    nodes = set()
    for block in CORE_BLOCKS:
        pins = library[block].pins
        outer = {"refbuf": ["vdd", "0", "ref_in", "xdut.ref", "ref_clk", "en"],
                 "pfd": ["vdd", "0", "xdut.ref", "xdut.fb", "xdut.up", "xdut.upb", "xdut.dn", "xdut.dnb"],
                 "cp": ["vdd", "0", "xdut.up", "xdut.upb", "xdut.dn", "xdut.dnb", "icp0", "icp1", "preset",
                        "xdut.iref", "xdut.vctrl"],
                 "lpf": ["vdd", "0", "xdut.vctrl", "preset", "en"],
                 "bias": ["vdd", "0", "en", "xdut.iref"]}[block]
        if len(outer) != len(pins):
            raise spicerun.SimulationError(f"{block} has {len(pins)} ports, the settling deck wires {len(outer)}")
        nodes |= flat_nodes(library, block, f"xdut.x{block}", outer)
    return sorted(nodes | {"xdut.ref", "xdut.up", "xdut.upb", "xdut.dn", "xdut.dnb", "xdut.vctrl", "xdut.iref",
                           "ref_in", "ref_clk"})


@dataclass
class Settling:
    vectors: dict
    reference: np.ndarray
    feedback: np.ndarray
    flop: np.ndarray
    snapshot: dict = field(default_factory=dict)


def run_settling(folder, name, header, cells, vdd, ratio, band, code, curve, delay, duty, schedule,
                 control_load, initial, max_step=SETTLE_MAX_STEP, stop=None, snapshot=True):
    nodes = core_nodes(cells) if snapshot else []
    stop = schedule.stop if stop is None else stop
    deck = settling_deck(header, cells, vdd, ratio, band, code, curve, delay, duty, schedule, control_load,
                         max_step, stop, nodes, f"{name}.raw", initial)
    log = spicerun.run(deck, folder, name)
    vectors = spicerun.read_raw(Path(folder) / f"{name}.raw")
    found = spicerun.measures(log)
    values = {}
    for index, node in enumerate(nodes):
        if f"snap{index}" not in found:
            raise lockmeas.MeasurementError(f"the settling run gave no value of {node} for the whole deck")
        values[node] = found[f"snap{index}"]
    reference = lockmeas.rising_edges(vectors["time"], vectors["v(xdut.ref)"], vdd / 2)
    feedback = lockmeas.rising_edges(vectors["time"], vectors["v(xdut.fb)"], vdd / 2)
    flop = lockmeas.rising_edges(vectors["time"], vectors["v(xdut.fbq)"], vdd / 2)
    return Settling(vectors, reference, feedback, flop, values)


def decoupled_nets(library):
    """The bias line and every net of the pump that carries a capacitor to a rail: the nodes that settle last."""
    cell = library["cp"]
    rails = {cell.pins[0], cell.pins[1]}
    nets = {"xdut.iref"}
    for line in cell.lines:
        if line[0] == "x":
            ends, model, _ = instance(line)
            if model == "cap_cmim" and len(ends) == 2 and (set(ends) & rails) and not set(ends) <= rails:
                net = (set(ends) - rails).pop()
                nets.add("xdut.iref" if net == cell.pins[cell.pins.index("iref")] else f"xdut.xcp.{net}")
    return sorted(nets)


def bias_drift(vectors, nets, quiet):
    """Each net's change over the PRESET_WINDOW that ends at quiet, refused when one moved more than PRESET_DRIFT."""
    time = vectors["time"]
    if quiet - PRESET_WINDOW < time[0] or quiet > time[-1]:
        raise lockmeas.MeasurementError(f"the preset run does not span {PRESET_WINDOW * 1e9:.0f} ns before {quiet:.4g} s")
    drift = {}
    for net in nets:
        if f"v({net})" not in vectors:
            raise lockmeas.MeasurementError(f"the preset run has no node {net}")
        values = vectors[f"v({net})"]
        drift[net] = float(np.interp(quiet, time, values) - np.interp(quiet - PRESET_WINDOW, time, values))
    moving = {net: value for net, value in drift.items() if not abs(value) <= PRESET_DRIFT}
    if moving:
        raise lockmeas.MeasurementError("the bias has not settled in the preset run: " + ", ".join(
            f"{net} moved {value * 1e3:.2f} mV" for net, value in moving.items()))
    return drift


@dataclass
class Preset:
    """The settling deck's blocks in the preset state, WHOLE_LEAD ahead of a reference edge, after the detector has
    paired the last reference edges with the feedback edges after them."""
    nodes: dict
    drift: dict      # each decoupled net's change over the PRESET_WINDOW before the edges start (V)
    lag: float       # reference buffer's delay from the source edge to REF at the detector (s)


def run_preset(folder, header, cells, vdd, ratio, band, code, curve, delay, duty, control_load):
    """Power-up with PRESET held until the bias has settled, then a few reference cycles. The time step is long
    while nothing switches, so this costs little."""
    schedule = plan(ratio, curve, vdd, delay, +1, acquire=0, steps=0, release=PRESET_TIME,
                    first_reference=PRESET_TIME - PRESET_CYCLES * PERIOD)
    deck = settling_deck(header, cells, vdd, ratio, band, code, curve, delay, duty, schedule, control_load,
                         PRESET_MAX_STEP, schedule.snapshot, [], "preset.raw")
    spicerun.run(deck, folder, "preset")
    vectors = spicerun.read_raw(Path(folder) / "preset.raw")
    nodes = final_nodes(vectors, core_nodes(cells), schedule.snapshot, "preset")
    drift = bias_drift(vectors, decoupled_nets(subckts(cells)), schedule.edges[0] - 2 * RAMP)
    reference = lockmeas.rising_edges(vectors["time"], vectors["v(xdut.ref)"], vdd / 2)
    sources = schedule.edges[:PRESET_CYCLES - 1]
    lags = [reference[reference > edge][0] - edge for edge in sources if np.any(reference > edge)]
    if len(lags) != sources.size:
        raise lockmeas.MeasurementError(f"the preset run gave {len(lags)} reference edges, not {sources.size}")
    return Preset(nodes, drift, float(np.median(lags)))


def final_nodes(vectors, names, stop, run):
    """Node voltages at the last point of a run, which must end at stop."""
    time = vectors["time"]
    if abs(time[-1] - stop) > 1e-12:
        raise lockmeas.MeasurementError(f"the {run} run ended at {time[-1]:.4g} s, not {stop:.4g} s")
    missing = [name for name in names if f"v({name})" not in vectors]
    if missing:
        raise lockmeas.MeasurementError(f"the {run} run has no node {missing[0]}")
    return {name: float(vectors[f"v({name})"][-1]) for name in names}


def cycle_means(time, values, edges):
    """Mean of a waveform over each interval between consecutive edges."""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        level = np.interp(grid, time, values)
        means.append(np.trapezoid(level, grid) / (stop - start))
    return np.array(means)


@dataclass
class Responses:
    """Per-cycle records of a settling run, as the comparison with the model reads them. Times count from
    each step, which sits half a reference period after the last reference edge ahead of it."""
    acquisition: np.ndarray      # reference edge at the detector (s), phase error (s)
    phase_step: np.ndarray       # reference edge from the step (s), phase error (s)
    frequency_step: np.ndarray   # end of the reference cycle from the step (s), control voltage mean (V), deviation (V)
    header: dict


def analyse(run, schedule, vdd, ratio):
    """Lock judgement of the acquisition and the records of both steps, from 20 cycles ahead of each."""
    time, vctrl = run.vectors["time"], run.vectors["v(xdut.vctrl)"]
    feedback = run.feedback
    reference = run.reference[run.reference > schedule.release]
    steps = schedule.frequency_step - schedule.phase_step
    if reference.size < schedule.edges.size - np.searchsorted(schedule.edges, schedule.release) - 2:
        raise lockmeas.MeasurementError(f"the settling run gave {reference.size} reference edges after release")

    # Place the steps at the detector: the reference buffer's delay from the source edges
    sources = schedule.edges[np.searchsorted(schedule.edges, reference[:10]) - 1]
    lag = float(np.median(reference[:10] - sources))
    phase_time = schedule.edges[schedule.phase_step - 1] + PERIOD / 2 + lag
    frequency_time = schedule.edges[schedule.frequency_step - 1] + PERIOD / 2 + lag

    # Judge the acquisition from release to the phase step
    times, errors = lockmeas.phase_errors(reference[reference < phase_time], feedback, PERIOD)
    if times.size == 0 or abs(errors[0]) < 2e-9:
        raise lockmeas.MeasurementError("the phase error at release is under 2 ns, so the start is not the defined one")
    result = lockmeas.judge_lock(times, errors, feedback, REFERENCE_HZ)

    # Record the phase step up to the frequency step
    window = reference[(reference > phase_time - BEFORE_STEP_CYCLES * PERIOD) & (reference < frequency_time)]
    step_times, step_errors = lockmeas.phase_errors(window, feedback, PERIOD)
    ahead = step_errors[step_times < phase_time]

    # Record the control voltage over each reference cycle around the frequency step
    edges = reference[reference > frequency_time - (BEFORE_STEP_CYCLES + 1) * PERIOD][:BEFORE_STEP_CYCLES + steps + 1]
    ends = edges[1:]
    means = cycle_means(time, vctrl, edges)
    before = ends <= frequency_time
    if before.sum() != BEFORE_STEP_CYCLES or (~before).sum() < steps:
        raise lockmeas.MeasurementError(f"{before.sum()} cycles ahead of the frequency step and {(~before).sum()} after")
    level = float(np.mean(means[before]))
    header = {"ratio": ratio, "release_s": schedule.release, "phase_step_s": phase_time,
              "frequency_step_s": frequency_time, "reference_lag_s": lag,
              "phase_error_before_phase_step_s": float(np.mean(ahead)),
              "vctrl_before_frequency_step_v": level, "new_reference_hz": 1 / schedule.new_period}
    records = Responses(np.column_stack([times, errors]),
                        np.column_stack([step_times - phase_time, step_errors]),
                        np.column_stack([ends - frequency_time, means, means - level]), header)
    return result, records


HEADER = re.compile(r"^#\s*([a-z_]\w*) = ([-+]?[\d.]+(?:e[-+]?\d+)?)$")
FILES = {"acquisition": ("acquisition.txt", "time_s phase_error_s"),
         "phase_step": ("phase_step.txt", "time_from_step_s phase_error_s"),
         "frequency_step": ("frequency_step.txt", "time_from_step_s vctrl_cycle_mean_v vctrl_deviation_v")}


def save_responses(folder, records, title):
    folder = Path(folder)
    lines = [title] + [f"{key} = {value:.12g}" for key, value in records.header.items()]
    for key, (name, columns) in FILES.items():
        np.savetxt(folder / name, getattr(records, key), header="\n".join(lines + [columns]))


def responses(folder):
    """The per-cycle records of a loop bench run folder: acquisition and phase step (phase error at the
    detector, feedback minus reference, once a reference cycle) and frequency step (control voltage
    averaged over each reference cycle, and its deviation from the 20 cycles before the step)."""
    folder = Path(folder)
    tables, header = {}, {}
    for key, (name, columns) in FILES.items():
        path = folder / name
        if not path.exists():
            raise lockmeas.MeasurementError(f"{path} is missing")
        for line in path.read_text().splitlines():
            if found := HEADER.match(line):
                header[found.group(1)] = float(found.group(2))
        try:
            table = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise lockmeas.MeasurementError(f"{path}: {error}") from None
        if table.shape[1] != len(columns.split()) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
            raise lockmeas.MeasurementError(f"{path} is not a table of {columns}")
        tables[key] = table
    return Responses(tables["acquisition"], tables["phase_step"], tables["frequency_step"], header)


# ---- whole-deck cycles

def top_lines(ratio, band, code, vdd, lead):
    """The top level between its reference source, first edge at lead, and its loads."""
    return ["* reference: 100 ps edges (10 to 90 %) through 50 ohm",
            f"vref ref_source 0 pulse(0 {{vdd}} {lead * 1e9:.6f}n 125p 125p 9.875n 20n)",
            "rref ref_source ref_in 50",
            *control_levels(ratio, band, code, vdd),
            *top_instance()]


def top_instance(top="dobrix"):
    """One instance of the top level with its forwarded-clock load and the logic's input loads."""
    return ["xdut vdd 0 ref_in clk_out ref_clk fb_clk cnt_clk mon_lo mon_hi slip_up slip_dn band0 band1 band2 nsel0 nsel1 "
            f"icp0 icp1 preset en {top}",
            "* forwarded-clock driver and logic inputs",
            "cload clk_out 0 200f",
            "clogic_ref ref_clk 0 10f", "clogic_fb fb_clk 0 10f", "clogic_count cnt_clk 0 10f",
            "clogic_lo mon_lo 0 10f", "clogic_hi mon_hi 0 10f",
            "clogic_slip_up slip_up 0 10f", "clogic_slip_dn slip_dn 0 10f"]


def top_text():
    """The top level and the monitor level under it, as a deck reads them."""
    return "\n".join((spicerun.ROOT / "analog" / f"{level}.spice").read_text() for level in spicerun.LEVELS)


def monitor_start(vdd):
    """Monitor filter nodes at the average of a 50 % clock, so that its 250 ns paths need not settle in a
    short run."""
    return {f"xdut.{node}": vdd / 2 for node in MONITOR_NODES}


WHOLE_PROBES = ("v(xdut.ref)", "v(xdut.fb)", "v(clk_out)", "v(xdut.vctrl)", "v(xdut.xlpf.c1)", "i(vdd)")


def whole_deck(header, cells, vdd, ratio, band, code, initial, lead, stop, raw=None, release=None,
               probes=WHOLE_PROBES):
    """The whole transistor loop from initial node voltages, the reference's first edge at lead. PRESET is low
    throughout, or held until release. Only the probes are kept, and written to raw. Without raw the deck has no
    control section, for a run driven through ngspice's pipe."""
    step = 1 / (ratio * REFERENCE_HZ * WHOLE_STEPS_PER_CYCLE)
    if release is None:
        title, preset = "from lock", "vpreset preset 0 0"
    else:
        title = "from the preset state"
        preset = f"vpreset preset 0 pwl(0 {{vdd}} {release * 1e9:.4f}n {{vdd}} {release * 1e9 + 0.05:.4f}n 0)"
    lines = [f"* whole deck {title}, N = {ratio}, band {band}, pump code {code}", header, cells,
             top_text(),
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", preset,
             *top_lines(ratio, band, code, vdd, lead),
             *initial_lines(monitor_start(vdd) | initial),
             # Keep only the probes: the whole deck has about 2600 nodes
             *save_lines(list(probes)),
             ".option method=trap",
             f".tran {step * 1e12:.2f}p {stop * 1e9:.3f}n 0 {step * 1e12:.2f}p"]
    if raw:
        lines += [".control", "set filetype=binary", "run", f"write {raw} {' '.join(probes)}", ".endc"]
    return "\n".join(lines + [".end"]) + "\n"
