import json
import math
from pathlib import Path

import numpy
import pytest

from model import bench, equations, tables

CASES = Path(__file__).resolve().parent / "cases"

# The RC case: access 10 kOhm, pull-down 1 kOhm, isolation 100 Ohm, 40 fF on BL and 10 fF on
# DLINE, word line from 1 ns to the SAENB edge at 11 ns.
ACCESS, PULLDOWN, CAPACITANCE, WINDOW = 10e3, 1e3, 50e-15, 10e-9


def rc_data():
    return json.loads((CASES / "model_rc.json").read_text())


def rc(**changes):
    data = rc_data()
    data["scalars"].update(changes)
    return tables.Tables(data)


# KNOWN ANSWERS

def test_cell_current_is_the_series_of_access_fuse_and_pull_down():
    current = equations.cell_current(rc(), 20e3, [0.3, 1.2])
    assert current == pytest.approx([0.3 / 31e3, 1.2 / 31e3], rel=1e-6)


@pytest.mark.parametrize("ohms", [30e3, 100e3])
def test_rc_discharge_of_both_lines(ohms):
    tau = (ohms + ACCESS + PULLDOWN) * CAPACITANCE
    expected = 1.2 * math.exp(-WINDOW / tau)
    assert equations.dline_at_saenb(rc(), ohms) == pytest.approx(expected, rel=0.01)


def test_discharge_starts_at_the_word_line_edge():
    later = rc(t_wl=3e-9)
    tau = (100e3 + ACCESS + PULLDOWN) * CAPACITANCE
    assert equations.dline_at_saenb(later, 100e3) == pytest.approx(1.2 * math.exp(-8e-9 / tau), rel=0.01)


def test_load_charges_dline():
    data = rc_data()
    data["curves"]["i_iso"]["values"] = [[0.0, 0.0], [0.0, 0.0]]
    data["curves"]["i_load"] = {"axes": [[-0.5, 2.0]], "values": [1.7 / 100e3, -0.8 / 100e3]}
    data["scalars"]["v_dl_start"] = 0.0
    expected = 1.2 * (1 - math.exp(-11e-9 / (100e3 * 10e-15)))
    assert equations.dline_at_saenb(tables.Tables(data), 100e3) == pytest.approx(expected, rel=0.01)


def test_an_intact_cell_leaves_both_lines_at_their_start():
    assert equations.dline_at_saenb(rc(), None) == pytest.approx(1.2, abs=1e-6)


# MARGIN AND ITS WORSE SIDE

def test_margin_of_the_zero_side():
    tau = (100e3 + ACCESS + PULLDOWN) * CAPACITANCE
    zero, one = equations.margins(rc(), 100e3)
    assert zero == pytest.approx(0.6 - 1.2 * math.exp(-WINDOW / tau), rel=0.01)
    assert one == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("trip, worse", [(0.3, "zero"), (0.9, "one")])
def test_error_takes_the_worse_side(trip, worse):
    model = rc(trip=trip)
    zero, one = equations.margins(model, 100e3)
    smaller = min(zero, one)
    assert (smaller == zero) == (worse == "zero")
    assert equations.log10_error(model, 100e3) == pytest.approx(equations.log10_tail(smaller, 0.01), rel=1e-9)


# LOG-TAIL

def test_log_tail_at_three_sigma():
    assert equations.log10_tail(0.03, 0.01) == pytest.approx(math.log10(1.349898e-3), abs=1e-5)


def test_log_tail_far_below_any_float():
    # Q(x) = phi(x) / x * (1 - 1/x^2 + 3/x^4) at x = 40, by hand
    x = 40.0
    by_hand = (-x * x / 2 - 0.5 * math.log(2 * math.pi) - math.log(x) + math.log(1 - 1 / x ** 2 + 3 / x ** 4))
    assert equations.log10_tail(0.4, 0.01) == pytest.approx(by_hand / math.log(10), abs=1e-4)


def test_log_tail_needs_a_sigma():
    with pytest.raises(equations.ModelError):
        equations.log10_tail(0.4, 0.0)


def test_largest_resistance_by_hand():
    # DLINE must stay below trip - z sigma, z = 5.9978 for 1e-9
    z = 5.997807
    level = 0.6 - z * 0.01
    by_hand = WINDOW / (CAPACITANCE * math.log(1.2 / level)) - ACCESS - PULLDOWN
    assert equations.largest_resistance(rc()) == pytest.approx(by_hand, rel=0.01)


