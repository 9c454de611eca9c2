import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

import rawfile

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    """Binary and ascii raw files of the divider deck."""
    folder = tmp_path_factory.mktemp("rawfile")
    deck = (CASES / "rawfile_divider.sp").read_text()
    paths = {}
    for kind in ("binary", "ascii"):
        path = folder / ("divider_%s.sp" % kind)
        path.write_text(deck.replace("FILETYPE", kind).replace("RAWFILE", "divider_%s.raw" % kind))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
        paths[kind] = folder / ("divider_%s.raw" % kind)
    return paths


def at(vectors, name, time):
    return float(numpy.interp(time, vectors["time"], vectors[name]))


# NGSPICE FILES

@needs_ngspice
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_divider_values(ngspice_raw, kind):
    vectors = rawfile.read(ngspice_raw[kind])
    assert sorted(vectors) == ["i(vin)", "time", "v(in)", "v(out)", "v(xdiv.mid)"]
    assert at(vectors, "v(in)", 2 * NS) == pytest.approx(1.0, abs=1e-9)
    assert at(vectors, "v(xdiv.mid)", 2 * NS) == pytest.approx(0.75, abs=1e-9)
    assert at(vectors, "v(out)", 2 * NS) == pytest.approx(0.5, abs=1e-9)
    assert at(vectors, "v(out)", 4 * NS) == pytest.approx(-0.25, abs=1e-9)
    assert at(vectors, "i(vin)", 2 * NS) == pytest.approx(-0.25e-3, abs=1e-12)


@needs_ngspice
def test_binary_and_ascii_agree(ngspice_raw):
    binary = rawfile.read(ngspice_raw["binary"])
    text = rawfile.read(ngspice_raw["ascii"])
    for name in binary:
        assert numpy.allclose(binary[name], text[name], rtol=1e-12, atol=1e-18), name


# SYNTHETIC FILES

def test_names_are_lower_case(tmp_path, write_raw):
    path = tmp_path / "upper.raw"
    write_raw(path, {"time": [0, 1, 2], "V(XDUT.SINK)": [0, 1, 0.5]})
    vectors = rawfile.read(path)
    assert list(vectors["v(xdut.sink)"]) == [0, 1, 0.5]


# BAD INPUT

@needs_ngspice
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_cut_short(ngspice_raw, tmp_path, kind):
    blob = ngspice_raw[kind].read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:-100])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_cut_inside_the_header(tmp_path, write_raw):
    path = tmp_path / "header.raw"
    write_raw(path, {"time": [0, 1], "v(a)": [0, 1]})
    path.write_text(path.read_text().split("Values:")[0])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_value(tmp_path, write_raw):
    path = tmp_path / "garbled.raw"
    write_raw(path, {"time": [0, 1, 2], "v(a)": [0, 1, 2]})
    path.write_text(path.read_text().replace("1.000000000000000e+00", "1.0O0e+00", 1))
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_complex_data_is_refused(tmp_path, write_raw):
    path = tmp_path / "complex.raw"
    write_raw(path, {"time": [0, 1], "v(a)": [0, 1]})
    path.write_text(path.read_text().replace("Flags: real", "Flags: complex"))
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_time_must_rise(tmp_path, write_raw):
    path = tmp_path / "backwards.raw"
    write_raw(path, {"time": [0, 2, 1], "v(a)": [0, 1, 2]})
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_variables_need_their_count(tmp_path, write_raw):
    path = tmp_path / "count.raw"
    write_raw(path, {"time": [0, 1], "v(a)": [0, 1]})
    path.write_text(path.read_text().replace("No. Variables: 2\n", ""))
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "none.raw")
