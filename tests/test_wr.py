from pathlib import Path

import numpy
import pytest

import pattern
import rawfile
import stim
import wr

CASES = Path(__file__).resolve().parent / "cases"
PATTERN = CASES / "wr_blow.pat"
NS = 1e-9
NODES = ["n%d_cell" % row for row in range(16)]    # node nets as the column netlist names them


def pulse(start, width, height, ramp=0.1 * NS):
    return [(start * NS - ramp, 0.0), (start * NS, height), ((start + width) * NS, height),
            ((start + width) * NS + ramp, 0.0)]


# Line pulses of each column and the cell that sees them with its node held at 0 V.
# Every other node of the column follows the line at half its level.
LINES = {
    (3, 2): {"A": pulse(5, 2, 3.05)},                            # held 2 ns, blows
    (3, 5): {"B": pulse(5, 5, 2.95) + pulse(20, 0.5, 3.05)},     # held too low or too short
    (12, 0): {"G": pulse(5, 10, 2.95)},                          # held 10 ns just under 3.0 V
    (4, 1): {"B": pulse(5, 3, 3.2)},                             # cell already blown on SLG
    (7, 6): {"G": pulse(5, 2, 3.1), "A": pulse(5, 2, 3.1)},      # two fuses of one cell
    (9, 7): {"B": pulse(5, 5, 3.3)},                             # the fuse that is already blown
    (10, 3): {"G": pulse(5, 2, -3.05)},                          # reversed, blows
}


def run_vectors(lines=LINES):
    time = numpy.unique([t for waves in lines.values() for wave in waves.values() for t, _ in wave] + [0, 40 * NS])
    vectors = {"time": time}
    for column in range(8):
        for fuse in "GBA":
            vectors["v(xdut.sl%s%d)" % (fuse.lower(), column)] = numpy.zeros_like(time)
        for row in range(16):
            vectors["v(xdut.xcol%d.%s)" % (column, NODES[row])] = numpy.zeros_like(time)
    for (row, column), waves in lines.items():
        for fuse, wave in waves.items():
            t, v = zip(*([(0.0, 0.0)] + wave + [(40 * NS, 0.0)]))
            level = numpy.interp(time, t, v)
            vectors["v(xdut.sl%s%d)" % (fuse.lower(), column)] = level
            for other in range(16):
                if other != row:
                    vectors["v(xdut.xcol%d.%s)" % (column, NODES[other])] = level / 2
    return vectors


# BLOW RULE

def test_held_stress_blows_and_short_or_low_stress_does_not(tmp_path, write_raw):
    fuses = pattern.read_pattern(PATTERN)
    path = tmp_path / "program.raw"
    write_raw(path, run_vectors())
    after, doubled = wr.blown_after(fuses, rawfile.read(path), NODES)
    changed = {(row, column): after[row][column] for row in range(16) for column in range(8)
               if after[row][column] != fuses[row][column]}
    assert changed == {(3, 2): "10", (10, 3): "00"}
    assert doubled == [(4, 1), (7, 6)]
    assert fuses[3][2] == "11"


@pytest.mark.parametrize("fuse, code", [("G", "00"), ("B", "01"), ("A", "10")])
def test_each_line_blows_its_own_type(fuse, code):
    fuses = [["11"] * 8 for _ in range(16)]
    after, doubled = wr.blown_after(fuses, run_vectors({(14, 4): {fuse: pulse(5, 2, 3.05)}}), NODES)
    assert after[14][4] == code and doubled == []
    assert sum(row.count("11") for row in after) == 127


def test_threshold_and_hold_are_arguments():
    fuses = [["11"] * 8 for _ in range(16)]
    vectors = run_vectors({(2, 3): {"B": pulse(5, 2, 2.5)}})
    assert wr.blown_after(fuses, vectors, NODES)[0][2][3] == "11"
    assert wr.blown_after(fuses, vectors, NODES, volts=2.4)[0][2][3] == "01"
    assert wr.blown_after(fuses, vectors, NODES, volts=2.4, hold=3 * NS)[0][2][3] == "11"


def test_missing_vector_fails():
    vectors = run_vectors()
    del vectors["v(xdut.slb4)"]
    with pytest.raises(wr.WriteReadError, match="slb4"):
        wr.blown_after(pattern.read_pattern(PATTERN), vectors, NODES)


def test_node_names_come_from_the_column():
    vectors = run_vectors()
    del vectors["v(xdut.xcol2.%s)" % NODES[3]]
    with pytest.raises(wr.WriteReadError, match="n3_cell"):
        wr.blown_after(pattern.read_pattern(PATTERN), vectors, NODES)


# START OF THE READ

