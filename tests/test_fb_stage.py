"""Divider output stage stand-in and the decks that place it"""

import re
from pathlib import Path

import pytest

from benches import blockmeas, pfdcp_bench, pumpcharge, ringdeck, rundeck, settling, spicerun

ROOT = Path(__file__).resolve().parent.parent
INNER_CELLS = re.compile(r"\bdiv_(inv_x\d|nor2|nand2|aoi22|flop)\b|\bxdiv\.x", re.I)
SIZES = ("w", "l", "ng", "ad", "as", "pd", "ps")


def devices(element):
    """(model, sizes) of a flattened kit device."""
    words = element.line.split()
    model = [word for word in words if "=" not in word][-1]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return model, tuple(settling.spice_number(parameters[name]) for name in SIZES)


def output_stage(text, cell, output):
    """Devices that drive the output and devices that drive their gate, each as a sorted list."""
    blocks = spicerun.subcircuits(text)
    ports = blocks[cell][0]
    elements = ringdeck.flat_elements(blocks, cell, {port: port for port in ports})
    last = [element for element in elements if element.gate and output in element.channel]
    gates = {element.gate for element in last}
    assert len(gates) == 1, f"{cell}: the devices on {output} have gates {sorted(gates)}"
    first = [element for element in elements if element.gate and gates <= set(element.channel)]
    return sorted(map(devices, first)), sorted(map(devices, last))


def test_stand_in_holds_the_divider_output_stage():
    divider = output_stage((ROOT / "analog/div.spice").read_text(), "div", "fb")
    stand_in = output_stage(settling.FB_STAGE.read_text(), "fb_stage", "y")
    for name, stage in zip(("first", "second"), divider):
        print(f"divider's {name} stage: {stage}")
    assert len(divider[0]) == 2 and len(divider[1]) == 2
    assert stand_in == divider


def test_stand_in_keeps_the_wire_between_its_stages():
    blocks = spicerun.subcircuits(settling.FB_STAGE.read_text())
    wires = [words for words in blocks["fb_stage"][1] if words[0].lower().startswith("c")]
    assert [(words[1].lower(), words[2].lower(), settling.spice_number(words[3])) for words in wires] == \
        [("fbb", "vss", pytest.approx(1e-15))]


def deck_texts():
    """Every deck that drives the detector's FB from an ideal source, and the ring run's part."""
    curve = settling.TuningCurve([0.3, 0.6, 0.9], [400e6, 500e6, 600e6])
    schedule = settling.plan(10, curve, 1.2, 0.4e-9, +1, acquire=30, steps=25)
    slipdet = (ROOT / "analog/slipdet.spice").read_text()
    rows = pumpcharge.setting_schedule("mid", 0.6, 0, pfdcp_bench.OFFSETS_PS)
    texts = {name: (ROOT / f"benches/{name}.sp").read_text() for name in ("cp_tail", "pfd_cases", "slipdet_check")}
    texts["pfdcp"] = pfdcp_bench.deck("* header", "* cells", 1.2, rows, "x.raw")
    texts["detector"] = blockmeas.DETECTOR_DECK
    texts["settling"] = settling.settling_deck("* header", slipdet, 1.2, 10, 2, 0, curve, 0.4e-9, 0.4, schedule, 70e-15,
                                               100e-12, schedule.stop, [], "x.raw")
    texts["ring"] = settling.ring_part()
    return texts


@pytest.mark.parametrize("name", ["cp_tail", "pfd_cases", "slipdet_check", "pfdcp", "detector", "settling", "ring"])
def test_no_deck_places_a_divider_inner_cell(name):
    text = "\n".join(line.split(";")[0] for line in deck_texts()[name].splitlines() if not line.lstrip().startswith("*"))
    found = sorted({match.group(0) for match in INNER_CELLS.finditer(text)})
    print(f"{name}: {found or 'no inner cell of the divider'}")
    assert not found
    if name != "ring":
        assert re.search(r"(?im)^x\w* \S+ \S+ vdd (0|vss) fb_stage$", text), f"{name} places no fb_stage"


@pytest.mark.parametrize("name", ["cp_tail", "pfd_cases", "slipdet_check"])
def test_plain_decks_include_the_stand_in(name):
    text = (ROOT / f"benches/{name}.sp").read_text()
    assert ".include fb_stage.spice" in text.splitlines()


def test_run_folder_holds_the_stand_in(tmp_path):
    rundeck.prepare(tmp_path)
    copied = tmp_path / "fb_stage.spice"
    assert copied.exists(), "rundeck writes no fb_stage.spice beside header.spice and cells.spice"
    assert copied.read_text() == settling.FB_STAGE.read_text()
