"""Power-down bench measurement tests"""

import re
import sys
from pathlib import Path

import pytest

from benches import off_bench, settling, spicerun

CASES = Path(__file__).resolve().parent / "cases"
INSTANCES = ["xrefbuf", "xpfd", "xslip", "xcp", "xlpf", "xbias", "xvco", "xdiv", "xoutbuf", "xmon"]
# The logs in tests/cases were written for a top level without the slip detector
CASE_INSTANCES = [name for name in INSTANCES if name != "xslip"]
SOURCES = {"vdd": "vdd", **{name: f"{off_bench.METER}{name}" for name in CASE_INSTANCES}}
LATCHES = {latch: tuple(f"xdut.{path}" for path in paths) for latch, paths in off_bench.LATCHES.items()}
# A made-up rest state: block shares in uA, each floating group's level in V and the current its source
# carries per volt away from it
SHARES_UA = {"xrefbuf": 0.0004, "xpfd": 0.0011, "xslip": 0.0009, "xcp": 0.0038, "xlpf": 0.0002, "xbias": 0.0103,
             "xvco": 0.0733, "xdiv": 0.0018, "xoutbuf": 0.0013, "xmon": 0.0009}
REST_V = {"filter": 0.4391, "ladder": 0.8367}
SLOPE = 3e-9


def schematic_cells():
    """Every block of the bench from its schematic in analog/."""
    return "\n".join((spicerun.ROOT / "analog" / f"{block}.spice").read_text() for block in off_bench.BLOCKS) + "\n"


def latch_lines(vdd=1.2, balanced=()):
    """Levels of every latch's two nodes, each latch at rest unless named in balanced."""
    lines = []
    for latch, nodes in LATCHES.items():
        first, second = (0.6, 0.6) if latch in balanced else (vdd, 0.0)
        lines += [f"v({nodes[0]}) = {first:.10e}", f"v({nodes[1]}) = {second:.10e}"]
    return lines


def op_log(deck, shares=SHARES_UA, rest=REST_V, balanced=()):
    """An operating-point log for a deck of op_deck, each holding source carrying SLOPE per volt from rest."""
    lines = ["Circuit: * dobrix powered down, operating point", "No. of Data Rows : 1"]
    for group, level in re.findall(r"(?m)^vhold_(\w+) \S+ 0 (\S+)$", deck):
        lines.append(f"i(vhold_{group}) = {SLOPE * (rest[group] - float(level)):.10e}")
    lines.append(f"i(vdd) = {-1e-6 * sum(shares.values()):.10e}")
    lines += [f"i({off_bench.METER}{name}) = {1e-6 * value:.10e}" for name, value in shares.items()]
    return "\n".join(lines + latch_lines(balanced=balanced)) + "\n"


def tran_log(shares=SHARES_UA, scale=1.0):
    """A transient log's measures for block shares times scale, the same in both windows."""
    lines = ["No. of Data Rows : 401"]
    for window in ("late", "early"):
        lines.append(f"{window}_vdd = {-1e-6 * scale * sum(shares.values()):.6e}")
        lines += [f"{window}_{name} = {1e-6 * scale * value:.6e}" for name, value in shares.items()]
    return "\n".join(lines) + "\n"


def latch_log(high=()):
    """The latch deck's log, each comparator's q low unless named in high."""
    lines = []
    for side in ("xlo", "xhi"):
        q, qb = (1.2, 0.0) if side in high else (0.0, 1.2)
        lines += [f"v(xmon.{side}.q) = {q:.10e}", f"v(xmon.{side}.qb) = {qb:.10e}"]
    return "\n".join(lines) + "\n"


def test_op_supply_current_sign_and_unit():
    readings = off_bench.op_readings((CASES / "off_op.log").read_text(), SOURCES)
    total = off_bench.supply_current_ua(readings)
    print(f"operating point: {total:.4f} uA drawn")
    assert total == pytest.approx(47.3125, abs=1e-6)


