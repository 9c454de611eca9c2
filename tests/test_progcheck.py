import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

import flatten
import pattern
import progcheck
import rawfile
import savelist
import stim

CASES = Path(__file__).resolve().parent / "cases"
PATTERN = CASES / "progcheck.pat"
SEQUENCE = CASES / "progcheck.seq"
TOP = CASES / "progcheck_top.spice"
HARNESS = CASES / "progcheck_harness.spice"
COLUMN = CASES / "pattern_column.spice"
VDD = 1.2
NS = 1e-9
PERIOD = 100 * NS
TARGETS = [(5, 0), (5, 1), (5, 2)]
PROGRAMMING = range(4)


def trapezoid(start, stop, height, ramp=0.1 * NS):
    return [start - ramp, start, stop, stop + ramp], [0.0, height, height, 0.0]


def timing(sequence=SEQUENCE):
    """Edge, end and the S3, S4 and S5 starts of the four sub-pulses."""
    plan = stim.schedule(sequence)
    edge, row, data, end = plan.programs[0]
    s3 = [edge + (8 + 24 * k) * PERIOD for k in range(4)]
    s4 = [t + PERIOD for t in s3]
    s5 = [t + 16 * PERIOD for t in s4]
    return plan, edge, end, s3, s4, s5


def node(row, column):
    return "xdut.xcol%d.xr%d_node" % (column, row)


