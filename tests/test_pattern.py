import os
import shutil
import subprocess
from pathlib import Path

import pytest

import flatten
import pattern

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PATTERN = CASES / "pattern.pat"
COLUMN = CASES / "pattern_column.spice"
FUSE_OF = {"00": "G", "01": "B", "10": "A", "11": None}


def generated(ohms="10k"):
    return pattern.generate(COLUMN.read_text(), pattern.read_pattern(PATTERN), "hulotp", ohms)


def cells_of(text, name):
    """Subcircuit name of every cell instance xr0 to xr15 in one generated column."""
    header, body = pattern.subcircuits(text)[name]
    found = {}
    for line in body:
        words = line.split()
        if words[0].startswith("xr"):
            found[int(words[0][2:])] = words[-1]
    return found


def run(tmp_path, capsys, pattern_path=PATTERN, column_path=COLUMN):
    out = tmp_path / "array.spice"
    code = pattern.main(["--column", str(column_path), "--pattern", str(pattern_path), "--out", str(out)])
    return code, capsys.readouterr().err, out


def edited(tmp_path, source, old, new, name):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# READING A PATTERN

def test_rows_and_codes():
    fuses = pattern.read_pattern(PATTERN)
    assert len(fuses) == 16
    assert fuses[0] == ["00", "01", "10", "11", "00", "01", "10", "11"]
    assert fuses[15][7] == "01"


@pytest.mark.parametrize("address, expected", [
    (0, 0xaa), (1, 0xcc), (2, 0x55), (3, 0x33), (10, 0x6c), (11, 0x5a),
])
def test_word_takes_bit_c_from_column_c(address, expected):
    assert pattern.word(pattern.read_pattern(PATTERN), address) == expected


def test_unprogrammed_pattern_reads_all_ones():
    blank = [["11"] * 8 for _ in range(16)]
    assert {pattern.word(blank, address) for address in range(32)} == {0xff}


# GENERATED ARRAY

def test_one_subcircuit_for_each_column_and_cell_state():
    names = set(pattern.subcircuits(generated()))
    assert names == {"hulotp_cell", "hulotp_cell_g", "hulotp_cell_b", "hulotp_cell_a"} | {
        "hulotp_col%d" % column for column in range(8)}


@pytest.mark.parametrize("column", range(8))
def test_every_cell_takes_the_state_of_its_code(column):
    fuses = pattern.read_pattern(PATTERN)
    cells = cells_of(generated(), "hulotp_col%d" % column)
    assert sorted(cells) == list(range(16))
    for row in range(16):
        fuse = FUSE_OF[fuses[row][column]]
        assert cells[row] == ("hulotp_cell_%s" % fuse.lower() if fuse else "hulotp_cell"), (row, column)


@pytest.mark.parametrize("fuse", "GBA")
def test_blown_fuse_becomes_a_resistor_from_its_line_to_the_node(fuse):
    header, body = pattern.subcircuits(generated("12k"))["hulotp_cell_%s" % fuse.lower()]
    assert header.split()[2:] == ["WL", "BL", "SLG", "SLB", "SLA"]
    devices = {line.split()[0]: line.split() for line in body}
    assert devices["RMF" + fuse] == ["RMF" + fuse, "SL" + fuse, "node", "12k"]
    assert "XMF" + fuse not in devices
    assert sorted(devices) == sorted({"XMACC", "XMFG", "XMFB", "XMFA", "RMF" + fuse} - {"XMF" + fuse})


def test_unprogrammed_cell_is_the_original():
    original = pattern.subcircuits(COLUMN.read_text())["otp_cell"][1]
    assert pattern.subcircuits(generated())["hulotp_cell"][1] == original


def test_column_keeps_its_ports_and_periphery():
    header, body = pattern.subcircuits(COLUMN.read_text())["otp_column"]
    new_header, new_body = pattern.subcircuits(generated())["hulotp_col4"]
    assert new_header.split()[2:] == header.split()[2:]
    assert [line for line in new_body if not line.startswith("xr")] == [
        line for line in body if not line.startswith("xr")]


