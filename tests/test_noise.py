import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import allan_deviation, band_rms

FREQUENCY = np.geomspace(1e-3, 1e7, 201)


# KNOWN ANSWERS
def test_white_noise_allan_deviation():
    # white noise of one-sided density S0 averaged over T has an Allan variance of S0^2 / (2 T)
    level, window = 3e-12, 10e-3
    density = np.full(FREQUENCY.size, level)
    assert allan_deviation(FREQUENCY, density, window) == pytest.approx(level / np.sqrt(2 * window), rel=0.02)


def test_flicker_noise_allan_deviation_does_not_depend_on_the_window():
    # S(f) = h / f gives an Allan variance of 2 h ln 2 at every window
    power = 4e-20
    density = np.sqrt(power / FREQUENCY)
    for window in (1e-3, 10e-3):
        assert allan_deviation(FREQUENCY, density, window) == pytest.approx(np.sqrt(2 * power * np.log(2)), rel=0.03)


def test_band_rms_of_white_noise():
    density = np.full(FREQUENCY.size, 2e-9)
    assert band_rms(FREQUENCY, density, 10.0, 1e6) == pytest.approx(2e-9 * np.sqrt(1e6 - 10.0), rel=1e-3)


def test_band_rms_takes_only_its_band():
    density = np.where(FREQUENCY < 1e3, 1e-6, 1e-9)
    assert band_rms(FREQUENCY, density, 1e4, 1e6) == pytest.approx(1e-9 * np.sqrt(1e6 - 1e4), rel=1e-2)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY[::-1], np.ones(FREQUENCY.size)),
    (FREQUENCY, -np.ones(FREQUENCY.size)),
    (FREQUENCY, np.ones(FREQUENCY.size - 1)),
    (FREQUENCY, np.full(FREQUENCY.size, np.nan)),
    (np.array([]), np.array([])),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(MeasureError):
        allan_deviation(frequency, density, 1e-3)
    with pytest.raises(MeasureError):
        band_rms(frequency, density, 1.0, 10.0)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(MeasureError):
        band_rms(FREQUENCY, np.ones(FREQUENCY.size), 1e-4, 10.0)


def test_window_must_be_positive():
    with pytest.raises(MeasureError):
        allan_deviation(FREQUENCY, np.ones(FREQUENCY.size), 0.0)


# CODE NOISE OF THE NOISE BENCH
SPEC = importlib.util.spec_from_file_location("noise_bench", Path(__file__).resolve().parent.parent / "benches" / "noise.py")
noise_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_bench)

POINT = {"it": 1e-6, "iref": 1e-6, "vh": 1.3, "vl": 0.5, "c_ref": 26.6e-12}


def spectra(it=1e-30, iref=1e-30, threshold=1e-30):
    """Flat densities, each far below the others where it is left out."""
    flat = {"it": it, "iref": iref, "vh": threshold, "vl": threshold}
    return {name: {"x": FREQUENCY, "density": np.full(FREQUENCY.size, level)} for name, level in flat.items()}


def test_white_current_noise_grows_as_the_root_of_the_length():
    # white noise averages down as 1/sqrt(T) while the code grows as T, so 256 times the cycles give 16 times the counts
    noise = spectra(iref=1e-15)
    short = noise_bench.code_noise(POINT, noise, 256)
    long = noise_bench.code_noise(POINT, noise, 65536)
    assert long["current"] / short["current"] == pytest.approx(16, rel=0.03)
    assert short["threshold"] < 1e-6 * short["current"]


def test_humidity_mode_counts_the_reference_current_twice():
    noise = spectra(iref=1e-15)
    estimate = noise_bench.code_noise(POINT, noise, 256)
    assert estimate["current_hum"] / estimate["current"] == pytest.approx(np.sqrt(2), rel=1e-9)
    only_it = noise_bench.code_noise(POINT, spectra(it=1e-15), 256)
    assert only_it["current_hum"] < 1e-6 * only_it["current"]
