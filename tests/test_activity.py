"""Gate-level activity: names for Icarus, the VCD reader and the power report"""

from pathlib import Path

import pytest

from flow import activity
from flow.activity import ActivityError

CASES = Path(__file__).resolve().parent / "cases"
ORIGINALS = {"counter_2e_binary_5b_0_5d_": "counter.binary[0]",
             "counter_2e_binary_5b_0_5d__24__DFF_PN0_": "counter.binary[0]$_DFF_PN0_"}


def case(name):
    return (CASES / name).read_text()


# Names for Icarus

def test_netlist_names_made_plain():
    plain, originals = activity.netlist_for_icarus(case("cnt_clk_clean.v"))
    print(sorted(originals.items())[:3])
    assert "\\" not in plain
    assert originals["counter_2e_binary_5b_0_5d__24__DFF_PN0_"] == "counter.binary[0]$_DFF_PN0_"
    assert "sg13g2_dfrbp_1 counter_2e_binary_5b_0_5d__24__DFF_PN0_  (.CLK(clknet_1_0__leaf_cnt_clk)," in plain


def test_plain_name_clash_fails():
    text = case("cnt_clk_clean.v").replace("wire net1;", "wire net1;\n wire counter_2e_gray_5b_0_5d_;")
    with pytest.raises(ActivityError, match="already in the netlist"):
        activity.netlist_for_icarus(text)


def test_sdf_made_plain_without_conditions():
    _, originals = activity.netlist_for_icarus(case("cnt_clk_clean.v"))
    sdf = activity.sdf_for_icarus(case("activity_small.sdf"), originals)
    print(sdf)
    assert "\\" not in sdf and "COND" not in sdf
    assert "(INSTANCE counter_2e_binary_5b_0_5d__24__DFF_PN0_)" in sdf
    assert "counter_2e_binary_5b_0_5d__24__DFF_PN0_.Q _010_.A" in sdf
    assert sdf.count("(IOPATH A X") == 1
    assert "(VOLTAGE 1.200:1.200:1.200)" in sdf and '(PROCESS "1.000:1.000:1.000")' in sdf


def test_sdf_name_missing_from_netlist_fails():
    text = case("activity_small.sdf").replace("counter\\.binary\\[0\\]\\$_DFF_PN0_.Q", "counter\\.other.Q")
    _, originals = activity.netlist_for_icarus(case("cnt_clk_clean.v"))
    with pytest.raises(ActivityError, match="missing from the netlist: counter.other"):
        activity.sdf_for_icarus(text, originals)


def test_sdf_cut_inside_a_condition_fails():
    text = case("activity_small.sdf")
    _, originals = activity.netlist_for_icarus(case("cnt_clk_clean.v"))
    with pytest.raises(ActivityError, match="inside a COND"):
        activity.sdf_for_icarus(text[:text.index("(COND (B") + 20], originals)


# VCD

def test_vcd_restored_and_read(tmp_path):
    restored = tmp_path / "activity.vcd"
    activity.restore_vcd(CASES / "activity_small_vcd.txt", restored, ORIGINALS)
    text = restored.read_text()
    assert "$scope module counter.binary[0]$_DFF_PN0_ $end" in text
    assert "$var wire 1 # \\counter.binary[0] $end" in text
    found = activity.read_vcd(restored)
    print(found)
    assert (found.start_ps, found.end_ps, found.window_closed_ps) == (1000, 5000, 5000)
    assert found.transitions["cnt_clk"] == 4
    assert found.transitions["band[2:0]"] == 2
    assert found.transitions["counter.binary[0]"] == 2
    assert found.transitions["counter.binary[0]$_DFF_PN0_/CLK"] == 4
    assert found.period_ns("cnt_clk") == pytest.approx(2.0)
    assert "counter.binary[0]" in found.nets and "counter.binary[0]$_DFF_PN0_/Q" not in found.nets


