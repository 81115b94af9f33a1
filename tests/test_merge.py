# Finger merge of an extracted netlist

from pathlib import Path

import pytest

from layout import merge_fingers

ROOT = Path(__file__).resolve().parent.parent

CASE = ROOT / "tests/cases/merge_fingers_extracted.spice"


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_parallel_fingers_become_one_instance():
    merged, before, after = merge_fingers.merge(CASE.read_text())
    print(f"merge: {before} fingers into {after} instances")
    assert (before, after) == (5, 3)
    found = instances(merged)
    assert set(found) == {"X0", "X2", "X4", "X5"}
    nmos = params(found["X0"])
    assert nmos["m"] == "2" and nmos["w"] == "1u" and nmos["l"] == "0.13u"


def test_turned_finger_junctions_follow_their_nets():
    # X1 has VSS as drain: its source area lies on Y, so it joins X0's drain
    merged, _, _ = merge_fingers.merge(CASE.read_text())
    nmos = params(instances(merged)["X0"])
    assert merge_fingers.value(nmos["ad"]) == pytest.approx(0.19e-12)
    assert merge_fingers.value(nmos["as"]) == pytest.approx(0.17e-12)
    pmos = params(instances(merged)["X2"])
    assert merge_fingers.value(pmos["ad"]) == pytest.approx(0.19e-12)
    assert merge_fingers.value(pmos["as"]) == pytest.approx(0.53e-12)


def test_other_lines_pass_unchanged():
    merged, _, _ = merge_fingers.merge(CASE.read_text())
    for line in ("X5 Y VSS cap_cmim l=2u w=2u", "Cw0 A Y 1.5e-16", "Cw1 Y VSS 2.25e-15", "Rfloat0 net_n0 0 1e15",
                 ".subckt inv2 VDD VSS A Y", ".ends inv2"):
        assert line in merged.splitlines()
    assert "l=0.26u" in " ".join(instances(merged)["X4"]) and "m=1" in " ".join(instances(merged)["X4"])