def test_a_source_that_delivers_current_reads_negative():
    # the IP pushing current back into its supply is not folded into a draw
    readings = off_bench.op_readings("i(vdd) = 2.5e-06\n", {"vdd": "vdd"})
    assert off_bench.supply_current_ua(readings) == pytest.approx(-2.5)


def test_a_negative_supply_current_is_an_error():
    readings = off_bench.op_readings("i(vdd) = 2.9e-06\n", {"vdd": "vdd"})
    with pytest.raises(off_bench.MeasurementError, match="negative supply current, -2.9000 uA"):
        off_bench.drawn_ua(readings, "operating point")
    assert off_bench.drawn_ua({"vdd": -1.19e-6}, "operating point") == pytest.approx(1.19)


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
    at_rest = "\n".join(latch_lines(1.14)) + "\n"
    assert off_bench.balanced_latches(at_rest, 1.14, LATCHES) == []
    slip = "the slip detector's up flop"
    balanced = "\n".join(latch_lines(1.14, balanced=(slip,))) + "\n"
    print(f"balanced: {off_bench.balanced_latches(balanced, 1.14, LATCHES)}")
    assert off_bench.balanced_latches(balanced, 1.14, LATCHES) == [slip]
    with pytest.raises(off_bench.MeasurementError, match="no level"):
        off_bench.balanced_latches(at_rest.replace("v(xdut.xmon.xlo.qb)", "v(xdut.xmon.xlo.qx)"), 1.14, LATCHES)


def test_rest_state_nets_exist_in_the_schematics():
    text = schematic_cells() + off_bench.top_and_sources()[0]
    levels, missing = off_bench.rest_levels(text)
    followers, lacking = off_bench.follower_nodes(text)
    print(f"rest state: {len(levels)} nodes, followers: {sum(map(len, followers.values()))}")
    assert missing == [] and lacking == []
    assert levels["xdut.xvco.ring1"] == 1 and levels["xdut.xvco.ring2"] == 0
    assert levels["xdut.xpfd.xref.x"] == 1
    assert levels["xdut.xdiv.xq0.z"] == 1
    assert levels["clk_out"] == 1
    assert off_bench.held_nodes(text) == {"filter": "xdut.vctrl", "ladder": "xdut.xmon.xfilt.tap_lo"}
    assert off_bench.latch_nodes(text) == LATCHES


def test_a_flattened_extraction_keeps_the_rest_state():
    # Magic names a net inside a flattened instance xq0_x, not xq0.x
    text = ".subckt div VDD VSS IN\nX0 xq0_x IN VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1 ck IN VDD VDD sg13_lv_pmos\n.ends div\n"
    text += ".subckt dobrix_metered VDD VSS ring\nXdiv VDD VSS ring div\n.ends dobrix_metered\n"
    nets = off_bench.cell_nets(text)
    assert off_bench.top_node("xdiv.xq0.x", nets) == "xdut.xdiv.xq0_x"
    assert off_bench.top_node("xdiv.ck", nets) == "xdut.xdiv.ck"
    assert off_bench.top_node("xdiv.xq0.y", nets) is None
    assert off_bench.top_node("ring", nets) == "xdut.ring"


def test_op_deck_holds_each_group_and_starts_from_rest():
    text = schematic_cells()
    deck = off_bench.op_deck("* header\n", text, 1.2, {"filter": 0.3, "ladder": 0.9})
    assert "vhold_filter xdut.vctrl 0 0.3" in deck
    assert "vhold_ladder xdut.xmon.xfilt.tap_lo 0 0.9" in deck
    assert ".option gminsteps=0 srcsteps=0" in deck
    nodesets = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", "\n".join(l for l in deck.splitlines() if l.startswith(".nodeset"))))
    assert float(nodesets["xdut.xvco.ring1"]) == pytest.approx(1.2)
    assert float(nodesets["xdut.xlpf.c1"]) == pytest.approx(0.3)
    assert float(nodesets["xdut.xmon.xlo.tail"]) == pytest.approx(0.9)
    assert float(nodesets["xdut.xmon.xlo.q"]) == 0


