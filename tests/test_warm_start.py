"""The ring decks' warm start: the ring's nets, their printed levels and the .ic lines"""

import pytest

from benches import ringdeck, spicerun

CELLS = """
.subckt vco VDD VSS VCTRL EN BAND0 BAND1 BAND2 OUT PRESET
Xa ndf PRESET nd0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xb OUT ring1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xr nd0 rf1 VSS rppd w=0.5u l=10u b=0
Cw ring1 0 1f
.ends
"""
HEADER = ".temp 25\n"


def test_ring_nets_are_the_inner_nets_only():
    assert ringdeck.ring_nets(CELLS) == ["nd0", "ndf", "rf1", "ring1"]


def test_ring_nets_need_the_ring():
    with pytest.raises(ValueError, match="no subcircuit vco"):
        ringdeck.ring_nets(".subckt div A B\n.ends\n")


def test_levels_are_read_and_kept_for_their_corner():
    log = "\n".join(["v(xvco.nd0)[last] = 5.756000e-01", "v(xvco.ndf)[last] = 5.755000e-01",
                     "v(xvco.rf1)[last] = 5.755500e-01", "v(xvco.ring1)[last] = -1.200000e-03", "other = 1"])
    levels = ringdeck.keep_levels(log, HEADER, CELLS, 1.2, band=2)
    assert levels == {"nd0": 0.5756, "ndf": 0.5755, "rf1": 0.57555, "ring1": -0.0012}
    assert ringdeck.known_levels(HEADER, CELLS, 1.2) == levels
    assert ringdeck.known_levels(HEADER, CELLS, 1.2, band=7) == levels
    assert ringdeck.known_levels(HEADER, CELLS, 1.14) is None
    assert ringdeck.known_levels(".temp 125\n", CELLS, 1.2) is None


def test_the_last_levels_of_the_nearest_band_are_taken():
    header = ".temp 50\n"

    def log(level):
        return "\n".join(f"v(xvco.{net})[last] = {level}" for net in ("nd0", "ndf", "rf1", "ring1"))

    ringdeck.keep_levels(log(0.1) + "\n" + log(0.2), header, CELLS, 1.2, band=1)
    ringdeck.keep_levels(log(0.5), header, CELLS, 1.2, band=5)
    assert ringdeck.known_levels(header, CELLS, 1.2, band=1)["nd0"] == 0.2
    assert ringdeck.known_levels(header, CELLS, 1.2, band=2)["nd0"] == 0.2
    assert ringdeck.known_levels(header, CELLS, 1.2, band=3)["nd0"] == 0.2
    assert ringdeck.known_levels(header, CELLS, 1.2, band=4)["nd0"] == 0.5
    assert ringdeck.known_levels(header, CELLS, 1.2, band=7)["nd0"] == 0.5
    ringdeck.keep_levels(log(0.3), header, CELLS, 1.2, band=1)
    assert ringdeck.known_levels(header, CELLS, 1.2, band=0)["nd0"] == 0.3


def test_a_missing_level_fails():
    log = "v(xvco.nd0)[last] = 5.756000e-01\nv(xvco.ndf)[last] = 5.755000e-01\n"
    with pytest.raises(spicerun.SimulationError, match="lack 2 nets"):
        ringdeck.keep_levels(log, ".temp 0\n", CELLS, 1.2)


def test_level_commands_print_every_net():
    commands = ringdeck.level_commands(CELLS)
    assert commands[0] == "let last = length(time) - 1"
    assert commands[1:] == [f"print v(xvco.{net})[last]" for net in ("nd0", "ndf", "rf1", "ring1")]


def test_initial_lines_carry_the_instance_path():
    lines = ringdeck.initial_lines({f"n{index}": index / 10 for index in range(10)}, "xdut.xvco.")
    assert len(lines) == 2
    assert lines[0].startswith(".ic v(xdut.xvco.n0)=0 v(xdut.xvco.n1)=0.1 ")
    assert lines[1] == ".ic v(xdut.xvco.n8)=0.8 v(xdut.xvco.n9)=0.9"


def test_a_warm_deck_holds_en_high_and_leaves_uic_out():
    levels = {"nd0": 0.5, "ndf": 0.5, "rf1": 0.5, "ring1": 0.1}
    cold = ringdeck.deck(HEADER, CELLS, 1.2, 0, [(0, 0.85), (1, 0.35)], 13e-12, 17e-9)
    warm = ringdeck.deck(HEADER, CELLS, 1.2, 0, [(0, 0.85), (1, 0.35)], 13e-12, 17e-9, levels=levels)
    assert "Ven en 0 PWL(" in cold and " uic" in cold and ".ic " not in cold
    assert cold.count("print v(xvco.") == warm.count("print v(xvco.") == 8
    assert "Ven en 0 1.2" in warm and " uic" not in warm
    assert ".ic v(xvco.nd0)=0.5 v(xvco.ndf)=0.5 v(xvco.rf1)=0.5 v(xvco.ring1)=0.1" in warm
    assert f"let stop = {ringdeck.START + 17e-9:.4g}" in cold
    assert f"let stop = {ringdeck.WARM_START + 17e-9:.4g}" in warm
    # the points run from the top of the window down
    assert warm.index("alter vctrl dc = 0.85") < warm.index("alter vctrl dc = 0.35")
