"""Decks of the jitter estimate"""

import json
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from benches import blockmeas, lockmeas, ringdeck, spicerun
from model import jitter, loopgain
from model.jitter import (KICK_CHARGE, KICK_WIDTH, SETTLED_CYCLES, SOURCES, EstimateError, check_spectrum, fit_kicks,
                          isf_figures, kick_schedule, kick_table, offsets_for, path_timing_psd, periodic_interp,
                          ring_phase_psd, settled_from, spectrum_at, twin_ratio, windowed_psd)

NOISE_SWEEP = "dec 10 1k 100g"
STEPS_PER_CYCLE = 200
FROZEN_POINTS = 32
LINEARITY_TOLERANCE = 0.15

# Stand-ins outside the blocks
LOGIC_LOAD = 10e-15
CLOCK_LOAD = 200e-15


TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "e": 4, "g": 4}


def flatten(blocks, name, nets, prefix):
    """Element lines of one block with its own subcircuits expanded. Ports take the nets given by
    port name, and every inner node becomes prefix + node."""
    if name not in blocks:
        raise EstimateError(f"no subcircuit {name} in the netlist")
    ports, body = blocks[name]
    nets = {port.lower(): net for port, net in nets.items()}
    if missing := [port for port in ports if port not in nets]:
        raise EstimateError(f"{name}: no net given for port {', '.join(missing)}")

    def node(label):
        label = label.lower()
        if label in ("0", "gnd"):
            return "0"
        return nets.get(label, prefix + label)

    lines = []
    for words in body:
        element, kind = words[0], words[0][0].lower()
        if kind == "x":
            positional = spicerun.positional(words)
            child, terminals = positional[-1].lower(), positional[:-1]
            rest = words[1 + len(positional):]
            if child in blocks:
                child_nets = dict(zip(blocks[child][0], (node(label) for label in terminals)))
                lines += flatten(blocks, child, child_nets, f"{prefix}{element.lower()}_")
                continue
            lines.append(" ".join([f"{element}_{prefix}".rstrip("_"), *(node(label) for label in terminals),
                                   positional[-1], *rest]))
        elif kind in TERMINALS:
            count = TERMINALS[kind]
            lines.append(" ".join([f"{element}_{prefix}".rstrip("_"),
                                   *(node(label) for label in words[1:1 + count]), *words[1 + count:]]))
        else:
            raise EstimateError(f"cannot flatten element {element} of {name}")
    return lines


@dataclass
class Device:
    drain: str
    gate: str
    source: str


def transistors(lines):
    """The MOS devices of flattened lines (kit devices as X instances with four terminals)."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) == 5 and re.search(r"[np]mos", positional[-1], re.I):
            found.append(Device(*positional[:3]))
    return found


def gate_nodes(lines, rails):
    return sorted({device.gate for device in transistors(lines)} - set(rails))


def channel_inputs(devices, node, rails):
    """Gate nodes of every device in the channel-connected group of a node."""
    group, todo, inputs = {node}, [node], set()
    while todo:
        current = todo.pop()
        for device in devices:
            if current not in (device.drain, device.source):
                continue
            inputs.add(device.gate)
            other = device.source if current == device.drain else device.drain
            if other not in rails and other not in group:
                group.add(other)
                todo.append(other)
    return inputs - set(rails) - {node}


def read_columns(path, names):
    """A wrdata file of real vectors: (time, {name: values})."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names):
        raise EstimateError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time_axis, voltage, level):
    """(rising, falling) crossing times of a level."""
    return (lockmeas.rising_edges(time_axis, voltage, level),
            lockmeas.rising_edges(time_axis, -np.asarray(voltage), -level))


def slope_at(time_axis, voltage, moment):
    index = int(np.clip(np.searchsorted(time_axis, moment), 1, len(time_axis) - 1))
    return float((voltage[index] - voltage[index - 1]) / (time_axis[index] - time_axis[index - 1]))


def snapshot(time_axis, waveforms, moment):
    return {name: float(np.interp(moment, time_axis, values)) for name, values in waveforms.items()}


def kick_source(name, node, kicks, width=KICK_WIDTH):
    """A current source of triangular pulses into a node, one for each kick on it."""
    points = ["0 0"]
    for kick in (kick for kick in kicks if kick.node == node):
        peak = 2 * kick.charge / width
        points += [f"{kick.time:.9e} 0", f"{kick.time + width / 2:.9e} {peak:.6e}", f"{kick.time + width:.9e} 0"]
    return f"{name} 0 {node} PWL(" + " ".join(points) + ")"


