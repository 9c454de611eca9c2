from pathlib import Path

import pytest

import pattern
from model import cuts

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def path():
    netlist = (CASES / "extracted_column.spice").read_text() + (CASES / "model_coldrv.spice").read_text()
    return cuts.ReadPath(netlist, pattern.read_pattern(CASES / "margin.pat"))


def names(elements):
    return sorted(element.name.lower() for element in elements)


def test_pull_down_cut_follows_slg_through_its_stacks(path):
    assert names(path.pulldown()) == ["xmpdg1", "xmpdg2", "xmpdg3", "xmpug1", "xmpug3"]


def test_bl_cut_of_the_driver(path):
    assert names(path.bl_driver()) == ["xmbp2", "xmbp4", "xmhd"]


def test_leak_cut_leaves_out_the_isolation_and_the_read_cell(path):
    leak = path.leak()
    assert path.iso not in leak and path.access not in leak and path.fuse not in leak
    off = [e for e in leak if e.model and e.model.lower() == pattern.ACCESS]
    assert len(off) == pattern.ROWS - 1
    assert len([e for e in leak if e.name.upper().startswith("RFUSE")]) == 14


def test_sense_cut_reaches_dline_but_not_the_load(path):
    sense = path.sense()
    gates = {pattern.base(e.nets[1]) for e in sense}
    assert "dline" in gates and "saenb" in gates
    assert not any("dline" in {pattern.base(e.nets[0]), pattern.base(e.nets[2])} for e in sense)
    assert path.iso not in sense


def test_load_cut_holds_the_precharge_and_the_load(path):
    load = path.load()
    assert path.iso not in load
    assert {pattern.base(e.nets[1]) for e in load} >= {"dlpreb", "loadb"}


def test_emit_maps_ports_and_prefixes_the_rest(path):
    lines = cuts.emit([path.access, path.fuse], {"bl": "a_bl", "wl0": "l_wl0", "slg": "s_sl"}, "a_")
    access = lines[0].split()
    assert access[0].lower().startswith("xa_")
    assert "a_bl" in access and "l_wl0" in access and "a_" + path.node in [n.lower() for n in access]
    fuse = lines[1].split()
    assert fuse[1] == "s_sl" and fuse[2].lower() == "a_" + path.node


def test_column_without_a_blown_read_cell_fails():
    netlist = (CASES / "extracted_column.spice").read_text() + (CASES / "model_coldrv.spice").read_text()
    fuses = pattern.read_pattern(CASES / "margin.pat")
    fuses[0][0] = "01"
    with pytest.raises(pattern.PatternError):
        cuts.ReadPath(netlist, fuses)


def test_netlist_without_the_column_driver_fails():
    with pytest.raises(pattern.PatternError):
        cuts.ReadPath((CASES / "extracted_column.spice").read_text(), pattern.read_pattern(CASES / "margin.pat"))
