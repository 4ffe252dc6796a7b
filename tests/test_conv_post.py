import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RELEASE = 90e-6

# conv.py imports the model benches beside it
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("conv", ROOT / "benches" / "conv.py")
conv = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(conv)


def square(time, frequency, start, high):
    """Charging half first, as the latch output is high from release on."""
    phase = np.clip(time - start, 0, None) * frequency
    return np.where((time < start) | (phase % 1 < 0.5), high, 0.0)


def record(folder, flip=0, late_ready=False, run_pulses=()):
    """A conversion record in the column order that conv_temp writes, with code flip counts of error on SDO."""
    time = np.linspace(0, 14.2e-3, 284001)
    osc_a = square(time, 23.5e3, RELEASE, 1.2)
    osc_b = square(time, 24.0e3, RELEASE, 1.2)
    reference = time[1:][(np.diff(osc_a) > 0.6) & (time[1:] > RELEASE)]
    measured = time[1:][(np.diff(osc_b) > 0.6) & (time[1:] > RELEASE)]
    count = int(np.count_nonzero(measured <= reference[255]))
    word = count + flip
    sclk = np.zeros_like(time)
    sdo = np.zeros_like(time)
    for bit in range(9):
        start = 14e-3 + bit * 10e-6
        sclk[(time >= start) & (time < start + 5e-6)] = 1.2
        sdo[(time >= start) & (time < start + 10e-6)] = 1.2 * ((word >> (8 - bit)) & 1)
    ready = 14.1e-3 if late_ready else reference[255] + 5e-6
    dtr = np.where(time > ready, 1.2, 0.0)
    run = np.where(time > RELEASE, 3.3, 0.0)
    for begin, end in run_pulses:
        run[(time >= begin) & (time < end)] = 3.3
    dtr[(time > 0) & (time < 0.2e-6)] = 1.2 * (run_pulses != ())
    low = np.full_like(time, 0.5)
    columns = [osc_a, osc_b, sclk, sdo, dtr, run, low + 0.001, low + 0.002, low, low, low]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "conv.dat", table)
    return count


def post(folder, mode="temp"):
    """The post script as the bench runs it, model code included."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "conv.py"), mode], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def transistor_figures(folder, mode="temp"):
    return conv.conversion(folder, mode, 3.3, 1.2)


def test_code_read_on_sdo_matches_the_edge_count(tmp_path):
    count = record(tmp_path)
    values = transistor_figures(tmp_path)
    assert values["code"] == count and values["edge_count"] == count
    assert values["code_error"] == 0
    assert abs(values["precharge_mv"] - 2.0) < 1e-6


def test_a_wrong_code_shows_as_error(tmp_path):
    record(tmp_path, 2)
    assert transistor_figures(tmp_path)["code_error"] == 2


def test_dtr_after_the_first_sclk_edge_fails(tmp_path):
    record(tmp_path, late_ready=True)
    with pytest.raises(MeasureError):
        transistor_figures(tmp_path)
    assert post(tmp_path).returncode != 0


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        transistor_figures(tmp_path)
    assert post(tmp_path).returncode != 0


def test_run_before_start_rises_is_left_out(tmp_path):
    count = record(tmp_path, run_pulses=[(0.1e-6, 0.2e-6)])
    values = transistor_figures(tmp_path)
    assert values["code"] == count and values["code_error"] == 0
    assert values["conversion_ms"] > 0


def test_a_second_release_fails(tmp_path):
    record(tmp_path, run_pulses=[(20e-6, 30e-6)])
    with pytest.raises(MeasureError):
        transistor_figures(tmp_path)


def test_the_model_code_cannot_be_left_out(tmp_path):
    # without the run's deck the corner's header is unknown, so the post prints its code and then fails
    count = record(tmp_path)
    result = post(tmp_path)
    assert result.returncode != 0
    assert f"code = {count}" in result.stdout
    assert "run.sp" in result.stderr
