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
EXTRACTED = CASES / "extracted_column.spice"
GARBLED = CASES / "extracted_column_garbled.spice"
FUSE_OF = {"00": "G", "01": "B", "10": "A", "11": None}


def generated(column=COLUMN, ohms="10k"):
    return pattern.generate(column.read_text(), pattern.read_pattern(PATTERN), "hulotp", ohms)


def fuses_of(text, name):
    """(row, type) to the card of each fuse of one generated column."""
    header, body = pattern.subcircuits(text)[name]
    found = {}
    for line in body:
        words = line.split()
        if words[0][1:5].lower() == "fuse":
            found[(int(words[0][5:-1]), words[0][-1].upper())] = words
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


def test_blank_array_case_reads_all_ones():
    blank = pattern.read_pattern(CASES / "blank.pat")
    assert {pattern.word(blank, address) for address in range(32)} == {0xff}


# SCHEMATIC COLUMN

def test_one_flat_subcircuit_for_each_column():
    assert set(pattern.subcircuits(generated())) == {"hulotp_col%d" % column for column in range(8)}


@pytest.mark.parametrize("column", range(8))
def test_each_blown_fuse_is_a_resistor_from_its_line_to_the_node(column):
    fuses = pattern.read_pattern(PATTERN)
    found = fuses_of(generated(ohms="12k"), "hulotp_col%d" % column)
    assert len(found) == 48
    for row in range(16):
        node = "xr%d_node" % row
        for kind in "GBA":
            if FUSE_OF[fuses[row][column]] == kind:
                assert found[(row, kind)] == ["RFUSE%d%s" % (row, kind), "SL" + kind, node, "12k"]
            else:
                assert found[(row, kind)][:6] == ["XFUSE%d%s" % (row, kind), node, "SL" + kind, node, node,
                                                  "sg13_lv_pmos"]


def test_resistors_are_as_many_as_the_blown_cells():
    fuses = pattern.read_pattern(PATTERN)
    text = generated()
    for column in range(8):
        resistors = [key for key, words in fuses_of(text, "hulotp_col%d" % column).items() if words[0][0] == "R"]
        assert len(resistors) == sum(fuses[row][column] != "11" for row in range(16))


def test_column_keeps_its_ports_and_periphery():
    header, body = pattern.subcircuits(COLUMN.read_text())["otp_column"]
    new_header, new_body = pattern.subcircuits(generated())["hulotp_col4"]
    assert new_header.split()[2:] == header.split()[2:]
    assert [line for line in new_body if line[0] != "x" and "FUSE" not in line and "CWELL" not in line
            and not line.startswith("xr")] == [line for line in body if not line.startswith("xr")]
    access = [line for line in new_body if line.startswith("xr") and "XMACC" in line]
    assert access[5].split()[:5] == ["xr5_XMACC", "xr5_node", "WL5", "BL", "GND"]


def test_nodes_are_named_as_the_extractor_names_them():
    assert pattern.Column(COLUMN.read_text()).nodes == ["xr%d_node" % row for row in range(16)]


def test_flattened_column_puts_each_blown_fuse_between_its_line_and_node():
    fuses = pattern.read_pattern(PATTERN)
    subckts = flatten.parse([generated()])
    ports = subckts["hulotp_col6"][0]
    devices = flatten.flatten(subckts, "hulotp_col6", "xcol6", ["n_" + port for port in ports])
    found = {}
    for path, model, nets in devices:
        name = path.split(".")[-1]
        if name.startswith("cwell"):
            continue
        if name[1:5] == "fuse":
            found[(int(name[5:-1]), name[-1])] = (model, nets)
    assert len(found) == 48
    for (row, kind), (model, nets) in found.items():
        node = "xcol6.xr%d_node" % row
        if FUSE_OF[fuses[row][6]] == kind.upper():
            assert (model, nets) == ("r", ["n_sl" + kind, node])
        else:
            assert (model, nets) == ("sg13_lv_pmos", [node, "n_sl" + kind, node, node])


