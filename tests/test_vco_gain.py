"""Oscillator gain and table tests"""


import numpy as np
import pytest

from benches import ringdeck

WINDOW = [0.35, 0.6, 0.85]
MHZ = 1e6


def exponential(centre, gain, window=WINDOW):
    """A band whose Kvco/f is the same everywhere: f = centre exp(gain (v - 0.6))."""
    return centre * MHZ * np.exp(gain * (np.asarray(window) - 0.6))


def test_linear_band_spread_known_answer():
    # 200 MHz/V over segment means of 425 and 475 MHz: (1/425 - 1/475) / (1/425 + 1/475) = 50/900
    figures = ringdeck.figures({0: np.array([400, 450, 500]) * MHZ}, WINDOW)
    print(f"linear band: spread {figures['kvco_spread_pct']:.3f} %")
    assert figures["kvco_spread_pct"] == pytest.approx(100 * 50 / 900)
    assert figures["kvco_spread_pct_band"] == {0: pytest.approx(100 * 50 / 900)}


def test_exponential_band_has_no_spread():
    figures = ringdeck.figures({0: exponential(500, 0.5)}, WINDOW)
    print(f"exponential band: spread {figures['kvco_spread_pct']:.4f} %")
    assert figures["kvco_spread_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", ["flat first", "flat last"])
def test_largest_spread_in_both_orders(order):
    flat, linear = exponential(500, 0.5), np.array([400, 450, 500]) * MHZ
    table = {0: flat, 1: linear} if order == "flat first" else {0: linear, 1: flat}
    figures = ringdeck.figures(table, WINDOW)
    print(f"{order}: {figures['kvco_spread_pct_band']}")
    assert figures["kvco_spread_pct"] == pytest.approx(100 * 50 / 900)


def test_falling_band_is_refused():
    with pytest.raises(ValueError):
        ringdeck.figures({0: np.array([500, 450, 400]) * MHZ}, WINDOW)


def test_local_gain_known_answer():
    # Kvco/f of 0.5 per volt everywhere, so at 500 MHz it reads 0.5 within the segment approximation
    gains = ringdeck.local_gains({0: exponential(500, 0.5)}, WINDOW)
    print(f"local gains {gains}")
    assert [(band, target) for band, target, _ in gains] == [(0, 500 * MHZ)]
    assert gains[0][2] == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("order", ["low gain first", "low gain last"])
def test_gain_range_in_both_orders(order):
    # 0.4 and 0.6 per volt, both bands through 500 MHz
    low, high = exponential(500, 0.4), exponential(480, 0.6)
    table = {0: low, 1: high} if order == "low gain first" else {0: high, 1: low}
    figures = ringdeck.figures(table, WINDOW)
    print(f"{order}: {figures['kvco_over_f_min_per_v']:.4f} to {figures['kvco_over_f_max_per_v']:.4f}")
    assert figures["kvco_over_f_min_per_v"] == pytest.approx(0.4, rel=5e-3)
    assert figures["kvco_over_f_max_per_v"] == pytest.approx(0.6, rel=5e-3)
    assert figures["kvco_over_f_range"] == pytest.approx(1.5, rel=1e-2)


def test_table_round_trip(tmp_path):
    table = {0: np.array([500.0, 550.0, 600.0]) * MHZ, 1: np.array([420.0, 460.0, 505.0]) * MHZ}
    ringdeck.write_table(tmp_path / "tuning.txt", table, WINDOW, "tt_1v20_25c, schematic")
    title, vctrl, back = ringdeck.read_table(tmp_path / "tuning.txt")
    print((tmp_path / "tuning.txt").read_text())
    assert title == "tt_1v20_25c, schematic"
    assert vctrl == pytest.approx(WINDOW)
    assert sorted(back) == [0, 1]
    assert back[1] == pytest.approx(table[1])


@pytest.mark.parametrize("text", [
    "",
    "# title\n",
    "# title\n0 0.35 400\n0 0.60\n0 0.85 500\n",
    "# title\n0 0.35 400\n0 0.60 four\n0 0.85 500\n",
    "# title\n0 0.35 400\n0 0.60 450\n0 0.85 500\n1 0.35 300\n1 0.50 350\n1 0.85 400\n",
    "# title\n0 0.35 400\n0 0.60 450 7\n0 0.85 500\n",
    "# title\n0 0.35 400\n0 0.60 -450\n0 0.85 500\n",
])
def test_garbled_table_file_fails(tmp_path, text):
    (tmp_path / "tuning.txt").write_text(text)
    with pytest.raises(ValueError):
        ringdeck.read_table(tmp_path / "tuning.txt")


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(OSError):
        ringdeck.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("order", ["slow corner first", "slow corner last"])