def bench_waves(order="first", sequence=SEQUENCE):
    """Base level and pulses of every planted net. Values swap between the two orders."""
    plan, edge, end, s3, s4, s5 = timing(sequence)
    low, high = (0, 1) if order == "first" else (1, 0)
    waves = {}

    def add(net, start, stop, height, ramp=0.1 * NS):
        waves.setdefault(net, [0.0, []])[1].append(trapezoid(start, stop, height, ramp))

    # supplies and controls
    waves["vdd"] = [VDD, []]
    waves["vppe"] = [3.3, []]
    for k in range(4):
        add("xdut.sink", s4[k], s5[k] + PERIOD, VDD)
        add("xdut.slhi", s3[k], s5[k], VDD)
    add("busy", edge, edge + 110 * PERIOD, VDD)

    # all word lines on in P2 and in each S6, off from each S1
    s1 = [t - 2 * PERIOD for t in s3]
    add("xdut.allwl", s1[0] - 4 * PERIOD, s1[0], VDD)
    for k in range(1, 4):
        add("xdut.allwl", s5[k - 1] + 3 * PERIOD, s1[k], VDD)
    add("xdut.allwl", s5[3] + 3 * PERIOD, s5[3] + 5 * PERIOD, VDD)

    # the programming lines rise in S3 and every other node of their columns sits at VI
    for column, fuse in zip(PROGRAMMING, "gbag"):
        for k in range(4):
            add("xdut.sl%s%d" % (fuse, column), s3[k] + 1 * NS, s5[k], 3.3, ramp=1 * NS)
        for row in range(16):
            waves[node(row, column)] = [1.65, []]

    # selected nodes fall to 0 V from 10 ns before each sink pulse to 20 ns into it
    for row, column in TARGETS:
        for k in range(4):
            add(node(row, column), s4[k] + 20 * NS, s5[k], -1.65, ramp=30 * NS)
    dips = [(node(5, 0), s4[0] + 5 * PERIOD), (node(5, 2), s4[3] + 10 * PERIOD)]
    add(dips[low][0], dips[low][1], dips[low][1] + 2 * NS, 0.18)
    add(dips[high][0], dips[high][1], dips[high][1] + 2 * NS, 0.12)
    add(node(5, 1), s4[1] + 6 * PERIOD, s4[1] + 6 * PERIOD + 0.5 * NS, 0.4)

    # unselected fuses of columns that take no part, and one stress before the operation
    stressed = [(node(2, 6), edge + 30 * PERIOD), (node(13, 4), edge + 50 * PERIOD)]
    add(stressed[low][0], stressed[low][1], stressed[low][1] + 2 * NS, 2.2)
    add(stressed[high][0], stressed[high][1], stressed[high][1] + 3 * NS, 2.05)
    add(stressed[high][0], stressed[high][1] + 1 * NS, stressed[high][1] + 1.3 * NS, 0.55)
    add(node(7, 5), edge - 2 * PERIOD, edge - 2 * PERIOD + 5 * NS, 3.0)

    # low-voltage and high-voltage devices
    lv = ["xdut.lva", "xdut.lvd"]
    add(lv[low], edge + 20 * PERIOD, edge + 20 * PERIOD + 2 * NS, 1.32)
    add(lv[high], edge + 40 * PERIOD, edge + 40 * PERIOD + 3 * NS, 1.25)
    add(lv[high], edge + 40 * PERIOD + 1 * NS, edge + 40 * PERIOD + 1.2 * NS, 0.25)
    add("xdut.lvb", edge - 3 * PERIOD, edge - 3 * PERIOD + 5 * NS, 2.5)
    gates = ["xdut.hvg", "xdut.hvh"]
    add(gates[low], edge + 60 * PERIOD, edge + 60 * PERIOD + 2 * NS, 3.4)
    add(gates[high], edge + 70 * PERIOD, edge + 70 * PERIOD + 2 * NS, 3.3)

    # VI steps after the pulses, and outside every window
    waves["xdut.vi"] = [1.65, []]
    rises = [s5[0] + 1.5 * PERIOD, s5[2] + 1.5 * PERIOD]
    add("xdut.vi", rises[low], rises[low] + 20 * NS, 0.015)
    add("xdut.vi", rises[high], rises[high] + 20 * NS, 0.008)
    falls = [s4[1] + 8 * PERIOD, s4[3] + 4 * PERIOD]
    add("xdut.vi", falls[low], falls[low] + 20 * NS, -0.030)
    add("xdut.vi", falls[high], falls[high] + 20 * NS, -0.020)
    add("xdut.vi", s3[2] + 0.5 * PERIOD, s3[2] + 0.5 * PERIOD + 20 * NS, -0.050)
    add("xdut.vi", s5[3] + 7 * PERIOD, s5[3] + 7 * PERIOD + 20 * NS, 0.040)
    add("xdut.vi", edge - 2 * PERIOD, edge - 2 * PERIOD + 20 * NS, -0.100)
    edges = [s1[1], s1[3]]
    add("xdut.vi", edges[low] - 5 * NS, edges[low] + 5 * NS, 0.012, ramp=1 * NS)
    add("xdut.vi", edges[high] - 5 * NS, edges[high] + 5 * NS, -0.017, ramp=1 * NS)

    # floating nodes at the start of S4, and a larger step in the middle of a pulse
    raised = [(node(9, 1), s4[1]), (node(8, 0), s4[0])]
    add(raised[low][0], raised[low][1] - 5 * NS, raised[low][1] + 5 * NS, 0.25, ramp=1 * NS)
    add(raised[high][0], raised[high][1] - 5 * NS, raised[high][1] + 5 * NS, 0.10, ramp=1 * NS)
    add(node(12, 2), s4[3] - 5 * NS, s4[3] + 5 * NS, -0.012, ramp=1 * NS)
    add(node(9, 1), s4[2] + 8 * PERIOD, s4[2] + 8 * PERIOD + 2 * NS, 0.35)
    add(node(4, 0), s4[2] - 5 * NS, s4[2] + 5 * NS, 0.4, ramp=1 * NS)
    return waves


EXPECTED = {
    "selected_min_v": 3.12, "selected_fuses": 3, "unselected_max_v": 2.2, "unselected_peak_v": 2.6,
    "lv_max_v": 1.32, "lv_peak_v": 1.5, "hv_gate_max_v": 3.4, "vi_rise_mv": 15.0, "vi_dip_mv": 30.0,
    "node_s4_min_mv": -12.0, "node_s4_max_mv": 250.0, "vi_s1_high_mv": 12.0, "vi_s1_low_mv": -17.0,
}
# VI against VPPE/2 at the S1 edge of each pulse, in each order
S1_OFFSETS = {"first": [0.0, 12.0, 0.0, -17.0], "last": [0.0, -17.0, 0.0, 12.0]}


