"""Waveform measurements"""

from pathlib import Path

import numpy as np
import pytest

from isadel import measure

CASES = Path(__file__).parent / "cases" / "measure"


# Reading wrdata files
def test_reads_columns_by_name():
    data = measure.read_wrdata(CASES / "ok.dat")
    assert list(data) == ["time", "v(up)", "i(vsump)"]
    assert measure.column(data, "I(VSUMP)")[1] == pytest.approx(1e-6)


@pytest.mark.parametrize("name", ["short_line.dat", "nan.dat", "word.dat", "backwards.dat", "empty.dat", "absent.dat"])
def test_refuses_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_refuses_unknown_column():
    with pytest.raises(measure.MeasureError):
        measure.column(measure.read_wrdata(CASES / "ok.dat"), "i(vsumn)")


# Charge integration
def test_integral_of_a_pulse_matches_its_area():
    # 0.5 uA for 1 ns with 50 ps edges: 0.5 fC less half of the two edges' missing area
    time = np.array([0, 1e-9, 1.05e-9, 2.05e-9, 2.1e-9, 4e-9])
    current = np.array([0, 0, 0.5e-6, 0.5e-6, 0, 0])
    assert measure.integrate(time, current, 0, 4e-9) == pytest.approx(0.5e-6 * 1.05e-9, rel=1e-9)


def test_integral_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 2.0])
    assert measure.integrate(time, values, 0.5, 1.5) == pytest.approx(0.5 * 1.5 + 0.5 * 2.0)


@pytest.mark.parametrize("start, stop", [(-0.1, 1.0), (0.0, 2.1), (1.0, 1.0), (1.5, 1.0)])
def test_integral_refuses_window_past_the_data(start, stop):
    with pytest.raises(measure.MeasureError):
        measure.integrate(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0]), start, stop)


# Edges and pulses
def test_pulses_found_at_mid_supply():
    time = np.array([0, 1, 2, 3, 4, 5, 6], dtype=float)
    values = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2])
    assert measure.pulses(time, values, 0.6) == [(1.5, 3.5)]
    assert measure.crossings(time, values, 0.6, rising=False) == [3.5]


# Zero search
def test_zero_interpolates_in_the_bracket():
    points = [(-40, -80.0), (-10, -20.0), (10, 20.0), (40, 80.0)]
    assert measure.zero(points) == pytest.approx(0.0)
    assert measure.zero([(-10, -10.0), (10, 30.0)]) == pytest.approx(-5.0)


def test_zero_just_inside_the_range():
    # Zero at 39.9 of a range that ends at 40
    assert measure.zero([(-40, -79.9), (40, 0.1)]) == pytest.approx(39.9)


def test_zero_just_past_the_range_fails():
    with pytest.raises(measure.NoZero):
        measure.zero([(-40, -80.1), (40, -0.1)])


@pytest.mark.parametrize("order", [1, -1])
def test_zero_takes_the_bracket_nearest_zero_in_either_order(order):
    # Two sign changes, at -30 and at +5
    points = [(-40, 10.0), (-20, -10.0), (0, -5.0), (10, 5.0)][::order]
    assert measure.zero(points) == pytest.approx(5.0)


@pytest.mark.parametrize("points", [[], [(0, 1.0)], [(0, 1.0), (0, -1.0)], [(0, float("nan")), (1, 1.0)]])
def test_zero_refuses_bad_points(points):
    with pytest.raises(measure.MeasureError):
        measure.zero(points)


# Phase error of a net charge
def test_skew_for_charge_has_the_opposite_sign():
    # 1 aC too much per cycle against 2 x 0.5 uA wants 1 ps less lead
    assert measure.skew_for(1e-18, 0.5e-6) == pytest.approx(-1e-12)


def test_skew_for_charge_refuses_no_current():
    with pytest.raises(measure.MeasureError):
        measure.skew_for(1e-15, 0.0)


# Worst of several
@pytest.mark.parametrize("values", [[3.0, -5.0, 1.0], [1.0, -5.0, 3.0], [-5.0, 3.0]])
def test_worst_keeps_sign_in_any_order(values):
    assert measure.worst(values) == -5.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses_bad_input(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)
