import numpy
import pytest

import waves

NS = 1e-9
TOLERANCE = 2e-4


def trapezoid(start, width, height, ramp, base=0.0, before=5 * NS, after=5 * NS):
    """Points of one flat-topped pulse on a base, with space on both sides."""
    time = [start - ramp - before, start - ramp, start, start + width, start + width + ramp,
            start + width + ramp + after]
    return numpy.array(time), numpy.array([base, base, height, height, base, base])


def humps(first, second):
    """Two pulses, each (height, width), 10 ns apart with 0.1 ns ramps."""
    time, wave = [0.0], [0.0]
    for index, (height, width) in enumerate((first, second)):
        start = (5 + 10 * index) * NS
        time += [start - 0.1 * NS, start, start + width, start + width + 0.1 * NS]
        wave += [0.0, height, height, 0.0]
    return numpy.array(time + [30 * NS]), numpy.array(wave + [0.0])


# KNOWN ANSWERS

def test_triangle_holds_half_its_peak_for_half_its_base():
    time = numpy.array([0, 1, 2]) * NS
    assert waves.persistent_max(time, [0, 1, 0], 1 * NS) == pytest.approx(0.5, abs=TOLERANCE)


def test_asymmetric_triangle():
    # above L for (1 + 3) ns x (1 - L / 2), which is 1 ns at L = 1.5 V
    time = numpy.array([0, 1, 4]) * NS
    assert waves.persistent_max(time, [0, 2, 0], 1 * NS) == pytest.approx(1.5, abs=TOLERANCE)


def test_answer_does_not_depend_on_sampling():
    coarse = waves.persistent_max(numpy.array([0, 1, 4]) * NS, [0, 2, 0], 1 * NS)
    time = numpy.linspace(0, 4, 4001) * NS
    wave = numpy.interp(time, numpy.array([0, 1, 4]) * NS, [0, 2, 0])
    assert waves.persistent_max(time, wave, 1 * NS) == pytest.approx(coarse, abs=TOLERANCE)


def test_flat_top_longer_than_hold_is_held_exactly():
    time, wave = trapezoid(5 * NS, 2 * NS, 3.05, 0.1 * NS)
    assert waves.persistent_max(time, wave, 1 * NS) == 3.05


def test_flat_top_shorter_than_hold_counts_only_the_ramps():
    # 0.5 ns top and 1 ns ramps: above L for 0.5 + 2 (1 - L / 3.05) ns
    time, wave = trapezoid(5 * NS, 0.5 * NS, 3.05, 1 * NS)
    assert waves.persistent_max(time, wave, 1 * NS) == pytest.approx(3.05 * 0.75, abs=TOLERANCE)


def test_hold_scales_the_answer():
    time = numpy.array([0, 1, 2]) * NS
    assert waves.persistent_max(time, [0, 1, 0], 0.5 * NS) == pytest.approx(0.75, abs=TOLERANCE)


def test_negative_triangle_keeps_its_sign():
    time = numpy.array([0, 1, 2]) * NS
    assert waves.persistent_min(time, [0, -1, 0], 1 * NS) == pytest.approx(-0.5, abs=TOLERANCE)


def test_dip_below_a_base():
    time, wave = trapezoid(5 * NS, 2 * NS, 3.12, 0.1 * NS, base=3.3)
    assert waves.persistent_min(time, wave, 1 * NS) == pytest.approx(3.12, abs=TOLERANCE)
    time, wave = trapezoid(5 * NS, 0.5 * NS, 2.9, 0.1 * NS, base=3.3)
    assert waves.persistent_min(time, wave, 1 * NS) == pytest.approx(3.3, abs=TOLERANCE)


# WORST OF SEVERAL PULSES

@pytest.mark.parametrize("first, second, held", [
    ((1.8, 2 * NS), (2.2, 1.2 * NS), 2.2),
    ((2.2, 1.2 * NS), (1.8, 2 * NS), 2.2),
    ((2.0, 1.5 * NS), (2.5, 0.6 * NS), 2.0),
    ((2.5, 0.6 * NS), (2.0, 1.5 * NS), 2.0),
])
def test_highest_held_pulse_wins_in_either_order(first, second, held):
    time, wave = humps(first, second)
    assert waves.persistent_max(time, wave, 1 * NS) == pytest.approx(held, abs=TOLERANCE)


@pytest.mark.parametrize("first, second, held", [
    ((-1.8, 2 * NS), (-2.2, 1.2 * NS), -2.2),
    ((-2.2, 1.2 * NS), (-1.8, 2 * NS), -2.2),
])
def test_lowest_held_pulse_wins_in_either_order(first, second, held):
    time, wave = humps(first, second)
    assert waves.persistent_min(time, wave, 1 * NS) == pytest.approx(held, abs=TOLERANCE)


# LONGEST RUN

def test_longest_run_uses_exact_crossings():
    time = numpy.array([0, 1, 2]) * NS
    assert waves.longest_run(time, numpy.array([0, 1, 0]), 0.5) == pytest.approx(1 * NS)
    assert waves.longest_run(time, numpy.array([0, 1, 0]), 0.75) == pytest.approx(0.5 * NS)


def test_longest_run_picks_the_longer_stretch():
    time, wave = humps((1.0, 1 * NS), (1.0, 3 * NS))
    assert waves.longest_run(time, wave, 1.0) == pytest.approx(3 * NS)
    time, wave = humps((1.0, 3 * NS), (1.0, 1 * NS))
    assert waves.longest_run(time, wave, 1.0) == pytest.approx(3 * NS)


def test_longest_run_at_the_ends_and_never():
    time = numpy.array([0, 1, 2, 3]) * NS
    wave = numpy.array([1.0, 0.0, 0.0, 1.0])
    assert waves.longest_run(time, wave, 0.5) == pytest.approx(0.5 * NS)
    assert waves.longest_run(time, wave, 2.0) == 0.0
    assert waves.longest_run(time, wave, -1.0) == pytest.approx(3 * NS)


# WINDOW

def test_window_interpolates_both_ends():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    cut = waves.window(time, 0.5, 2.5, numpy.array([0.0, 10.0, 20.0, 30.0]), numpy.array([3.0, 2.0, 1.0, 0.0]))
    assert list(cut[0]) == [0.5, 1.0, 2.0, 2.5]
    assert list(cut[1]) == [5.0, 10.0, 20.0, 25.0]
    assert list(cut[2]) == [2.5, 2.0, 1.0, 0.5]


# BAD INPUT

def test_wave_shorter_than_hold_fails():
    with pytest.raises(ValueError):
        waves.persistent_max(numpy.array([0, 0.5]) * NS, [1, 1], 1 * NS)


def test_lengths_must_agree():
    with pytest.raises(ValueError):
        waves.persistent_max(numpy.array([0, 1, 2]) * NS, [1, 1], 1 * NS)
    with pytest.raises(ValueError):
        waves.persistent_max(numpy.array([0.0]), [1.0], 1 * NS)
