"""The loaded ring's deck and tuning table"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import lockmeas, spicerun

BANDS = range(8)
POINTS = 5
TARGETS = (400e6, 500e6, 600e6)
# Ring start-up ahead of the first counted edge, for this bench and the drift bench alike. With PRESET high the
# mirror input charges the fixed current's filter capacitor through the preset switch, and the period comes
# within 0.1 % of its final value before START at the three corners. The oscillator bench times it (start_time)
# and stops where it is later.
START = 90e-9
# Warm start. That first run at a corner or condition prints the level of every net of the ring at its end, as
# every later run does, and each later run there starts from the levels last printed in the nearest band: .ic on
# the ring's nets, the operating point solved around them (so that the kit devices' inner nodes and the loads agree
# with them), and EN high from the start. Only the new band and control voltage then settle, and a run skips
# WARM_START. The oscillator bench times that settling across the whole table, from band 0 to the slowest band at
# the bottom of the window (warm_start_time), and stops where it is later.
WARM_START = 45e-9
START_TOLERANCE = 1e-3
START_STEPS_PER_CYCLE = 100
SKIP_RISES = 1
STEPS_PER_CYCLE = 50
FIRST_STEP = 13e-12
FIRST_SPAN = 17e-9
MIN_CYCLES = 5

# Monitor input at 500 MHz, from the monitor bench's small-signal run at each corner on the schematic of commit
# ca2641e; a crossing takes the largest, so the ring is never loaded less than in the top
MONITOR_INPUT_F = {"tt_1v20_25c": 12.78e-15, "ss_1v14_125c": 12.38e-15, "ff_1v26_m40c": 13.14e-15}

# Stand-ins for blocks not in the netlist
STANDIN_DIV = """
* stand-in for the divider's clock input
.subckt vco_standin_div VDD VSS IN
Xp o IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn o IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw o VSS 2f
.ends
"""
STANDIN_OUTBUF = """
* stand-in for the output buffer, tapered by 4 into 200 fF
.subckt vco_standin_outbuf VDD VSS IN OUT
Xp1 a IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn1 a IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp2 b a VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xn2 b a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp3 OUT b VDD VDD sg13_lv_pmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
Xn3 OUT b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Cwa a VSS 2f
Cwb b VSS 3f
.ends
"""


def window_points(vdd, count=POINTS):
    """Control voltages spread evenly over the window."""
    return [round(value, 4) for value in np.linspace(0.35, vdd - 0.35, count)]


def has_subckt(cells, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", cells) is not None


@dataclass(frozen=True)
class Element:
    """One flattened element line, the nets its channel joins, and its gate net (none for a capacitor)."""
    line: str
    channel: tuple
    gate: str = ""


def flat_elements(blocks, name, nets, prefix=""):
    """Kit devices and capacitors of one subcircuit with its own subcircuits expanded. Ports take the
    nets given, and every inner node and element becomes prefix + name."""
    ports, body = blocks[name]

    def node(label):
        label = label.lower()
        return "0" if label in ("0", "gnd") else nets.get(label, prefix + label)

    elements = []
    for words in body:
        element, kind = words[0].lower(), words[0][0].lower()
        if kind == "c" and len(words) >= 4:
            elements.append(Element(" ".join([f"c{prefix}{element}", node(words[1]), node(words[2]), *words[3:]]),
                                    ()))
            continue
        if kind != "x":
            raise ValueError(f"{name}: cannot place element {words[0]}")
        positional = spicerun.positional(words)
        model, terminals = positional[-1].lower(), [node(label) for label in positional[:-1]]
        if model in blocks:
            inner = dict(zip(blocks[model][0], terminals))
            elements += flat_elements(blocks, model, inner, f"{prefix}{element}_")
            continue
        line = " ".join([f"x{prefix}{element}", *terminals, *words[len(positional):]])
        if re.fullmatch(r"sg13_lv_[np]mos", model) and len(terminals) == 4:
            elements.append(Element(line, (terminals[0], terminals[2]), terminals[1]))
        else:
            elements.append(Element(line, tuple(terminals)))
    return elements


def divider_front(cells, stages=2):
    """The divider as its input sees it: the channel-connected stages within a number of gate hops of
    IN, with the wire capacitors on their nets, as subcircuit div_front VDD VSS IN."""
    blocks = spicerun.subcircuits(cells)
    if "div" not in blocks:
        raise ValueError("no subcircuit div in the netlist")
    ports = blocks["div"][0]
    for port in ("vdd", "vss", "in"):
        if port not in ports:
            raise ValueError(f"the divider has no port {port.upper()}")
    # The divider runs with EN high
    nets = {port: port for port in ports}
    if "en" in nets:
        nets["en"] = "vdd"
    elements = flat_elements(blocks, "div", nets)
    rails = {"vdd", "vss", "0"}

    # Grow from IN one stage at a time
    reached, kept = {"in"}, []
    for _ in range(stages):
        group = {net for element in elements if element not in kept and element.gate in reached
                 for net in element.channel} - rails
        added = True
        while added:
            added = False
            for element in elements:
                if element.channel and element not in kept and set(element.channel) & group:
                    kept.append(element)
                    group |= set(element.channel) - rails
                    added = True
        reached |= group

    # Refuse a stage whose other inputs would float
    for element in kept:
        if element.gate and element.gate not in reached | rails:
            raise ValueError(f"divider: {element.line.split()[0]} has its gate on {element.gate}, "
                             f"which is not driven within {stages} stages of IN")
    capacitors = [element for element in elements if not element.channel
                  and set(element.line.split()[1:3]) <= reached | rails]
    lines = [element.line for element in kept + capacitors]
    return "\n".join([".subckt div_front vdd vss in", *lines, ".ends div_front"])


def monitor_input(corner=None):
    """The monitor's input capacitance at a corner or crossing (F)."""
    corner = corner or spicerun.context()[0]
    if corner not in spicerun.corners():
        raise ValueError(f"no corner or crossing {corner}")
    return MONITOR_INPUT_F.get(corner, max(MONITOR_INPUT_F.values()))


