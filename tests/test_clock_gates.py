"""CNT_CLK tree check"""

from pathlib import Path

import pytest

from flow import clock_gates
from flow.clock_gates import NetlistError

CASES = Path(__file__).resolve().parent / "cases"


def tree(name, text=None):
    netlist = clock_gates.read_netlist(text if text is not None else (CASES / name).read_text(), "dobrix_ctrl")
    found = clock_gates.trace(netlist, "cnt_clk")
    print(f"{name}: buffers {found.buffers}, gates {found.gates}, flops {found.flops}, misses {found.misses}")
    return found


def test_clean_tree_has_no_gate():
    found = tree("cnt_clk_clean.v")
    assert found.gates == []
    assert found.misses == []
    assert found.buffers == ["clkbuf_0_cnt_clk", "clkbuf_1_0__f_cnt_clk", "clkload0"]
    assert clock_gates.registers(found.flops) == ["counter.binary[0:1]", "counter.gray[0]", "watchdog.starved"]


def test_gate_on_cnt_clk_is_found():
    found = tree("cnt_clk_gated.v")
    assert found.gates == [("clock_gate", "sg13g2_lgcp_1", "CLK")]
    assert clock_gates.registers(found.gated_flops) == ["counter.gray[0]", "watchdog.starved"]
    assert found.misses == ["counter.gray[0]$_DFF_PN0_", "watchdog.starved$_DFF_PN0_"]


def test_logic_gate_on_cnt_clk_is_found():
    text = (CASES / "cnt_clk_clean.v").read_text().replace(
        "sg13g2_buf_8 clkbuf_1_0__f_cnt_clk (.A(clknet_0_cnt_clk),",
        "sg13g2_and2_1 clkbuf_1_0__f_cnt_clk (.A(clknet_0_cnt_clk),\n    .B(rst_n),")
    found = tree("cnt_clk_clean.v with an AND gate", text)
    assert found.gates == [("clkbuf_1_0__f_cnt_clk", "sg13g2_and2_1", "A")]
    assert clock_gates.registers(found.gated_flops) == ["counter.binary[0:1]"]


def test_foreign_flop_on_cnt_clk_is_a_miss():
    text = (CASES / "cnt_clk_clean.v").read_text().replace(".CLK(ref_clk)", ".CLK(clknet_1_1__leaf_cnt_clk)")
    found = tree("cnt_clk_clean.v with a REF_CLK flop moved", text)
    assert found.gates == []
    assert found.misses == ["counter.gray_sync.first[0]$_DFF_PN0_"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index("sg13g2_xor2_1") + 30], "ends inside a statement"),
    (lambda text: text[:text.index("sg13g2_xor2_1")], "no endmodule"),
    (lambda text: text.replace("endmodule", ""), "no endmodule"),
    (lambda text: text.replace("sg13g2_xor2_1", "nokit_xor2_1"), "unreadable netlist statement"),
    (lambda text: text.replace(".D(_001_),\n    .RESET_B(rst_n),\n    .Q(\\counter.gray[0] )",
                               ".D({_001_, _000_}),\n    .RESET_B(rst_n),\n    .Q(\\counter.gray[0] )"),
     "unreadable net"),
    (lambda text: text.replace("module dobrix_ctrl", "module other"), "no module dobrix_ctrl"),
    (lambda text: text.replace(" input cnt_clk;\n", ""), "cnt_clk is not an input"),
    (lambda text: text.replace("(.A(net1),", "(.A(net1) ,, "), "missing comma|connections must be by name"),
    (lambda text: text.replace("(.A(net1),", "(.A(net1), ` "), "unreadable netlist text"),
])
def test_unreadable_netlist_fails(change, message):
    text = change((CASES / "cnt_clk_clean.v").read_text())
    with pytest.raises(NetlistError, match=message):
        tree("cnt_clk_clean.v changed", text)