@dataclass
class Frozen:
    voltages: dict
    outputs: list
    capacitance: str = ""


def frozen_noise(folder, name, header, lines, held, points, nodeset=None):
    """.noise of the current into chosen nodes, with a set of nodes held at each point's voltages.

    lines: the circuit, supplies and static inputs included. held: the nodes
    held by noiseless sources. nodeset: starting guesses for free nodes, so
    that a network with a start-up settles in its running state. Returns, for
    each point, ({node: one-sided current noise}, capacitance of its chosen
    node or nan) and the frequency grid."""
    held = list(dict.fromkeys(held))
    source = {node: f"vhold_{index}" for index, node in enumerate(held)}
    sense = {node: f"sense_{index}" for index, node in enumerate(held)}
    deck = [f"* {name}: noise at frozen bias points", header, *lines]
    if nodeset:
        deck.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items()))
    for index, node in enumerate(held):
        deck += [f"vhold_{index} {node} 0 dc 0", f"hsense_{index} sense_{index} 0 vhold_{index} 1"]
    deck += ["vnoise_input noise_input 0 dc 0 ac 1", ".control"]
    plots = 0
    for index, point in enumerate(points):
        for node, value in point.voltages.items():
            if node not in source:
                raise EstimateError(f"{name}: node {node} is not held")
            deck.append(f"alter {source[node]} dc = {value:.9g}")
        vectors = []
        for node in point.outputs:
            deck.append(f"noise v({sense[node]}) vnoise_input {NOISE_SWEEP}")
            plots += 1
            vectors.append(f"noise{2 * plots - 1}.onoise_spectrum")
        deck.append(f"wrdata point{index}.txt {' '.join(vectors)}")
        if point.capacitance:
            hold = source[point.capacitance]
            deck += [f"alter @{hold}[acmag] = 1", "ac lin 1 100meg 100meg",
                     f"let capacitance_{index} = -imag({hold}#branch) / (2 * pi * 100e6)",
                     f"print capacitance_{index}", f"alter @{hold}[acmag] = 0"]
    deck += ["quit", ".endc", ".end"]
    log = spicerun.run("\n".join(deck) + "\n", folder, name)
    found = spicerun.measures(log)
    results, frequency = [], None
    for index, point in enumerate(points):
        table = np.loadtxt(Path(folder) / f"point{index}.txt", ndmin=2)
        if table.shape[1] != 2 * len(point.outputs):
            raise EstimateError(f"{name}: point {index} wrote {table.shape[1]} columns")
        frequency = table[:, 0]
        spectra = {node: table[:, 2 * column + 1] ** 2 for column, node in enumerate(point.outputs)}
        capacitance = found.get(f"capacitance_{index}", math.nan) if point.capacitance else math.nan
        if point.capacitance and not capacitance > 0:
            raise EstimateError(f"{name}: no capacitance at point {index}")
        results.append((spectra, capacitance))
    return frequency, results


@dataclass
class Stage:
    node: str
    time: float
    slope: float
    voltages: dict


def trace_path(time_axis, waveforms, devices, end, moment, stops, rails, vdd, window=2e-9):
    """The chain of stage outputs that made one crossing: from the end node back, each step takes the
    input of the node's channel-connected group that crossed vdd/2 last before it."""
    stages, node = [], end
    while True:
        voltage = waveforms[node]
        stages.append(Stage(node, moment, slope_at(time_axis, voltage, moment), snapshot(time_axis, waveforms, moment)))
        if node in stops:
            return stages
        latest, chosen = -math.inf, None
        for candidate in channel_inputs(devices, node, rails):
            if candidate not in waveforms:
                continue
            rising, falling = crossings(time_axis, waveforms[candidate], vdd / 2)
            earlier = np.concatenate([rising, falling])
            earlier = earlier[(earlier < moment) & (earlier > moment - window)]
            if earlier.size and earlier.max() > latest:
                latest, chosen = float(earlier.max()), candidate
        if chosen is None:
            raise EstimateError(f"no input of {node} switched within {window * 1e9:g} ns before its edge")
        if len(stages) > 40:
            raise EstimateError(f"the path back from {end} does not reach {', '.join(sorted(stops))}")
        node, moment = chosen, latest


def ring_driven(devices, ring_nodes, gates, prefix):
    """The ring nodes and every gate node that they drive, through any number of stages."""
    driven = set(ring_nodes)
    others = [prefix + node for node in gates if prefix + node not in driven]
    grew = True
    while grew:
        grew = False
        for node in others:
            if node not in driven and channel_inputs(devices, node, {"vdd", "0"}) & driven:
                driven.add(node)
                grew = True
    return sorted(driven)