def monitor_load(cells, node, corner=None):
    """The monitor's input on a clock node: its filter cell where the netlist holds monfilt, with EN high and
    its outputs on their own nodes, else a capacitor of the corner's measured input."""
    if not has_subckt(cells, "monfilt"):
        corner = corner or spicerun.context()[0]
        return [f"* monitor input at {corner}", f"Cmonitor {node} 0 {monitor_input(corner) * 1e15:.2f}f"]
    ports = spicerun.subcircuits(cells)["monfilt"][0]
    nets = {"vdd": "vdd", "vss": "0", "en": "vdd", "clk_out": node}
    if not set(nets) <= set(ports):
        raise ValueError(f"the monfilt subcircuit has ports {ports}, not VDD, VSS, EN and CLK_OUT among them")
    terminals = [nets.get(port, f"monitor_{port}") for port in ports]
    return ["* monitor filter on the clock", f"Xmonfilt {' '.join(terminals)} monfilt"]


def monitor_filter_nets(cells):
    """The nets of the monitor filter's capacitors as monitor_load() names them in a deck, with CLK_OUT and the
    rails left out. None where the netlist holds no monfilt, whose stand-in is a capacitor."""
    if not has_subckt(cells, "monfilt"):
        return []
    ports, body = spicerun.subcircuits(cells)["monfilt"]
    outside = {"vdd", "vss", "en", "clk_out", "0", "gnd"}
    nets = set()
    for words in body:
        positional = spicerun.positional(words)
        if words[0][0].lower() == "x" and positional[-1].lower() == "cap_cmim":
            nets.update(word.lower() for word in positional[:2])
    return sorted(f"monitor_{net}" if net in ports else f"xmonfilt.{net}" for net in nets - outside)


def monitor_words(cells, corner=None):
    """The monitor input that monitor_load() places, for a bench's log."""
    if has_subckt(cells, "monfilt"):
        return "the monitor's filter"
    return f"{monitor_input(corner) * 1e15:.2f} fF for the monitor input"


