import re
import shutil
import subprocess
from pathlib import Path

import pytest

import stim

CASES = Path(__file__).resolve().parent / "cases"
SEQUENCE = CASES / "stim.seq"
NS = 1e-9


def sequence(tmp_path, text, name="case.seq"):
    path = tmp_path / name
    path.write_text(text)
    return path


def pwl_times(text):
    """Time points of each PWL source in a stimulus file, by source name."""
    found = {}
    for name, body in re.findall(r"^(VS\w+) \S+ 0 PWL\((.*?)\)", text.replace("\n+", " "), re.M | re.S):
        words = body.split()
        found[name] = [float(word) for word in words[0::2]]
    return found


# PARSING

def test_operations_of_the_case():
    assert stim.parse(SEQUENCE) == [
        ("clock", 100e6), ("reset", 2), ("idle", pytest.approx(15e-9)), ("mark", "t_ready"), ("read", 5),
        ("program", 3, 0xff, 4), ("idle", pytest.approx(10e-9))]


def test_numbers_take_spice_suffixes(tmp_path):
    ops = stim.parse(sequence(tmp_path, "clock 200meg\nidle 1.5u\nidle 20n\nclock stop\nprogram 0x3 0x2492\n"))
    assert ops == [("clock", 200e6), ("idle", pytest.approx(1.5e-6)), ("idle", pytest.approx(20e-9)),
                   ("clock", 0.0), ("program", 3, 0x2492, stim.PROGRAM_CYCLES)]


@pytest.mark.parametrize("text", [
    "jump 4\n", "read\n", "read 32\n", "read -1\n", "read x\n", "clock\n", "clock -5meg\n",
    "clock 10meg 20meg\n", "program 16 0x0\n", "program 3 0x10000\n", "program 3\n",
    "mark 2nd\n", "idle\n", "# nothing\n",
])
def test_garbled_sequence_fails(tmp_path, text):
    with pytest.raises(stim.StimulusError):
        stim.parse(sequence(tmp_path, text))


def test_error_names_the_line(tmp_path):
    with pytest.raises(stim.StimulusError, match=r"case.seq:3: unknown operation 'jump 4'"):
        stim.parse(sequence(tmp_path, "clock 10meg\n\njump 4\n"))


@pytest.mark.parametrize("text, message", [
    ("read 3\n", "clock is stopped"),
    ("clock 10meg\nclock stop\nprogram 1 0x0\n", "clock is stopped"),
    ("clock 10meg\nmark a\nmark a\n", "given twice"),
])
def test_impossible_schedule_fails(tmp_path, text, message):
    with pytest.raises(stim.StimulusError, match=message):
        stim.schedule(sequence(tmp_path, text))


def test_main_fails_on_bad_or_missing_sequence(tmp_path, capsys):
    out = tmp_path / "stim.spice"
    assert stim.main([str(sequence(tmp_path, "clock 10meg\nwait 5n\n")), "--out", str(out)]) == 1
    assert "unknown operation" in capsys.readouterr().err
    assert stim.main([str(tmp_path / "none.seq"), "--out", str(out)]) == 1
    assert not out.exists()


# SCHEDULE

def test_clock_edges_reads_programs_and_marks():
    plan = stim.schedule(SEQUENCE)
    # reset ticks at 2 and 12 ns, idle from 26 ns, read from 41 ns, program from 101 ns
    edges = [7, 17, 31, 46, 56, 66, 76, 86, 96, 106, 116, 126, 136, 146]
    assert plan.edges == pytest.approx([t * NS for t in edges])
    assert plan.marks == {"t_ready": pytest.approx(41 * NS)}
    assert len(plan.reads) == 1
    assert plan.reads[0] == (pytest.approx(46 * NS), 5, pytest.approx(10 * NS))
    assert plan.programs == [(pytest.approx(106 * NS), 3, 0xff, pytest.approx(141 * NS))]
    assert plan.end == pytest.approx(153 * NS)


def test_request_is_set_up_a_quarter_period_before_the_edge():
    plan = stim.schedule(SEQUENCE)
    assert plan.points["READ"][1:] == [(pytest.approx(43.5 * NS), 0), (pytest.approx(43.6 * NS), 1),
                                       (pytest.approx(48.5 * NS), 1), (pytest.approx(48.6 * NS), 0)]
    # word 5 is A0 and A2, row 3 is A1 and A2
    assert [v for _, v in plan.points["A0"]] == [0, 0, 1, 1, 0]
    assert [v for _, v in plan.points["A1"]] == [0, 0, 1]
    assert [v for _, v in plan.points["A2"]] == [0, 0, 1]
    assert plan.points["A1"][1][0] == pytest.approx(103.5 * NS)
    assert plan.points["PGM"][1:3] == [(pytest.approx(103.5 * NS), 0), (pytest.approx(103.6 * NS), 1)]
    assert [v for _, v in plan.points["DIN7"]] == [0, 0, 1]
    assert plan.points["DIN8"] == [(0.0, 0)]
    assert plan.points["RSTB"] == [(0.0, 0), (pytest.approx(24 * NS), 0), (pytest.approx(24.1 * NS), 1)]


