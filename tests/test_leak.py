"""Pump off-leg leakage bench: leg splitting and reading"""

from pathlib import Path

import numpy as np
import pytest

from benches import spicerun
from benches import leak_bench as bench

ROOT = Path(__file__).resolve().parent.parent

PUMP = """* pump, two groups a side
.subckt cp VDD VSS UP UPB DN DNB ICP0 ICP1 PRESET IREF OUT
X1 OUT IREF sp0 VDD sg13_lv_pmos w=1.5u l=0.5u
X2 sp1 IREF OUT VDD sg13_lv_pmos w=1.5u l=0.5u
+ ng=1
X3 OUT vcas dc0 VSS sg13_lv_nmos w=0.8u l=0.26u
X4 OUT vcas dc1 VSS sg13_lv_nmos w=0.8u l=0.26u
X5 dc0 vbn sn0 VSS sg13_lv_nmos w=0.75u l=0.5u
X6 ua OUT ut VSS sg13_lv_nmos w=4u l=1u
C1 OUT VSS 1f
.ends cp
"""


def test_each_group_gets_its_own_source():
    text, legs = bench.split_legs(PUMP)
    print(f"legs: {legs}")
    assert legs == {"vleg_sp0": ("up", "sp0"), "vleg_sp1": ("up", "sp1"),
                    "vleg_dc0": ("down", "dc0"), "vleg_dc1": ("down", "dc1")}
    body = spicerun.subcircuits(text)["cp"][1]
    lines = {words[0].lower(): words for words in body}
    assert lines["x1"][1] == "leg_sp0" and lines["x2"][3] == "leg_sp1"
    assert lines["vleg_dc1"][1:4] == ["OUT", "leg_dc1", "0"]
    # The amplifier's input and the capacitor keep OUT
    assert lines["x6"][2] == "OUT" and lines["c1"][1] == "OUT"


@pytest.mark.parametrize("damage", ["no cell", "no ends", "no down legs", "mixed node"])
def test_bad_netlist_fails(damage):
    text = {"no cell": PUMP.replace(".subckt cp", ".subckt pump"),
            "no ends": PUMP.replace(".ends cp", ""),
            "no down legs": PUMP.replace("vcas", "vbn"),
            "mixed node": PUMP.replace("OUT vcas dc1", "OUT vcas sp1")}[damage]
    print(f"case {damage}")
    with pytest.raises(bench.NetlistError):
        bench.split_legs(text)


def sweep(vdd, legs, currents):
    """A wrdata table: level, then each probe as a (level, value) pair."""
    columns = []
    levels = list(bench.levels(vdd).values())
    for probe in [levels] + currents:
        columns += [levels, probe]
    return np.array(columns).T


def test_report_signs_and_worst():
    vdd = 1.14
    _, legs = bench.split_legs(PUMP)
    code = [[1e-9] * 3, [2e-9] * 3, [-0.5e-9] * 3, [0.0] * 3, [-2.5e-9, 1e-9, 4e-9]]
    lines = bench.report(sweep(vdd, legs, code + code), vdd, legs)
    print("\n".join(lines[:6]))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["leak_na_code00_low_up_sp0"]) == pytest.approx(1.0)
    assert float(values["leak_na_code11_high_net"]) == pytest.approx(-4.0)
    assert float(values["leak_na_worst"]) == pytest.approx(4.0)


def test_short_or_shifted_sweep_fails():
    vdd = 1.14
    _, legs = bench.split_legs(PUMP)
    table = sweep(vdd, legs, [[0.0] * 3] * 10)
    with pytest.raises(spicerun.SimulationError):
        bench.report(table[:2], vdd, legs)
    # The control voltage read back off the levels
    table[:, 1] += 0.05
    with pytest.raises(spicerun.SimulationError):
        bench.report(table, vdd, legs)