def load_words(cells, corner=None):
    """What loads() places on OUT, for a bench's log."""
    divider = "the divider's first two stages" if has_subckt(cells, "div") else "a divider input stand-in"
    buffer = "the output buffer" if has_subckt(cells, "outbuf") else "an output buffer stand-in"
    return f"{divider}, {buffer} into 200 fF and {monitor_words(cells, corner)}"


def loads(cells, front=False, corner=None):
    """Divider, output buffer and monitor input on OUT, as in the top level.

    With front, the divider is its first two stages. The ring sees the rest only
    through two gates, and the whole divider took 55 % of the bench's CPU time
    while it moved no frequency of the tt table by more than 0.031 %, within
    the scatter between time steps."""
    lines = []
    if has_subckt(cells, "div") and front:
        lines += [divider_front(cells), "Xdiv vdd 0 out div_front"]
    elif has_subckt(cells, "div"):
        # ratio 10; divider outputs carry small stand-in loads
        lines += ["Xdiv vdd 0 out vdd 0 fb fbclk cntclk vdd div",
                  "Cfb fb 0 5f", "Cfbclk fbclk 0 5f", "Ccnt cntclk 0 5f"]
    else:
        lines += [STANDIN_DIV, "Xdiv vdd 0 out vco_standin_div"]
    if has_subckt(cells, "outbuf"):
        lines += ["Xbuf vdd 0 out clk outbuf"]
    else:
        lines += [STANDIN_OUTBUF, "Xbuf vdd 0 out clk vco_standin_outbuf"]
    lines += ["Cload clk 0 200f", *monitor_load(cells, "clk", corner)]
    return lines


def ring_lines(header, cells, vdd, band, front=False, levels=None):
    """The loaded ring on its own supply (Vvco), with VCTRL from Vctrl, EN rising at 0.2 ns, PRESET high
    as in the band search, and the band code on Vband0 to Vband2. With levels ({net: V} of the ring), EN is
    high from the start and the ring's nets start at those levels."""
    bits = [(band >> bit) & 1 for bit in range(3)]
    enable = f"Ven en 0 {vdd}" if levels else f"Ven en 0 PWL(0 0 0.2n 0 0.25n {vdd})"
    return [header, cells,
            "Vvco vddvco 0 {vdd}", "Vdd vdd 0 {vdd}",
            "Vctrl vctrl 0 0.6",
            enable,
            *(f"Vband{bit} band{bit} 0 {bits[bit] * vdd}" for bit in range(3)),
            "Xvco vddvco 0 vctrl en band0 band1 band2 out vdd vco",
            *loads(cells, front),
            *initial_lines(levels or {}, "xvco."),
            ".option method=trap"]


# ---- warm start

_LEVELS = {}
LEVEL_LINE = re.compile(r"(?m)^v\(xvco\.([^)\s]+)\)\[last\]\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")


def ring_nets(cells):
    """The ring's own nets, every net of subcircuit vco that is not a port, sorted."""
    blocks = spicerun.subcircuits(cells)
    if "vco" not in blocks:
        raise ValueError("no subcircuit vco in the netlist")
    ports, body = blocks["vco"]
    nets = set()
    for words in body:
        kind = words[0][0].lower()
        if kind == "x":
            nets.update(word.lower() for word in spicerun.positional(words)[:-1])
        elif kind in "crl" and len(words) >= 3:
            nets.update(word.lower() for word in words[1:3])
    return sorted(nets - set(ports) - {"0", "gnd"})


def initial_lines(levels, prefix):
    """.ic lines that start each net of the ring, under an instance path, at its level."""
    words = [f"v({prefix}{net})={value:.6g}" for net, value in sorted(levels.items())]
    return [".ic " + " ".join(words[start:start + 8]) for start in range(0, len(words), 8)]


def levels_key(header, cells, vdd):
    return header, cells, round(float(vdd), 6)