def held_levels(cards):
    """Level to which each start card pulls its latch node, by node."""
    levels = {}
    for card in cards:
        name, minus, plus, expression = card.split(None, 3)
        assert name.startswith("bstart") and minus == "0"
        level, probe = expression[len("i=("):].split(")", 1)[0].split("-v(")
        assert probe == plus
        levels[plus] = float(level)
    return levels


def test_output_latch_starts_at_the_complement_of_the_first_word():
    # word 4 of the pattern is 0x5a, and DOUT is the inverse of SAOUT
    cards = wr.complement_start((CASES / "pattern_column.spice").read_text(),
                                pattern.read_pattern(CASES / "readcheck.pat"), CASES / "readcheck.seq", 1.08)
    assert held_levels(cards) == {"xdut.xcol%d.saout" % bit: (1.08 if 0x5a >> bit & 1 else 0.0)
                                  for bit in range(8)}


def test_latch_is_held_until_4_ns_and_let_go_by_5_ns():
    card = wr.complement_start((CASES / "pattern_column.spice").read_text(),
                               pattern.read_pattern(CASES / "readcheck.pat"), CASES / "readcheck.seq", 1.08)[1]
    scale = card.split(")*", 1)[1]
    assert scale == "1m*max(0,min(1,(5n-time)/1n))"
    for time, expected in ((0.0, 1e-3), (4e-9, 1e-3), (4.5e-9, 0.5e-3), (5e-9, 0.0), (40e-9, 0.0)):
        value = eval(scale.replace("1m", "1e-3").replace("5n", "5e-9").replace("1n", "1e-9"),
                     {"max": max, "min": min, "time": time})
        assert value == pytest.approx(expected, abs=1e-12)


def test_blank_array_starts_every_output_at_zero():
    blank = pattern.read_pattern(CASES / "blank.pat")
    cards = wr.complement_start((CASES / "extracted_column.spice").read_text(), blank, CASES / "read.seq", 1.2)
    assert held_levels(cards) == {"xdut.xcol%d.saout" % bit: 1.2 for bit in range(8)}


def test_column_without_the_latch_net_fails():
    text = (CASES / "extracted_column.spice").read_text().replace("SAOUT", "SOUT")
    with pytest.raises(wr.WriteReadError, match="no net SAOUT"):
        wr.complement_start(text, pattern.read_pattern(CASES / "blank.pat"), CASES / "read.seq", 1.2)


# INTENDED PATTERN

def test_intended_pattern_of_two_operations():
    fuses = pattern.read_pattern(PATTERN)
    programs = stim.schedule(CASES / "wr_intended.seq").programs
    goal = wr.intended(fuses, programs)
    assert goal[3] == ["00", "01", "10", "11", "00", "01", "10", "11"]
    assert goal[12] == ["11", "10", "01", "00", "11", "10", "01", "00"]
    assert [goal[row] for row in range(16) if row not in (3, 12)] == [
        fuses[row] for row in range(16) if row not in (3, 12)]
    assert [pattern.word(goal, address) for address in (6, 7, 24, 25)] == [0xaa, 0xcc, 0x55, 0x33]
    assert fuses[3] == ["10", "00", "11", "01", "01", "11", "00", "11"]


def test_main_needs_the_run_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert wr.main(["--pattern", str(PATTERN), "--program", str(CASES / "wr_intended.seq"),
                    "--read", str(CASES / "readcheck.seq")]) == 1
    assert "is not set" in capsys.readouterr().err


# END OF EACH OPERATION

@pytest.mark.parametrize("level, ok", [(0.0, True), (1.2, False)])
def test_busy_must_be_low_at_the_end_of_each_operation(level, ok):
    time = numpy.array([0.0, 10e-6, 20e-6, 30e-6])
    programs = [(1e-6, 3, 0, 11e-6), (12e-6, 12, 0, 22e-6)]
    # BUSY low after the first operation, then at level after the second
    vectors = {"time": time, "v(busy)": numpy.interp(time, [0, 11.5e-6, 12e-6, 30e-6], [1.2, 0.0, level, level])}
    if ok:
        wr.check_done(vectors, programs, 1.2)
    else:
        with pytest.raises(wr.WriteReadError, match="row 12"):
            wr.check_done(vectors, programs, 1.2)


def test_busy_missing_or_run_cut_short_fails():
    time = numpy.array([0.0, 10e-6])
    with pytest.raises(wr.WriteReadError, match="v\\(busy\\)"):
        wr.check_done({"time": time}, [(1e-6, 3, 0, 9e-6)], 1.2)
    with pytest.raises(wr.WriteReadError, match="stopped before"):
        wr.check_done({"time": time, "v(busy)": numpy.zeros(2)}, [(1e-6, 3, 0, 11e-6)], 1.2)


