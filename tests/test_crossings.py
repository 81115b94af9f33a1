"""Crossing judgements"""

import json
import subprocess
import sys

import pytest

from reports import crossings
from benches import spicerun

REFBUF = {"ref_rise_ps": 50.2, "ref_fall_ps": 46.3, "clk_rise_ps": 74.7, "clk_fall_ps": 66.5,
          "ref_rise_shift_ps": -0.3, "ref_fall_shift_ps": 0.1, "cin_ff": 11.5}


def divider_output(top=900, delays=(646.3, 646.2, 646.2, 646.2)):
    """Figures as the divider deck prints them: four codes at 300 MHz and at the top, code 01 at 500 MHz."""
    figures = {}
    for frequency in (300, 500, top):
        for index, code in enumerate(("00", "01", "10", "11")):
            if frequency == 500 and code != "01":
                continue
            figures[f"div_ratio_c{code}_f{frequency}"] = 8 + 2 * min(index, 2)
            figures[f"div_cnt_ratio_c{code}_f{frequency}"] = 4
            figures[f"div_delay_ps_c{code}_f{frequency}"] = delays[index] if frequency == top else 694.6
    figures["div_ratio_errors"] = 0
    return figures


def record(block, figures, exit=0, crossing="ss_1v14_m40c"):
    return {"block": block, "crossing": crossing, "exit": exit, "figures": dict(figures), "error": "",
            "versions": {}, "changed": {}}


def test_refbuf_slower_edge_either_way():
    figures = crossings.refbuf_figures(REFBUF)
    swapped = crossings.refbuf_figures(REFBUF | {"ref_rise_ps": 46.3, "ref_fall_ps": 50.2,
                                                 "clk_rise_ps": 66.5, "clk_fall_ps": 74.7})
    print(f"edges {figures['ref_edge_ps']} and {figures['clk_edge_ps']} ps, shift {figures['ref_shift_ps']} ps")
    assert figures["ref_edge_ps"] == swapped["ref_edge_ps"] == 50.2
    assert figures["clk_edge_ps"] == swapped["clk_edge_ps"] == 74.7
    assert figures["ref_shift_ps"] == pytest.approx(0.3)


def test_refbuf_missing_or_garbled_figure_fails():
    with pytest.raises(crossings.JudgeError, match="clk_fall_ps"):
        crossings.refbuf_figures({key: value for key, value in REFBUF.items() if key != "clk_fall_ps"})
    with pytest.raises(crossings.JudgeError, match="not finite"):
        crossings.refbuf_figures(REFBUF | {"ref_rise_ps": float("nan")})


@pytest.mark.parametrize("values, worst", [((-71.2, 63.0, 12.0), -71.2), ((63.0, 12.0, -71.2), -71.2),
                                           ((80.5, -12.0, 3.0), 80.5), ((-12.0, 3.0, 80.5), 80.5)])
def test_pfdcp_worst_offset_keeps_sign(values, worst):
    names = ("code00_low", "code01_mid", "code11_high")
    figures = {f"zero_offset_ps_{name}": value for name, value in zip(names, values)}
    figures |= {f"dead_zone_ps_{name}": 0.0 for name in names} | {"dead_zone_ps_code10_mid": 12.5}
    found = crossings.pfdcp_figures(figures)
    print(f"{values}: worst {found['zero_worst_ps']} ps, dead zone {found['dead_zone_worst_ps']} ps")
    assert found["zero_worst_ps"] == worst
    assert found["dead_zone_worst_ps"] == 12.5


def test_pfdcp_without_settings_fails():
    with pytest.raises(crossings.JudgeError, match="zero_offset"):
        crossings.pfdcp_figures({"spe_ps": 40.0})


def test_filter_time_constant():
    found = crossings.lpf_figures({"r_kohm": 25.0, "c1_pf": 18.0})
    assert found["rc1_us"] == pytest.approx(0.45)


def test_divider_top_and_counts():
    found = crossings.divider_figures(divider_output(top=1400, delays=(610.0, 655.5, 612.0, 612.0)))
    print(found)
    assert found["top_mhz"] == 1400
    assert found["top_delay_ps"] == 655.5
    assert found["ratios_timed"] == 9 and found["count_clocks_timed"] == 9


