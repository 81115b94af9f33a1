"""Synthetic loop plants for the logic's testbench"""

import json
import math
from pathlib import Path

import numpy as np

from model import loopmodel

HERE = Path(__file__).resolve().parent

NOTE = ("Synthetic blocks, not measured: written by tests/cases/synthetic_plant.py to close the logic's loops in "
        "its testbench. Edit the generator and rerun it, never this file.")

VDD = 1.2
WINDOW = (0.35, 0.85)
PUMP_UNIT = 13.1e-6
PUMP_STEP = 4.4e-6


def band_curve(mid_hz, span, rail_span):
    """Tuning of one band: span (ratio) over the window, exponential inside it, flattening toward
    rail_span (ratio) at the rails."""
    vctrl = np.round(np.arange(0.0, VDD + 1e-9, 0.025), 4)
    middle = sum(WINDOW) / 2
    half = (WINDOW[1] - WINDOW[0]) / 2
    edge = math.log(span) / 2
    rail = math.log(rail_span) / 2
    slope = edge / half
    offset = vctrl - middle
    outside = np.abs(offset) - half
    bend = (rail - edge) * np.tanh(np.maximum(outside, 0.0) * slope / (rail - edge))
    log_ratio = np.where(outside <= 0, slope * offset, np.sign(offset) * (edge + bend))
    return vctrl, mid_hz * np.exp(log_ratio)


def pump_curves():
    """Flat pump currents that fall off within 0.2 V of either rail."""
    vctrl = np.round(np.arange(0.0, VDD + 1e-9, 0.05), 4)
    up_room = np.clip((VDD - vctrl) / 0.2, 0.02, 1.0)
    down_room = np.clip(vctrl / 0.2, 0.02, 1.0)
    up, down = {}, {}
    for code in range(4):
        current = PUMP_UNIT + code * PUMP_STEP
        up[code], down[code] = current * up_room, current * down_room
    return vctrl, up, down


def plant(code3_hz, spacing, span, rail_span):
    """Eight bands, code 0 the fastest, each spacing times faster than the next at the preset level, where
    the band search reads them."""
    bands = []
    preset = loopmodel.preset_level(VDD)
    for code in range(8):
        vctrl, frequency = band_curve(1.0, span, rail_span)
        frequency *= code3_hz * spacing ** (3 - code) / np.interp(preset, vctrl, frequency)
        bands.append({"code": code, "vctrl": vctrl.tolist(), "frequency_hz": frequency.tolist()})
    vctrl, up, down = pump_curves()
    return {
        "note": NOTE,
        "vdd": VDD,
        "bands": bands,
        "pump": {"vctrl": vctrl.tolist(),
                 "codes": [{"code": code, "up_a": up[code].tolist(), "down_a": down[code].tolist()}
                           for code in up]},
        "resistance_ohm": 25e3,
        "c1_f": 18e-12,
        "c2_f": 0.45e-12,
        "overlap_s": 150e-12,
        "divider_delay_s": 0.3e-9,
        "bias_start_s": 0.29e-6,
    }

CASES = {
    # Frequencies at the preset level. Evenly spaced bands 1.18x apart, 1.25x over the window (Kvco/f 0.45 per volt)
    "synthetic_nominal.json": dict(code3_hz=486e6, spacing=1.18, span=1.25, rail_span=1.32),
    # Bands 1.44x apart: 500 MHz falls between codes 2 and 3, 20 % from each
    "synthetic_gap.json": dict(code3_hz=500e6 / 1.2, spacing=1.44, span=1.25, rail_span=1.32),
    # Bands that tune only 2 % over the window: 500 MHz sits 5 % from code 3, inside the search margin
    # but out of the band's reach
    "synthetic_narrow.json": dict(code3_hz=525e6, spacing=1.18, span=1.02, rail_span=1.03),
}


def read_blocks(path, scale=1.0):
    """Blocks from a plant file, every band's frequency multiplied by scale."""
    data = json.loads(Path(path).read_text())
    for key in ("vdd", "bands", "pump", "resistance_ohm", "c1_f", "c2_f", "overlap_s"):
        if key not in data:
            raise ValueError(f"{path}: no {key}")
    tuning = {band["code"]: (np.array(band["vctrl"]), scale * np.array(band["frequency_hz"]))
              for band in data["bands"]}
    if sorted(tuning) != list(range(8)):
        raise ValueError(f"{path}: bands are not codes 0 to 7")
    pump = data["pump"]
    return loopmodel.Blocks(
        vdd=data["vdd"], tuning=tuning, pump_vctrl=np.array(pump["vctrl"]),
        pump_up={entry["code"]: np.array(entry["up_a"]) for entry in pump["codes"]},
        pump_down={entry["code"]: np.array(entry["down_a"]) for entry in pump["codes"]},
        resistance=data["resistance_ohm"], c1=data["c1_f"], c2=data["c2_f"], overlap=data["overlap_s"],
        divider_delay=data.get("divider_delay_s", 0.0), bias_start=data.get("bias_start_s", 0.0))


def main():
    for name, parameters in CASES.items():
        path = HERE / name
        path.write_text(json.dumps(plant(**parameters), indent=1) + "\n")
        blocks = read_blocks(path)
        preset = [blocks.frequency(code, blocks.vmid) / 1e6 for code in range(8)]
        print(f"wrote {path.name}: at the preset level " + ", ".join(f"{value:.0f}" for value in preset) + " MHz")


if __name__ == "__main__":
    main()