# RERUN

def test_a_try_sets_its_reltol_just_before_the_analysis():
    deck = ["title", ".option reltol=1e-3", ".tran 1n 10n", ".control", "run", ".endc", ".end"]
    tight = wr.tighter(deck, "1e-4")
    assert tight[:2] == deck[:2]
    assert tight[2] == ".option reltol=1e-4"
    assert tight[3:] == deck[2:]
    with pytest.raises(StopIteration):
        wr.tighter(["title", ".end"], "1e-4")


@pytest.mark.parametrize("log, bad", [
    ("Total analysis time", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 8.5e-07", True),
    ("Error: Transient op failed, timestep too small", True),
])
def test_a_timestep_too_small_counts_as_a_stop(log, bad):
    assert wr.stopped(log) is bad


def fake_runs(monkeypatch, tmp_path, logs):
    decks = []

    def fake(workdir, name, deck):
        decks.append((name, deck))
        return 0, logs[len(decks) - 1]
    monkeypatch.setattr(wr, "ngspice", fake)
    monkeypatch.setattr(wr, "harness", lambda *form: "* harness")
    monkeypatch.setenv("PDK_ROOT", "/kits")
    return decks, str(CASES / "wr_read.seq")


def test_the_next_form_runs_after_a_stop(monkeypatch, tmp_path):
    decks, sequence = fake_runs(monkeypatch, tmp_path, ["Timestep too small", "Total analysis time"])
    form = wr.simulate(str(tmp_path), "read", "h.spice", "n.spice", "* array", sequence, ["run"],
                       tries=[("cosim", None), ("cells", "1e-4")])
    assert form == ("cells", "1e-4")
    assert [name for name, _ in decks] == ["read", "read_try2"]
    first, second = decks[0][1], decks[1][1]
    assert any("otp_seq_cosim" in line for line in first)
    assert not any("stdcell" in line for line in first)
    assert any("sg13g2_stdcell" in line for line in second)
    assert ".option reltol=1e-4" in second and ".option reltol=1e-4" not in first


def test_a_stop_in_every_form_fails(monkeypatch, tmp_path):
    decks, sequence = fake_runs(monkeypatch, tmp_path, ["Timestep too small"] * 2)
    with pytest.raises(wr.WriteReadError, match="every try stopped"):
        wr.simulate(str(tmp_path), "read", "h.spice", "n.spice", "* array", sequence, ["run"],
                    tries=[("cosim", None), ("cells", None)])
    assert len(decks) == 2


def test_the_first_form_that_ends_is_kept(monkeypatch, tmp_path):
    decks, sequence = fake_runs(monkeypatch, tmp_path, ["Total analysis time"])
    assert wr.simulate(str(tmp_path), "p", "h.spice", "n.spice", "* a", sequence, ["run"]) == ("cosim", None)
    assert len(decks) == 1


# READ BENCH

def test_read_bench_needs_the_run_settings(monkeypatch):
    import readrun
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert readrun.main(["--pattern", str(CASES / "read.pat"), "--sequence", str(CASES / "read.seq")]) == 1


def test_read_bench_fails_when_every_try_stops(monkeypatch, tmp_path):
    import readrun
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "pattern_column.spice").read_text())
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", "1.2"), ("PDK_ROOT", "/kits")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(wr, "ngspice", lambda workdir, name, deck: (0, "Timestep too small"))
    monkeypatch.setattr(wr, "harness", lambda *form: "* harness")
    assert readrun.main(["--pattern", str(CASES / "read.pat"), "--sequence", str(CASES / "read.seq")]) == 1
    assert not (tmp_path / "read.txt").exists()


def test_kit_cell_form_runs_without_klu(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    cosim, cells = wr.harness("cosim"), wr.harness("cells")
    option = [line for line in cosim.splitlines() if line.startswith(".option")]
    assert len(option) == 1 and " klu " in option[0]
    assert option[0].replace(" klu ", " ") in cells.splitlines()
    assert " klu " not in cells


def test_harness_includes_from_the_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "harness.spice").write_text("* harness\n.include spice/hulotp.spice\n"
                                                      ".option method=gear klu reltol=1e-3\n")
    monkeypatch.setattr(wr, "ROOT", str(tmp_path))
    for form in ("cosim", "cells"):
        assert ".include %s/spice/hulotp.spice" % tmp_path in wr.harness(form).splitlines()


def test_harness_without_its_klu_option_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "harness.spice").write_text("* harness\n.option method=gear reltol=1e-3\n")
    monkeypatch.setattr(wr, "ROOT", str(tmp_path))
    with pytest.raises(wr.WriteReadError, match="no single option line with klu"):
        wr.harness("cells")
