from pathlib import Path

import numpy
import pytest

import pattern
import progcheck
import reviewrun
import stim

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def base_vectors(end, step=0.1e-9):
    time = numpy.arange(0.0, end + step, step)
    names = ["sink", "slhi", "busy", "vpp", "sl_a", "node_a", "sl_s", "node_s", "g", "d", "s",
             "a", "b", "c", "e"] + ["dout%d" % bit for bit in range(8)]
    vectors = {"time": time}
    vectors.update({"v(%s)" % name: numpy.zeros_like(time) for name in names})
    vectors["v(vpp)"] += VDD
    return vectors


def pulse(vectors, name, start, stop, level):
    time = vectors["time"]
    vectors["v(%s)" % name][(time >= start) & (time <= stop)] = level


def mapping(selected_key):
    row, column, kind = selected_key
    other = (3, 2, "B")
    return {"lv": [["a", "b", "c", "e"]], "hv": [["g", "d", "s"]],
            "fuses": [{"row": other[0], "column": other[1], "type": other[2], "line": "sl_a", "node": "node_a",
                       "intact": True},
                      {"row": row, "column": column, "type": kind, "line": "sl_s", "node": "node_s",
                       "intact": True}],
            "signals": {"sink": "sink", "slhi": "slhi", "busy": "busy", "vpp": "vpp"}}


@pytest.fixture
def reset_case():
    plan = stim.schedule(CASES / "reset.seq")
    fuses = pattern.read_pattern(CASES / "program.pat")
    edge, row, data, _ = plan.programs[0]
    column, kind = sorted(progcheck.selected(fuses, row, data).items())[0]
    reset = [t for t in reviewrun.falls(plan.points["RSTB"]) if t > edge][0]
    release = reviewrun.rises(plan.points["RSTB"])[-1]
    start, address, stop = plan.holds[0]
    vectors = base_vectors(plan.end)
    pulse(vectors, "sink", reset - 50e-9, reset + 1e-9, VDD)
    pulse(vectors, "slhi", reset - 60e-9, reset + 1e-9, VDD)
    pulse(vectors, "sl_s", reset - 50e-9, reset, 3.4)         # the fuse being programmed
    pulse(vectors, "sl_a", reset, reset + 2e-9, 2.0)          # another fuse, 2 V for 2 ns
    pulse(vectors, "busy", 0, release + 20e-9, VDD)
    first = release + 25e-9
    for k in range(3):
        pulse(vectors, "busy", first + 30e-9 * k, first + 30e-9 * k + 25e-9, VDD)
    word = pattern.word(fuses, address)
    for bit in range(8):
        if word >> bit & 1:
            pulse(vectors, "dout%d" % bit, first + 20e-9, plan.end, VDD)
    pulse(vectors, "g", reset, reset + 3e-9, 3.5)
    pulse(vectors, "a", reset + 5e-9, reset + 8e-9, 1.1)
    return vectors, mapping((row, column, kind)), fuses, plan


def test_reset_figures(reset_case):
    vectors, mapped, fuses, plan = reset_case
    result = reviewrun.reset_case(vectors, mapped, fuses, plan, VDD)
    assert result["fuse_max_v"] == pytest.approx(2.0, abs=0.01)
    assert result["hv_gate_max_v"] == pytest.approx(3.5, abs=0.01)
    assert result["lv_max_v"] == pytest.approx(1.1, abs=0.01)
    assert result["reads"] == 3 and result["bit_errors"] == 0
    assert result["wait_ns"] == pytest.approx(25, abs=0.2)
    assert result["vpp_read_v"] == pytest.approx(VDD)


def test_reset_counts_a_wrong_bit(reset_case):
    vectors, mapped, fuses, plan = reset_case
    vectors["v(dout3)"] = VDD - vectors["v(dout3)"]
    assert reviewrun.reset_case(vectors, mapped, fuses, plan, VDD)["bit_errors"] == 1


def test_reset_outside_s4_fails(reset_case):
    vectors, mapped, fuses, plan = reset_case
    vectors["v(sink)"][:] = 0
    with pytest.raises(reviewrun.ReviewError, match="does not fall in S4"):
        reviewrun.reset_case(vectors, mapped, fuses, plan, VDD)


def test_reset_without_a_read_fails(reset_case):
    vectors, mapped, fuses, plan = reset_case
    release = reviewrun.rises(plan.points["RSTB"])[-1]
    vectors["v(busy)"][vectors["time"] > release] = VDD
    with pytest.raises(reviewrun.ReviewError, match="no read was taken"):
        reviewrun.reset_case(vectors, mapped, fuses, plan, VDD)


def test_powerup_figures_and_busy():
    plan = stim.schedule(CASES / "powerup.seq")
    vectors = base_vectors(plan.end)
    pulse(vectors, "sl_a", 0.5e-6, 0.6e-6, 0.9)
    pulse(vectors, "sl_s", 0.7e-6, 0.7005e-6, 1.7)            # too short to count
    pulse(vectors, "g", 0.2e-6, 0.3e-6, 3.3)
    mapped = mapping((5, 7, "A"))
    result = reviewrun.powerup_case(vectors, mapped, None, plan, VDD)
    assert result["fuse_max_v"] == pytest.approx(0.9, abs=0.01)
    assert result["hv_gate_max_v"] == pytest.approx(3.3, abs=0.01)
    vectors["v(busy)"][-5:] = VDD
    with pytest.raises(reviewrun.ReviewError, match="BUSY is still high"):
        reviewrun.powerup_case(vectors, mapped, None, plan, VDD)


def test_ramp_replaces_the_single_vdd_source():
    deck = ["title", "* harness\nvdd VDD 0 {vdd}\nvppe VPPE 0 {vppe}", ".end"]
    ramped = reviewrun.ramped(deck, "vdd VDD 0 pwl(0 0 1n {vdd})")
    assert ramped[1].splitlines()[1] == "vdd VDD 0 pwl(0 0 1n {vdd})"
    with pytest.raises(reviewrun.ReviewError, match="no single source"):
        reviewrun.ramped(["title", "vdd VDD 0 1.2"], "vdd VDD 0 pwl(0 0 1n {vdd})")


def test_main_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert reviewrun.main(["reset", "--pattern", str(CASES / "program.pat"),
                           "--sequence", str(CASES / "reset.seq")]) == 1
    assert "reviewrun:" in capsys.readouterr().err


def test_main_with_a_missing_column_fails(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "missing.spice"), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))
    assert reviewrun.main(["powerup", "--pattern", str(CASES / "program.pat"),
                           "--sequence", str(CASES / "powerup.seq")]) == 1
    assert "missing.spice" in capsys.readouterr().err