def supply(vdd):
    return [f"vdd vdd 0 {vdd}"]


def band_sources(band, vdd):
    return [f"vband{bit} band{bit} 0 {((band >> bit) & 1) * vdd}" for bit in range(3)]


def ring_structure(blocks):
    """Ring nodes (in order), shared bias lines and every gate node of the oscillator."""
    ports, _ = blocks["vco"]
    lines = flatten(blocks, "vco", {port: port for port in ports}, "")
    gates = gate_nodes(lines, ports + ["0"])
    ring = sorted((node for node in gates if re.fullmatch(r"ring\d+", node)), key=lambda node: int(node[4:]))
    if len(ring) < 3 or len(ring) % 2 == 0:
        raise EstimateError(f"the oscillator's ring nodes (ring1, ring2, ...) are not an odd chain: {ring}")
    fanout = {node: 0 for node in gates}
    for device in transistors(lines):
        if device.gate in fanout:
            fanout[device.gate] += 1
    # A bias line feeds every stage from a diode; static band decodes feed every stage too, but from logic.
    # An extraction may name a diode's drain its source.
    devices = transistors(lines)
    diodes = {device.gate for device in devices if device.gate in (device.drain, device.source)}
    bias = [node for node in gates if node not in ring and fanout[node] >= len(ring) and node in diodes]
    return ring, bias, gates


def warm_kicks(kicks, stop, period, skip):
    """The kick schedule brought forward for a ring that starts from its levels: the first kick falls as many whole
    cycles after the skipped start-up as the kicks' fit reads before it."""
    lead = kicks[0].time - (math.ceil(skip / period - 1e-9) + math.ceil(SETTLED_CYCLES * 1.5)) * period
    if lead <= 0:
        return kicks, stop
    return [replace(kick, time=kick.time - lead) for kick in kicks], stop - lead


