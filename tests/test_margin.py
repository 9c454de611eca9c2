import shutil
import subprocess
from pathlib import Path

import pytest

import margin

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def log(vline0, vline1, trip, dout0=0.02, dout1=1.18):
    lines = ["Circuit: hulotp column margin", "vline0              =  %s" % vline0,
             "vline0 = %s" % vline0, "vline1 = %s" % vline1, "trip = %s" % trip,
             "dout0 = %s" % dout0, "dout1 = %s" % dout1, "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


# KNOWN ANSWERS

def test_zero_side_is_the_smaller():
    figures = margin.figures(log(0.35, 1.0, 0.6), VDD)
    assert figures["dline_margin_mv"] == pytest.approx(250)
    assert figures["margin0_mv"] == pytest.approx(250)
    assert figures["margin1_mv"] == pytest.approx(400)
    assert figures["trip_mv"] == pytest.approx(600)
    assert figures["read_errors"] == 0


def test_one_side_is_the_smaller():
    figures = margin.figures(log(0.2, 0.95, 0.6), VDD)
    assert figures["dline_margin_mv"] == pytest.approx(350)
    assert figures["margin0_mv"] == pytest.approx(400)
    assert figures["margin1_mv"] == pytest.approx(350)


def test_line_on_the_wrong_side_gives_a_negative_margin():
    assert margin.figures(log(0.65, 1.0, 0.6), VDD)["dline_margin_mv"] == pytest.approx(-50)
    assert margin.figures(log(0.2, 0.55, 0.6), VDD)["dline_margin_mv"] == pytest.approx(-50)


@pytest.mark.parametrize("dout0, dout1, errors", [(0.02, 1.18, 0), (1.1, 1.18, 1), (0.02, 0.1, 1), (1.1, 0.1, 2)])
def test_read_errors(dout0, dout1, errors):
    assert margin.figures(log(0.2, 1.0, 0.6, dout0, dout1), VDD)["read_errors"] == errors


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_levels_as_ngspice_echoes_them(tmp_path):
    deck = tmp_path / "echo.sp"
    deck.write_text((CASES / "margin_echo.sp").read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = margin.figures(run.stdout, VDD)
    assert figures["dline0_mv"] == pytest.approx(300)
    assert figures["dline1_mv"] == pytest.approx(900)
    assert figures["trip_mv"] == pytest.approx(550)
    assert figures["dline_margin_mv"] == pytest.approx(250)
    assert figures["read_errors"] == 0


# BAD INPUT

def test_missing_level():
    text = "\n".join(line for line in log(0.2, 1.0, 0.6).splitlines() if not line.startswith("trip"))
    with pytest.raises(RuntimeError, match="no trip"):
        margin.figures(text, VDD)


def test_failed_measure_prints_nothing():
    with pytest.raises(RuntimeError, match="no vline1"):
        margin.figures(log(0.2, "", 0.6), VDD)


@pytest.mark.parametrize("vline1", ["1.0.3", "nan", "inf"])
def test_garbled_level(vline1):
    with pytest.raises(RuntimeError, match="vline1"):
        margin.figures(log(0.2, vline1, 0.6), VDD)


def test_main_needs_the_run_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert margin.main(["--pattern", str(CASES / "pattern.pat")]) == 1
    assert "is not set" in capsys.readouterr().err


def test_main_refuses_a_pattern_that_reads_no_zero(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", CASES / "pattern_column.spice"), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))
    pattern = tmp_path / "ones.pat"
    pattern.write_text("".join("row %d: %s\n" % (row, " ".join(["11"] * 8)) for row in range(16)))
    assert margin.main(["--pattern", str(pattern)]) == 1
    assert "column 0 must read 0 in row 0" in capsys.readouterr().err
    assert not (tmp_path / "margin.sp").exists()


# DECK

def driver_ports():
    return {"otp_colctl": ["RD", "A0", "LVI", "SLHI", "SLLO", "BLFLT", "SINK", "BLPRE", "RDM_H", "SLHIB_H",
                           "VISEL_H", "LVI_H", "BLVI_H", "RDAB_H", "RDBB_H", "BLPREB_H", "PDG", "PDB", "PDA",
                           "PDSEL", "SINKEN", "BLHOLD", "RDM_D", "VDD", "VPP", "VPPE", "VSS"],
            "otp_coldrv": ["D0", "D1", "SLHIB_H", "VISEL_H", "LVI_H", "BLVI_H", "RDAB_H", "RDBB_H", "PDG", "PDB",
                           "PDA", "PDSEL", "SINKEN", "BLHOLD", "SLG", "SLB", "SLA", "BL", "VDD", "VPP", "VI", "VSS"],
            "otp_wldrv": ["WLEN", "RDM_H", "WL", "VDD", "VPP", "VSS"],
            "otp_vppsw": ["PGMEN", "RSTB", "VPP", "VPP_LO", "VPP_HI", "RDM_H", "VDD", "VPPE", "VSS"],
            "otp_inhibit": ["INHEN", "VI", "VDD", "VPPE", "VSS"]}


def margin_deck(ports=None):
    return margin.deck("h.spice", "col.spice", ["d1.spice", "d2.spice"], "array.spice",
                       ports or driver_ports(), VDD).splitlines()


def test_every_word_line_has_its_own_driver():
    lines = margin_deck()
    drivers = [line.split() for line in lines if line.split()[-1:] == ["otp_wldrv"]]
    assert [words[0] for words in drivers] == ["xwl%d" % row for row in range(16)]
    assert [words[1:4] for words in drivers] == [["WLEN%d" % row, "RDM_D", "WL%d" % row] for row in range(16)]
    word_lines = {"WL%d" % row for row in range(16)}
    assert not [line for line in lines if line[:1] in ("v", "r") and word_lines & set(line.split()[1:3])]


def test_vpp_comes_from_the_switch_and_no_source_is_ideal():
    lines = margin_deck()
    switch = [line.split() for line in lines if line.endswith("otp_vppsw")]
    assert switch == [["xvppsw", "PGMEN", "RSTB", "VPP", "VPP_LO", "VPP_HI", "RDM_H", "VDD", "VPPE", "0",
                       "otp_vppsw"]]
    assert not [line for line in lines if line.startswith(("r", "v")) and "VPP" in line.split()[1:3]]
    sources = [line.split() for line in lines if line.startswith("v") and line.split()[0] not in (
        "vdd", "vppe", "vforce")]
    assert len(sources) == 8 + 11 + 14
    for words in sources:
        name = words[0][1:]
        resistor = next(line.split() for line in lines if line.startswith("r%s " % name))
        assert resistor[1] == "s_" + name and resistor[3] == "500"


def test_word_line_and_sense_edges_are_in_order():
    waves, constant, start, sense, stop = margin.controls()
    assert waves["WLEN0"] == [(1, 1), (5, 0)] and waves["WLEN1"] == [(7, 1), (11, 0)]
    assert waves["SAENB"] == [(4, 0), (5, 1), (10, 0), (11, 1)]
    assert sense == (4, 10)
    assert stop > (sense[1] + 1.5) * margin.PERIOD


def test_coldrv_instance_follows_its_ports():
    ports = driver_ports()
    ports["otp_coldrv"] = ["SLA", "SLB"] + [p for p in ports["otp_coldrv"] if p not in ("SLA", "SLB")]
    line = next(line for line in margin_deck(ports) if line.endswith("otp_coldrv"))
    assert line.split()[:3] == ["xcd", "SLA", "SLB"]


def test_coldrv_with_a_new_port_fails():
    ports = driver_ports()
    ports["otp_coldrv"].append("TRIM")
    with pytest.raises(margin.MarginError, match="ports TRIM have no net"):
        margin_deck(ports)
    ports = driver_ports()
    ports["otp_coldrv"].remove("SINKEN")
    with pytest.raises(margin.MarginError, match="SINKEN are no ports"):
        margin_deck(ports)


def test_trip_is_refined_around_the_coarse_sweep():
    lines = margin_deck()
    sweeps = [line for line in lines if line.startswith("dc vforce")]
    assert sweeps == ["dc vforce 0 1.2 %g" % margin.COARSE, "dc vforce $&low $&high %g" % margin.FINE]


def test_fine_trip_away_from_the_coarse_one_fails():
    text = log(0.35, 1.0, 0.6) + "coarse = %s\n" % (0.6 + 1.5 * margin.COARSE)
    with pytest.raises(RuntimeError, match="away from the coarse"):
        margin.figures(text, VDD)
    assert margin.figures(log(0.35, 1.0, 0.6) + "coarse = 0.58\n", VDD)["trip_mv"] == pytest.approx(600)


def test_ports_of_a_driver_netlist():
    text = ".subckt otp_wldrv WLEN RDM_H WL VDD VPP VSS\n*.PININFO WLEN:I\nXMPI a b c d sg13_lv_pmos\n.ends\n"
    assert margin.ports_of(text, "otp_wldrv") == ["WLEN", "RDM_H", "WL", "VDD", "VPP", "VSS"]
    with pytest.raises(margin.MarginError, match="no subcircuit otp_coldrv"):
        margin.ports_of(text, "otp_coldrv")


def test_missing_driver_netlist_fails(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", CASES / "extracted_column.spice"), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(margin, "ROOT", str(tmp_path))
    assert margin.main(["--pattern", str(CASES / "margin.pat")]) == 1
    assert "otp_colctl.spice" in capsys.readouterr().err
    assert not (tmp_path / "margin.sp").exists()
