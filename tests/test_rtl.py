"""Control logic RTL: Yosys reads it, reset values agree with the model"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import loopmodel, sequencer

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))

PUMP_READ_TB = """
`timescale 1ns / 1ps
module pump_read;
    logic ref_clk = 0, rst_n, we = 0;
    logic [2:0] addr = 3'd2;
    logic [7:0] rdata, wdata = 0;
    logic [2:0] band;
    logic [1:0] nsel, icp;
    logic preset, en, lock, lol, duty_pass, search_fail;
    logic [11:0] freq_count;
    dobrix_ctrl dut (.ref_clk, .rst_n, .fb_clk(1'b0), .cnt_clk(1'b0), .mon_lo(1'b0), .mon_hi(1'b0),
                     .slip_up(1'b0), .slip_dn(1'b0),
                     .reg_addr(addr), .reg_wdata(wdata), .reg_we(we), .reg_rdata(rdata), .band, .nsel, .icp,
                     .preset, .en, .lock, .lol, .duty_pass, .search_fail, .freq_count);
    always #10 ref_clk = ~ref_clk;
    initial begin
        #1 rst_n = 0;
        #40 rst_n = 1;
        repeat (4) @(negedge ref_clk);
        $display("pump %0d nsel %0d icp %0d", rdata, nsel, icp);
        $finish;
    end
endmodule
"""


def yosys_check(sources):
    """Read the sources with read_slang, elaborate dobrix_ctrl and check it. Returns (passed, log)."""
    if shutil.which("yosys") is None:
        return False, "yosys is not on PATH"
    script = ("read_slang " + " ".join(str(path) for path in sources)
              + "; hierarchy -top dobrix_ctrl; proc; check -assert; select -assert-none t:$dlatch t:$sr t:$dlatchsr")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    return run.returncode == 0, run.stdout + run.stderr


def test_yosys_reads_the_rtl():
    print("reading " + ", ".join(path.name for path in SOURCES))
    passed, log = yosys_check(SOURCES)
    print(log[-2000:])
    assert SOURCES and passed


def test_yosys_check_fails_on_garbled_rtl(tmp_path):
    garbled = tmp_path / "dobrix_ctrl.sv"
    garbled.write_text((ROOT / "rtl" / "dobrix_ctrl.sv").read_text().replace("endmodule", "endmodul", 1))
    others = [path for path in SOURCES if path.name != "dobrix_ctrl.sv"]
    passed, log = yosys_check(others + [garbled])
    print(log[-500:])
    assert not passed


def test_yosys_check_fails_on_missing_rtl(tmp_path):
    passed, _ = yosys_check([tmp_path / "absent.sv"])
    assert not passed


def test_pump_reset_matches_model(tmp_path):
    bench = tmp_path / "pump_read.sv"
    bench.write_text(PUMP_READ_TB)
    binary = tmp_path / "pump_read.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "pump_read", str(bench)]
                   + [str(path) for path in SOURCES], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = re.search(r"pump (\d+) nsel (\d+) icp (\d+)", run.stdout)
    assert found, run.stdout
    pump, nsel, icp = (int(value) for value in found.groups())
    expected = sum(loopmodel.PUMP_RESET[ratio] << 2 * code for ratio, code in sequencer.RATIO_CODES.items())
    print(f"PUMP after reset 0x{pump:02x}, model 0x{expected:02x}; ICP {icp} at N = {sequencer.RATIOS[nsel]}")
    assert set(loopmodel.PUMP_RESET) == {8, 10, 12}
    assert all(0 <= code <= 3 for code in loopmodel.PUMP_RESET.values())
    assert pump == expected
    assert icp == loopmodel.PUMP_RESET[sequencer.RATIOS[nsel]]


def test_sequence_lengths_match_model():
    text = (ROOT / "rtl" / "dobrix_ctrl.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"localparam int (\w+)\s*=\s*(\d+);", text)}
    resets = {name: int(value, 10) for name, value in re.findall(r"localparam logic \[\d+:0\] (\w+_RESET)\s*=\s*\d+'d(\d+);", text)}
    names = ("BIAS_CYCLES", "SETTLE_CYCLES", "TRIAL_CYCLES", "HOLDOFF_CYCLES", "WINDOW_CYCLES", "TIMEOUT_WINDOWS")
    for name in names:
        print(f"{name}: RTL {found.get(name)}, model {getattr(sequencer, name)}")
        assert found.get(name) == getattr(sequencer, name)
    for name in ("MARGIN_RESET", "MANUAL_RESET"):
        print(f"{name}: RTL {resets.get(name)}, model {getattr(sequencer, name)}")
        assert resets.get(name) == getattr(sequencer, name)


def test_bias_wait_covers_slow_bias():
    # The slow bias settles 0.29 us after EN; the first trial must count only after that
    first_counted = sequencer.BIAS_CYCLES + sequencer.SETTLE_CYCLES + 1 - sequencer.COUNT_LATENCY
    print(f"first counted CNT_CLK edge at least {first_counted * 20} ns after EN")
    assert sequencer.BIAS_CYCLES * 20e-9 >= 0.29e-6
    assert first_counted * 20e-9 > 0.29e-6 + 40e-9


@pytest.mark.parametrize("name", ["ctrl_counter.sv", "ctrl_sync.sv", "ctrl_watchdog.sv", "dobrix_ctrl.sv"])
def test_no_initial_blocks(name):
    text = (ROOT / "rtl" / name).read_text()
    assert not re.search(r"\binitial\b", text)