def oscillator(folder, header, cells, vdd, band, vctrl, carrier, offsets):
    """Free ring phase spectrum, its ISF figures and the ring's output stages as an edge path."""
    folder = Path(folder)
    blocks = spicerun.subcircuits(cells)
    ring, bias, gates = ring_structure(blocks)
    prefix = "vco_"
    nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "en": "en", "band0": "band0", "band1": "band1",
            "band2": "band2", "out": "out", "preset": "preset"}
    ring_lines = flatten(blocks, "vco", nets, prefix)
    kicked = prefix + ring[1]
    bias_lines = [prefix + node for node in bias]
    period = 1 / carrier

    # Load the ring as in the top level, but with the oscillator bench's inverter in place of the divider.
    # The divider's later stages sit behind two gain stages: with them the period moved by 5 ppm and the
    # transient took three times as long.
    without_divider = re.sub(r"(?im)^(\s*\.subckt\s+)div\s", r"\1div_unused ", cells)
    loads = ringdeck.loads(without_divider)
    supplies = [*supply(vdd), f"vctrl vctrl 0 {vctrl}", *band_sources(band, vdd)]

    # Start from the levels that the model's ring runs left nearest the lock point, where there are any, and bring
    # the kicks forward to just after that start-up. From zero, the ring enables at 0.2 ns.
    kicks, stop = kick_schedule(period, kicked, bias_lines)
    levels, skip = blockmeas.nearest_levels(header, cells, vdd, band, vctrl)
    own = set(ringdeck.ring_nets(cells))
    levels = {net: value for net, value in (levels or {}).items() if net in own}
    if levels:
        kicks, stop = warm_kicks(kicks, stop, period, skip)
        start = [f"ven en 0 {vdd}", *ringdeck.initial_lines(levels, prefix)]
    else:
        start = [f"ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})"]

    # Kick the ring in one transient
    step = period / STEPS_PER_CYCLE
    saved = [prefix + node for node in gates] + ["out"]
    # Start with the fixed current's filter shorted, as the top level starts it
    deck = ["* oscillator impulse sensitivity", header, cells, *ring_lines, *supplies, f"vpreset preset 0 {vdd}",
            *start, *loads, kick_source("ikick_ring", kicked, kicks)]
    deck += [kick_source(f"ikick_bias{index}", line, kicks) for index, line in enumerate(bias_lines)]
    deck += [".option method=trap", f".tran {step:.6e} {stop:.6e} 0 {step:.6e}" + ("" if levels else " uic"),
             ".control", "run", f"wrdata isf.txt {' '.join(f'v({node})' for node in saved)}", "quit", ".endc",
             ".end"]
    print(f"noise: ring transient, {len(kicks)} kicks over {stop / period:.0f} cycles, "
          + ("from the ring's levels" if levels else "from zero"), flush=True)
    spicerun.run("\n".join(deck) + "\n", folder / "isf", "isf")
    time_axis, waveforms = read_columns(folder / "isf/isf.txt", saved)

    # Fit each kick's step from every ring node's edges
    families = []
    for node in ring:
        families += list(crossings(time_axis, waveforms[prefix + node], vdd / 2))
    reference = crossings(time_axis, waveforms[kicked], vdd / 2)[0]
    # Fit from the last few settled cycles before the first kick, since start-up drift lingers
    settled = max(settled_from(reference[reference <= kicks[0].time]), kicks[0].time - SETTLED_CYCLES * 1.5 * period)
    steps, residual, tails = fit_kicks(families, kicks, period, settled)
    before = reference[reference <= kicks[0].time]
    start, cycle = before[-2], before[-1] - before[-2]
    kick_phase, sensitivity = kick_table(kicks, steps, reference, cycle)
    singles = [index for index, kick in enumerate(kicks) if kick.node == kicked and kick.twin_of < 0]
    isf_mean, isf_rms = isf_figures(kick_phase[singles], sensitivity[singles])

    # Check linearity where a single kick moved the phase most
    linearity = twin_ratio(kicks, sensitivity, kick_phase)
    print(f"noise: ISF from {len(singles)} kicks, fit residual {residual * 1e15:.1f} fs, twice the charge "
          f"gives {linearity:.3f} times the shift", flush=True)
    if abs(linearity / 2 - 1) > LINEARITY_TOLERANCE:
        raise EstimateError(f"kicks of {KICK_CHARGE * 1e15:g} fC are not small: twice the charge gave "
                            f"{linearity:.2f} times the shift")

    devices = transistors(ring_lines)

    # Freeze the ring's gate nodes at points over the cycle before the first kick
    # The bias lines barely move over the cycle, so their noise is taken at the first point alone
    phases = np.arange(FROZEN_POINTS) / FROZEN_POINTS
    points = [Frozen({node: float(np.interp(start + phase * cycle, time_axis, waveforms[node])) for node in saved},
                     [prefix + node for node in ring] + (bias_lines if index == 0 else []), kicked)
              for index, phase in enumerate(phases)]

    # Trace the output stages back from OUT to the ring
    rising_out = crossings(time_axis, waveforms["out"], vdd / 2)[0]
    edge = rising_out[(rising_out > start) & (rising_out < kicks[0].time)]
    if edge.size == 0:
        raise EstimateError("no OUT edge before the first kick")
    output_waveforms = {node: waveforms[node] for node in saved}
    stages = trace_path(time_axis, output_waveforms, devices, "out", float(edge[-1]),
                        {prefix + node for node in ring}, {"vdd", "0"}, vdd)[:-1]
    output_points = [Frozen({node: stage.voltages[node] for node in saved}, [stage.node], stage.node)
                     for stage in stages]

    # Leave the loads out at the ring's points: with them every operating point needed gmin stepping,
    # and no load reaches a ring node's noise
    lines = [*ring_lines, *supplies, f"ven en 0 {vdd}", "vpreset preset 0 0"]
    frequency, results = frozen_noise(folder / "ring_frozen", "ring_frozen", header, lines, saved, points)

    # Take each bias line's noise as its Norton current: that line and the other lines held, the ring and
    # what it drives held at the first point, and the bias network's own nodes free. A gate node held
    # there shorts its devices' noise to the holding source, so it never reaches the line.
    driven = ring_driven(devices, [prefix + node for node in ring], gates, prefix)
    network = [node for node in saved if node not in driven and node not in bias_lines and node != "out"]
    bias_point = Frozen({node: points[0].voltages[node] for node in driven + bias_lines}, bias_lines)
    guesses = {node: points[0].voltages[node] for node in network}
    _, bias_results = frozen_noise(folder / "bias_frozen", "bias_frozen", header, lines, driven + bias_lines,
                                   [bias_point], nodeset=guesses)
    _, output_results = frozen_noise(folder / "output_frozen", "output_frozen", header, [cells, *lines, *loads],
                                     saved, output_points)

    # Sum the ring nodes' phase noise, each node with the kicked node's ISF at its own delay
    delays = {}
    for node in ring:
        rising = crossings(time_axis, waveforms[prefix + node], vdd / 2)[0]
        rising = rising[rising >= start]
        delays[node] = ((rising[0] - start) / cycle) % 1
    ring_psd = np.zeros(len(offsets))
    for node in ring:
        node_isf = periodic_interp(kick_phase[singles], sensitivity[singles], phases - delays[node])
        psd = np.array([results[index][0][prefix + node] for index in range(FROZEN_POINTS)])
        ring_psd += ring_phase_psd(offsets, carrier, node_isf, frequency, psd)

    # Add the bias lines: their noise is static, so only their kicks' mean and rms count
    bias_psd = np.zeros(len(offsets))
    bias_figures = {}
    for line in bias_lines:
        chosen = [index for index, kick in enumerate(kicks) if kick.node == line]
        bias_mean = float(np.mean(sensitivity[chosen]))
        bias_square = float(np.mean(sensitivity[chosen] ** 2))
        noise = bias_results[0][0][line]
        bias_psd += (bias_mean ** 2 * spectrum_at(frequency, noise, offsets)
                     + (bias_square - bias_mean ** 2) * spectrum_at(frequency, noise, [carrier])[0]) \
            / (2 * math.pi * offsets) ** 2
        bias_figures[line.removeprefix(prefix)] = dict(isf_mean_rad_per_fc=bias_mean * 1e-15,
                                                       isf_rms_rad_per_fc=math.sqrt(bias_square) * 1e-15,
                                                       tail_cycles=tails[line] / cycle)

    # Add the output stages as timing noise at every output edge
    timing, stage_figures = path_timing_psd(offsets, stages, output_results, frequency, carrier, vdd)
    output_stage_psd = (2 * math.pi * carrier) ** 2 * timing

    capacitance = float(np.mean([results[index][1] for index in range(FROZEN_POINTS)]))
    charge = capacitance * vdd
    figures = dict(isf_mean=isf_mean * charge, isf_rms=isf_rms * charge, node_capacitance=capacitance,
                   kicked_node=ring[1], fit_residual_s=residual, linearity=linearity, period_s=cycle,
                   kicks=len(kicks), bias_lines=bias_figures, output_stages=stage_figures)
    table = np.column_stack([kick_phase[singles], sensitivity[singles]])
    np.savetxt(folder / "isf.txt", table[np.argsort(table[:, 0])], header="phase_cycles sensitivity_rad_per_c")
    parts = dict(ring=ring_psd, bias=bias_psd, output_stages=output_stage_psd)
    return parts, figures


