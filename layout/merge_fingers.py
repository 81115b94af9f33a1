# Finger merge of an extracted netlist

import argparse
import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AVERAGED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def spice(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


def merge(text):
    """The netlist with every set of parallel MOS fingers as one instance: the same model, gate, bulk,
    width, length and pair of source and drain nets. The instance is one finger with m the count and
    the fingers' mean junction areas and perimeters. Other lines, capacitors among them, pass
    unchanged.

    The fingers stay one-finger devices under m, not one device of ng fingers, because the kit's
    model gives a device of ng fingers less gate overlap and fringe capacitance than ng devices of
    one finger (an 8 um nmos of 4 fingers 24 % less at tt), and the merged ring then ran 4 to 8 %
    faster than Magic's netlist."""
    groups, kept = defaultdict(list), []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            key = (model, gate, bulk, params["w"], params["l"], frozenset((drain, source)))
            if key not in groups:
                kept.append(("mos", key))
            groups[key].append((words[0], drain, source, params))
        else:
            kept.append(("line", line))

    lines = []
    for kind, item in kept:
        if kind == "line":
            lines.append(item)
            continue
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        model, gate, bulk = item[:3]

        # Turn each finger to the first one's drain before averaging its junctions
        turned = []
        for _, finger_drain, _, finger in fingers:
            finger = dict(finger)
            if finger_drain != drain:
                for a, b in (("ad", "as"), ("pd", "ps")):
                    if a in finger and b in finger:
                        finger[a], finger[b] = finger[b], finger[a]
            turned.append(finger)
        params = dict(first)
        for key in AVERAGED:
            if key in params:
                mean = sum(value(finger[key]) for finger in turned) / len(turned)
                params[key] = spice(mean, "p" if key in ("ad", "as") else "u")
        params["m"] = str(len(fingers) * int(first.get("m", "1")))
        words = [name, drain, gate, source, bulk, model] + [f"{key}={params[key]}" for key in params]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", sum(len(fingers) for fingers in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description="Merges the parallel fingers of Magic's extraction.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted"))
    parser.add_argument("--out", default=str(ROOT / "build/merged"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        text = (Path(args.extracted) / f"{cell}.spice").read_text()
        merged, before, after = merge(text)
        merged = merged.replace("extracted by Magic", "extracted by Magic, parallel fingers merged", 1)
        (out / f"{cell}.spice").write_text(merged)
        print(f"{cell}: {before} extracted MOS fingers into {after} instances, {out / f'{cell}.spice'}")


if __name__ == "__main__":
    main()
