"""Flow bench report parsers"""

from pathlib import Path

import pytest

from flow import flow_bench
from flow.flow_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Slack and cells

def test_slack_worst_setup_slow_and_hold_fast():
    setup, hold, found = flow_bench.parse_slack(case("flow_figures_slow_worse.rpt"))
    print(f"setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(1.0831)
    assert hold == pytest.approx(0.0857)
    assert found["fast", "max"] == pytest.approx(1.6466)


def test_slack_worst_setup_fast_and_hold_slow():
    setup, hold, _ = flow_bench.parse_slack(case("flow_figures_fast_worse.rpt"))
    print(f"setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(-0.12)


def test_slack_garbled_line_fails():
    with pytest.raises(BenchError, match="unreadable slack line"):
        flow_bench.parse_slack(case("flow_figures_garbled.rpt"))


def test_slack_missing_corner_fails():
    with pytest.raises(BenchError, match="fast max, fast min"):
        flow_bench.parse_slack(case("flow_figures_one_corner.rpt"))


def test_slack_with_unconstrained_endpoint_fails():
    with pytest.raises(BenchError, match="unconstrained endpoint"):
        flow_bench.parse_slack(case("flow_figures_unconstrained.rpt"))


def test_slack_without_constraint_check_fails():
    with pytest.raises(BenchError, match="check_setup did not run"):
        flow_bench.parse_slack(case("flow_figures_slow_worse.rpt").replace("check_setup clean\n", ""))


def test_slack_repeated_corner_fails():
    text = case("flow_figures_slow_worse.rpt")
    with pytest.raises(BenchError, match="given twice"):
        flow_bench.parse_slack(text + text.splitlines()[0] + "\n")


def test_cells_and_area():
    assert flow_bench.parse_cells(case("flow_figures_slow_worse.rpt")) == (2412, pytest.approx(33129.5))
    assert flow_bench.parse_cells(case("flow_figures_fast_worse.rpt")) == (980, pytest.approx(12001.0))


def test_cells_missing_fails():
    with pytest.raises(BenchError, match="no cell count"):
        flow_bench.parse_cells(case("flow_figures_slow_worse.rpt").replace("cells 2412\n", ""))


# DRC

def test_drc_counts_markers_with_multiplicity():
    errors, rules = flow_bench.parse_drc(case("flow_drc_markers.lyrdb"))
    print(f"{errors} markers: {dict(rules)}")
    assert errors == 4
    assert rules == {"M1.b": 3, "Cnt.a": 1}


def test_drc_clean_report():
    errors, rules = flow_bench.parse_drc(case("flow_drc_clean.lyrdb"))
    assert errors == 0
    assert not rules


def test_drc_truncated_report_fails():
    with pytest.raises(BenchError, match="unreadable DRC report"):
        flow_bench.parse_drc(case("flow_drc_truncated.lyrdb"))


def test_drc_report_without_items_fails():
    with pytest.raises(BenchError, match="no categories or items"):
        flow_bench.parse_drc("<?xml version='1.0'?><report-database><categories/></report-database>")


# LVS

def test_lvs_match():
    errors, mismatches = flow_bench.parse_lvs(case("flow_lvs_match.lvsdb"), case("flow_lvs_match.log"))
    assert errors == 0
    assert not mismatches


def test_lvs_mismatch_counts_each_pair():
    errors, mismatches = flow_bench.parse_lvs(case("flow_lvs_mismatch.lvsdb"), case("flow_lvs_mismatch.log"))
    print(f"{errors} mismatches: {dict(mismatches)}")
    assert errors == 4
    assert mismatches == {"X": 1, "N": 2, "P": 1}


def test_lvs_empty_schematic_is_one_error():
    errors, _ = flow_bench.parse_lvs(case("flow_lvs_empty_schematic.lvsdb"), case("flow_lvs_mismatch.log"))
    assert errors == 1


def test_lvs_log_and_database_disagree_fails():
    with pytest.raises(BenchError, match="says match"):
        flow_bench.parse_lvs(case("flow_lvs_mismatch.lvsdb"), case("flow_lvs_match.log"))


def test_lvs_without_verdict_fails():
    with pytest.raises(BenchError, match="no verdict"):
        flow_bench.parse_lvs(case("flow_lvs_match.lvsdb"), case("flow_lvs_unfinished.log"))


def test_lvs_without_cross_reference_fails():
    database = case("flow_lvs_match.lvsdb")
    with pytest.raises(BenchError, match="no cross-reference"):
        flow_bench.parse_lvs(database[:database.index("Z(")], case("flow_lvs_match.log"))


# Antenna

def test_antenna_takes_last_check_after_repair():
    assert flow_bench.parse_antenna(case("flow_route_antenna_repaired.log")) == (0, 0)


def test_antenna_takes_last_check_when_worse():
    assert flow_bench.parse_antenna(case("flow_route_antenna_left.log")) == (2, 5)


def test_antenna_missing_check_fails():
    with pytest.raises(BenchError, match="no antenna check"):
        flow_bench.parse_antenna(case("flow_route_no_antenna.log"))


# Power

def test_power_at_each_corner():
    power = flow_bench.parse_power(case("flow_finish_power.rpt"))
    print(f"power {power}")
    assert power["slow"] == pytest.approx(1.67)
    assert power["fast"] == pytest.approx(2.56)


def test_power_missing_corner_fails():
    text = case("flow_finish_power.rpt")
    with pytest.raises(BenchError, match="no power for fast"):
        flow_bench.parse_power(text[:text.rindex("Corner: fast")])


def test_power_without_section_fails():
    text = case("flow_finish_power.rpt")
    with pytest.raises(BenchError, match="no report_power section"):
        flow_bench.parse_power(text.replace("finish report_power", "finish report_area"))


def test_power_garbled_total_fails():
    text = case("flow_finish_power.rpt").replace("1.96e-03   5.94e-04   1.17e-06   2.56e-03", "1.96e-03 ---")
    with pytest.raises(BenchError, match="fast corner"):
        flow_bench.parse_power(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        flow_bench.read(tmp_path / "6_finish.rpt")