def pump(folder, header, cells, vdd, vctrl, current, offsets):
    """Pump output current noise, each leg state gated by its share of the reference period."""
    folder = Path(folder) / "pump"
    reference = loopgain.REFERENCE_HZ
    states = {"both": (1, 1), "up": (1, 0), "down": (0, 1), "off": (0, 0)}
    lines = [*supply(vdd), "xbias vdd 0 vdd iref bias", "xcp vdd 0 up upb dn dnb icp0 icp1 0 iref out cp",
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}", "vicp0 icp0 0 0", "vicp1 icp1 0 0",
             f"vhold out 0 dc {vctrl:.6g}", "hsense sense 0 vhold 1", "vnoise_input noise_input 0 dc 0 ac 1"]

    def levels(code, up, down):
        return [f"alter vicp0 dc = {(code & 1) * vdd}", f"alter vicp1 dc = {(code >> 1) * vdd}",
                f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                f"alter vdn dc = {down * vdd}", f"alter vdnb dc = {(1 - down) * vdd}"]

    # Take the code whose leg currents are nearest the loop's pump current
    deck = ["* pump codes", header, cells, *lines, ".control"]
    for code in range(4):
        for state in ("up", "down"):
            deck += [*levels(code, *states[state]), "op", f"let current_{code}_{state} = abs(i(vhold))",
                     f"print current_{code}_{state}"]
    deck += ["quit", ".endc", ".end"]
    found = spicerun.measures(spicerun.run("\n".join(deck) + "\n", folder, "pump_codes"))
    legs = {code: (found[f"current_{code}_up"], found[f"current_{code}_down"]) for code in range(4)}
    code = min(legs, key=lambda each: abs(sum(legs[each]) / 2 - current))

    # Noise of the output current in each leg state
    deck = ["* pump output noise", header, cells, *lines, ".control"]
    for state, (up, down) in states.items():
        deck += [*levels(code, up, down), f"noise v(sense) vnoise_input {NOISE_SWEEP}"]
    deck += [f"wrdata pump_noise.txt {' '.join(f'noise{2 * index + 1}.onoise_spectrum' for index in range(4))}",
             "quit", ".endc", ".end"]
    spicerun.run("\n".join(deck) + "\n", folder, "pump_noise")
    table = np.loadtxt(folder / "pump_noise.txt", ndmin=2)
    frequency = table[:, 0]
    spectra = {state: table[:, 2 * index + 1] ** 2 for index, state in enumerate(states)}

    # Run each leg alone from one detector edge pair to the next; both detector inputs come from one
    # source, so the legs see the detector's reset pulse alone
    first, edge = 1e-9, 125e-12
    stop = first + 1 / reference - 0.5e-9
    deck = ["* pump leg conduction", header, cells, *supply(vdd),
            f"vicp0 icp0 0 {(code & 1) * vdd}", f"vicp1 icp1 0 {(code >> 1) * vdd}",
            f"vsource source 0 pulse(0 {vdd} {first:.4e} {edge:.4e} {edge:.4e} {0.5 / reference - edge:.4e} "
            f"{1 / reference:.4e})",
            "rref source ref_in 50", "rfb source fb_in 50",
            "xrefbuf vdd 0 ref_in ref ref_clk vdd refbuf", "xfbbuf vdd 0 fb_in fb fb_clk vdd refbuf",
            "cw_ref ref 0 5f", "cw_fb fb 0 15f", f"clogic_ref ref_clk 0 {LOGIC_LOAD:g}",
            f"clogic_fb fb_clk 0 {LOGIC_LOAD:g}",
            "xpfd vdd 0 ref fb up upb dn dnb pfd",
            "cw_up up 0 2f", "cw_upb upb 0 2f", "cw_dn dn 0 2f", "cw_dnb dnb 0 2f",
            "xbias_up vdd 0 vdd iref_up bias", "xcp_up vdd 0 up upb 0 vdd icp0 icp1 0 iref_up out_up cp",
            "xbias_down vdd 0 vdd iref_down bias", "xcp_down vdd 0 0 vdd dn dnb icp0 icp1 0 iref_down out_down cp",
            "vprobe_up out_up control 0", "vprobe_down out_down control 0", f"vcontrol control 0 {vctrl}",
            "* Both flops start in reset: they hold either state with their clocks low, so the operating",
            "* point alone can start one fired and the quiet current would then carry its leg",
            f".ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}",
            "* Gear, because the trapezoidal rule rings in the probes' currents by several uA at every step",
            ".option method=gear", f".tran 5p {stop:.4e} 0 50p", ".control", "run",
            "wrdata legs.txt i(vprobe_up) i(vprobe_down)", "quit", ".endc", ".end"]
    spicerun.run("\n".join(deck) + "\n", folder, "pump_legs")
    time_axis, currents = read_columns(folder / "legs.txt", ["up", "down"])

    # Take each leg's charge over the period, its turn-off tail included, over its current
    quiet = time_axis < first
    conduction = {}
    for leg, dc in zip(("up", "down"), legs[code]):
        flow = currents[leg] - np.median(currents[leg][quiet])
        conduction[leg] = abs(np.trapezoid(flow, time_axis)) / dc
        if not 10e-12 < conduction[leg] < 0.5 / reference:
            raise EstimateError(f"the {leg} leg conducted for {conduction[leg] * 1e12:.1f} ps in a period, "
                                "not a reset pulse")
    overlap = min(conduction.values())
    shares = {"both": overlap, "up": conduction["up"] - overlap, "down": conduction["down"] - overlap}
    shares["off"] = 1 / reference - sum(shares.values())

    # Gate each state's noise by its share of the period
    psd = np.zeros(len(offsets))
    for state, width in shares.items():
        if width > 1e-15:
            psd += reference ** 2 * windowed_psd(offsets, frequency, spectra[state], width, reference)
    figures = dict(code=code, up_current=legs[code][0], down_current=legs[code][1],
                   up_conduction_s=conduction["up"], down_conduction_s=conduction["down"])
    return psd, figures


