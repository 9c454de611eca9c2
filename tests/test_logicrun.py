import pytest

import logicrun

BENCH_LOG = ("FAIL 4907.600 short: BL0 is driven two ways\n"
             "FAIL 4907.600 sink: sink of column 0 on with its BL pass or precharge on\n"
             "RESULT failures=2 checks=3094 model_failures=2 model_checks=211304\n")
RESET_LOG = "UNKNOWN 1.300 rstb_fell: BLPRE is x\nRESULT reset_unknowns=1 checks=96\n"


# KNOWN ANSWERS

def test_bench_failures_are_counted():
    count, items = logicrun.parse(BENCH_LOG, "bench")
    assert count == 2
    assert items[1].startswith("FAIL 4907.600 sink:")


def test_clean_bench_reads_zero():
    assert logicrun.parse("RESULT failures=0 checks=10 model_failures=0 model_checks=5\n", "bench") == (0, [])


def test_reset_unknowns_are_counted():
    assert logicrun.parse(RESET_LOG, "reset")[0] == 1


def test_reset_test_finds_a_flip_flop_without_reset(monkeypatch, tmp_path):
    monkeypatch.setitem(logicrun.DESIGNS, "rtl", "tests/cases/logic_seq_noreset.sv")
    count, items = logicrun.parse(logicrun.compile_run(str(tmp_path), "reset", "rtl"), "reset")
    assert count == 1
    assert items == ["UNKNOWN 1.300 rstb_fell: BLPRE is x"]


# GARBLED AND CUT-OFF LOGS

@pytest.mark.parametrize("log", [
    "",
    "FAIL 4907.600 short: BL0 is driven two ways\n",
    BENCH_LOG.replace("RESULT failures=2", "RESULT failures=3"),
    BENCH_LOG.replace("RESULT failures=2", "RESULT failures=1"),
    BENCH_LOG.replace("FAIL 4907.600 sink", "FAIL 4907.6 sink"),
    BENCH_LOG.replace("short:", "short"),
    "VCD info: dumpfile waves.vcd opened for output.\n" + BENCH_LOG,
    BENCH_LOG + "FAIL 4907.600 short: BL1 is driven two ways\n",
    BENCH_LOG + BENCH_LOG,
    "RESULT failures=0 checks=0 model_failures=0 model_checks=5\n",
    "RESULT failures=0 checks=10 model_failures=0 model_checks=0\n",
    "RESULT failures=0 checks=10\n",
])
def test_garbled_bench_log_fails(log):
    with pytest.raises(logicrun.LogicError):
        logicrun.parse(log, "bench")


def test_bench_result_does_not_pass_for_reset():
    with pytest.raises(logicrun.LogicError):
        logicrun.parse("RESULT failures=0 checks=10 model_failures=0 model_checks=5\n", "reset")


def test_reset_log_with_bench_lines_fails():
    with pytest.raises(logicrun.LogicError):
        logicrun.parse("FAIL 1.300 reset: x\n" + RESET_LOG, "reset")


# RUNS THAT CANNOT RUN

def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logicrun.main([]) != 0
    assert capsys.readouterr().out == ""


def test_source_that_does_not_compile_fails(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module otp_seq (input wire CLK\n")
    monkeypatch.setitem(logicrun.DESIGNS, "rtl", str(broken))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logicrun.main(["--designs", "rtl"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "iverilog failed" in err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(logicrun.DESIGNS, "gates", str(tmp_path / "none.v"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logicrun.main(["--designs", "gates"]) == 1
    assert capsys.readouterr().out == ""


def test_unknown_design_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logicrun.main(["--designs", "nokit"]) == 1


def test_cut_off_run_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicrun, "compile_run", lambda *args: "FAIL 1.000 watchdog: no end\n")
    assert logicrun.main(["--designs", "rtl"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "did not reach its end" in err
