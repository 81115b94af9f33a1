"""Power-down bench measurement tests"""

import sys
from pathlib import Path

import pytest

from benches import off_bench, settling, spicerun

CASES = Path(__file__).resolve().parent / "cases"
INSTANCES = ["xrefbuf", "xpfd", "xslip", "xcp", "xlpf", "xbias", "xvco", "xdiv", "xoutbuf", "xmon"]
# The logs in tests/cases were written for a top level without the slip detector
CASE_INSTANCES = [name for name in INSTANCES if name != "xslip"]
SOURCES = {"vdd": "vdd", **{name: f"{off_bench.METER}{name}" for name in CASE_INSTANCES}}


def test_op_supply_current_sign_and_unit():
    readings = off_bench.op_readings((CASES / "off_op.log").read_text(), SOURCES)
    total = off_bench.supply_current_ua(readings)
    print(f"operating point: {total:.4f} uA drawn")
    assert total == pytest.approx(47.3125, abs=1e-6)


def test_a_source_that_delivers_current_reads_negative():
    # the IP pushing current back into its supply is not folded into a draw
    readings = off_bench.op_readings("i(vdd) = 2.5e-06\n", {"vdd": "vdd"})
    assert off_bench.supply_current_ua(readings) == pytest.approx(-2.5)


def test_op_shares_add_up_to_the_total():
    readings = off_bench.op_readings((CASES / "off_op.log").read_text(), SOURCES)
    shares = off_bench.shares_ua(readings, off_bench.supply_current_ua(readings))
    print("shares: " + ", ".join(f"{name} {value:.4f} uA" for name, value in shares.items()))
    assert set(shares) == set(CASE_INSTANCES)
    assert shares["xpfd"] == pytest.approx(31.5)
    assert shares["xvco"] == pytest.approx(8.75)
    assert shares["xdiv"] == pytest.approx(5.8)


def test_shares_that_miss_the_total_fail():
    readings = off_bench.op_readings((CASES / "off_op.log").read_text(), SOURCES)
    for total in (2 * 47.3125, 47.3125 / 2):
        with pytest.raises(off_bench.MeasurementError, match="add up"):
            off_bench.shares_ua(readings, total)


def test_tran_supply_current_and_drift():
    late, early = off_bench.tran_currents((CASES / "off_tran.log").read_text())
    total = off_bench.supply_current_ua(late)
    moved = off_bench.supply_current_ua(late) - off_bench.supply_current_ua(early)
    print(f"transient: {total:.4f} uA drawn, moved {moved:+.4f} uA over the last window")
    assert total == pytest.approx(569.7487, abs=1e-4)
    assert moved == pytest.approx(-9.1415, abs=1e-4)
    shares = off_bench.shares_ua(late, total)
    assert shares["xvco"] == pytest.approx(519.2121, abs=1e-4)
    assert shares["xpfd"] == pytest.approx(48.6346, abs=1e-4)


def test_missing_supply_current_fails():
    text = (CASES / "off_op.log").read_text().replace("i(vdd) = -4.7312500000e-05\n", "")
    readings = off_bench.op_readings(text, SOURCES)
    with pytest.raises(off_bench.MeasurementError, match="no current of vdd"):
        off_bench.supply_current_ua(readings)


def test_garbled_supply_current_fails():
    with pytest.raises(off_bench.MeasurementError, match="nan"):
        off_bench.op_readings((CASES / "off_garbled.log").read_text(), SOURCES)
    with pytest.raises(off_bench.MeasurementError, match="not a number"):
        off_bench.op_readings("i(vdd) = -4.7e-05e\n", SOURCES)


def test_a_current_printed_twice_fails():
    with pytest.raises(off_bench.MeasurementError, match="twice"):
        off_bench.op_readings("i(vdd) = -1e-06\ni(vdd) = -2e-06\n", SOURCES)


def test_tran_with_one_window_missing_fails():
    text = "\n".join(line for line in (CASES / "off_tran.log").read_text().splitlines()
                     if not line.startswith("early_xvco"))
    with pytest.raises(off_bench.MeasurementError, match="different sources"):
        off_bench.tran_currents(text)