def test_balance_is_found_where_the_sources_carry_nothing():
    calls = []

    def evaluate(levels):
        # exponential leakage either side, as in the filter and ladder
        calls.append(dict(levels))
        return {group: 1e-9 * (2.718 ** (-(level - REST_V[group]) / 0.1) - 1) for group, level in levels.items()}, ""

    levels, currents, _, runs = off_bench.find_balance(evaluate, ["filter", "ladder"], 1.2)
    print(f"balance in {runs} runs: {levels}")
    assert runs == len(calls) and runs < 30
    for group in levels:
        assert abs(currents[group]) <= off_bench.HOLD_CURRENT
        assert levels[group] == pytest.approx(REST_V[group], abs=1e-3)


def test_a_level_where_newton_fails_is_nudged():
    tried = []

    def evaluate(levels):
        tried.append(levels["filter"])
        if len(tried) in (1, 3):
            raise off_bench.NoOperatingPoint("Newton did not converge")
        return {"filter": SLOPE * (REST_V["filter"] - levels["filter"])}, ""

    levels, currents, _, runs = off_bench.find_balance(evaluate, ["filter"], 1.2)
    print(f"levels tried: {tried}")
    # the lower rail is retried inside the rails, the first estimate a millivolt below
    assert tried[:2] == [0.0, off_bench.NUDGE]
    assert tried[3] == pytest.approx(tried[2] - off_bench.NUDGE)
    assert runs == len(tried)
    assert levels["filter"] == pytest.approx(REST_V["filter"], abs=1e-6)


def test_newton_failing_at_every_nudge_fails():
    def evaluate(levels):
        raise off_bench.NoOperatingPoint("Newton did not converge")

    with pytest.raises(off_bench.NoOperatingPoint):
        off_bench.find_balance(evaluate, ["filter"], 1.2)


def test_a_failed_transient_op_counts_as_newton_failing(monkeypatch, tmp_path):
    def fake(failures):
        """spicerun.run that fails with each log of failures in turn, then answers op_log."""
        def run(deck, folder, name="run", minutes=60):
            if failures:
                (Path(folder) / f"{name}.log").write_text(failures.pop(0))
                raise spicerun.SimulationError(f"{name} failed")
            return op_log(deck)
        return run

    # the failed transient op is retried a millivolt away
    monkeypatch.setattr(spicerun, "run", fake(["Note: Transient op started\nError: Transient op failed\n"]))
    levels, _, _, runs = off_bench.held_operating_point("* header\n", schematic_cells(), 1.2, tmp_path)
    print(f"{runs} runs: {levels}")
    assert levels["ladder"] == pytest.approx(REST_V["ladder"], abs=1e-6)

    # a netlist error is not
    monkeypatch.setattr(spicerun, "run", fake(["Error: unknown subckt\n"]))
    with pytest.raises(spicerun.SimulationError):
        off_bench.held_operating_point("* header\n", schematic_cells(), 1.2, tmp_path)


def test_no_balance_between_the_rails_fails():
    with pytest.raises(off_bench.NoOperatingPoint, match="no level between the rails"):
        off_bench.find_balance(lambda levels: ({group: 1e-9 for group in levels}, ""), ["filter"], 1.2)


def test_the_operating_point_and_the_transient_agree_within_the_tolerance():
    assert off_bench.agree(0.0939, 0.0928)
    assert not off_bench.agree(0.0939, 0.0939 * (1 - 1.5 * off_bench.AGREEMENT))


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


def fake_bench(monkeypatch, tmp_path, op=None, tran=None, latch=None):
    """Run the bench's main on the schematics with ngspice replaced: op(deck) gives each operating point's log,
    tran and latch the other runs' logs; a missing one fails its run."""
    def run(deck, folder, name="run", minutes=60):
        answer = {"off_op": op, "off_tran": tran, "off_latch": latch}[name]
        if answer is None:
            raise spicerun.SimulationError(f"{name} failed")
        return answer(deck) if callable(answer) else answer
    cells = schematic_cells()
    monkeypatch.setattr(spicerun, "run", run)
    monkeypatch.setattr(spicerun, "cells_netlist", lambda schematics=(): cells)
    monkeypatch.setattr(spicerun, "context", lambda: ("tt_1v20_25c", 1.2, "* header\n"))
    monkeypatch.setattr(sys, "argv", ["off_bench.py", "--folder", str(tmp_path)])
    return off_bench.main()