def expected(order="first"):
    figures = dict(EXPECTED)
    figures.update({"vi_s1_%d_mv" % (k + 1): value for k, value in enumerate(S1_OFFSETS[order])})
    return {name: pytest.approx(value, abs=3e-4) for name, value in figures.items()}


def saved(path):
    return re.findall(r"v\(([^)]+)\)", Path(path).read_text())


def write_bench_raw(path, names, waves, write_raw, stop=None, omit=(), sequence=SEQUENCE):
    plan = stim.schedule(sequence)
    stop = plan.end if stop is None else stop
    corners = [0.0, plan.end]
    for base, parts in waves.values():
        for times, _ in parts:
            corners += times
    time = numpy.unique(corners)
    time = time[time <= stop]
    vectors = {"time": time}
    for name in names:
        if name in omit:
            continue
        base, parts = waves.get(name, [0.0, []])
        vectors["v(%s)" % name] = base + sum((numpy.interp(time, t, v) for t, v in parts), numpy.zeros_like(time))
    write_raw(path, vectors)
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Save list and device map of the stand-in macro, as the flow builds them."""
    folder = tmp_path_factory.mktemp("progcheck")
    array = folder / "array.spice"
    array.write_text(pattern.generate(COLUMN.read_text(), pattern.read_pattern(PATTERN), "hulotp", "10k"))
    code = savelist.main([str(TOP), str(array), "--harness", str(HARNESS), "--out", str(folder / "save.spice"),
                          "--map", str(folder / "map.json")])
    assert code == 0
    return folder


def check(capsys, raw, bench, pattern_path=PATTERN, sequence=SEQUENCE, mapping=None):
    mapping = bench / "map.json" if mapping is None else mapping
    code = progcheck.main(["--raw", str(raw), "--map", str(mapping), "--pattern", str(pattern_path),
                           "--sequence", str(sequence), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, err


# KNOWN ANSWERS

@pytest.mark.parametrize("order", ["first", "last"])
def test_every_figure_of_a_planted_run(bench, tmp_path, capsys, write_raw, order):
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(order), write_raw)
    code, figures, err = check(capsys, raw, bench)
    assert code == 0, err
    assert figures == expected(order)


def test_period_is_that_of_the_operation(bench, tmp_path, capsys, write_raw):
    # a read at 200 MHz ahead of the operation must not shorten the first cycle of each pulse
    mixed = CASES / "progcheck_mixed.seq"
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(sequence=mixed),
                          write_raw, sequence=mixed)
    code, figures, err = check(capsys, raw, bench, sequence=mixed)
    assert code == 0, err
    assert figures == expected()


def test_vdd_from_the_environment(bench, tmp_path, capsys, write_raw, monkeypatch):
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(), write_raw)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = progcheck.main(["--raw", str(raw), "--map", str(bench / "map.json"), "--pattern", str(PATTERN),
                           "--sequence", str(SEQUENCE)])
    assert code == 0, capsys.readouterr().err


def test_no_intact_selected_fuse(bench, tmp_path, capsys, write_raw):
    # row 5 already holds the data in every column, so the map is rebuilt for that pattern
    text = PATTERN.read_text().replace("row 5:  11 11 11 00 01 11 10 11", "row 5:  00 01 10 00 01 11 10 11")
    blown = tmp_path / "blown.pat"
    blown.write_text(text)
    array = tmp_path / "array.spice"
    array.write_text(pattern.generate(COLUMN.read_text(), pattern.read_pattern(blown), "hulotp", "10k"))
    assert savelist.main([str(TOP), str(array), "--harness", str(HARNESS), "--out", str(tmp_path / "save.spice"),
                          "--map", str(tmp_path / "map.json")]) == 0
    raw = write_bench_raw(tmp_path / "program.raw", saved(tmp_path / "save.spice"), bench_waves(), write_raw)
    code, figures, err = check(capsys, raw, bench, pattern_path=blown, mapping=tmp_path / "map.json")
    assert code == 1
    assert figures["selected_fuses"] == 0 and "selected_min_v" not in figures
    assert "selects no intact fuse" in err


# BAD INPUT

def drop(waves, net, index):
    waves[net][1].pop(index)
    return waves


def shift(waves, net, delay):
    base, pulses = waves[net]
    waves[net] = [base, [([t + delay for t in times], levels) for times, levels in pulses]]
    return waves


@pytest.mark.parametrize("change, message", [
    (lambda waves: drop(waves, "xdut.sink", 3), "found 3 sink pulses"),
    (lambda waves: drop(waves, "xdut.slhi", 0), "found 3 SLHI pulses"),
    (lambda waves: dict(waves, **{"xdut.slhi": [0.0, []]}), "found 0 SLHI pulses"),
    (lambda waves: dict(waves, busy=[VDD, []]), "BUSY is still high"),
    (lambda waves: shift(waves, "xdut.slhi", 20 * PERIOD), "is not inside an SLHI pulse"),
    (lambda waves: drop(waves, "xdut.allwl", 2), "no ALLWL fall two cycles before"),
    (lambda waves: shift(waves, "xdut.allwl", -PERIOD), "no ALLWL fall two cycles before"),
])
def test_wrong_controls_fail(bench, tmp_path, capsys, write_raw, change, message):
    waves = change(bench_waves())
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), waves, write_raw)
    code, figures, err = check(capsys, raw, bench)
    assert code == 1 and message in err


def test_map_names_a_net_the_run_lacks(bench, tmp_path, capsys, write_raw):
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(), write_raw,
                          omit=[node(7, 3)])
    code, figures, err = check(capsys, raw, bench)
    assert code == 1 and "the run saved no v(%s)" % node(7, 3) in err


def test_run_ending_inside_the_operation(bench, tmp_path, capsys, write_raw):
    plan, edge, end, s3, s4, s5 = timing()
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(), write_raw,
                          stop=edge + 100 * PERIOD)
    code, figures, err = check(capsys, raw, bench)
    assert code == 1 and "the run ends" in err


def test_raw_file_cut_short(bench, tmp_path, capsys, write_raw):
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(), write_raw)
    raw.write_bytes(raw.read_bytes()[:-5000])
    code, figures, err = check(capsys, raw, bench)
    assert code == 1 and "program.raw" in err


def test_pattern_that_disagrees_with_the_map(bench, tmp_path, capsys, write_raw):
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(), write_raw)
    other = tmp_path / "other.pat"
    other.write_text(PATTERN.read_text().replace("row 4:  00 00", "row 4:  11 00"))
    code, figures, err = check(capsys, raw, bench, pattern_path=other)
    assert code == 1 and "fuse G of row 4 column 0 does not match" in err


@pytest.mark.parametrize("text, message", [
    ("clock 10meg\nreset 2\nidle 400n\n", "exactly one program"),
    ("clock 10meg\nreset 2\nprogram 5 0xf4f2 120\nprogram 6 0xf4f2 120\n", "exactly one program"),
    ("clock 10meg\nreset 2\nerase 5\n", "unknown operation"),
])
def test_wrong_sequence_fails(bench, tmp_path, capsys, write_raw, text, message):
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(), write_raw)
    sequence = tmp_path / "wrong.seq"
    sequence.write_text(text)
    code, figures, err = check(capsys, raw, bench, sequence=sequence)
    assert code == 1 and message in err


def test_missing_or_garbled_map(bench, tmp_path, capsys, write_raw):
    raw = write_bench_raw(tmp_path / "program.raw", saved(bench / "save.spice"), bench_waves(), write_raw)
    assert check(capsys, raw, bench, mapping=tmp_path / "none.json")[0] == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text((bench / "map.json").read_text()[:-200])
    assert check(capsys, raw, bench, mapping=garbled)[0] == 1
    partial = tmp_path / "partial.json"
    mapping = json.loads((bench / "map.json").read_text())
    del mapping["signals"]["vi"]
    partial.write_text(json.dumps(mapping))
    assert check(capsys, raw, bench, mapping=partial)[0] == 1


def test_no_vdd(bench, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = progcheck.main(["--raw", str(tmp_path / "none.raw"), "--map", str(bench / "map.json"),
                           "--pattern", str(PATTERN), "--sequence", str(SEQUENCE)])
    assert code == 1 and "SIGNOFF_VDD" in capsys.readouterr().err


# SAVE LIST AND DEVICE MAP

def test_device_map_of_the_stand_in_macro(bench):
    mapping = json.loads((bench / "map.json").read_text())
    fuses = pattern.read_pattern(PATTERN)
    assert len(mapping["fuses"]) == 384
    for fuse in mapping["fuses"]:
        row, column, kind = fuse["row"], fuse["column"], fuse["type"]
        assert fuse["line"] == "xdut.sl%s%d" % (kind.lower(), column)
        assert fuse["node"] == node(row, column)
        assert fuse["intact"] == ({"00": "G", "01": "B", "10": "A"}.get(fuses[row][column]) != kind)
    assert ["xdut.lva", "xdut.lvb", "0", "vdd"] in mapping["lv"]
    assert ["xdut.xcol3.saout", "xdut.saenb", "xdut.xcol3.sap", "vdd"] in mapping["lv"]
    assert ["xdut.hvg", "xdut.hvd", "xdut.hvs"] in mapping["hv"]
    assert ["xdut.hvh", "xdut.hvd", "xdut.vpp"] in mapping["hv"]
    assert ["xdut.wl9", node(9, 6), "xdut.bl6"] in mapping["hv"]
    assert len(mapping["hv"]) == 128 + 2 * 8 + 2
    assert mapping["signals"] == {"sink": "xdut.sink", "slhi": "xdut.slhi", "allwl": "xdut.allwl", "lvi": "xdut.lvi",
                                  "vi": "xdut.vi", "vpp": "xdut.vpp", "vppe": "vppe", "vdd": "vdd", "busy": "busy"}


def test_save_list_holds_every_checked_net(bench):
    names = saved(bench / "save.spice")
    assert len(names) == len(set(names))
    assert "0" not in names
    mapping = json.loads((bench / "map.json").read_text())
    needed = {net for fuse in mapping["fuses"] for net in (fuse["line"], fuse["node"])}
    needed |= {net for group in ("lv", "hv") for nets in mapping[group] for net in nets}
    needed |= set(mapping["signals"].values())
    assert set(names) == needed - {"0"}


@pytest.mark.parametrize("part, edits, message", [
    ("harness", [("xdut VDD", "xmacro VDD")], "no instance xdut"),
    ("harness", [("BUSY hulotp", "BUSY otp_macro")], "not an instance of hulotp"),
    ("harness", [("VPPE BUSY", "VPPE")], "has 4 ports, given 3 nets"),
    ("top", [(".subckt hulotp", ".subckt otp_macro")], "no subcircuit hulotp"),
    ("top", [("xcol7 WL0", "* xcol7 WL0"), ("+ BL7 ", "* BL7 ")], "found 336 fuses"),
])
def test_bad_netlists_fail(bench, tmp_path, capsys, part, edits, message):
    paths = {}
    for name, source in (("harness", HARNESS), ("top", TOP)):
        text = source.read_text()
        for old, new in edits if name == part else []:
            assert old in text
            text = text.replace(old, new, 1)
        paths[name] = tmp_path / source.name
        paths[name].write_text(text)
    code = savelist.main([str(paths["top"]), str(bench / "array.spice"), "--harness", str(paths["harness"]),
                          "--out", str(tmp_path / "save.spice"), "--map", str(tmp_path / "map.json")])
    assert code == 1 and message in capsys.readouterr().err
    assert not (tmp_path / "map.json").exists()


def test_fuse_with_its_drain_apart_fails(bench, tmp_path, capsys):
    array = tmp_path / "array.spice"
    text = (bench / "array.spice").read_text()
    old = "XFUSE0B xr0_node SLB xr0_node xr0_node"
    assert old in text
    array.write_text(text.replace(old, "XFUSE0B xr0_node SLB BL xr0_node", 1))
    code = savelist.main([str(TOP), str(array), "--harness", str(HARNESS), "--out", str(tmp_path / "save.spice"),
                          "--map", str(tmp_path / "map.json")])
    assert code == 1 and "source and drain apart" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    code = savelist.main([str(tmp_path / "none.spice"), "--harness", str(HARNESS), "--out",
                          str(tmp_path / "save.spice"), "--map", str(tmp_path / "map.json")])
    assert code == 1 and "none.spice" in capsys.readouterr().err


# FLATTENING

def nested():
    subckts = flatten.parse([(CASES / "flatten_nested.spice").read_text()])
    return flatten.flatten(subckts, "chain", "xc", ["in", "out"])


def test_flat_devices_of_two_levels():
    devices = {path: (model, nets) for path, model, nets in nested()}
    assert devices == {
        "xc.xs1.r1": ("r", ["in", "xc.xs1.mid"]),
        "xc.xs1.c1": ("c", ["xc.xs1.mid", "0"]),
        "xc.xs1.e1": ("e", ["xc.m", "0", "xc.xs1.mid", "0"]),
        "xc.xs1.rload": ("r", ["xc.m", "0"]),
        "xc.xs2.r1": ("r", ["xc.m", "xc.xs2.mid"]),
        "xc.xs2.c1": ("c", ["xc.xs2.mid", "0"]),
        "xc.xs2.e1": ("e", ["out", "0", "xc.xs2.mid", "0"]),
        "xc.xs2.rload": ("r", ["out", "0"]),
    }


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_flat_names_are_those_of_ngspice(tmp_path):
    for name in ("flatten_nested.spice", "flatten_nested.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    run = subprocess.run(["ngspice", "-b", "flatten_nested.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    voltages = {name[2:-1] for name in rawfile.read(tmp_path / "nested.raw") if name.startswith("v(")}
    flat = {net for _, _, nets in nested() for net in nets} - {"0"}
    assert flat == voltages


def test_kit_devices_are_leaves_and_own_instances_are_not():
    text = (".subckt top a\nxm1 a g 0 0 sg13_lv_nmos w=1u l=0.13u\nxinner a inner\n.ends\n"
            ".subckt inner p\nxm2 p p n 0 sg13_hv_pmos w = 1u l = 0.5u\n.ends\n")
    devices = flatten.flatten(flatten.parse([text]), "top", "xdut", ["net_a"])
    assert devices == [("xdut.xm1", "sg13_lv_nmos", ["net_a", "xdut.g", "0", "0"]),
                       ("xdut.xinner.xm2", "sg13_hv_pmos", ["net_a", "net_a", "xdut.xinner.n", "0"])]


def test_code_model_instances_are_leaves_with_their_nets():
    text = (".subckt top a b\nain [a b] [da db] bridge\n.model bridge adc_bridge(in_low=0.4)\n"
            "aseq [da db]\n+ [dq] logic\n.ends\n")
    devices = flatten.flatten(flatten.parse([text]), "top", "xdut", ["n1", "n2"])
    assert devices == [("xdut.ain", "bridge", ["n1", "n2", "xdut.da", "xdut.db"]),
                       ("xdut.aseq", "logic", ["xdut.da", "xdut.db", "xdut.dq"])]


@pytest.mark.parametrize("text, message", [
    (".ends\n", ".ends without .subckt"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "nested subcircuit b"),
    (".subckt a x\nr1 x 0 1k\n", "has no .ends"),
    (".subckt a x\nq1 x 0 0 npn\n.ends\n", "unknown kind"),
    (".subckt a x\nx1 x\n.ends\n", "has no subcircuit"),
    ("+ r1 x 0 1k\n", "nothing to continue"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(flatten.NetlistError, match=message):
        flatten.parse([text])


def test_unknown_subcircuit_or_wrong_port_count_fails():
    subckts = flatten.parse([(CASES / "flatten_nested.spice").read_text()])
    with pytest.raises(flatten.NetlistError, match="no subcircuit chain2"):
        flatten.flatten(subckts, "chain2", "xc", ["in", "out"])
    with pytest.raises(flatten.NetlistError, match="has 2 ports, given 3 nets"):
        flatten.flatten(subckts, "chain", "xc", ["in", "out", "extra"])
