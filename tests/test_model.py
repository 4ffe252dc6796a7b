import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import edge_ratio
from measure.model import (format_params, half_period, overhead, overhead_at, read_params, read_run_log, reversals,
                           steady_period)

ROOT = Path(__file__).resolve().parent.parent

VALUES = {
    "i_a": 1.0e-6, "i_b_temp": 1.1e-6, "i_b_hum": 0.99e-6,
    "c_a": 26.6e-12, "c_b_temp": 26.61e-12, "c_b_hum": 26.65e-12,
    "vl_a": 0.501, "vh_a": 1.2987, "vl_b": 0.5012, "vh_b": 1.2985,
}
TABLES = {
    "overhead_a": [(0.98e-6, 137e-9), (1.02e-6, 142e-9)],
    "overhead_b": [(0.97e-6, 138e-9), (1.01e-6, 141e-9), (1.08e-6, 150e-9), (1.12e-6, 152e-9)],
}


# PARAMETER FILES
def test_params_survive_a_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(format_params(VALUES, TABLES, ["a note"]))
    values, tables = read_params(path)
    assert values == pytest.approx(VALUES, rel=1e-10)
    for name, rows in TABLES.items():
        assert np.allclose(tables[name], rows, rtol=1e-10, atol=0)


def test_params_need_every_scalar():
    with pytest.raises(MeasureError, match="c_b_hum"):
        format_params({name: value for name, value in VALUES.items() if name != "c_b_hum"}, TABLES)


def test_params_refuse_a_value_that_is_not_positive():
    with pytest.raises(MeasureError, match="vl_a"):
        format_params(VALUES | {"vl_a": 0.0}, TABLES)
    with pytest.raises(MeasureError, match="i_a"):
        format_params(VALUES | {"i_a": float("nan")}, TABLES)


def test_params_refuse_a_short_table_and_a_repeated_current():
    with pytest.raises(MeasureError, match="two rows"):
        format_params(VALUES, TABLES | {"overhead_a": [(1e-6, 1e-7)]})
    with pytest.raises(MeasureError, match="twice"):
        format_params(VALUES, TABLES | {"overhead_a": [(1e-6, 1e-7), (1e-6, 2e-7)]})


def test_reading_refuses_unknown_names_and_bad_numbers(tmp_path):
    good = format_params(VALUES, TABLES)
    path = tmp_path / "params.txt"
    path.write_text(good + "i_c 1e-6\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_params(path)
    path.write_text(good.replace("i_a 1", "i_a x1"))
    with pytest.raises(MeasureError, match="not a number"):
        read_params(path)
    path.write_text(good + "i_a 1e-6\n")
    with pytest.raises(MeasureError, match="twice"):
        read_params(path)


def test_reading_skips_comments_and_blank_lines(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# header\n\n" + format_params(VALUES, TABLES).replace("\n", "  # note\n", 1))
    assert read_params(path)[0]["i_a"] == pytest.approx(1e-6)


# PERIODS
def test_overhead_is_interpolated_and_bounded():
    assert overhead_at(TABLES["overhead_a"], 1.0e-6) == pytest.approx(139.5e-9)
    with pytest.raises(MeasureError, match="outside"):
        overhead_at(TABLES["overhead_a"], 1.03e-6)


def test_half_period_takes_each_mode_own_current_and_capacitor():
    temp = half_period(VALUES, TABLES, "b")
    hum = half_period(VALUES, TABLES, "b", humidity=True)
    window = VALUES["vh_b"] - VALUES["vl_b"]
    assert temp == pytest.approx(26.61e-12 * window / 1.1e-6 + overhead_at(TABLES["overhead_b"], 1.1e-6))
    assert hum == pytest.approx(26.65e-12 * window / 0.99e-6 + overhead_at(TABLES["overhead_b"], 0.99e-6))
    assert half_period(VALUES, TABLES, "a") == half_period(VALUES, TABLES, "a", humidity=True)


def test_overhead_subtracts_the_ideal_half_period():
    assert overhead(42.8e-6, 26.6e-12, 0.5, 1.3, 1e-6) == pytest.approx(21.4e-6 - 21.28e-6)
    with pytest.raises(MeasureError):
        overhead(42.8e-6, 26.6e-12, 1.3, 0.5, 1e-6)


def test_steady_period_skips_the_first_period_and_checks_the_rest():
    rises = np.array([5e-6, 142.6e-6, 185.4e-6, 228.2e-6])
    assert steady_period(rises, 100e-6, 2, 1e-3) == pytest.approx(42.8e-6)
    with pytest.raises(MeasureError, match="differ"):
        steady_period(np.array([142.6e-6, 185.4e-6, 228.3e-6]), 100e-6, 2, 1e-4)
    with pytest.raises(MeasureError, match="needed"):
        steady_period(rises, 150e-6, 2, 1e-3)


# MODEL RUN LOGS
LOG = """release 1.0e-04
edge b 1.42e-04
edge a 1.43e-04
edge a 1.86e-04
code 256
model_top.sv:57: $finish called at 11178193569000 (1fs)
"""


def test_run_log_gives_release_edges_and_code():
    release, edges, code = read_run_log(LOG)
    assert release == 1e-4 and code == 256
    assert np.allclose(edges["a"], [1.43e-4, 1.86e-4]) and np.allclose(edges["b"], [1.42e-4])


def test_run_log_fails_on_an_error_or_a_missing_code():
    with pytest.raises(MeasureError, match="current"):
        read_run_log(LOG + "FATAL: trevik_analog: osc A current 2e-06 A lies outside its overhead table\n")
    with pytest.raises(MeasureError, match="no code"):
        read_run_log(LOG.replace("code 256\n", ""))
    with pytest.raises(MeasureError, match="no release"):
        read_run_log(LOG.replace("release 1.0e-04\n", ""))


def test_reversals_count_each_step_down():
    assert reversals([249, 249, 250, 251, 251]) == 0
    assert reversals([249, 250, 249, 251, 250]) == 2


# MODEL
def test_model_runs_at_the_half_periods_of_its_parameter_file(tmp_path):
    """The model under trevik_ctrl gives the edge-timed ratio that the parameter file predicts."""
    image = tmp_path / "model_top.vvp"
    sources = [ROOT / "model" / "trevik_analog.sv", ROOT / "rtl" / "trevik_ctrl.sv", ROOT / "benches" / "model_top.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_top", "-o", str(image), *map(str, sources)], check=True)
    params = tmp_path / "params.txt"
    params.write_text(format_params(VALUES, TABLES))

    for humidity, reference, measured in ((0, "a", "b"), (1, "b", "a")):
        result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", f"+mode={humidity}"],
                                capture_output=True, text=True, check=True, timeout=60)
        release, edges, _ = read_run_log(result.stdout)
        ratio = edge_ratio(edges[measured], edges[reference][edges[reference] > release][1:], 16)
        expected = (half_period(VALUES, TABLES, reference, humidity=bool(humidity))
                    / half_period(VALUES, TABLES, measured, humidity=bool(humidity)))
        assert ratio == pytest.approx(expected, rel=1e-8)
