from pathlib import Path

import pytest

import deckrun
import savelist
import stim
import wr

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ["hulotp bench", ".option reltol=1e-4", ".tran 1n {tstop}", ".control", "run",
        'echo "avg_ua = $&avg_ua"', 'echo "idle_ua = $&idle_ua"', ".endc", ".end"]


def settings(monkeypatch, tmp_path, netlist=CASES / "extracted_column.spice"):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "1.2"), ("PDK_ROOT", "/kits")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(wr, "harness", lambda *form: "* harness\n.include %s/spice/hulotp.spice" % ROOT)


def fake_ngspice(monkeypatch, log, code=0):
    decks = []

    def fake(workdir, name, deck):
        decks.append((name, deck))
        return code, log
    monkeypatch.setattr(wr, "ngspice", fake)
    return decks


def bench(tmp_path, lines=DECK):
    path = tmp_path / "iread.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, deck, *extra):
    code = deckrun.main([str(deck), "--pattern", str(CASES / "read.pat"), "--sequence",
                         str(CASES / "iread.seq")] + list(extra))
    out, err = capsys.readouterr()
    return code, out, err


LOG = "Circuit: hulotp bench\nseg0                =  3.47e-06 from=  1e-07 to=  2e-07\navg_ua = 8.35\nidle_ua = 2.26\n"


# KNOWN ANSWERS

def test_echoed_figures_are_printed_and_nothing_else(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, LOG)
    code, out, err = run(capsys, bench(tmp_path))
    assert code == 0, err
    assert out.splitlines() == ["avg_ua = 8.35", "idle_ua = 2.26"]