def test_divider_missing_delay_or_ratios_fails():
    figures = divider_output()
    del figures["div_delay_ps_c10_f900"]
    with pytest.raises(crossings.JudgeError, match="div_delay_ps_c10_f900"):
        crossings.divider_figures(figures)
    with pytest.raises(crossings.JudgeError, match="no div_ratio"):
        crossings.divider_figures({"div_ratio_errors": 0})


def test_bias_start_and_off_current():
    found = crossings.bias_figures({"iout_ua": 4.0, "iout_ramp_ua": 3.96, "iout_off_na": 20.0})
    assert found["ramp_mismatch_pct"] == pytest.approx(1.0)
    assert found["off_pct"] == pytest.approx(0.5)
    with pytest.raises(crossings.JudgeError, match="not started"):
        crossings.bias_figures({"iout_ua": 0.0, "iout_ramp_ua": 3.96, "iout_off_na": 20.0})


@pytest.mark.parametrize("duty, verdict", [(50.0, "pass"), (46.9, "fail"), (53.1, "fail"), (47.0, "pass")])
def test_duty_row_both_sides(duty, verdict):
    case = crossings.judge(crossings.BLOCKS["buffer"], record("buffer", {"duty_pct": duty}))
    assert case.verdict == verdict


def test_stretch_miss_does_not_fail():
    case = crossings.judge(crossings.BLOCKS["pfdcp"], record("pfdcp", {
        "spe_ps": 71.5, "zero_offset_ps_code00_low": -71.0, "dead_zone_ps_code00_low": 1.0}))
    missed = [check for check in case.checks if not check.passed]
    assert case.verdict == "pass"
    assert [check.limit.stretch for check in missed] == [True]
    failed = crossings.judge(crossings.BLOCKS["pfdcp"], record("pfdcp", {
        "spe_ps": 136.0, "zero_offset_ps_code00_low": -136.0, "dead_zone_ps_code00_low": 0.0}))
    assert failed.verdict == "fail"


def test_crash_fails_even_with_figures():
    case = crossings.judge(crossings.BLOCKS["buffer"], record("buffer", {"duty_pct": 50.0}, exit=1))
    print(case.problems)
    assert case.verdict == "fail"
    assert "exit 1" in case.problems[0]


def test_garbled_output_fails():
    figures = spicerun.measures("rundeck: refbuf_check.sp at ss_1v14_m40c\nref_rise_ps = fast\nStack = 0 bytes\n")
    case = crossings.judge(crossings.BLOCKS["refbuf"], record("refbuf", figures))
    print(case.problems)
    assert case.verdict == "fail"
    assert any("ref_rise_ps is missing" in problem for problem in case.problems)


def test_vco_rows():
    good = {"f_low_mhz": 300.0, "f_high_mhz": 900.0, "overlap_min_pct": 6.0}
    assert crossings.judge(crossings.BLOCKS["vco"], record("vco", good)).verdict == "pass"
    for name, value in (("f_low_mhz", 401.0), ("f_high_mhz", 599.0), ("overlap_min_pct", 2.9)):
        case = crossings.judge(crossings.BLOCKS["vco"], record("vco", good | {name: value}))
        assert case.verdict == "fail", name


@pytest.mark.parametrize("ring, verdict", [(880.0, "pass"), (1150.0, "fail")])
def test_divider_against_ring_top(ring, verdict):
    case = crossings.judge(crossings.BLOCKS["div"], record("div", divider_output(top=900)),
                           ring={"f_high_mhz": ring})
    print(case.problems)
    assert case.verdict == verdict


def test_divider_deck_errors_fail():
    case = crossings.judge(crossings.BLOCKS["div"], record("div", divider_output() | {"div_ratio_errors": 1}))
    assert case.verdict == "fail"


def test_unreadable_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    folder = tmp_path / "lpf" / "ss_1v14_m40c"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text('{"exit": 0, "figures": {"r_kohm": 25')
    stored = crossings.load("lpf", "ss_1v14_m40c")
    stored["crossing"] = "ss_1v14_m40c"
    assert crossings.judge(crossings.BLOCKS["lpf"], stored).verdict == "fail"
    assert crossings.load("lpf", "tt_1v14_125c") is None
    (folder / "result.json").write_text(json.dumps(record("lpf", {"preset_error_mv": -7.3, "r_kohm": 14.2,
                                                                  "c1_pf": 33.6})))
    assert crossings.judge(crossings.BLOCKS["lpf"], crossings.load("lpf", "ss_1v14_m40c")).verdict == "pass"


