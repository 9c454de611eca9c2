from pathlib import Path

import numpy
import pytest

import readcheck
import stim

CASES = Path(__file__).resolve().parent / "cases"
PATTERN = CASES / "readcheck.pat"
SEQUENCE = CASES / "readcheck.seq"
VDD = 1.2
NS = 1e-9

# Crossing times of the DOUT bits after the READ 50 % edge, in ns, for word 4 (0x5a from its
# complement 0xa5, where the bench starts the output latch) and then word 3 (0xa5). The slowest
# bit is in the second read, then in the first.
SLOW_SECOND = ({0: 20.5, 1: 24.0, 2: 21.5, 3: 22.0, 4: 21.0, 5: 22.5, 6: 20.0, 7: 23.0},
               {0: 23.0, 1: 21.0, 2: 21.0, 3: 21.0, 4: 21.0, 5: 21.0, 6: 21.0, 7: 25.5})
SLOW_FIRST = ({0: 20.5, 1: 25.5, 2: 21.5, 3: 22.0, 4: 21.0, 5: 22.5, 6: 20.0, 7: 23.0},
              {0: 23.0, 1: 21.0, 2: 21.0, 3: 21.0, 4: 21.0, 5: 21.0, 6: 21.0, 7: 24.0})


def requests():
    plan = stim.schedule(SEQUENCE)
    return [edge - 1.2 * NS for edge, _, _ in plan.reads], plan


def data_file(path, crossings, glitches=(), stop=None, start=0xa5):
    """wrdata file of READ, BUSY and DOUT0 to DOUT7. crossings holds, for each read, the bits
    that toggle and when (ns after READ), glitches holds (bit, rise, fall) in absolute ns, and
    start the word on DOUT before the first read."""
    starts, plan = requests()
    stop = plan.end if stop is None else stop
    corners = {"READ": [(t, VDD * level) for t, level in plan.points["READ"]] + [(plan.end, 0.0)],
               "BUSY": [(0.0, 0.0)]}
    for edge, _, _ in plan.reads:
        corners["BUSY"] += [(edge, 0.0), (edge + 0.1 * NS, VDD), (edge + 25 * NS, VDD), (edge + 25.1 * NS, 0.0)]
    corners["BUSY"].append((plan.end, 0.0))
    for bit in range(8):
        level = VDD * (start >> bit & 1)
        points = [(0.0, level)]
        toggles = sorted(start + when * NS for start, read in zip(starts, crossings)
                         for b, when in read.items() if b == bit)
        for b, rise, fall in glitches:
            if b == bit:
                toggles = sorted(toggles + [rise * NS, fall * NS])
        for when in toggles:
            points += [(when - 0.1 * NS, level), (when + 0.1 * NS, VDD - level)]
            level = VDD - level
        corners["DOUT%d" % bit] = points + [(plan.end, level)]
    time = numpy.unique(numpy.concatenate([[t for t, _ in p] for p in corners.values()]))
    time = time[time <= stop]
    columns = []
    for name in readcheck.SIGNALS:
        t, v = zip(*corners[name])
        columns += [time, numpy.interp(time, t, v)]
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.12e")
    return path


def run(capsys, data, *extra, pattern=PATTERN, sequence=SEQUENCE):
    argv = ["--data", str(data), "--pattern", str(pattern), "--sequence", str(sequence)] + list(extra)
    code = readcheck.main(argv)
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, err


# KNOWN ANSWERS

@pytest.mark.parametrize("crossings", [SLOW_SECOND, SLOW_FIRST], ids=["slow_second", "slow_first"])
def test_access_is_the_slowest_bit_of_any_read(tmp_path, capsys, crossings):
    code, figures, err = run(capsys, data_file(tmp_path / "read.txt", crossings), "--vdd", str(VDD))
    assert code == 0, err
    assert figures == {"bit_errors": 0, "reads": 2, "access_ns": pytest.approx(25.5, abs=1e-3)}


def test_vdd_from_the_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code, figures, err = run(capsys, data_file(tmp_path / "read.txt", SLOW_SECOND))
    assert code == 0, err
    assert figures["access_ns"] == pytest.approx(25.5, abs=1e-3)


def test_wrong_bit_is_an_error_and_not_an_access(tmp_path, capsys):
    first, second = SLOW_SECOND
    second = {bit: when for bit, when in second.items() if bit not in (5, 7)}
    code, figures, err = run(capsys, data_file(tmp_path / "read.txt", (first, second)), "--vdd", str(VDD))
    assert code == 0, err
    assert figures == {"bit_errors": 2, "reads": 2, "access_ns": pytest.approx(24.0, abs=1e-3)}


def test_glitch_on_a_steady_bit_counts_until_it_settles(tmp_path, capsys):
    starts, _ = requests()
    glitch = (2, starts[0] / NS + 15.0, starts[0] / NS + 26.0)
    path = data_file(tmp_path / "read.txt", SLOW_SECOND, glitches=[glitch])
    code, figures, err = run(capsys, path, "--vdd", str(VDD))
    assert code == 0, err
    assert figures == {"bit_errors": 0, "reads": 2, "access_ns": pytest.approx(26.0, abs=1e-3)}