def test_bench_prints_the_operating_point_beside_the_transient(monkeypatch, tmp_path, capsys):
    status = fake_bench(monkeypatch, tmp_path, op=op_log, tran=tran_log(scale=0.99), latch=latch_log())
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "the filter group rests at 0.4391 V" in output
    assert "supply_current_ua = 0.09400" in output
    assert "vco_current_ua = 0.07330" in output
    assert "power_up_current_ua = 0.09306" in output


def test_bench_takes_the_transient_where_newton_fails(monkeypatch, tmp_path, capsys):
    def op(deck):
        return "Note: Transient op started\nNote: Transient op finished successfully\n" + op_log(deck)
    status = fake_bench(monkeypatch, tmp_path, op=op, tran=tran_log(scale=0.99), latch=latch_log())
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "Newton did not converge" in output
    assert "supply_current_ua = 0.09306" in output
    assert "power_up_current_ua" not in output


def test_bench_takes_the_transient_where_a_latch_sits_at_balance(monkeypatch, tmp_path, capsys):
    slip = "the slip detector's down flop"
    status = fake_bench(monkeypatch, tmp_path, op=lambda deck: op_log(deck, balanced=(slip,)),
                        tran=tran_log(scale=0.99), latch=latch_log())
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert f"{slip} sit near balance" in output
    assert "supply_current_ua = 0.09306" in output


def test_bench_fails_on_a_negative_supply_current(monkeypatch, tmp_path, capsys):
    negative = {**SHARES_UA, "xvco": -2.37}
    status = fake_bench(monkeypatch, tmp_path, op=lambda deck: op_log(deck, shares=negative), tran=tran_log(),
                        latch=latch_log())
    assert status != 0
    assert "negative supply current" in capsys.readouterr().err
    status = fake_bench(monkeypatch, tmp_path, op=op_log, tran=tran_log(negative), latch=latch_log())
    assert status != 0
    assert "supply_current_ua" not in capsys.readouterr().out


def test_bench_fails_where_the_operating_point_and_the_transient_disagree(monkeypatch, tmp_path, capsys):
    status = fake_bench(monkeypatch, tmp_path, op=op_log, tran=tran_log(scale=1.2), latch=latch_log())
    captured = capsys.readouterr()
    assert status != 0
    assert "differ by more than" in captured.err
    assert "supply_current_ua" not in captured.out


def test_bench_fails_without_the_transient(monkeypatch, tmp_path, capsys):
    # the transient is the check on the operating point, so it must run
    status = fake_bench(monkeypatch, tmp_path, op=op_log, latch=latch_log())
    assert status != 0
    assert "supply_current_ua" not in capsys.readouterr().out


def test_bench_fails_where_a_comparator_latch_keeps_q_high(monkeypatch, tmp_path, capsys):
    status = fake_bench(monkeypatch, tmp_path, op=op_log, tran=tran_log(), latch=latch_log(high=("xhi",)))
    assert status != 0
    assert "xhi keep q high against EN's pull" in capsys.readouterr().err
    assert fake_bench(monkeypatch, tmp_path, op=op_log, tran=tran_log()) != 0


def test_bench_fails_without_the_figure(monkeypatch, tmp_path, capsys):
    garbled = (CASES / "off_garbled.log").read_text()
    assert fake_bench(monkeypatch, tmp_path, op=lambda deck: garbled, tran=tran_log(), latch=latch_log()) != 0
    assert fake_bench(monkeypatch, tmp_path, op=lambda deck: "No. of Data Rows : 1\n", tran=tran_log(),
                      latch=latch_log()) != 0
    assert fake_bench(monkeypatch, tmp_path) != 0
    assert "supply_current_ua" not in capsys.readouterr().out