@pytest.mark.parametrize("first, second, worst", [((152.2, 0.0), (-65.3, 0.0), "code00_high"),
                                                  ((-65.3, 0.0), (152.2, 0.0), "code00_low"),
                                                  ((60.0, 50.0), (-80.0, 0.0), "code00_high")])
def test_pfdcp_worst_setting_either_order(first, second, worst):
    figures = {"zero_offset_ps_code00_high": first[0], "dead_zone_ps_code00_high": first[1],
               "zero_offset_ps_code00_low": second[0], "dead_zone_ps_code00_low": second[1]}
    assert crossings.worst_setting(figures) == worst


def test_pfdcp_failure_names_its_setting():
    case = crossings.judge(crossings.BLOCKS["pfdcp"], record("pfdcp", {
        "spe_ps": 152.18, "zero_offset_ps_code00_high": 152.18, "dead_zone_ps_code00_high": 0.0,
        "zero_offset_ps_code00_low": -65.34, "dead_zone_ps_code00_low": 0.0}))
    notes = [check.note for check in case.checks if not check.passed]
    print(notes)
    assert case.verdict == "fail"
    assert notes[0] == "worst setting code00_high"


def test_divider_without_ring_fails():
    case = crossings.judge(crossings.BLOCKS["div"], record("div", divider_output(top=900)))
    print(case.problems)
    assert case.verdict == "fail"
    assert "not measured" in case.problems[0]


def fake_block(name, script):
    """A block whose bench is a short Python script, for the runner alone."""
    limit = crossings.Limit("duty_pct", 47, 53, "test limit")
    return crossings.Block(name, name, ("lpf",), [sys.executable, "-c", script], [], [limit])


