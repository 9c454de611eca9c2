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
