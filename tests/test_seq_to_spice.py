import subprocess
import sys
from pathlib import Path

import pytest

import seq_to_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "seq_to_spice.py"


def convert(source, tmp_path):
    output = tmp_path / "out.spice"
    status = seq_to_spice.main([str(source), str(output)])
    return status, output


def edited(tmp_path, old, new):
    text = (CASES / "seq_small.v").read_text()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    return path


def test_known_answer(tmp_path):
    status, output = convert(CASES / "seq_small.v", tmp_path)
    assert status == 0
    assert output.read_text() == (CASES / "seq_small.spice").read_text()


def test_port_order_comes_from_spice(tmp_path):
    # The netlist connects the flop as Q, D, RESET_B, CLK and the kit's
    # subcircuit takes CLK D RESET_B VGND VNB VPB VPWR Q.
    status, output = convert(CASES / "seq_small.v", tmp_path)
    assert status == 0
    flop = next(line for line in output.read_text().splitlines() if line.startswith("X_1_ "))
    assert flop.split() == ["X_1_", "CLK", "n_0_", "RESET_N", "VSS", "VSS", "VDD", "VDD",
                            "state_0", "sky130_fd_sc_hd__dfrtp_1"]


def test_unknown_cell_fails(tmp_path, capsys):
    status, output = convert(CASES / "seq_unknown_cell.v", tmp_path)
    assert status != 0
    assert "unknown cell sky130_fd_sc_hd__nand2_7" in capsys.readouterr().err
    assert not output.exists()


def test_missing_file_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.v"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_cell_library_fails(tmp_path):
    output = tmp_path / "out.spice"
    status = seq_to_spice.main([str(CASES / "seq_small.v"), str(output),
                                "--cells", str(tmp_path / "absent.spice")])
    assert status != 0
    assert not output.exists()


@pytest.mark.parametrize("old, new, message", [
    ("    .A(a)\n", "", "input A of _2_"),
    ("    .CLK(clk)\n", "    .CLK(clk),\n    .SET_B(clk)\n", "cannot map pin SET_B"),
    ("    .HI(high)\n", "    .VPWR(high)\n", "cannot map pin VPWR"),
    ("  input b;\n", "", "port b has no direction"),
    ("    .Y(_0_),\n", "    .Y(_9_),\n", "net n_0_ is driven by nothing"),
    ("    .X(y),\n", "    .X(q_buffered),\n", "driven by _4_.X, _5_.X"),
    ("    .A0(1'h0)\n", "    .A0(2'h0)\n", "cannot read net"),
    ("sky130_fd_sc_hd__conb_1 _3_ (", "sky130_fd_sc_hd__conb_1 _2_ (", "share the SPICE name"),
    ("sky130_fd_sc_hd__nand2_1 _2_ (\n    .Y(_0_),\n    .B(b),\n    .A(a)\n  );",
     "sky130_fd_sc_hd__nand2_1 _2_ (a, b, _0_);", "by position"),
])
def test_broken_netlist_fails(tmp_path, capsys, old, new, message):
    status, output = convert(edited(tmp_path, old, new), tmp_path)
    assert status != 0
    assert message in capsys.readouterr().err
    assert not output.exists()
