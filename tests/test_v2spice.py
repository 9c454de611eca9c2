import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "v2spice.py"
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "v2spice_small.v"
CELLS = CASES / "v2spice_cells.spice"


def run(netlist, output, cells=CELLS, *extra):
    command = [sys.executable, str(TOOL), str(netlist), "-o", str(output)]
    if cells is not None:
        command += ["--cells", str(cells)]
    return subprocess.run(command + list(extra), capture_output=True, text=True)


# KNOWN NETLIST

def test_small_netlist_matches_exactly(tmp_path):
    output = tmp_path / "small.spice"
    result = run(SMALL, output, CELLS, "--top", "small")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "v2spice_small.spice").read_text()
    assert "10 cells, 29 transistors" in result.stdout


def test_pin_order_follows_the_library(tmp_path):
    output = tmp_path / "small.spice"
    assert run(SMALL, output).returncode == 0
    lines = output.read_text().splitlines()
    flop = next(line for line in lines if line.startswith("Xu_core_state_reg_0 "))
    gate = next(line for line in lines if line.startswith("X_2_ "))
    assert flop.split()[1:] == ["state_0", "CLK", "_0_", "RSTB", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert gate.split()[1:] == ["_0_", "D_1", "state_0", "VSS", "VDD", "VSS", "sg13g2_a21o_1"]


def test_ports_keep_module_order_with_supplies_last(tmp_path):
    output = tmp_path / "small.spice"
    assert run(SMALL, output).returncode == 0
    header = output.read_text().split("\nX")[0].replace("\n+", "").split()
    assert header == [".subckt", "small", "CLK", "RSTB", "D_1", "D_0", "Q", "HI", "LO",
                      "data_out", "VDD", "VSS"]


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_stand_in_cells_match_the_kit_pin_order():
    sys.path.insert(0, str(ROOT / "tools"))
    import v2spice
    kit = v2spice.read_cells(Path(os.environ["PDK_ROOT"]) / v2spice.KIT_CELLS)
    for name, cell in v2spice.read_cells(CELLS).items():
        assert kit[name].pins == cell.pins, name


# BAD INPUT

SMALL_TEXT = SMALL.read_text()

MUTATIONS = [
    ("garbled instance", ".A2(state[0]),", ".A2(state[0]) .,", "expected"),
    ("missing semicolon", "  );\n  sg13g2_inv_1", "  )\n  sg13g2_inv_1", "expected ';'"),
    ("stray character", "wire _0_;", "wire _0_ #;", "unexpected character"),
    ("unknown cell", "sg13g2_inv_1 _3_", "sg13g2_inv_7 _3_", "not in the library"),
    ("missing pin", ",\n    .RESET_B(RSTB)", "", "pin RESET_B of u_core.state_reg[0]"),
    ("unknown pin", ".A(state[0]),\n    .Y(", ".Z(state[0]),\n    .Y(", "has no pin Z"),
    ("open pin", ".B1(1'b0)", ".B1()", "left open"),
    ("positional pins", "sg13g2_buf_1 _6_ (.A(CLK), .X(clk));",
     "sg13g2_buf_1 _6_ (CLK, clk);", "by name"),
    ("undeclared net", ".A(state_0), .X(vdd)", ".A(state_9), .X(vdd)", "not declared"),
    ("two ports joined", "assign LO = 1'b0;", "assign LO = Q;", "joined by an assign"),
    ("width mismatch", "assign Q = state[1];", "assign Q = state;", "assign of 2 bits"),
    ("unknown constant", "assign HI = 1'h1;", "assign HI = 1'bx;", "x or z"),
    ("bad digits", "assign HI = 1'h1;", "assign HI = 4'd9a;", "outside its base"),
    ("wide constant", "assign HI = 1'h1;", "assign HI = 1'h2;", "does not fit"),
    ("bit out of range", ".A1(D[1]),", ".A1(D[2]),", "out of range"),
    ("behavioural code", "  assign Q = state[1];", "  always Q = 1;", "not supported"),
    ("second module", "endmodule\n", "endmodule\nmodule other; endmodule\n", "more than one module"),
    ("truncated file", "  assign Q = state[1];\n", None, "file ends"),
    ("supply port", "module small(CLK,", "module small(VDD, CLK,", "clashes with the supply"),
]


@pytest.mark.parametrize("old, new, message",
                         [mutation[1:] for mutation in MUTATIONS],
                         ids=[mutation[0] for mutation in MUTATIONS])
def test_bad_netlist_fails(tmp_path, old, new, message):
    assert old in SMALL_TEXT
    if new is None:
        text = SMALL_TEXT[:SMALL_TEXT.index(old)]
    else:
        text = SMALL_TEXT.replace(old, new, 1)
    if "VDD, CLK" in text:
        text = text.replace("  input CLK;", "  input VDD;\n  wire VDD;\n  input CLK;")
    netlist = tmp_path / "bad.v"
    netlist.write_text(text)
    output = tmp_path / "bad.spice"
    result = run(netlist, output)
    assert result.returncode != 0
    assert "v2spice: error" in result.stderr
    assert message in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read netlist" in result.stderr


def test_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "empty.v"
    netlist.write_text("\n")
    result = run(netlist, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "is empty" in result.stderr


def test_binary_netlist_fails(tmp_path):
    netlist = tmp_path / "binary.v"
    netlist.write_bytes(b"\xff\xfe\x00module")
    result = run(netlist, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not a text file" in result.stderr


def test_wrong_top_fails(tmp_path):
    result = run(SMALL, tmp_path / "out.spice", CELLS, "--top", "otp_seq")
    assert result.returncode != 0
    assert "expected otp_seq" in result.stderr


def test_missing_library_fails(tmp_path):
    result = run(SMALL, tmp_path / "out.spice", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read cell library" in result.stderr


def test_garbled_library_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace(".ends\n", "", 1))
    result = run(SMALL, tmp_path / "out.spice", cells)
    assert result.returncode != 0
    assert ".subckt inside sg13g2_a21o_1" in result.stderr


def test_no_library_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(TOOL), str(SMALL), "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