def test_vcd_without_closed_window_fails(tmp_path):
    path = tmp_path / "open.vcd"
    path.write_text(case("activity_small_vcd.txt").replace("0%\n", ""))
    with pytest.raises(ActivityError, match="never closed"):
        activity.read_vcd(path)


def test_vcd_cut_in_header_fails(tmp_path):
    path = tmp_path / "cut.vcd"
    text = case("activity_small_vcd.txt")
    path.write_text(text[:text.index("$enddefinitions")])
    with pytest.raises(ActivityError, match="header"):
        activity.read_vcd(path)


def test_vcd_without_logic_scope_fails(tmp_path):
    path = tmp_path / "other.vcd"
    path.write_text(case("activity_small_vcd.txt").replace("module ctrl", "module other"))
    with pytest.raises(ActivityError, match="no power_top/ctrl scope"):
        activity.read_vcd(path)


def test_vcd_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.vcd"
    path.write_text(case("activity_small_vcd.txt").replace("#3000\n", "#3000\n?!\n"))
    with pytest.raises(ActivityError, match="unreadable VCD line"):
        activity.read_vcd(path)


# Power report

def test_power_report():
    groups = activity.parse_power(case("activity_power.log"))
    print(groups)
    assert groups["Total"][3] == pytest.approx(1.21e-3)
    assert groups["Clock"] == pytest.approx((1.97e-4, 1.27e-4, 3.30e-8, 3.25e-4))
    assert activity.parse_annotation(case("activity_power.log")) == (5759, 0)


def test_power_report_without_clock_row_fails():
    text = "\n".join(line for line in case("activity_power.log").splitlines() if not line.startswith("Clock"))
    with pytest.raises(ActivityError, match="no Clock row"):
        activity.parse_power(text)


def test_power_report_garbled_number_fails():
    text = case("activity_power.log").replace("3.25e-04", "3.25e-0x")
    with pytest.raises(ActivityError, match="unreadable Clock row"):
        activity.parse_power(text)


def test_power_groups_not_adding_up_fails():
    text = case("activity_power.log").replace("1.21e-03", "2.21e-03")
    with pytest.raises(ActivityError, match="do not add up"):
        activity.parse_power(text)


def test_annotation_missing_fails():
    text = case("activity_power.log").replace("Annotated 5759 pin activities.", "")
    with pytest.raises(ActivityError, match="no VCD annotation counts"):
        activity.parse_annotation(text)


def test_warning_cut_by_a_cocotb_record_is_joined_to_its_tail():
    log = ("SDF WARNING: run/icarus.sdf:217   110.00ns INFO     test    activity window opens\n"
           "  6750.00ns INFO     test    lock\n"
           "61: TIMINGCHECK not supported.\n")
    assert activity.sdf_complaints(log) == []


def test_cut_warning_without_a_tail_stays_a_complaint():
    log = "SDF WARNING: run/icarus.sdf:217   110.00ns INFO     test    activity window opens\n"
    assert activity.sdf_complaints(log) == [log.rstrip("\n")]


def test_warning_cut_inside_its_file_name_is_joined_to_its_tail():
    log = ("SDF WARNING: /work/build/flow/tt_1v20_25   110.00ns INFO     test    activity window opens\n"
           "  6750.00ns INFO     test    lock\n"
           "c/activity/sim/icarus.sdf:21740: TIMINGCHECK not supported.\n")
    assert activity.sdf_complaints(log) == []


def test_cut_warning_of_another_kind_stays_a_complaint():
    log = ("SDF WARNING: run/icarus.sdf:3   110.00ns INFO     test    activity window opens\n"
           "4: Unable to find port X in cell Y.\n")
    assert activity.sdf_complaints(log) == ["SDF WARNING: run/icarus.sdf:34: Unable to find port X in cell Y."]


def test_warning_without_a_line_number_stays_a_complaint():
    assert activity.sdf_complaints("SDF WARNING: Unable to open the file\n") == ["SDF WARNING: Unable to open the file"]