def test_cell_with_a_supply_port_of_its_own():
    text = COLUMN.read_text().replace(".subckt otp_cell WL BL SLG SLB SLA", ".subckt otp_cell WL BL SLG SLB SLA VSS")
    text = text.replace("BL GND sg13_hv_nmos", "BL VSS sg13_hv_nmos")
    for row in range(16):
        text = text.replace("xr%d WL%d BL SLG SLB SLA otp_cell" % (row, row),
                            "xr%d WL%d BL SLG SLB SLA VSS otp_cell" % (row, row))
    array = pattern.generate(text, pattern.read_pattern(PATTERN), "hulotp", "10k")
    access = [line for line in pattern.subcircuits(array)["hulotp_col0"][1] if "XMACC" in line]
    assert access[3].split()[1:5] == ["xr3_node", "WL3", "BL", "VSS"]
    assert fuses_of(array, "hulotp_col0").keys() == fuses_of(generated(), "hulotp_col0").keys()


def test_main_writes_the_array(tmp_path, capsys):
    code, error, out = run(tmp_path, capsys)
    assert code == 0, error
    assert out.read_text() == generated()


def test_continuation_after_a_comment_joins_the_card():
    # ngspice joins a continuation line to the last card even across a comment line
    text = COLUMN.read_text().replace("LOADB\n+ SAENB", "LOADB\n* split by hand\n+ SAENB", 1)
    assert "* split by hand" in text
    header = pattern.subcircuits(text)["otp_column"][0]
    assert header.split()[-5:] == ["SAENB", "DOUT", "VDD", "VPP", "VSS"]


# EXTRACTED COLUMN

def test_extracted_column_gives_the_fuses_of_the_schematic():
    schematic, extracted = generated(), generated(EXTRACTED)
    for column in range(8):
        name = "hulotp_col%d" % column
        drawn = fuses_of(extracted, name)
        for key, words in fuses_of(schematic, name).items():
            if words[0][0] == "R":
                assert drawn[key] == words
            else:
                # the extractor may give drain and source the other way round
                assert drawn[key][0] == words[0] and sorted(drawn[key][1:5]) == sorted(words[1:5])


def test_extracted_column_keeps_its_other_devices_and_wires():
    text = EXTRACTED.read_text()
    body = pattern.subcircuits(generated(EXTRACTED))["hulotp_col2"][1]
    kept = [line for line in body if "FUSE" not in line and not line.startswith("CWELL")]
    source = [line for line in pattern.subcircuits(text)["otp_column"][1]]
    assert len(kept) == len(source) - 48
    assert set(kept) <= set(source)
    assert sum(line.startswith("Cw") for line in kept) == sum(line.startswith("Cw") for line in source)


def test_each_cell_node_gets_its_well_diode_to_vss():
    for column in (COLUMN, EXTRACTED):
        body = pattern.subcircuits(generated(column))["hulotp_col3"][1]
        wells = sorted(line.split() for line in body if line.startswith("CWELL"))
        assert len(wells) == 16
        for words in wells:
            row = int(words[0][5:])
            assert words[1:] == ["xr%d_node" % row, "VSS", "7f"]


def test_column_without_vss_fails():
    text = EXTRACTED.read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt otp_column"))
    with pytest.raises(pattern.PatternError, match="no port VSS"):
        pattern.generate(text.replace(header, header.replace(" VSS", " VSUB")), pattern.read_pattern(PATTERN),
                         "hulotp", "10k")


def test_extracted_nodes_follow_the_access_devices():
    assert pattern.Column(EXTRACTED.read_text()).nodes == ["xr%d_node" % row for row in range(16)]


def test_fuse_on_a_piece_of_its_node():
    # a resistance extraction names the pieces of a net NET__n
    source = EXTRACTED.read_text()
    line = next(line for line in source.splitlines() if " xr5_node SLB xr5_node " in line)
    piece = line.replace("xr5_node SLB xr5_node", "xr5_node__3 SLB xr5_node__4")
    text = source.replace(line, piece)
    fuses = [["11"] * 8 for _ in range(16)]
    fuses[5][1] = "01"
    found = fuses_of(pattern.generate(text, fuses, "hulotp", "10k"), "hulotp_col1")
    assert found[(5, "B")] == ["RFUSE5B", "SLB", "xr5_node__3", "10k"]