def test_deck_holds_the_column_array_and_inputs_in_order(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    decks = fake_ngspice(monkeypatch, LOG)
    code, out, err = run(capsys, bench(tmp_path), "--sequencer", "cells")
    assert code == 0, err
    name, deck = decks[0]
    assert name == "iread"
    includes = [line.split()[1] for line in "\n".join(deck).splitlines() if line.startswith(".include")]
    assert includes[:3] == [str(tmp_path / "header.spice"), str(CASES / "extracted_column.spice"),
                            "%s/spice/hulotp.spice" % ROOT]
    assert includes[3].endswith("build/seq/otp_seq.spice")
    assert includes[4] == "/kits/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert includes[5:] == [str(tmp_path / "iread_array.spice"), str(tmp_path / "iread_stim.spice")]
    assert deck[0] == "hulotp bench" and deck[-len(DECK) + 1:] == DECK[1:]
    array = (tmp_path / "iread_array.spice").read_text()
    assert array.count("RFUSE") == 96 and "\nX13 SAOUT SAENB SAP VDD sg13_lv_pmos" in array
    assert ".param tstop=" in (tmp_path / "iread_stim.spice").read_text()


def test_reltol_goes_just_before_the_analysis(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    decks = fake_ngspice(monkeypatch, LOG)
    assert run(capsys, bench(tmp_path), "--reltol", "3e-4")[0] == 0
    deck = decks[0][1]
    at = deck.index(".tran 1n {tstop}")
    assert deck[at - 1] == ".option reltol=3e-4" and deck[at - 2] == ".option reltol=1e-4"


def test_program_check_takes_its_save_list_from_the_simulated_netlist(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    decks = fake_ngspice(monkeypatch, "Circuit: program\n")
    calls = []

    def fake_savelist(argv):
        calls.append(argv)
        Path(argv[argv.index("--out") + 1]).write_text("* saves\n")
        return 0
    monkeypatch.setattr(savelist, "main", fake_savelist)
    monkeypatch.setattr(deckrun.progcheck, "main", lambda argv: calls.append(argv) or 0)
    program = bench(tmp_path, ["hulotp program", ".tran 10n {tstop}", ".control", "run", "write program.raw",
                               ".endc", ".end"])
    code, out, err = run(capsys, program, "--program-check")
    assert code == 0, err
    inputs = calls[0][:calls[0].index("--harness")]
    assert inputs[1] == str(CASES / "extracted_column.spice")
    assert inputs[2].endswith("build/seq/otp_seq_cosim.spice")
    assert inputs[-1] == str(tmp_path / "iread_array.spice")
    assert ".include %s" % (tmp_path / "iread_save.spice") in decks[0][1]
    assert calls[1][calls[1].index("--raw") + 1] == str(tmp_path / "program.raw")


# BAD RUNS AND INPUT

@pytest.mark.parametrize("log, code, message", [
    ("avg_ua = 8.35\n", 0, "printed no idle_ua"),
    (LOG.replace("2.26", "nan"), 0, "printed nan for idle_ua"),
    (LOG.replace("2.26", "2.2.6"), 0, "printed 2.2.6 for idle_ua"),
    (LOG + "Error: no such vector q0\n", 0, "no such vector"),
    (LOG + "doAnalyses: TRAN:  Timestep too small\n", 0, "timestep too small"),
    (LOG, 1, "exited with 1"),
])
def test_failed_run_fails(monkeypatch, tmp_path, capsys, log, code, message):
    settings(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, log, code)
    result, out, err = run(capsys, bench(tmp_path))
    assert result == 1 and message in err
    assert out == ""


def sequence_of_logs(monkeypatch, *logs):
    decks, answers = [], list(logs)

    def fake(workdir, name, deck):
        decks.append(deck)
        return 0, answers.pop(0)
    monkeypatch.setattr(wr, "ngspice", fake)
    return decks


STOP = "doAnalyses: TRAN:  Timestep too small; time = 1.147e-05\n"


def test_stopped_run_runs_again_at_the_retry_tolerance(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    decks = sequence_of_logs(monkeypatch, STOP, LOG)
    code, out, err = run(capsys, bench(tmp_path), "--retry-reltol", "3e-4")
    assert code == 0, err
    assert len(decks) == 2
    assert ".option reltol=3e-4" not in decks[0] and ".option reltol=3e-4" in decks[1]
    assert out.splitlines() == ["avg_ua = 8.35", "idle_ua = 2.26"]


def test_stop_without_retry_or_on_the_retry_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    decks = sequence_of_logs(monkeypatch, STOP)
    code, _, err = run(capsys, bench(tmp_path))
    assert code == 1 and len(decks) == 1 and "timestep too small" in err
    decks = sequence_of_logs(monkeypatch, STOP, STOP)
    code, _, err = run(capsys, bench(tmp_path), "--retry-reltol", "3e-4")
    assert code == 1 and len(decks) == 2 and "timestep too small" in err


def test_finished_run_is_not_run_again(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    decks = sequence_of_logs(monkeypatch, LOG)
    code, _, err = run(capsys, bench(tmp_path), "--retry-reltol", "3e-4")
    assert code == 0 and len(decks) == 1, err


def test_garbled_column_fails_before_any_run(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path, netlist=CASES / "extracted_column_garbled.spice")
    decks = fake_ngspice(monkeypatch, LOG)
    code, out, err = run(capsys, bench(tmp_path))
    assert code == 1 and "row 9 of otp_column has 0 fuses on SLB" in err
    assert decks == []


def test_deck_that_echoes_nothing_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, LOG)
    code, out, err = run(capsys, bench(tmp_path, DECK[:5] + DECK[7:]))
    assert code == 1 and "echoes no figure" in err


def test_missing_settings_or_deck_fail(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert run(capsys, bench(tmp_path))[0] == 1
    settings(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, LOG)
    code, out, err = run(capsys, tmp_path / "none.sp")
    assert code == 1 and "none.sp" in err


# WHOLE READ-CURRENT RUN

def test_whole_read_current_run_spans_four_reads_1us_apart():
    plan = stim.schedule(CASES / "iread_full.seq")
    starts = [plan.marks["s%d" % k] for k in range(5)]
    assert [b - a for a, b in zip(starts, starts[1:])] == pytest.approx([1e-6] * 4, abs=1e-12)
    assert [plan.marks["q%d" % k] - starts[k] for k in range(4)] == pytest.approx([100e-9] * 4, abs=1e-12)
    assert [edge for edge, _, _ in plan.reads] == pytest.approx([s + 2.5e-9 for s in starts[:4]], abs=1e-12)
    deck = (ROOT / "benches" / "iread_full.sp").read_text()
    assert "avg isup from=$&s0 to=$&s4" in deck
    assert deckrun.echoed(deck.splitlines()) == ["avg_ua", "vppe_ua", "idle_ua"]