def test_back_to_back_reads_are_six_cycles_apart(tmp_path):
    plan = stim.schedule(sequence(tmp_path, "clock 200meg\nreset 1\nread 1\nread 30\nread 2\n"))
    edges = [edge for edge, _, _ in plan.reads]
    assert [b - a for a, b in zip(edges, edges[1:])] == pytest.approx([30 * NS, 30 * NS])
    assert [address for _, address, _ in plan.reads] == [1, 30, 2]


def test_program_lasts_its_cycles(tmp_path):
    plan = stim.schedule(sequence(tmp_path, "clock 10meg\nreset 1\nprogram 5 0x2492\n"))
    edge, row, data, end = plan.programs[0]
    assert (row, data) == (5, 0x2492)
    assert end - edge == pytest.approx((stim.PROGRAM_CYCLES - 0.5) * 100 * NS)


# STIMULUS TEXT

def test_stimulus_text():
    text = stim.schedule(SEQUENCE).spice()
    assert ".param tstop=1.53e-07" in text.splitlines()
    assert ".param t_ready=4.1e-08" in text.splitlines()
    assert ".csparam t_ready=4.1e-08" in text.splitlines()
    assert "RSREAD s_read READ 500" in text.splitlines()
    times = pwl_times(text)
    assert sorted(times) == sorted("VS" + name for name in stim.INPUTS)
    assert times["VSREAD"] == pytest.approx([t * NS for t in [0, 43.5, 43.6, 48.5, 48.6, 153]])


def test_long_run_keeps_every_edge(tmp_path):
    # an edge 100 us into the run needs more than six digits
    path = sequence(tmp_path, "clock 10meg\nreset 2\nidle 120u\nread 3\nprogram 2 0x1 3\nidle 10n\n")
    plan = stim.schedule(path)
    for name, times in pwl_times(plan.spice()).items():
        assert all(b > a for a, b in zip(times, times[1:])), name
    read = pwl_times(plan.spice())["VSREAD"]
    assert read[2] - read[1] == pytest.approx(stim.EDGE, rel=1e-6)
    assert read[1] == pytest.approx(plan.reads[0][0] - 25 * NS, abs=1e-15)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_ngspice_sees_the_schedule(tmp_path):
    (tmp_path / "stim.spice").write_text(stim.schedule(SEQUENCE).spice())
    # a measure named like a node would hide that node from the measures after it
    probes = {"t_clk1": "v(clk)=0.6 rise=1", "t_clk3": "v(clk)=0.6 rise=3", "t_clkfall2": "v(clk)=0.6 fall=2",
              "t_read": "v(read)=0.6 rise=1", "t_readfall": "v(read)=0.6 fall=1", "t_a0": "v(a0)=0.6 fall=1",
              "t_rstb": "v(rstb)=0.6 rise=1", "t_din7": "v(din7)=0.6 rise=1"}
    deck = ["stimulus check", ".param vdd=1.2", ".include stim.spice", ".control", "tran 10p 153n"]
    deck += ["meas tran %s when %s" % (name, probe) for name, probe in probes.items()]
    deck += ['echo "%s = $&%s"' % (name, name) for name in probes] + [".endc", ".end"]
    (tmp_path / "stim.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "stim.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "non-increasing" not in run.stdout + run.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    expected = {"t_clk1": 7, "t_clk3": 31, "t_clkfall2": 22, "t_read": 43.55, "t_readfall": 48.55,
                "t_a0": 103.55, "t_rstb": 24.05, "t_din7": 103.55}
    for name, time in expected.items():
        assert float(found[name]) == pytest.approx(time * NS, abs=1e-12), name


# HELD READ

def test_held_read_keeps_read_high_for_its_duration(tmp_path):
    plan = stim.schedule(sequence(tmp_path, "clock 200meg\nreset 1\nreadhold 6 100n\nidle 10n\n"))
    start, address, stop = plan.holds[0]
    assert address == 6
    assert stop - start == pytest.approx(100 * NS - 1.25 * NS, abs=5 * NS)
    read = plan.points["READ"]
    assert [level for _, level in read] == [0, 0, 1, 1, 0]
    assert read[2][0] == pytest.approx(start + stim.EDGE) and read[3][0] == pytest.approx(stop)
    assert [level for _, level in plan.points["A1"]] == [0, 0, 1] and plan.points["A0"] == [(0.0, 0)]


@pytest.mark.parametrize("text", ["readhold 32 10n\n", "readhold 3\n", "readhold x 10n\n"])
def test_garbled_held_read_fails(tmp_path, text):
    with pytest.raises(stim.StimulusError):
        stim.parse(sequence(tmp_path, "clock 200meg\n" + text))