def loop_filter(folder, header, cells, vdd, vctrl, offsets, point):
    """Voltage noise at the control node from the filter, with the pump open."""
    deck = ["* filter noise at the control node", header, cells, *supply(vdd),
            "xlpf vdd 0 vctrl 0 vdd lpf",
            "* 1 MH holds the control node's operating point and opens it above a few Hz, without noise",
            "lhold vctrl hold 1e6", f"vhold hold 0 {vctrl}", "vnoise_input noise_input 0 dc 0 ac 1",
            ".control", f"noise v(vctrl) vnoise_input {NOISE_SWEEP}", "wrdata filter.txt noise1.onoise_spectrum",
            "quit", ".endc", ".end"]
    spicerun.run("\n".join(deck) + "\n", Path(folder) / "filter", "filter_noise")
    table = np.loadtxt(Path(folder) / "filter/filter.txt", ndmin=2)
    frequency, psd = table[:, 0], table[:, 1] ** 2
    check_spectrum(frequency, psd, "filter noise")

    # Compare with 4kTR through the filter's division
    s = 2j * math.pi * frequency
    division = np.abs((1 / (s * point.c2)) / (point.resistance + 1 / (s * point.c1) + 1 / (s * point.c2))) ** 2
    kelvin = 273.15 + temperature(header)
    thermal = 4 * 1.380649e-23 * kelvin * point.resistance * division
    at = np.argmin(np.abs(frequency - 1e6))
    return spectrum_at(frequency, psd, offsets), dict(filter_to_4ktr_at_1mhz=float(psd[at] / thermal[at]))


