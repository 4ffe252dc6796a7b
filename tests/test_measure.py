from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.data import direct_operating_points, figure, largest, printed_values, read_columns
from measure.edges import count_between, crossings, edge_ratio, mean_over
from measure.linearity import endpoint_nonlinearity, sensitivity_pct
from measure.pulling import pulling_ppm
from measure.serial import read_word
from measure.settling import settling_time

CASES = Path(__file__).parent / "cases"


# EDGES
def square(frequency, stop, phase=0.0, points=200001):
    time = np.linspace(0.0, stop, points)
    return time, np.where(np.sin(2 * np.pi * frequency * time + phase) >= 0, 1.2, 0.0)


def ramp_wave(period, stop, points=400001):
    time = np.linspace(0.0, stop, points)
    return time, (time % period) / period


def test_crossings_rising_and_falling_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, voltage, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(crossings(time, voltage, 0.25, rising=False), [1.75])


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1e-6, 2e-6])
    voltage = np.array([0.0, 0.3, 1.2])
    assert crossings(time, voltage, 0.6)[0] == pytest.approx(1e-6 + 1e-6 / 3, rel=1e-12)


def test_edge_ratio_known_answer():
    t, reference = square(20e3, 2e-3)
    _, measured = square(25e3, 2e-3)
    ratio = edge_ratio(crossings(t, measured, 0.6), crossings(t, reference, 0.6), 16)
    assert ratio == pytest.approx(1.25, rel=1e-4)


def test_edge_ratio_is_not_inverted():
    t, reference = square(25e3, 2e-3)
    _, measured = square(20e3, 2e-3)
    ratio = edge_ratio(crossings(t, measured, 0.6), crossings(t, reference, 0.6), 16, start=100e-6)
    assert ratio == pytest.approx(0.8, rel=1e-4)


def test_edge_ratio_resolves_100_ppm():
    reference = np.arange(1, 65) * 42.5e-6
    measured = np.arange(0, 66) * 42.5e-6 / 1.0001
    assert edge_ratio(measured, reference, 60) == pytest.approx(1.0001, abs=2e-6)


def test_edge_ratio_fails_without_enough_edges():
    with pytest.raises(MeasureError):
        edge_ratio(np.arange(10.0), np.arange(5.0), 8)
    with pytest.raises(MeasureError):
        edge_ratio(np.arange(2.0, 4.0), np.arange(20.0), 8)


def test_count_between_is_half_open():
    assert count_between([1.0, 2.0, 3.0, 4.0], 1.0, 3.0) == 2


def test_crossings_fail_on_unequal_or_reversed_input():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([1.0, 0.0], [0.0, 1.0], 0.5)


# LINEARITY
def test_sensitivity_of_an_exponential():
    x = np.linspace(30, 45, 31)
    y = np.exp(0.005 * x)
    assert sensitivity_pct(x, y, 37) == pytest.approx(0.5, rel=1e-3)
    assert sensitivity_pct(x, 1 / y, 37) == pytest.approx(-0.5, rel=1e-3)


def test_sensitivity_is_relative_not_absolute():
    x = np.linspace(30, 45, 31)
    assert sensitivity_pct(x, 2.0 + 0.01 * x, 37) == pytest.approx(100 * 0.01 / 2.37, rel=1e-4)


def test_nonlinearity_of_a_parabola():
    x = np.linspace(30, 45, 61)
    y = 1.0 + 0.005 * (x - 30) + 1e-5 * (x - 30) * (x - 45)
    # deepest at 37.5 C: 1e-5 * 56.25 divided by the slope 0.005
    assert endpoint_nonlinearity(x, y, 30, 45) == pytest.approx(0.1125, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_nonlinearity_picks_the_larger_of_unequal_deviations(order):
    x = np.linspace(30, 45, 16)
    y = 1.0 + 0.01 * (x - 30)
    bumps = [0.002, -0.005][::order]
    y[3] += bumps[0]
    y[10] += bumps[1]
    assert endpoint_nonlinearity(x, y, 30, 45) == pytest.approx(0.5, rel=1e-9)


def test_linearity_fails_outside_the_sweep():
    x = np.linspace(30, 45, 16)
    with pytest.raises(MeasureError):
        sensitivity_pct(x, x, 50)
    with pytest.raises(MeasureError):
        endpoint_nonlinearity(x, x, 20, 45)
    with pytest.raises(MeasureError):
        endpoint_nonlinearity(x[::-1], x, 30, 45)


# SETTLING
def test_settling_of_a_first_order_step():
    time = np.linspace(0, 300e-6, 30001)
    value = 1e-6 * (1 - np.exp(-time / 20e-6))
    assert settling_time(time, value, 0.01) == pytest.approx(20e-6 * np.log(100), rel=2e-3)
    assert settling_time(time, value, 0.01, start=10e-6) == pytest.approx(20e-6 * np.log(100) - 10e-6, rel=3e-3)


def test_settling_sees_the_last_excursion_not_the_first():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 1, 1, 1, 5, 1, 1, 1, 1, 1, 1], float)
    assert settling_time(time, value, 0.01) == pytest.approx(5.0)


def test_settling_fails_when_it_never_settles():
    with pytest.raises(MeasureError):
        settling_time([0, 1, 2], [0, 0, 0], 0.01)
    with pytest.raises(MeasureError):
        settling_time(np.arange(20.0), np.arange(20.0) + 1, 0.01)