def test_garbled_extraction_fails(tmp_path, capsys):
    code, error, out = run(tmp_path, capsys, column_path=GARBLED)
    assert code == 1
    assert "row 9 of otp_column has 0 fuses on SLB" in error
    assert not out.exists()


def access_line(row):
    return next(line for line in EXTRACTED.read_text().splitlines()
                if " WL%d " % row in line and "sg13_hv_nmos" in line)


def fuse_line(row, kind):
    return next(line for line in EXTRACTED.read_text().splitlines()
                if " xr%d_node SL%s xr%d_node " % (row, kind, row) in line)


@pytest.mark.parametrize("old, new, message", [
    (access_line(7) + "\n", "", "no sg13_hv_nmos of otp_column has its gate on WL7"),
    (access_line(5), access_line(5).replace(" BL ", " xr4_node "), "does not join BL to a cell node"),
    (access_line(5), access_line(5).replace("xr5_node", "xr6_node"), "share a cell node"),
    (fuse_line(3, "A"), fuse_line(3, "A") + "\nX900 xr3_node SLA xr3_node xr3_node sg13_lv_pmos w=0.5u l=0.5u",
     "row 3 of otp_column has 2 fuses on SLA"),
    (fuse_line(12, "G"), fuse_line(12, "G").replace("sg13_lv_pmos", "sg13_lv_nmos"),
     "row 12 of otp_column has 0 fuses on SLG"),
    (" SLA BLPREB_H", " SLX BLPREB_H", "no port SLA"),
    (".ends otp_column", "Q1 DOUT SAOUT VSS npn13G2\n.ends otp_column", "cannot hold"),
    (".ends otp_column", "XFUSE3A DOUT SAOUT VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends otp_column",
     "named like a fuse"),
    (".ends otp_column", "X3 DOUT SAOUT VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends otp_column", "two elements"),
    (".subckt otp_column WL0", ".subckt otp_column2 WL0", "no subcircuit otp_column"),
    (".ends otp_column", "", "has no .ends"),
])
def test_garbled_extracted_column_fails(tmp_path, capsys, old, new, message):
    path = edited(tmp_path, EXTRACTED, old, new, "bad.spice")
    code, error, out = run(tmp_path, capsys, column_path=path)
    assert code == 1
    assert message in error


def test_replacing_fewer_fuses_than_the_pattern_blows_fails():
    column = pattern.Column(EXTRACTED.read_text())
    del column.fuses[(3, "A")]
    states = ["11"] * 16
    states[3] = "10"
    with pytest.raises(pattern.PatternError, match="replaced 0 fuses, the pattern blows 1"):
        column.array_column(states, "hulotp_col0", "10k")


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
    (".subckt otp_cell", ".subckt otp_bitcell", "no sg13_hv_nmos of otp_column has its gate on WL0"),
    ("XMFB node SLB node node", "XMFX node SLB BL node", "row 0 of otp_column has 0 fuses on SLB"),
    ("xr7 WL7 BL SLG SLB SLA otp_cell\n", "", "no sg13_hv_nmos of otp_column has its gate on WL7"),
    (".ends\n\n.GLOBAL", "\n.GLOBAL", "has no .ends"),
    (".subckt otp_cell WL BL", ".subckt otp_cell WL BL X=1", "has parameters"),
    ("xr4 WL4 BL SLG SLB SLA otp_cell", "xr4 WL4 BL SLG SLB otp_cell", "has 5 ports, given 4 nets"),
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
    found = fuses_of(text, "hulotp_col1")
    assert [found[(row, kind)][0] for row, kind in ((0, "B"), (1, "A"), (3, "G"))] == [
        "RFUSE0B", "RFUSE1A", "RFUSE3G"]
    assert sum(words[0][0] == "R" for words in found.values()) == 12