def temperature(header):
    found = re.search(r"(?im)^\s*\.temp\s+([-+\d.eE]+)", header)
    return float(found.group(1)) if found else 27.0


def edge_paths(folder, header, cells, vdd, carrier, ratio, offsets):
    """Time-error spectra of the reference buffer's REF edge, the divider's FB edge and the output
    buffer's CLK_OUT edge, all rising."""
    folder = Path(folder)
    blocks = spicerun.subcircuits(cells)
    reference = loopgain.REFERENCE_HZ
    nsel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[ratio]
    parts = {
        "reference buffer": ("refbuf", "ref_", {"vdd": "vdd", "vss": "0", "in": "ref_in", "ref": "ref",
                                                "ref_clk": "ref_clk", "en": "vdd"}, "ref", "ref_in", reference),
        "divider": ("div", "div_", {"vdd": "vdd", "vss": "0", "in": "ring", "nsel0": "nsel0", "nsel1": "nsel1",
                                   "fb": "fb", "fb_clk": "fb_clk", "cnt_clk": "cnt_clk", "en": "vdd"}, "fb", "ring", reference),
        "output buffer": ("outbuf", "out_", {"vdd": "vdd", "vss": "0", "in": "ring", "out": "clk_out"},
                          "clk_out", "ring", carrier),
    }
    flat = {name: flatten(blocks, block, nets, prefix) for name, (block, prefix, nets, *_) in parts.items()}

    # Flatten the detector too and hold its gate nodes: held behind its inputs alone, its dynamic
    # nodes made every operating point fall back on gmin stepping
    detector = flatten(blocks, "pfd", {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "up": "up", "upb": "upb",
                                       "dn": "dn", "dnb": "dnb"}, "pfd_")
    lines = [*(line for body in flat.values() for line in body),
             f"vnsel0 nsel0 0 {nsel[0] * vdd}", f"vnsel1 nsel1 0 {nsel[1] * vdd}",
             "* the detector as the load of REF and FB, with the top level's wires",
             *detector, "cw_ref ref 0 5f", "cw_fb fb 0 15f", "cw_ring ring 0 15f",
             "cw_up up 0 2f", "cw_upb upb 0 2f", "cw_dn dn 0 2f", "cw_dnb dnb 0 2f",
             f"clogic_ref ref_clk 0 {LOGIC_LOAD:g}", f"clogic_fb fb_clk 0 {LOGIC_LOAD:g}",
             f"clogic_count cnt_clk 0 {LOGIC_LOAD:g}",
             f"cload clk_out 0 {CLOCK_LOAD:g}", f"cmonitor clk_out 0 {ringdeck.monitor_input():.4g}"]
    rails = {"vdd", "0"}
    statics = {"nsel0", "nsel1"}
    gates = sorted((set().union(*(gate_nodes(body, rails) for body in [*flat.values(), detector]))
                    | {"ref", "fb", "clk_out", "ring", "ref_in"}) - statics)

    # Run the three paths from a reference source through 50 ohm and a ring-output stand-in
    period = 1 / carrier
    edge = 0.1 * period
    settled = 6e-9
    stop = settled + 1 / reference + 1e-9
    step = period / 100
    driver = ["* ring output stand-in: an inverter like the ring's output stage, driven through 200 ohm",
              f"vring_source ring_source 0 pulse(0 {vdd} 2n {edge:.4e} {edge:.4e} {0.5 * period - edge:.4e} "
              f"{period:.4e})",
              "rring_source ring_source ring_drive 200",
              "xring_p ring ring_drive vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u",
              "xring_n ring ring_drive 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u",
              f"vref_source ref_source 0 pulse(0 {vdd} 3n 125p 125p {0.5 / reference - 125e-12:.4e} "
              f"{1 / reference:.4e})",
              "rref_source ref_source ref_in 50"]
    deck = ["* edge paths", header, cells, f"vdd vdd 0 pwl(0 0 2n {vdd})", *driver, *lines,
            ".option method=trap", f".tran {step:.4e} {stop:.4e} 0 {step:.4e}", ".control", "run",
            f"wrdata paths.txt {' '.join(f'v({node})' for node in gates)}", "quit", ".endc", ".end"]
    print("noise: edge paths transient", flush=True)
    spicerun.run("\n".join(deck) + "\n", folder / "paths", "paths")
    time_axis, waveforms = read_columns(folder / "paths/paths.txt", gates)

    # Trace each path back from its last rising edge
    points, chains = [], {}
    for name, (block, prefix, nets, end, start, rate) in parts.items():
        rising = crossings(time_axis, waveforms[end], vdd / 2)[0]
        rising = rising[rising > settled]
        if rising.size == 0:
            raise EstimateError(f"{name}: no rising edge on {end} after {settled * 1e9:g} ns")
        stages = trace_path(time_axis, waveforms, transistors(flat[name]), end, float(rising[-1]), {start}, rails, vdd)
        chains[name] = stages[:-1]
        for stage in chains[name]:
            points.append(Frozen({node: stage.voltages[node] for node in gates}, [stage.node], stage.node))
    frequency, results = frozen_noise(folder / "paths_frozen", "paths_frozen", header,
                                      [cells, f"vdd vdd 0 {vdd}", *lines], gates, points)

    # Sum each path's stages
    spectra, figures, index = {}, {}, 0
    for name, (*_, rate) in parts.items():
        stages = chains[name]
        chosen = results[index:index + len(stages)]
        index += len(stages)
        spectra[name], figures[name] = path_timing_psd(offsets, stages, chosen, frequency, rate, vdd)
    return spectra, figures


