from pathlib import Path

import numpy
import pytest

import stim
import stresspairs

CASES = Path(__file__).resolve().parent / "cases"
SEQUENCE = CASES / "progcheck.seq"
NS = 1e-9
VDD = 1.2


def window():
    plan = stim.schedule(SEQUENCE)
    edge, _, _, end = plan.programs[0]
    return edge, end


def write_deck(tmp_path, include=CASES / "stresspairs_cells.spice"):
    deck = tmp_path / "program.sp"
    deck.write_text("synthetic stress deck\n.include %s\nxdut VDD 0 A B Y Z hulotp\n" % include)
    return deck


def dip(time, start, width, depth):
    """A rectangular dip with 0.1 ns edges."""
    return numpy.interp(time, [start - 0.1 * NS, start, start + width, start + width + 0.1 * NS],
                        [0.0, -depth, -depth, 0.0], left=0.0, right=0.0)


def vectors(first=0.2, second=0.1):
    edge, end = window()
    time = numpy.unique(numpy.concatenate([numpy.linspace(0, end + 50 * NS, 4001),
                                           numpy.linspace(edge, edge + 200 * NS, 2001)]))
    high = numpy.full_like(time, VDD)
    low = numpy.zeros_like(time)
    # y spikes to 1.5 V for 0.5 ns, which is too short to count
    spike = numpy.interp(time, [edge + 150 * NS, edge + 150.1 * NS, edge + 150.6 * NS, edge + 150.7 * NS],
                         [0.0, 0.3, 0.3, 0.0], left=0.0, right=0.0)
    return {
        "time": time, "v(vdd)": high, "v(y)": high + spike, "v(z)": high.copy(), "v(a)": low,
        "v(b)": low.copy(),
        # a deep dip before the window, then the counted ones inside it
        "v(xdut.x1.net1)": dip(time, 10 * NS, 5 * NS, 0.5) + dip(time, edge + 20 * NS, 3 * NS, first),
        "v(xdut.x2.net1)": dip(time, edge + 60 * NS, 3 * NS, second),
    }


def run(tmp_path, write_raw, capsys, values, deck=None):
    raw = tmp_path / "program.raw"
    write_raw(raw, values)
    code = stresspairs.main(["--deck", str(deck or write_deck(tmp_path)), "--raw", str(raw),
                             "--sequence", str(SEQUENCE), "--level", "1.25"])
    return code, capsys.readouterr()


def rows(out):
    return [line.split() for line in out.splitlines()[1:]]


def test_known_dips_in_order(tmp_path, write_raw, capsys):
    code, out = run(tmp_path, write_raw, capsys, vectors())
    assert code == 0
    found = rows(out.out)
    assert [row[2] for row in found] == ["xdut.x1.xn0", "xdut.x2.xn0"]
    assert float(found[0][0]) == pytest.approx(VDD + 0.2, abs=1e-3)
    assert float(found[1][0]) == pytest.approx(VDD + 0.1, abs=1e-3)
    assert found[0][1] == "sg13g2_nand2_1"
    assert found[0][3:] == ["xdut.x1.net1", "y"]
    assert out.out.startswith("2 devices above 1.2500 V")


def test_swapped_dips(tmp_path, write_raw, capsys):
    code, out = run(tmp_path, write_raw, capsys, vectors(first=0.1, second=0.2))
    assert code == 0
    found = rows(out.out)
    assert [row[2] for row in found] == ["xdut.x2.xn0", "xdut.x1.xn0"]
    assert float(found[0][0]) == pytest.approx(VDD + 0.2, abs=1e-3)


def test_missing_net_fails(tmp_path, write_raw, capsys):
    values = vectors()
    del values["v(xdut.x2.net1)"]
    code, out = run(tmp_path, write_raw, capsys, values)
    assert code == 1
    assert "xdut.x2.net1" in out.err


def test_missing_include_fails(tmp_path, write_raw, capsys):
    deck = write_deck(tmp_path, include=tmp_path / "none.spice")
    code, out = run(tmp_path, write_raw, capsys, vectors(), deck=deck)
    assert code == 1
    assert "stresspairs:" in out.err


def test_short_run_fails(tmp_path, write_raw, capsys):
    edge, _ = window()
    values = {name: wave for name, wave in vectors().items()}
    keep = values["time"] < edge + 100 * NS
    values = {name: wave[keep] for name, wave in values.items()}
    code, out = run(tmp_path, write_raw, capsys, values)
    assert code == 1
    assert "before the operation" in out.err