def test_latches_at_their_metastable_point_are_named():
    text = (CASES / "off_op.log").read_text()
    assert off_bench.balanced_latches(text, 1.14) == []
    balanced = text.replace("v(xdut.xmon.xhi.q) = 5.2145000000e-05", "v(xdut.xmon.xhi.q) = 5.8150028550e-01")
    balanced = balanced.replace("v(xdut.xmon.xhi.qb) = 1.1399990000e+00", "v(xdut.xmon.xhi.qb) = 5.8150026518e-01")
    assert off_bench.balanced_latches(balanced, 1.14) == ["xdut.xmon.xhi"]
    with pytest.raises(off_bench.MeasurementError, match="no level"):
        off_bench.balanced_latches(text.replace("v(xdut.xmon.xlo.qb)", "v(xdut.xmon.xlo.qx)"), 1.14)


def test_metered_copy_meters_every_block():
    copy, instances = off_bench.metered_top(settling.top_text())
    print(f"metered: {', '.join(instances)}")
    assert sorted(instances) == sorted(INSTANCES)
    for name in instances:
        assert f"Vdd_{name} VDD vdd_{name} 0" in copy
    lines = [line for line in copy.splitlines() if line and not line.startswith("*")]
    assert lines[0].split()[:2] == [".subckt", "dobrix_metered"]
    assert [line for line in lines if " VDD" in line and not line.startswith("Vdd_")] == [lines[0]]


def test_a_top_level_with_a_wire_to_vdd_cannot_be_metered():
    text = settling.top_text().replace(".ends dobrix", "Cw_supply VDD VSS 10f\n.ends dobrix")
    with pytest.raises(off_bench.MeasurementError, match="other than through block ports"):
        off_bench.metered_top(text)


def test_inputs_held_at_the_reset_state():
    lines = off_bench.stimulus(1.2)
    held = {line.split()[0]: line.split()[3] for line in lines if line.startswith("v")}
    print(f"held: {held}")
    assert held["ven"] == "0" and held["vpreset"] == "{vdd}"
    assert held["vnsel0"] == "{vdd}" and held["vnsel1"] == "0"
    assert all(held[name] == "0" for name in ("vband0", "vband1", "vband2", "vicp0", "vicp1", "vref"))
    assert "cload clk_out 0 200f" in lines


def fake_bench(monkeypatch, tmp_path, logs):
    """Run the bench's main with ngspice replaced by canned logs, by run name; a missing name fails the run."""
    def run(deck, folder, name="run", minutes=60):
        if name not in logs:
            raise spicerun.SimulationError(f"{name} failed")
        return logs[name]
    cells = "\n".join(f".subckt {block} a b\n.ends {block}" for block in off_bench.BLOCKS)
    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(spicerun, "cells_netlist", lambda schematics=(): cells)
    monkeypatch.setattr(spicerun, "context", lambda: ("tt_1v20_25c", 1.2, "* header\n"))
    monkeypatch.setattr(sys, "argv", ["off_bench.py", "--folder", str(tmp_path)])
    return off_bench.main()


def test_bench_prints_the_figure_from_the_transient(monkeypatch, tmp_path, capsys):
    transient = (CASES / "off_tran.log").read_text()
    status = fake_bench(monkeypatch, tmp_path, {"off_tran": transient})
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "supply_current_ua = 569.74870" in output
    assert "vco_current_ua = 519.21210" in output
    assert "power_up_current_ua" not in output


def test_bench_prints_the_operating_point_beside_the_transient(monkeypatch, tmp_path, capsys):
    logs = {"off_op": (CASES / "off_op.log").read_text(), "off_tran": (CASES / "off_tran.log").read_text()}
    status = fake_bench(monkeypatch, tmp_path, logs)
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "supply_current_ua = 47.31250" in output
    assert "pfd_current_ua = 31.50000" in output
    assert "power_up_current_ua = 569.74870" in output


def test_bench_keeps_the_operating_point_when_the_transient_fails(monkeypatch, tmp_path, capsys):
    status = fake_bench(monkeypatch, tmp_path, {"off_op": (CASES / "off_op.log").read_text()})
    output = capsys.readouterr().out
    assert status == 0
    assert "supply_current_ua = 47.31250" in output
    assert "no transient from power-up" in output


def test_bench_fails_without_the_figure(monkeypatch, tmp_path, capsys):
    garbled = (CASES / "off_garbled.log").read_text()
    assert fake_bench(monkeypatch, tmp_path, {"off_op": garbled}) != 0
    assert fake_bench(monkeypatch, tmp_path, {"off_op": "No. of Data Rows : 1\n"}) != 0
    assert fake_bench(monkeypatch, tmp_path, {}) != 0
    assert "supply_current_ua" not in capsys.readouterr().out
