"""Pump off-leg leakage bench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import spicerun

# The legs' gate lines: the up units hang from IREF, the down units' cascodes from vcas
LEG_GATES = {"iref": "up", "vcas": "down"}
CODES = (0, 3)
WINDOW_MARGIN = 0.35


class NetlistError(ValueError):
    pass


def split_legs(cells, cell="cp"):
    """The netlist with each pump leg's OUT terminal behind its own zero-volt source inside the cell.

    Returns the new text and {source name: (side, node)}, one source for each switched node that a
    leg joins to OUT (sp0, dc1 and so on), so a run reads every group's current on its own."""
    text = re.sub(r"\n[ \t]*\+", " ", cells)
    lines, legs, inside, seen = [], {}, False, False
    for line in text.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, seen = True, True
        elif inside and key.startswith(".ends"):
            lines += [f"vleg_{node} OUT leg_{node} 0" for node in sorted({node for _, node in legs.values()})]
            inside = False
        elif inside and key.startswith("x") and len(words) > 5 and re.match(r"sg13_lv_[np]mos$", words[5].lower()):
            drain, gate, source = words[1], words[2], words[3]
            side = LEG_GATES.get(gate.lower())
            ends = [drain.lower(), source.lower()]
            if side and "out" in ends and ends != ["out", "out"]:
                node = (source if drain.lower() == "out" else drain).lower()
                if any(other != side for other, known in legs.values() if known == node):
                    raise NetlistError(f"node {node} joins up and down legs to OUT")
                legs[f"vleg_{node}"] = (side, node)
                index = 1 if drain.lower() == "out" else 3
                words[index] = f"leg_{node}"
                line = " ".join(words)
        lines.append(line)
    if not seen:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    sides = {side for side, _ in legs.values()}
    if sides != {"up", "down"}:
        raise NetlistError(f"found legs on {sorted(sides) or 'no'} side of the pump, not both")
    return "\n".join(lines) + "\n", legs


def levels(vdd):
    return {"low": WINDOW_MARGIN, "mid": vdd / 2, "high": vdd - WINDOW_MARGIN}


def deck(header, cells, vdd, legs):
    """Every code's pump off, UP and DN low, its output swept over the three control levels."""
    low, mid, _ = levels(vdd).values()
    instances, probes = [], ["v(out0)"]
    for code in CODES:
        bits = ["hi" if code & 1 else "lo", "hi" if code >> 1 else "lo"]
        drive = f"vout{code} out{code} 0 {mid}" if code == CODES[0] else f"eout{code} out{code} 0 out{CODES[0]} 0 1"
        instances += [drive, f"xcp{code} vdd 0 lo hi lo hi {bits[0]} {bits[1]} lo iref out{code} cp"]
        probes += [f"i(v.xcp{code}.{name})" for name in legs]
        probes.append(f"i(vout{code})" if code == CODES[0] else f"i(eout{code})")
    lines = ["* pump off-leg leakage", header, cells,
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vlo lo 0 0", "vhi hi 0 {vdd}",
             "xbias vdd 0 en iref bias", *instances,
             f".dc vout{CODES[0]} {low:.4f} {vdd - WINDOW_MARGIN + 1e-4:.4f} {mid - low:.4f}",
             ".control", "set filetype=ascii", "run", f"wrdata leak.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def report(data, vdd, legs):
    """Output lines: each group's current at each code and level in nA, drawn out of OUT positive, then the worst net."""
    names = list(legs)
    per_code = len(names) + 1
    if data.ndim != 2 or data.shape[0] != 3 or data.shape[1] != 2 * (1 + per_code * len(CODES)):
        raise spicerun.SimulationError(f"the sweep wrote {data.shape}, not 3 levels of {1 + per_code * len(CODES)} columns")
    values = data[:, 1::2]
    if not np.allclose(values[:, 0], list(levels(vdd).values()), atol=1e-3):
        raise spicerun.SimulationError(f"the sweep ran at {values[:, 0]}, not at the three control levels")
    lines, worst = [], 0.0
    for index, code in enumerate(CODES):
        block = values[:, 1 + index * per_code: 1 + (index + 1) * per_code]
        for row, level in enumerate(levels(vdd)):
            for column, name in enumerate(names):
                side, node = legs[name]
                lines.append(f"leak_na_code{code:02b}_{level}_{side}_{node} = {block[row, column] * 1e9:.3f}")
            # A source's current runs in at its positive end, so the current drawn out of OUT reads negative
            net = -block[row, -1] * 1e9
            lines.append(f"leak_na_code{code:02b}_{level}_net = {net:.3f}")
            worst = max(worst, abs(net))
    lines.append(f"leak_na_worst = {worst:.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_1v14_125c", help="corner or crossing")
    parser.add_argument("--folder", help="run folder (default: build/runs/leak/CORNER)")
    args = parser.parse_args()
    os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or spicerun.ROOT / f"build/runs/leak/{corner}")
    cells = spicerun.cells_netlist()
    print(f"leak: corner {corner}, figures from {spicerun.source(cells)}, bias as transistors", flush=True)

    # Split each leg group's OUT terminal and sweep the output
    split, legs = split_legs(cells)
    print(f"leak: {len(legs)} leg groups ({', '.join(node for _, node in legs.values())}), codes "
          f"{', '.join(f'{code:02b}' for code in CODES)}, every switch open", flush=True)
    spicerun.run(deck(header, split, vdd, legs), folder, "leak", minutes=5)
    print("\n".join(report(np.loadtxt(folder / "leak.txt", ndmin=2), vdd, legs)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, NetlistError) as error:
        print(f"leak: {error}", file=sys.stderr)
        sys.exit(1)