def test_runner_stores_figures_and_crashes(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    good = fake_block("good", "print('bench: schematic'); print('duty_pct = 50.2')")
    crash = fake_block("crash", "import sys; print('duty_pct = 50.0'); sys.exit('bench: simulation failed')")
    jobs = [crossings.Job(good, "ss_1v14_m40c"), crossings.Job(crash, "ss_1v14_m40c"),
            crossings.Job(good, "tt_1v14_125c")]
    crossings.run_all(jobs, 2, 0)
    stored = crossings.load("good", "ss_1v14_m40c")
    failed = crossings.load("crash", "ss_1v14_m40c")
    print(stored["figures"], failed["exit"], failed["error"])
    assert stored["exit"] == 0 and stored["figures"]["duty_pct"] == 50.2
    assert crossings.load("good", "tt_1v14_125c")["exit"] == 0
    assert failed["exit"] == 1 and failed["error"] == "bench: simulation failed"
    assert crossings.judge(crash, failed).verdict == "fail"
    assert crossings.judge(good, stored).verdict == "pass"


PASSING = {"refbuf": REFBUF | {"ref_rise_delay_ps": 98.0, "power_uw": 5.1},
           "pfdcp": {"spe_ps": 44.0, "zero_offset_ps_code00_high": 44.0, "dead_zone_ps_code00_high": 0.0},
           "lpf": {"preset_error_mv": -3.0, "r_kohm": 13.4, "c1_pf": 32.1},
           "div": divider_output(top=1400),
           "bias": {"iout_ua": 3.5, "iout_ramp_ua": 3.49, "iout_off_na": 2.0, "settle_en_us": 0.2},
           "vco": {"f_low_mhz": 316.0, "f_high_mhz": 787.0, "overlap_min_pct": 16.2},
           "buffer": {"duty_pct": 50.5},
           "monitor": {"trip_error_pts": 0.14}}


def result(block, crossing, commit, figures=None):
    """A stored result as the runner leaves it, with no file versions so that it never goes stale."""
    return record(block, PASSING[block] if figures is None else figures, crossing=crossing) | {
        "commit": commit, "uncommitted": [], "cpu_minutes": 0.5}


@pytest.fixture
def page(tmp_path, monkeypatch):
    """Record and page in a temporary folder, with no run folder at all."""
    monkeypatch.setattr(crossings, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.json")
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.md")
    whole = {"cases": {}}
    for block in crossings.BLOCKS:
        for crossing in spicerun.CROSSINGS:
            crossings.enter(whole, block, crossing, result(block, crossing, "1c96fd5"))
    return whole


def test_partial_rerun_keeps_other_results(page):
    crossings.save(page)
    before = json.loads(crossings.RECORD.read_text())
    lines = crossings.DOC.read_text().splitlines()
    print(f"record of {sum(len(cases) for cases in before['cases'].values())} cases written")

    # Replace one case, as the end of a run does
    again = crossings.read_record()
    crossings.enter(again, "lpf", "ff_1v14_125c", result("lpf", "ff_1v14_125c", "ca2641e",
                                                         PASSING["lpf"] | {"preset_error_mv": 31.0}))
    cases = crossings.save(again)
    after = json.loads(crossings.RECORD.read_text())
    assert list(after) == ["about", "cases"] and "reports/crossings.py" in after["about"]
    for block, results in before["cases"].items():
        for crossing, kept in results.items():
            if (block, crossing) != ("lpf", "ff_1v14_125c"):
                assert after["cases"][block][crossing] == kept, (block, crossing)
    assert after["cases"]["lpf"]["ff_1v14_125c"]["commit"] == "ca2641e"
    assert after["cases"]["lpf"]["ff_1v14_125c"]["verdict"] == "fail"
    assert [case.verdict for case in cases.values()].count("pass") == len(cases) - 1

    # Check that only the rerun case's row and its failure line change on the page
    changed = [(old, new) for old, new in zip(lines, crossings.DOC.read_text().splitlines()) if old != new]
    print(changed)
    assert len(changed) == 2
    assert changed[0][1] == "| ff_1v14_125c | 31.0 | 13.40 | 32.10 | 0.430 | 0.50 | `ca2641e` | fail |"
    assert changed[1][1] == "- Loop filter at ff_1v14_125c, fail: preset_error_mv = 31 against from -27 to 27."
    assert sum(line.count("`1c96fd5`") for line in crossings.DOC.read_text().splitlines()) == len(cases) - 1


def test_missing_case_fails(page, monkeypatch, capsys):
    del page["cases"]["lpf"]["tt_1v14_125c"]
    crossings.save(page)
    monkeypatch.setattr(sys, "argv", ["crossings", "--no-run", "--blocks", "refbuf", "--crossings", "ss_1v14_m40c"])
    status = crossings.main()
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "crossings: lpf at tt_1v14_125c: missing, no result in the record" in out
    assert "make crossings BLOCKS=lpf CROSSINGS=tt_1v14_125c" in out
    assert f"{len(crossings.BLOCKS) * len(spicerun.CROSSINGS) - 1} of " in out
    assert "| tt_1v14_125c | - | - | - | - | - | - | missing |" in crossings.DOC.read_text()
    assert "Loop filter at tt_1v14_125c, missing" in crossings.DOC.read_text()


def test_failing_case_elsewhere_fails_a_partial_rerun(page, monkeypatch, capsys):
    crossings.enter(page, "monitor", "fs_1v14_m40c", result("monitor", "fs_1v14_m40c", "1c96fd5",
                                                           {"trip_error_pts": 1.2}))
    crossings.save(page)
    monkeypatch.setattr(sys, "argv", ["crossings", "--no-run", "--blocks", "lpf"])
    status = crossings.main()
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert "crossings: monitor at fs_1v14_m40c: fail, trip_error_pts = 1.2 against at most 1" in out


def test_record_survives_without_runs(page, monkeypatch, capsys):
    crossings.save(page)
    crossings.DOC.unlink()
    monkeypatch.setattr(sys, "argv", ["crossings", "--no-run"])
    status = crossings.main()
    out = capsys.readouterr().out
    print(out)
    text = crossings.DOC.read_text()
    assert status == 0
    assert not crossings.RUNS.exists()
    assert "Every block passes at every crossing." in text
    assert text.count("| `1c96fd5` | pass |") == len(crossings.BLOCKS) * len(spicerun.CROSSINGS)


def test_no_record_leaves_every_case_missing(page, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["crossings", "--no-run"])
    assert crossings.main() == 1
    out = capsys.readouterr().out
    print(out)
    assert f"crossings: 0 of {len(crossings.BLOCKS) * len(spicerun.CROSSINGS)} cases on the page pass" in out


def test_damaged_record_stops(page):
    crossings.RECORD.write_text('{"about": "x", "cases": {"lpf": ')
    with pytest.raises(SystemExit, match="cannot be read"):
        crossings.read_record()


def test_damaged_case_fails(page):
    page["cases"]["bias"]["sf_1v14_m40c"] = "pass"
    cases = crossings.save(page)
    case = cases[("bias", "sf_1v14_m40c")]
    print(case.problems)
    assert case.verdict == "fail"
    assert json.loads(crossings.RECORD.read_text())["cases"]["bias"]["sf_1v14_m40c"] == "pass"


def test_page_result_keeps_its_verdict(page):
    """A result with only the figures a page printed keeps that page's verdict and goes stale like any other."""
    page["cases"]["bias"]["ss_1v14_m40c"] = {
        "commit": "commit not recorded", "uncommitted": None, "exit": 0, "figures": None,
        "judged": {"iout_ua": 3.078, "settle_en_us": 0.228}, "cpu_minutes": 0.34, "verdict": "pass",
        "reasons": [], "versions": {"analog/bias.spice": {"mtime": "2026-12-22 14:43:17 UTC", "sha": "000000000000"}},
        "changed": {}}
    page["cases"]["bias"]["tt_1v14_125c"] = page["cases"]["bias"]["ss_1v14_m40c"] | {
        "versions": {}, "verdict": "fail", "reasons": ["settle_en_us = 0.4 against at most 0.32"]}
    cases = crossings.save(page)
    print(cases[("bias", "ss_1v14_m40c")].stale, cases[("bias", "tt_1v14_125c")].problems)
    assert cases[("bias", "ss_1v14_m40c")].verdict == "stale"
    assert cases[("bias", "ss_1v14_m40c")].stale == ["analog/bias.spice"]
    assert cases[("bias", "tt_1v14_125c")].verdict == "fail"
    assert "| ss_1v14_m40c | 3.078 | - | 0.228 | - | - | 0.34 | not recorded | stale |" in crossings.DOC.read_text()

    # Saved again, the stale verdict does not turn into a pass or a fail
    again = crossings.save(crossings.read_record())
    assert again[("bias", "ss_1v14_m40c")].verdict == "stale"
    assert again[("bias", "tt_1v14_125c")].verdict == "fail"


def test_divider_reads_the_ring_from_the_record(page):
    crossings.enter(page, "vco", "ff_1v14_125c", result("vco", "ff_1v14_125c", "ca2641e",
                                                       PASSING["vco"] | {"f_high_mhz": 1450.0}))
    cases = crossings.save(page)
    print(cases[("div", "ff_1v14_125c")].problems)
    assert cases[("div", "ff_1v14_125c")].verdict == "fail"
    assert cases[("div", "ss_1v14_m40c")].verdict == "pass"


def test_commit_and_edited_files(tmp_path, monkeypatch):
    """The runner's commit and edited files, read from a repository of its own."""
    def git(*words):
        subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@localhost", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "analog").mkdir()
    (tmp_path / "analog/lpf.spice").write_text("* filter\n")
    (tmp_path / "analog/bias.spice").write_text("* bias\n")
    git("init", "-q")
    git("add", "analog")
    git("commit", "-q", "-m", "netlists")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    commit, edited = crossings.provenance(["analog/lpf.spice", "analog/bias.spice"])
    print(commit, edited)
    assert len(commit) >= 7 and edited == []
    (tmp_path / "analog/lpf.spice").write_text("* filter, edited\n")
    (tmp_path / "analog/new.spice").write_text("* new\n")
    commit_after, edited = crossings.provenance(["analog/lpf.spice", "analog/bias.spice", "analog/new.spice"])
    assert commit_after == commit
    assert edited == ["analog/lpf.spice", "analog/new.spice"]

    # Outside a repository nothing is made up
    monkeypatch.setattr(crossings, "ROOT", tmp_path / "analog")
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    assert crossings.provenance(["lpf.spice"]) == (crossings.NOT_RECORDED, None)