def known_levels(header, cells, vdd, band=None):
    """The ring's levels last left by a run at this corner or condition in this process, in the band nearest to
    the one given (the lower code between two as near), or in any band; None where no run left them."""
    kept = _LEVELS.get(levels_key(header, cells, vdd))
    if not kept:
        return None
    if band is None:
        return next(iter(kept.values()))
    return kept[min(kept, key=lambda code: (abs(code - band), code))]


def level_commands(cells):
    """Commands that print every net of the ring at the last point of a transient."""
    return ["let last = length(time) - 1", *(f"print v(xvco.{net})[last]" for net in ring_nets(cells))]


def keep_levels(log, header, cells, vdd, band=0):
    """Read the levels that level_commands() printed last in a log, and keep them for later runs at this corner
    in that band."""
    levels = {net: float(value) for net, value in LEVEL_LINE.findall(log)}
    missing = set(ring_nets(cells)) - set(levels)
    if missing:
        raise spicerun.SimulationError(f"the ring's levels lack {len(missing)} nets, such as {sorted(missing)[0]}")
    _LEVELS.setdefault(levels_key(header, cells, vdd), {})[band] = levels
    return levels


def deck(header, cells, vdd, band, points, step, span, front=False, levels=None):
    """One band over the control voltages, one transient each, from the top of the window down; points are
    (index, control voltage) pairs, and each point's waveform goes to point{index}.txt.

    The first transient takes the given step, and the start-up (START from zero,
    or WARM_START from the levels given) and the span after it. Each later one is
    sized from the period just measured, since a lower control voltage only
    slows the ring: 51 steps of the last period, and 10 of them after the
    start-up, which holds 7 cycles for a point up to 1.25x slower. The period
    is read after the start-up, and the first cycle after it is skipped. The
    ring's levels at the end of each transient are printed.
    """
    start = WARM_START if levels else START
    # From zero with uic: the operating point of the held ring needs source stepping and costs as much as the
    # transient. From the levels, the operating point is solved with every net of the ring held.
    tran = "tran $&step $&stop 0 $&step" + ("" if levels else " uic")
    printed = level_commands(cells)
    lines = [f"* oscillator band {band}", *ring_lines(header, cells, vdd, band, front, levels),
             ".control",
             f"let step = {step:.4g}", f"let stop = {start + span:.4g}"]
    half = vdd / 2
    for index, vctrl in sorted(points, key=lambda point: -point[1]):
        lines += [f"alter vctrl dc = {vctrl}",
                  tran,
                  f"wrdata point{index}.txt v(out) i(vvco)",
                  *printed,
                  f"meas tran rise_a when v(out)={half:.4g} rise=1 td={start * 1e9:g}n",
                  f"meas tran rise_b when v(out)={half:.4g} rise=4 td={start * 1e9:g}n",
                  "let period = (rise_b - rise_a) / 3",
                  f"let step = period / {STEPS_PER_CYCLE + 1}",
                  f"let stop = {start * 1e9:g}n + 10 * period",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_figures(time_axis, voltage, current, vdd, start=START, skip=SKIP_RISES):
    """Frequency, cycle count, mean supply current and duty cycle over whole cycles after start-up."""
    keep = time_axis > start
    time_axis, voltage, current = time_axis[keep], voltage[keep], current[keep]
    rises = lockmeas.rising_edges(time_axis, voltage, vdd / 2)[skip:]
    if len(rises) < MIN_CYCLES + 1:
        raise spicerun.SimulationError(f"{len(rises)} rising edges after start-up, fewer than {MIN_CYCLES + 1}")
    cycles = len(rises) - 1
    period = (rises[-1] - rises[0]) / cycles
    inside = (time_axis >= rises[0]) & (time_axis <= rises[-1])
    supply = -np.trapezoid(current[inside], time_axis[inside]) / (rises[-1] - rises[0])
    falls = lockmeas.rising_edges(time_axis, -voltage, -vdd / 2)
    falls = falls[falls > rises[0]][:cycles]
    duty = float(np.mean(falls - rises[:len(falls)]) / period)
    steps = np.max(np.diff(time_axis[inside]))
    return dict(frequency=1 / period, cycles=cycles, current=supply, duty=duty, steps=period / steps)


def run_band(folder, header, cells, vdd, band, vctrl_values, step, span, front=False):
    """Cycle figures of one band at each control voltage. Where no run at this corner has left the ring's
    levels yet, the highest control voltage runs first from zero, and the others start warm from its levels;
    the levels at the end of the band's last run are kept for the runs after it."""
    folder = Path(folder) / f"band{band}"
    points = sorted(enumerate(vctrl_values), key=lambda point: -point[1])
    levels = known_levels(header, cells, vdd, band)
    if levels is None:
        log = spicerun.run(deck(header, cells, vdd, band, points[:1], step, span, front), folder, "vco")
        levels = keep_levels(log, header, cells, vdd, band)
        starts = {points[0][0]: START}
        if len(points) > 1:
            # the rest sized from the first point's period
            period = 1 / cycle_figures(*point_columns(folder, points[0][0]), vdd)["frequency"]
            log = spicerun.run(deck(header, cells, vdd, band, points[1:], period / (STEPS_PER_CYCLE + 1),
                                    10 * period, front, levels), folder, "vco_warm")
            keep_levels(log, header, cells, vdd, band)
            starts |= {index: WARM_START for index, _ in points[1:]}
    else:
        log = spicerun.run(deck(header, cells, vdd, band, points, step, span, front, levels), folder, "vco")
        keep_levels(log, header, cells, vdd, band)
        starts = {index: WARM_START for index, _ in points}
    results = []
    for index in range(len(vctrl_values)):
        figures = cycle_figures(*point_columns(folder, index), vdd, start=starts[index])
        if figures["steps"] < STEPS_PER_CYCLE:
            raise spicerun.SimulationError(f"band {band}: {figures['steps']:.0f} steps a cycle")
        results.append(figures)
    return results


def point_columns(folder, index):
    """Time, OUT and the ring's supply current of one point's run."""
    table = np.loadtxt(Path(folder) / f"point{index}.txt")
    return table[:, 0], table[:, 1], table[:, 3]


def measure_details(folder, vctrl_values, bands=BANDS, header=None, cells=None, vdd=None, first_period=None,
                    front=False):
    """Cycle figures for every band and control voltage, {band: [figures per control voltage]}."""
    if header is None or vdd is None:
        _, vdd, header = spicerun.context()
    cells = spicerun.cells_netlist() if cells is None else cells
    bands = list(bands)
    found = {}
    # Run the bands as one chain, one simulation at a time, so that a bench never holds more than one core.
    # The first transient of a band is sized from the band before it, which runs faster, and a band is taken
    # as at most 1.6x slower than that one (neighbouring codes sit about 1.2x apart).
    previous = None
    for band in bands:
        if previous is None:
            step, span = FIRST_STEP, FIRST_SPAN
            if first_period:
                # A known period near the first point, with room for points 1.4x faster or slower
                step, span = first_period / 1.4 / (STEPS_PER_CYCLE + 1), 10 * 1.4 * first_period
        else:
            period = 1 / max(point["frequency"] for point in previous)
            step, span = period / (STEPS_PER_CYCLE + 1), 10 * 1.6 * period
        found[band] = previous = run_band(folder, header, cells, vdd, band, vctrl_values, step, span, front)
        print(f"vco: band {band} done", flush=True)
    found = {band: found[band] for band in sorted(found)}
    return found


def measure(folder, vctrl_values, bands=BANDS, header=None, cells=None, vdd=None, first_period=None, front=False):
    """Frequency in Hz, {band: array over the control voltages}."""
    details = measure_details(folder, vctrl_values, bands, header, cells, vdd, first_period, front)
    return {band: np.array([point["frequency"] for point in points]) for band, points in details.items()}


def start_time(folder, header, cells, vdd, band, vctrl, period):
    """Time after which every period of the ring lies within START_TOLERANCE of its final one, from EN rising
    with PRESET high. The final period is the mean of the last five in a run twice START long."""
    step = period / START_STEPS_PER_CYCLE
    lines = [f"* oscillator start-up, band {band}", *ring_lines(header, cells, vdd, band, front=True),
             ".control", f"alter vctrl dc = {vctrl}", f"tran {step:.4g} {2 * START:.4g} 0 {step:.4g} uic",
             "wrdata start.txt v(out)", "quit", ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", Path(folder), "start")
    return settled_after(Path(folder) / "start.txt", vdd)


def warm_start_time(folder, header, cells, vdd, band, vctrl, period):
    """Time after which every period of the ring lies within START_TOLERANCE of its final one, started from the
    levels that an earlier run at this corner left in band 0. The final period is the mean of the last five in a
    run twice WARM_START long."""
    levels = _LEVELS.get(levels_key(header, cells, vdd), {}).get(0)
    if levels is None:
        raise ValueError("no run at this corner has left the ring's levels in band 0")
    step = period / START_STEPS_PER_CYCLE
    lines = [f"* oscillator warm start, band {band}", *ring_lines(header, cells, vdd, band, True, levels),
             ".control", f"alter vctrl dc = {vctrl}", f"tran {step:.4g} {2 * WARM_START:.4g} 0 {step:.4g}",
             "wrdata warm.txt v(out)", "quit", ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", Path(folder), "warm")
    return settled_after(Path(folder) / "warm.txt", vdd)


def settled_after(path, vdd):
    """The first rising edge after which no period of OUT leaves START_TOLERANCE of the mean of the last five."""
    table = np.loadtxt(path, ndmin=2)
    rises = lockmeas.rising_edges(table[:, 0], table[:, 1], vdd / 2)
    if rises.size < 12:
        raise spicerun.SimulationError(f"{rises.size} rising edges in {Path(path).name}, fewer than 12")
    periods = np.diff(rises)
    final = periods[-5:].mean()
    off = np.nonzero(np.abs(periods / final - 1) > START_TOLERANCE)[0]
    return float(rises[off[-1] + 1]) if off.size else float(rises[0])


def checked_table(table, vctrl_values):
    """Bands in code order and their frequencies as a 2-D array, refusing a garbled table."""
    vctrl = np.asarray(vctrl_values, dtype=float)
    bands = sorted(table)
    if not bands:
        raise ValueError("no band in the table")
    rows = [np.asarray(table[band], dtype=float) for band in bands]
    if any(row.shape != vctrl.shape for row in rows):
        raise ValueError(f"every band needs one frequency for each of the {vctrl.size} control voltages")
    frequencies = np.array(rows)
    if vctrl.size < 3 or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("need at least three positive frequencies a band")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("control voltages must rise")
    return bands, vctrl, frequencies


def segment_gains(row, vctrl):
    """Kvco/f of each segment between neighbouring control voltages, and the segment's mean frequency."""
    middle = (row[1:] + row[:-1]) / 2
    return np.diff(row) / np.diff(vctrl) / middle, middle


def kvco_spread(row, vctrl):
    """Largest departure of a band's segment Kvco/f from its mean over the window, in percent."""
    relative, _ = segment_gains(row, vctrl)
    if np.any(relative <= 0):
        raise ValueError("a band's frequency does not rise with the control voltage")
    return 100 * float(np.max(np.abs(relative / relative.mean() - 1)))


def local_gains(table, vctrl_values, targets=TARGETS):
    """Kvco/f where each band gives each target frequency: [(band, target, Kvco/f per volt)].

    The segment values are placed at their mean frequencies and interpolated to
    the target; a target outside a band's window range is skipped.
    """
    bands, vctrl, frequencies = checked_table(table, vctrl_values)
    found = []
    for band, row in zip(bands, frequencies):
        relative, middle = segment_gains(row, vctrl)
        order = np.argsort(middle)
        for target in targets:
            if row.min() <= target <= row.max():
                found.append((band, target, float(np.interp(target, middle[order], relative[order]))))
    return found


def figures(table, vctrl_values):
    """Coverage, overlap and gain figures from {band: frequencies over the window}, in Hz."""
    bands, vctrl, frequencies = checked_table(table, vctrl_values)
    result = {"f_low_mhz": frequencies.min() / 1e6, "f_high_mhz": frequencies.max() / 1e6}

    # overlap of adjacent codes; code k+1 must lie below code k
    overlaps = []
    for index in range(len(bands) - 1):
        fast, slow = frequencies[index], frequencies[index + 1]
        centre_fast = (fast[0] + fast[-1]) / 2
        centre_slow = (slow[0] + slow[-1]) / 2
        common = min(fast.max(), slow.max()) - max(fast.min(), slow.min())
        if centre_slow >= centre_fast:
            common = -abs(common) - (centre_slow - centre_fast)
        overlaps.append(100 * common / ((centre_fast + centre_slow) / 2))
    result["overlap_min_pct"] = min(overlaps) if overlaps else float("nan")

    # Kvco/f of each band against its own mean over the window
    result["kvco_spread_pct_band"] = {band: kvco_spread(row, vctrl) for band, row in zip(bands, frequencies)}
    result["kvco_spread_pct"] = max(result["kvco_spread_pct_band"].values())

    # local Kvco/f where bands give 400, 500 and 600 MHz
    gains = [gain for _, _, gain in local_gains(table, vctrl)]
    if gains:
        result["kvco_over_f_min_per_v"] = min(gains)
        result["kvco_over_f_max_per_v"] = max(gains)
        result["kvco_over_f_range"] = max(gains) / min(gains)

    # gain at mid-window of the band nearest 500 MHz
    middle = len(vctrl) // 2
    nearest = int(np.argmin(np.abs(frequencies[:, middle] - 500e6)))
    row = frequencies[nearest]
    result["kvco_mhz_per_v"] = (row[middle + 1] - row[middle - 1]) / (vctrl[middle + 1] - vctrl[middle - 1]) / 1e6
    result["kvco_band"] = bands[nearest]
    return result


def write_table(path, table, vctrl_values, title):
    """The tuning table as text: a title line, then band, control voltage and frequency a row."""
    bands, vctrl, frequencies = checked_table(table, vctrl_values)
    lines = [f"# {title}", "# band vctrl_v frequency_mhz"]
    for band, row in zip(bands, frequencies):
        lines += [f"{band} {voltage:.4f} {frequency / 1e6:.3f}" for voltage, frequency in zip(vctrl, row)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """(title, control voltages, {band: frequencies in Hz}) from a table that write_table wrote."""
    text = Path(path).read_text()
    title = ""
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            title = title or line[1:].strip()
            continue
        if not line.strip():
            continue
        fields = line.split()
        try:
            band, voltage, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: not 'band vctrl_v frequency_mhz': {line!r}") from None
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, not 3")
        rows.setdefault(band, []).append((voltage, frequency * 1e6))
    if not rows:
        raise ValueError(f"{path}: no rows")
    vctrl = [voltage for voltage, _ in rows[min(rows)]]
    table = {}
    for band, points in rows.items():
        if [voltage for voltage, _ in points] != vctrl:
            raise ValueError(f"{path}: band {band} has other control voltages than band {min(rows)}")
        table[band] = np.array([frequency for _, frequency in points])
    checked_table(table, vctrl)
    return title, vctrl, table


def corner_temperature(corner):
    """The corner's temperature in C: signoff's, else the corner table's."""
    if os.environ.get("SIGNOFF_HEADER"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(spicerun.corners()[corner]["temp"])


def condition_header(header, vdd, temp):
    """The corner's header with only its temperature and supply changed, so that its model sections stay."""
    header, temps = re.subn(r"(?m)^\.temp\s.*$", f".temp {temp:g}", header)
    header, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", header)
    if temps != 1 or supplies != 1:
        raise ValueError(f"the corner header holds {temps} .temp and {supplies} .param vdd lines, not one of each")
    return header