# TABLES THAT MUST FAIL

def test_swapped_edges_fail():
    with pytest.raises(tables.TableError):
        rc(t_wl=12e-9)


def test_pull_down_of_the_wrong_sign_fails():
    data = rc_data()
    data["curves"]["i_pulldown"]["values"] = [5e-4, -2e-3]
    with pytest.raises(equations.ModelError):
        equations.cell_current(tables.Tables(data), 10e3, [1.0])


@pytest.mark.parametrize("name", ["model_missing.json", "model_garbled.json", "model_absent.json"])
def test_missing_or_garbled_tables_fail(name):
    with pytest.raises(tables.TableError):
        tables.read(CASES / name)


def test_table_of_the_wrong_shape_fails():
    data = rc_data()
    data["curves"]["c_bl"]["values"] = [40e-15]
    with pytest.raises(tables.TableError):
        tables.Tables(data)


def test_tables_written_and_read_back(tmp_path):
    model = rc()
    curves = {name: (model._curves[name][0], model._curves[name][1]) for name in tables.CURVES}
    scalars = {name: getattr(model, name) for name in tables.SCALARS}
    tables.write(tmp_path / "t.json", "rc", scalars, curves)
    again = tables.read(tmp_path / "t.json")
    assert equations.dline_at_saenb(again, 100e3) == pytest.approx(equations.dline_at_saenb(model, 100e3))


# BENCH READING

def test_grid_in_either_sweep_order():
    x, y = numpy.meshgrid([0.0, 0.5, 1.0], [0.0, 0.4], indexing="ij")
    current = x - 2 * y
    for order in ("C", "F"):
        data = {"x": x.ravel(order), "y": y.ravel(order), "i": -current.ravel(order)}
        axes, values = bench.grid(data, "x", "y", "i", -1)
        assert list(axes[0]) == [0.0, 0.5, 1.0] and list(axes[1]) == [0.0, 0.4]
        assert values == pytest.approx(current)


def test_grid_with_a_point_missing_fails():
    data = {"x": numpy.array([0.0, 1.0, 0.0]), "y": numpy.array([0.0, 0.0, 1.0]), "i": numpy.zeros(3)}
    with pytest.raises(bench.BenchError):
        bench.grid(data, "x", "y", "i", 1)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" v-sweep v(a) i(v1)\n 0 0 1e-6\n 0.1 0.1\n")
    with pytest.raises(bench.BenchError):
        bench.columns(path)


def test_spread_of_zero_fails():
    with pytest.raises(bench.BenchError):
        bench.spread([0.5] * bench.COPIES, "trip point")
    with pytest.raises(bench.BenchError):
        bench.spread([0.5, 0.6] * (bench.COPIES // 2 - 1), "trip point")
    sigma, mean = bench.spread([0.5, 0.6] * (bench.COPIES // 2), "trip point")
    assert mean == pytest.approx(0.55) and sigma == pytest.approx(0.0508, rel=0.01)


def test_mismatch_header_swaps_both_sections(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".lib /k/cornerMOSlv.lib mos_sf\n.lib /k/cornerMOShv.lib mos_sf\n.option seed=1\n")
    text = bench.mismatch_header(header)
    assert "cornerMOSlv.lib mos_sf_mismatch" in text and "cornerMOShv.lib mos_sf_mismatch" in text
    assert ".option seed=%d" % bench.SEED in text and "seed=1\n" not in text
    header.write_text(".lib /k/cornerMOSlv.lib mos_sf\n")
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header)


def test_no_resistance_reads_when_the_line_never_falls():
    data = rc_data()
    data["curves"]["i_access"]["values"] = [[0.0, 0.0], [0.0, 0.0]]
    assert equations.largest_resistance(tables.Tables(data)) == 0.0


def test_echoed_values_and_a_garbled_one():
    assert bench.echoed("level WL0 = 1.08\nlevel xcd.d0l = 2e-3\nother = 1\n", "level") == {"WL0": 1.08, "xcd.d0l": 2e-3}
    with pytest.raises(bench.BenchError):
        bench.echoed("trip 3 = nan\n", "trip")
    with pytest.raises(bench.BenchError):
        bench.echoed("trip 3 = 0.5V\n", "trip")