def test_settling_returns_the_bound_when_asked():
    moving = np.arange(20.0) + 1
    assert settling_time(np.arange(20.0), moving, 0.01, unsettled=19.0) == 19.0
    assert settling_time([0, 1, 2], [0, 0, 0], 0.01, unsettled=2.0) == 2.0
    time = np.linspace(0, 300e-6, 30001)
    value = 1e-6 * (1 - np.exp(-time / 20e-6))
    assert settling_time(time, value, 0.01, unsettled=300e-6) == pytest.approx(20e-6 * np.log(100), rel=2e-3)


def test_settling_bound_does_not_hide_a_garbled_input():
    with pytest.raises(MeasureError):
        settling_time([0, 1, 2], [0, 1], 0.01, unsettled=2.0)
    with pytest.raises(MeasureError):
        settling_time([0, 1, 2], [0, 1, 1], 0.0, unsettled=2.0)


# PULLING
def test_pulling_known_answer_and_sign():
    assert pulling_ppm(1.0012, 1.001) == pytest.approx(199.8, rel=1e-3)
    assert pulling_ppm(0.9998, 1.0) == pytest.approx(200.0, rel=1e-6)


def test_pulling_fails_on_missing_ratio():
    with pytest.raises(MeasureError):
        pulling_ppm(float("nan"), 1.0)


# FILES
def test_read_columns_known_file(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n 2 5 2 6\n")
    columns = read_columns(path, ["a", "b"])
    assert list(columns["x"]) == [0, 1, 2]
    assert list(columns["a"]) == [1, 3, 5]
    assert list(columns["b"]) == [2, 4, 6]


def test_read_columns_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.dat", ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0 1\n 1 x\n")
    with pytest.raises(MeasureError):
        read_columns(garbled, ["a"])
    short = tmp_path / "short.dat"
    short.write_text(" 0 1 0\n")
    with pytest.raises(MeasureError):
        read_columns(short, ["a", "b"])


def test_read_columns_case_with_two_scales_fails():
    with pytest.raises(MeasureError):
        read_columns(CASES / "two_scales.dat", ["a", "b"])


def test_figure_refuses_nan():
    assert figure("ptat_us", 12.5) == "ptat_us = 12.5"
    with pytest.raises(MeasureError):
        figure("ptat_us", float("nan"))


# AVERAGES
def test_mean_over_whole_cycles_of_a_pulse_train():
    time = np.linspace(0, 100e-6, 100001)
    current = np.where((time % 10e-6) < 2.5e-6, 40e-6, 0.0)
    assert mean_over(time, current, 10e-6, 50e-6) == pytest.approx(10e-6, rel=1e-3)


def test_mean_over_fails_outside_the_record():
    with pytest.raises(MeasureError):
        mean_over([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


# SERIAL READOUT
def serial_wave(bits, period=10e-6, high=1.2):
    time = np.linspace(0, period * (len(bits) + 1), 20 * (len(bits) + 1) + 1)
    clock = np.where((time % period) < period / 2, high, 0.0) * (time < period * len(bits))
    data = np.array([high * bits[min(int(t // period), len(bits) - 1)] for t in time])
    return time, clock, data


def test_read_word_is_msb_first():
    time, clock, data = serial_wave([1, 0, 0, 0, 0, 0, 0, 1, 1])
    assert read_word(time, clock, data, 0.6, 9) == 0b100000011


def test_read_word_fails_without_enough_clock_edges():
    time, clock, data = serial_wave([1, 0, 1])
    with pytest.raises(MeasureError):
        read_word(time, clock, data, 0.6, 9)


def test_read_word_fails_on_an_undecided_bit():
    time, clock, data = serial_wave([1, 0, 1])
    with pytest.raises(MeasureError):
        read_word(time, clock, np.full_like(data, 0.6), 0.6, 3)


# WORST OF SEVERAL
@pytest.mark.parametrize("order", [1, -1])
def test_largest_picks_the_worst_in_either_order(order):
    pairs = [("temp", 20.1), ("hum", 23.4)][::order]
    assert largest(dict(pairs)) == 23.4


@pytest.mark.parametrize("order", [1, -1])
def test_largest_magnitude_keeps_a_negative_worst(order):
    pairs = [("a", 0.4), ("b", -0.9)][::order]
    assert largest(dict(pairs), magnitude=True) == -0.9


def test_largest_fails_on_nothing_or_nan():
    with pytest.raises(MeasureError):
        largest({})
    with pytest.raises(MeasureError):
        largest({"a": float("nan")})


# PRINTED VALUES
def test_printed_values_are_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\ni(vit) = 1.0002e-06\nc_ref = 2.66e-11  \nc_refx = 5\n")
    assert printed_values(log, ["c_ref", "i(vit)"]) == {"c_ref": 2.66e-11, "i(vit)": 1.0002e-06}


@pytest.mark.parametrize("text", ["c_ref = 1e-12\nc_ref = 2e-12\n", "c_ref = nan\n", "c_ref = 1e-12x\n", "other = 1\n"])
def test_a_missing_twice_printed_or_garbled_value_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        printed_values(log, ["c_ref"])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        printed_values(tmp_path / "run.log", ["c_ref"])


# OPERATING POINTS
def test_operating_point_by_gmin_stepping_passes():
    direct_operating_points(CASES / "oplog" / "gmin.log")


def test_operating_point_by_transient_fallback_fails():
    with pytest.raises(MeasureError, match="transient fallback"):
        direct_operating_points(CASES / "oplog" / "fallback.log")


def test_operating_point_log_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        direct_operating_points(tmp_path / "run.log")