def test_gain_range_over_corners_in_both_orders(order):
    from reports import tuning_plot
    slow = ("ss_1v14_125c, schematic", WINDOW, {0: exponential(500, 0.45)})
    fast = ("ff_1v26_m40c, schematic", WINDOW, {0: exponential(520, 0.63)})
    tables = [slow, fast] if order == "slow corner first" else [fast, slow]
    low, high = tuning_plot.gain_range(tables)
    print(f"{order}: {low} {high}")
    assert low[0] == pytest.approx(0.45, rel=5e-3) and low[1].startswith("ss")
    assert high[0] == pytest.approx(0.63, rel=5e-3) and high[1].startswith("ff")
    assert high[0] / low[0] == pytest.approx(1.4, rel=1e-2)


def test_tuning_plot_draws_from_run_folders(tmp_path, monkeypatch):
    import sys
    from reports import tuning_plot
    folders = []
    for corner, centre in (("tt_1v20_25c", 500), ("ss_1v14_125c", 460)):
        folder = tmp_path / corner
        folder.mkdir()
        ringdeck.write_table(folder / "tuning.txt", {0: exponential(centre, 0.6), 1: exponential(centre / 1.1, 0.6)},
                             WINDOW, f"{corner}, test table")
        folders.append(str(folder))
    out = tmp_path / "tuning.png"
    monkeypatch.setattr(sys, "argv", ["tuning_plot", *folders, "--out", str(out), "--note", "test run"])
    assert tuning_plot.main() == 0
    print(f"drew {out}, {out.stat().st_size} bytes")
    assert out.stat().st_size > 1000


def test_gain_range_needs_a_target_in_reach():
    from reports import tuning_plot
    with pytest.raises(ValueError):
        tuning_plot.gain_range([("tt", WINDOW, {0: exponential(900, 0.5)})])


INVERTER = """
.subckt inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=0.84u
+ l=0.13u ng=1
.ends inv
"""

NAND = """
.subckt nand A B Y VDD VSS
XNA Y A m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNB m B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPA Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ends nand
"""


def divider(third_stage):
    return INVERTER + f"""
* divider with three stages after its input
.subckt div VDD VSS IN NSEL0 FB
Xa IN a VDD VSS inv
Xb a b VDD VSS inv
{third_stage}
Cw_a a VSS 1f
Cw_b b VSS 2f
Cw_c c VSS 3f
.ends div
"""


def test_divider_front_keeps_two_stages():
    front = ringdeck.divider_front(divider("Xc b c VDD VSS inv"))
    print(front)
    lines = front.splitlines()
    assert lines[0] == ".subckt div_front vdd vss in" and lines[-1] == ".ends div_front"
    devices = sorted(line.split()[:5] for line in lines if line.startswith("x"))
    assert devices == [["xxa_xn", "a", "in", "vss", "vss"], ["xxa_xp", "a", "in", "vdd", "vdd"],
                       ["xxb_xn", "b", "a", "vss", "vss"], ["xxb_xp", "b", "a", "vdd", "vdd"]]
    assert sorted(line.split()[1] for line in lines if line.startswith("c")) == ["a", "b"]


def test_divider_front_one_stage():
    front = ringdeck.divider_front(divider("Xc b c VDD VSS inv"), stages=1)
    assert sorted(line.split()[0] for line in front.splitlines()[1:-1]) == ["ccw_a", "xxa_xn", "xxa_xp"]


def test_divider_front_refuses_a_floating_input():
    # The second stage is a NAND of the first stage and NSEL0, a static input left out
    text = (divider("Xc b c VDD VSS inv").replace("Xb a b VDD VSS inv", "Xb a NSEL0 b VDD VSS nand")
            + INVERTER.replace(".subckt inv", ".subckt unused") + NAND)
    with pytest.raises(ValueError, match="nsel0"):
        ringdeck.divider_front(text)


def test_divider_front_ties_enable_high():
    # The first stage is a NAND of IN and EN; the front holds EN at VDD and keeps the EN device
    text = (divider("Xc b c VDD VSS inv").replace(".subckt div VDD VSS IN NSEL0 FB", ".subckt div VDD VSS IN NSEL0 FB EN")
            .replace("Xa IN a VDD VSS inv", "Xa IN EN a VDD VSS nand")) + NAND
    front = ringdeck.divider_front(text)
    print(front)
    gates = {line.split()[0]: line.split()[2] for line in front.splitlines() if line.startswith("x")}
    assert gates["xxa_xnb"] == "vdd" and gates["xxa_xpb"] == "vdd" and gates["xxa_xna"] == "in"
    assert "en" not in front.split()


