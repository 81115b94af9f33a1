#!/usr/bin/env python3
"""Band capacitor plan of the ring, from its measured tuning at the slow and fast corners.

Each stage's load in code k is a fixed MIM z plus the switched MIMs a to g, decoded from the
band bits (a on b0, b on b1, c on b2, d on b1 b2, e on b0 b2, f on b0 b1, g on b0 b1 b2). At
one corner and control voltage the period follows the switched capacitance in a line,
1/f = alpha + beta C, whose intercept holds the stage's own and the wiring's capacitance. The
plan fits that line at each corner and point, sets z for the top of band 0 at the slow corner,
and grades the codes so that each sits a fixed ratio below the one before at the slow corner's
mid-window.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches import ringdeck

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "analog/vco.spice"
CAPACITORS = "zabcdefg"
# Products of the band bits that switch each capacitor in
TERMS = {"a": (0,), "b": (1,), "c": (2,), "d": (1, 2), "e": (0, 2), "f": (0, 1), "g": (0, 1, 2)}
SWITCH_KIND = {"a": "n", "b": "n", "c": "n", "d": "p", "e": "p", "f": "p", "g": "p"}
# Switch width for each fF, so that every switch's on-resistance times its MIM stays 15 to 20 ps
FF_PER_UM = {"n": 11.0, "p": 5.5}
SMALLEST_SWITCH = 0.35
# MIM.f asks 1.30 um2 at least, and a side on the 5 nm grid
SMALLEST_MIM = 1.145
AREA = 1.5e-15          # cap_cmim, F/um2 at the typical corner
FRINGE = 40e-18         # F/um of edge


def mim_capacitance(side):
    return AREA * side ** 2 + FRINGE * 4 * side


def mim_side(capacitance):
    """Side (um) of the square MIM of a capacitance, on the 5 nm grid."""
    edge = FRINGE * 4
    side = (-edge + math.sqrt(edge ** 2 + 4 * AREA * capacitance)) / (2 * AREA)
    return round(side / 0.005) * 0.005


def read_sizes(path=NETLIST):
    """{name: side (um)} of stage 1's MIMs, and {name: width (um)} of its switches."""
    text = path.read_text()
    sides, switches = {}, {}
    for name in CAPACITORS:
        found = re.search(rf"(?im)^Xc{name}1\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", text)
        sides[name] = float(found.group(1))
        if name != "z":
            found = re.search(rf"(?im)^Xs{name}1\s.*\bw=([0-9.]+)u", text)
            switches[name] = float(found.group(1))
    return sides, switches


def switched(values, code):
    """Capacitance that code switches in, from {capacitor: value} (z always in)."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return values["z"] + sum(values[name] for name, term in TERMS.items() if all(bits[bit] for bit in term))


def fit_lines(table, sides):
    """(alpha, beta) of 1/f = alpha + beta C at every control voltage, and the worst relative residual."""
    values = {name: mim_capacitance(side) for name, side in sides.items()}
    codes = sorted(table)
    loads = np.array([switched(values, code) for code in codes])
    periods = np.array([1 / table[code] for code in codes])
    lines, worst = [], 0.0
    for index in range(periods.shape[1]):
        beta, alpha = np.polyfit(loads, periods[:, index], 1)
        residual = np.max(np.abs(alpha + beta * loads - periods[:, index]) / periods[:, index])
        lines.append((alpha, beta))
        worst = max(worst, residual)
    return lines, worst


def plan(slow, lines, values, top, ratio, middle):
    """Code loads C(k) that put band 0 at top at the slow corner's last point and step each code by the
    ratio at its middle point. Each code's own measured period sets its effective load, 1/(beta f), so
    the plan moves every code by what it lacks, with one unit of load for each unit of capacitance."""
    _, beta_top = lines[-1]
    fixed = 1 / (beta_top * top) - 1 / (beta_top * slow[0][-1])
    _, beta_mid = lines[middle]
    measured = [1 / (beta_mid * slow[code][middle]) for code in range(8)]
    wanted = [(measured[0] + fixed) * ratio ** code for code in range(8)]
    return [switched(values, code) + wanted[code] - measured[code] for code in range(8)]


def predict(table, lines, values, planned):
    """{code: frequencies} with each code's load moved from the values to the planned ones."""
    moved = {}
    for code, row in table.items():
        change = switched(planned, code) - switched(values, code)
        moved[code] = np.array([1 / (1 / frequency + beta * change) for frequency, (_, beta) in zip(row, lines)])
    return moved


def decode(loads):
    """Capacitors z and a to g from the eight code loads."""
    z = loads[0]
    c = {code: loads[code] - z for code in range(8)}
    a, b, cc = c[1], c[2], c[4]
    f = c[3] - a - b
    e = c[5] - a - cc
    d = c[6] - b - cc
    g = c[7] - (a + b + cc + d + e + f)
    return dict(z=z, a=a, b=b, c=cc, d=d, e=e, f=f, g=g)