def test_change_after_the_latch_belongs_to_no_read(tmp_path, capsys):
    # bit 2 of word 3 rises 1 ns before its READ, after word 4 was latched
    starts, plan = requests()
    first, second = SLOW_SECOND
    second = {bit: when for bit, when in second.items() if bit != 2}
    path = data_file(tmp_path / "read.txt", (first, second),
                     glitches=[(2, (starts[1] - 1 * NS) / NS, (plan.end - 2 * NS) / NS)])
    code, figures, err = run(capsys, path, "--vdd", str(VDD))
    assert code == 0, err
    assert figures == {"bit_errors": 0, "reads": 2, "access_ns": pytest.approx(25.5, abs=1e-3)}


# BAD INPUT

def test_missing_column(tmp_path, capsys):
    path = data_file(tmp_path / "read.txt", SLOW_SECOND)
    table = numpy.loadtxt(path)
    numpy.savetxt(path, table[:, :-2])
    code, figures, err = run(capsys, path, "--vdd", str(VDD))
    assert code == 1 and "expected 20 columns, found 18" in err


def test_garbled_data(tmp_path, capsys):
    path = data_file(tmp_path / "read.txt", SLOW_SECOND)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run(capsys, path, "--vdd", str(VDD))
    assert code == 1 and "read.txt" in err


def test_missing_data_file(tmp_path, capsys):
    code, figures, err = run(capsys, tmp_path / "none.txt", "--vdd", str(VDD))
    assert code == 1 and "none.txt" in err


def test_time_running_backwards(tmp_path, capsys):
    path = data_file(tmp_path / "read.txt", SLOW_SECOND)
    table = numpy.loadtxt(path)
    table[[3, 4]] = table[[4, 3]]
    numpy.savetxt(path, table)
    code, figures, err = run(capsys, path, "--vdd", str(VDD))
    assert code == 1 and "backwards" in err


def test_run_ending_before_the_latch(tmp_path, capsys):
    starts, _ = requests()
    path = data_file(tmp_path / "read.txt", SLOW_SECOND, stop=starts[1] + 27 * NS)
    code, figures, err = run(capsys, path, "--vdd", str(VDD))
    assert code == 1 and "ends before the read of word 3" in err


def test_no_vdd(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code, figures, err = run(capsys, data_file(tmp_path / "read.txt", SLOW_SECOND))
    assert code == 1 and "SIGNOFF_VDD" in err


def test_sequence_without_a_read(tmp_path, capsys):
    sequence = tmp_path / "none.seq"
    sequence.write_text("clock 200meg\nreset 2\nidle 100n\n")
    code, figures, err = run(capsys, data_file(tmp_path / "read.txt", SLOW_SECOND), "--vdd", str(VDD),
                             sequence=sequence)
    assert code == 1 and "no read" in err


def test_garbled_pattern(tmp_path, capsys):
    pattern = tmp_path / "bad.pat"
    text = PATTERN.read_text()
    pattern.write_text(text.replace("row 2:  00 11 10 01 11 10 01 00", "row 2:  00 11 10 01 11 10 01"))
    code, figures, err = run(capsys, data_file(tmp_path / "read.txt", SLOW_SECOND), "--vdd", str(VDD),
                             pattern=pattern)
    assert code == 1 and "need 8 codes" in err


# BLANK ARRAY

def test_blank_array_is_timed_from_the_complement(tmp_path, capsys):
    # every word is 0xff, and the output latch starts at 0x00
    first = {bit: 20.0 + 0.25 * bit for bit in range(8)}
    path = data_file(tmp_path / "read.txt", (first, {}), start=0x00)
    code, figures, err = run(capsys, path, "--vdd", str(VDD), pattern=CASES / "blank.pat")
    assert code == 0, err
    assert figures == {"bit_errors": 0, "reads": 2, "access_ns": pytest.approx(21.75, abs=1e-3)}


def test_output_not_at_the_complement_fails_after_the_bit_errors(tmp_path, capsys):
    path = data_file(tmp_path / "read.txt", ({}, {}), start=0xff)
    code, figures, err = run(capsys, path, "--vdd", str(VDD), pattern=CASES / "blank.pat")
    assert code == 1
    assert figures == {"bit_errors": 0, "reads": 2}
    assert "DOUT0,1,2,3,4,5,6,7 did not start at the complement" in err


def test_one_bit_not_at_the_complement_fails(tmp_path, capsys):
    first = {bit: 20.0 for bit in range(8) if bit != 6}
    path = data_file(tmp_path / "read.txt", (first, {}), start=0x40)
    code, figures, err = run(capsys, path, "--vdd", str(VDD), pattern=CASES / "blank.pat")
    assert code == 1 and "DOUT6 did not start" in err


def test_no_bit_changes(tmp_path, capsys, monkeypatch):
    # reached only if the start state were not checked
    monkeypatch.setattr(readcheck, "start_state", lambda *args: [])
    path = data_file(tmp_path / "read.txt", ({}, {}), start=0xff)
    code, figures, err = run(capsys, path, "--vdd", str(VDD), pattern=CASES / "blank.pat")
    assert code == 1
    assert figures == {"bit_errors": 0, "reads": 2}
    assert "no access time" in err