def estimate(folder, header, cells, vdd, band, vctrl, point):
    """Jitter (s) at the output from 10 kHz to 25 MHz, with each source's part and shaped spectrum."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = spicerun.cpu_seconds()
    carrier = point.ratio * point.reference_hz
    offsets = offsets_for(carrier)

    ring, ring_figures = oscillator(folder, header, cells, vdd, band, vctrl, carrier, offsets)
    pump_psd, pump_figures = pump(folder, header, cells, vdd, vctrl, point.pump_current, offsets)
    filter_psd, filter_figures = loop_filter(folder, header, cells, vdd, vctrl, offsets, point)
    timing, path_figures = edge_paths(folder, header, cells, vdd, carrier, point.ratio, offsets)

    result = jitter.combine(point, offsets, carrier, ring, pump_psd, filter_psd, timing)
    result.update(ring=ring_figures, pump=pump_figures, filter=filter_figures, paths=path_figures,
                  cpu_s=spicerun.cpu_seconds() - began)
    save(folder, result, point, band, vctrl)
    return result


def save(folder, result, point, band, vctrl):
    """Spectra and figures for the plot."""
    columns = [result["frequency"], result["free_ring_psd"], *(result["psd"][name] for name in SOURCES)]
    header = "frequency_hz free_ring " + " ".join(name.replace(" ", "_") for name in SOURCES)
    np.savetxt(Path(folder) / "phase_noise.txt", np.column_stack(columns), header=header)
    summary = dict(jitter_ps=result["jitter_s"] * 1e12,
                   parts_ps={name: value * 1e12 for name, value in result["parts_s"].items()},
                   oscillator_parts_ps={name: value * 1e12 for name, value in result["oscillator_parts_s"].items()},
                   free_ring_1mhz_dbc=result["free_ring_1mhz_dbc"], ratio=point.ratio, band=band, vctrl=vctrl,
                   kvco_hz_per_v=point.kvco, pump_current=point.pump_current, resistance=point.resistance,
                   c1=point.c1, c2=point.c2, ring=result["ring"], pump=result["pump"], filter=result["filter"],
                   paths=result["paths"], cpu_s=result["cpu_s"], corner=spicerun.context()[0])
    (Path(folder) / "noise_summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