def junctions(width, fingers):
    """Drain and source areas (pm2) and perimeters (um) of a device as the kit's model takes them when
    none are given: outer diffusions 0.34 um long, shared ones 0.38 um."""
    each = width / fingers
    if fingers % 2:
        area = each * (0.34 + (fingers - 1) / 2 * 0.38)
        perimeter = 2 * (each * ((fingers - 1) / 2 + 1) + 0.34 + (fingers - 1) / 2 * 0.38)
        return area, area, perimeter, perimeter
    return (each * 0.38 / 2 * fingers, each * (2 * 0.34 + max(0, (fingers - 2) / 2) * 0.38),
            (each + 0.38) * fingers, 2 * (each * (2 + max(fingers - 2, 0) / 2) + 2 * 0.34 + max(fingers - 2, 0) / 2 * 0.38))


def rewrite(path, sides, switches):
    """Set every stage's MIM sides, and its switch widths with their junctions, in the netlist."""
    text = path.read_text()
    for name, side in sides.items():
        text = re.sub(rf"(?im)^(Xc{name}[1-5]\s.*\bw=)[0-9.]+u(\s+l=)[0-9.]+u",
                      lambda match: f"{match.group(1)}{side:.3f}u{match.group(2)}{side:.3f}u", text)
    for name, width in switches.items():
        def sized(match):
            fingers = int(match.group(3))
            ad, as_, pd, ps = junctions(width, fingers)
            return (f"{match.group(1)}w={width:.2f}u l={match.group(2)}u ng={fingers} "
                    f"ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u")
        text = re.sub(rf"(?im)^(Xs{name}[1-5]\s.*?)w=[0-9.]+u l=([0-9.]+)u ng=(\d+) ad=\S+ as=\S+ pd=\S+ ps=\S+",
                      sized, text)
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("slow", help="tuning.txt of the slow corner (oscillator bench)")
    parser.add_argument("fast", help="tuning.txt of the fast corner")
    parser.add_argument("--top", type=float, default=660.0, help="band 0 at the slow corner's window top, MHz")
    parser.add_argument("--ratio", type=float, default=1.10)
    parser.add_argument("--write", action="store_true", help="write the plan into analog/vco.spice")
    args = parser.parse_args()

    sides, switches = read_sizes()
    _, slow_vctrl, slow = ringdeck.read_table(args.slow)
    _, fast_vctrl, fast = ringdeck.read_table(args.fast)
    slow_lines, slow_residual = fit_lines(slow, sides)
    fast_lines, fast_residual = fit_lines(fast, sides)
    print(f"band_plan: line fit residual {slow_residual * 100:.2f} % slow, {fast_residual * 100:.2f} % fast")
    for label, lines in (("slow", slow_lines), ("fast", fast_lines)):
        own = [alpha / beta * 1e15 for alpha, beta in lines]
        print(f"band_plan: {label} corner, stage's own load " + " ".join(f"{value:.1f}" for value in own) + " fF")

    # Plan the loads and decode them into capacitors
    now = {name: mim_capacitance(side) for name, side in sides.items()}
    loads = plan(slow, slow_lines, now, args.top * 1e6, args.ratio, len(slow_vctrl) // 2)
    values = decode(loads)
    # Hold a capacitor that the plan puts under the smallest MIM at that size
    smallest = mim_capacitance(SMALLEST_MIM)
    for name, value in values.items():
        if value < smallest:
            print(f"band_plan: {name} planned at {value * 1e15:.2f} fF, drawn at the smallest MIM ({smallest * 1e15:.2f} fF)")
    new_sides = {name: max(SMALLEST_MIM, mim_side(value)) for name, value in values.items()}
    drawn = {name: mim_capacitance(side) for name, side in new_sides.items()}
    new_switches = {name: max(SMALLEST_SWITCH, round(drawn[name] * 1e15 / FF_PER_UM[SWITCH_KIND[name]], 2))
                    for name in SWITCH_KIND}

    # Print the plan against the netlist and its predicted tuning
    print("capacitor   now (um, fF)      plan (um, fF)   switch now, plan (um)")
    for name in CAPACITORS:
        switch = f"{switches[name]:.2f}, {new_switches[name]:.2f}" if name in switches else ""
        print(f"  {name}   {sides[name]:7.3f} {mim_capacitance(sides[name]) * 1e15:6.2f}   "
              f"{new_sides[name]:7.3f} {drawn[name] * 1e15:6.2f}   {switch}")
    for label, measured, lines, vctrl in (("slow", slow, slow_lines, slow_vctrl), ("fast", fast, fast_lines, fast_vctrl)):
        table = predict(measured, lines, now, drawn)
        print(f"predicted, {label} corner, MHz over " + " ".join(f"{value:.3f}" for value in vctrl) + " V")
        for code, row in table.items():
            print(f"  band {code}: " + " ".join(f"{value / 1e6:7.1f}" for value in row))
        figures = ringdeck.figures(table, vctrl)
        print(f"  f_low {figures['f_low_mhz']:.1f} MHz, f_high {figures['f_high_mhz']:.1f} MHz, "
              f"overlap {figures['overlap_min_pct']:.1f} %")
    if args.write:
        rewrite(NETLIST, new_sides, new_switches)
        print(f"band_plan: wrote {NETLIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