@pytest.mark.parametrize("text", ["", INVERTER, divider("Lc b c 1n")])
def test_divider_front_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        ringdeck.divider_front(text)


MONFILT = """
.subckt monfilt VDD VSS EN CLK_OUT AVG_LO REF_LO AVG_HI REF_HI
Xcl1 CLK_OUT cl1 VSS rppd w=0.5u l=28u b=0
.ends monfilt
"""
RING_CELLS = ".subckt div VDD VSS IN NSEL0 NSEL1 FB FB_CLK CNT_CLK EN\n.ends div\n" \
             ".subckt outbuf VDD VSS IN OUT\n.ends outbuf\n"


def monitor_lines(lines):
    return [line for line in lines if line.split() and line.split()[0].lower() in ("xmonfilt", "cmonitor")]


def test_loads_place_the_monitor_filter_as_the_top_level_does():
    found = monitor_lines(ringdeck.loads(RING_CELLS + MONFILT, front=False, corner="tt_1v20_25c"))
    print(f"monitor input in the ring deck: {found}")
    assert found == ["Xmonfilt vdd 0 vdd clk monitor_avg_lo monitor_ref_lo monitor_avg_hi monitor_ref_hi monfilt"]

    # The top level's filter instance takes the same ports in the same order
    text = (ringdeck.spicerun.ROOT / "analog/monitor.spice").read_text()
    instance = next(line.split() for line in text.splitlines() if line.startswith("Xfilt"))
    assert instance[1:5] == ["VDD", "VSS", "EN", "CLK_OUT"] and instance[-1] == "monfilt"


def test_monitor_filter_follows_its_port_names():
    reordered = MONFILT.replace("VDD VSS EN CLK_OUT AVG_LO", "CLK_OUT AVG_LO VSS EN VDD")
    found = ringdeck.monitor_load(reordered, "clk_out")[-1]
    print(found)
    assert found.split()[1:6] == ["clk_out", "monitor_avg_lo", "0", "vdd", "vdd"]


def test_monitor_filter_with_a_missing_port_fails():
    with pytest.raises(ValueError, match="monfilt"):
        ringdeck.monitor_load(MONFILT.replace(" EN ", " ENB "), "clk")


@pytest.mark.parametrize("corner", ["tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"])
def test_loads_take_the_corner_capacitor_without_monfilt(corner):
    for cells in (RING_CELLS, ""):
        found = monitor_lines(ringdeck.loads(cells, front=False, corner=corner))
        print(f"{corner}, {'ring cells' if cells else 'stand-ins'}: {found}")
        assert found == [f"Cmonitor clk 0 {ringdeck.MONITOR_INPUT_F[corner] * 1e15:.2f}f"]
        assert "Xmonfilt" not in "\n".join(ringdeck.loads(cells, corner=corner))


def test_measured_inputs_are_those_of_the_monitor():
    values = ringdeck.MONITOR_INPUT_F
    assert set(values) == {"tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"}
    assert all(12e-15 < value < 14e-15 for value in values.values())


def test_crossing_takes_the_largest_measured_input():
    for crossing in ringdeck.spicerun.CROSSINGS:
        assert ringdeck.monitor_input(crossing) == max(ringdeck.MONITOR_INPUT_F.values())
    assert ringdeck.monitor_input("ss_1v14_125c") < ringdeck.monitor_input("ss_1v14_m40c")


def test_monitor_input_follows_the_corner_of_the_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "ss_1v14_125c")
    assert ringdeck.monitor_input() == ringdeck.MONITOR_INPUT_F["ss_1v14_125c"]
    assert ringdeck.monitor_load("", "clk")[0] == "* monitor input at ss_1v14_125c"


def test_unknown_corner_has_no_monitor_input():
    with pytest.raises(ValueError, match="nokit_1v20_25c"):
        ringdeck.monitor_input("nokit_1v20_25c")
    with pytest.raises(ValueError):
        ringdeck.loads("", corner="nokit_1v20_25c")


def test_load_words_name_what_is_placed():
    assert ringdeck.load_words(RING_CELLS + MONFILT) == ("the divider's first two stages, the output buffer into "
                                                         "200 fF and the monitor's filter")
    value = ringdeck.MONITOR_INPUT_F["ff_1v26_m40c"] * 1e15
    assert ringdeck.load_words("", "ff_1v26_m40c") == ("a divider input stand-in, an output buffer stand-in into "
                                                       f"200 fF and {value:.2f} fF for the monitor input")