def test_flattened_column_puts_each_blown_fuse_between_its_line_and_node():
    fuses = pattern.read_pattern(PATTERN)
    subckts = flatten.parse([generated()])
    ports = subckts["hulotp_col6"][0]
    devices = flatten.flatten(subckts, "hulotp_col6", "xcol6", ["n_" + port for port in ports])
    found = {}
    for path, model, nets in devices:
        parts = path.split(".")
        if len(parts) == 3 and parts[2][1:3] == "mf":
            found[(int(parts[1][2:]), parts[2][3])] = (model, nets)
    assert len(found) == 48
    for (row, kind), (model, nets) in found.items():
        node = "xcol6.xr%d.node" % row
        if FUSE_OF[fuses[row][6]] == kind.upper():
            assert (model, nets) == ("r", ["n_sl" + kind, node])
        else:
            assert (model, nets) == ("sg13_lv_pmos", [node, "n_sl" + kind, node, node])


def test_main_writes_the_array(tmp_path, capsys):
    code, error, out = run(tmp_path, capsys)
    assert code == 0, error
    assert out.read_text() == generated()


def test_continuation_after_a_comment_joins_the_card(tmp_path):
    # ngspice joins a continuation line to the last card even across a comment line
    text = COLUMN.read_text().replace("LOADB\n+ SAENB", "LOADB\n* split by hand\n+ SAENB", 1)
    assert "* split by hand" in text
    header = pattern.subcircuits(text)["otp_column"][0]
    assert header.split()[-5:] == ["SAENB", "DOUT", "VDD", "VPP", "VSS"]


# BAD INPUT

@pytest.mark.parametrize("old, new, message", [
    ("row 3:  10 00 11 01 01 10 00 11", "row 3:  10 00 11 01 01 10 00", "need 8 codes"),
    ("row 3:  10 00 11 01 01 10 00 11", "row 3:  10 00 11 01 01 10 00 11 11", "need 8 codes"),
    ("row 3:  10 00 11 01 01 10 00 11", "row 3:  10 00 11 21 01 10 00 11", "need 8 codes"),
    ("row 3:  10 00 11 01 01 10 00 11\n", "", "rows [3] missing"),
    ("row 3:", "row 2:", "out of range or repeated"),
    ("row 3:", "row 16:", "out of range or repeated"),
    ("row 3:", "line 3:", "expected"),
])
def test_garbled_pattern_fails(tmp_path, capsys, old, new, message):
    path = edited(tmp_path, PATTERN, old, new, "bad.pat")
    code, error, out = run(tmp_path, capsys, pattern_path=path)
    assert code == 1
    assert message in error
    assert not out.exists()


def test_missing_pattern_fails(tmp_path, capsys):
    code, error, out = run(tmp_path, capsys, pattern_path=tmp_path / "none.pat")
    assert code == 1 and "none.pat" in error


def test_missing_column_netlist_fails(tmp_path, capsys):
    code, error, out = run(tmp_path, capsys, column_path=tmp_path / "none.spice")
    assert code == 1 and "none.spice" in error


@pytest.mark.parametrize("old, new, message", [
    (".subckt otp_column", ".subckt otp_strip", "no subcircuit otp_column"),
    (".subckt otp_cell", ".subckt otp_bitcell", "no subcircuit otp_cell"),
    ("XMFB node SLB node node", "XMFX node SLB node node", "devices named XMFB"),
    ("xr7 WL7 BL SLG SLB SLA otp_cell\n", "", "expected xr0 to xr15"),
    (".ends\n\n.GLOBAL", "\n.GLOBAL", "has no .ends"),
])
def test_garbled_column_netlist_fails(tmp_path, capsys, old, new, message):
    path = edited(tmp_path, COLUMN, old, new, "bad.spice")
    code, error, out = run(tmp_path, capsys, column_path=path)
    assert code == 1
    assert message in error


# KIT NETLIST

@pytest.mark.skipif(shutil.which("xschem") is None or not os.environ.get("PDK_ROOT"),
                    reason="xschem or PDK_ROOT is missing")
def test_schematic_of_the_column_generates(tmp_path):
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
                    "set undo_type memory; set top_is_subckt 1", "-o", str(tmp_path),
                    "cells/otp_column.sch"], cwd=ROOT, capture_output=True, timeout=120)
    netlist = (tmp_path / "otp_column.spice").read_text()
    text = pattern.generate(netlist, pattern.read_pattern(PATTERN), "hulotp", "10k")
    cells = cells_of(text, "hulotp_col1")
    assert [cells[row] for row in (0, 1, 2, 3)] == [
        "hulotp_cell_b", "hulotp_cell_a", "hulotp_cell", "hulotp_cell_g"]
