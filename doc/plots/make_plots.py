import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from measure.model import read_params  # noqa: E402
from model import Model, sweep_codes  # noqa: E402

RATIO = re.compile(r"^ratio at (\S+) C: (\S+), nominal (\S+)$", re.MULTILINE)
ERROR = re.compile(r"^error at (\S+) C: (\S+) C$", re.MULTILINE)
CORNERS = ("slow_cold", "typ", "fast_hot")
COLOURS = {"slow_cold": "C0", "typ": "C1", "fast_hot": "C3"}
SIZE = (5.0, 3.2)


def log_lines(path, pattern):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [tuple(map(float, match)) for match in pattern.findall(path.read_text())]
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} lines of the form {pattern.pattern!r}")
    return np.array(rows)


def finish(figure, axes, title, path):
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# TEMPERATURE-MODE RATIO
def ratio_plot(corner_runs, run, path):
    figure, axes = plt.subplots(figsize=SIZE)
    typical = None
    for corner in ("slow_cold", "fast_hot"):
        rows = log_lines(corner_runs / corner / "command.log", RATIO)
        axes.plot(rows[:, 0], rows[:, 1], color=COLOURS[corner], label=corner)
        typical = rows[:, [0, 2]]
    axes.plot(typical[:, 0], typical[:, 1], color=COLOURS["typ"], label="typ")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f_B / f_A")
    finish(figure, axes, f"Temperature-mode ratio, model fed by block sweeps, no overhead ({run})", path)


# HUMIDITY CODE
def humidity_plot(model_runs, run, path, scratch):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        params = model_runs / corner / "model_params.txt"
        if not params.is_file():
            raise MeasureError(f"{params}: no such file")
        folder = scratch / corner
        folder.mkdir(parents=True, exist_ok=True)
        values, tables = read_params(params)
        model = Model(folder, ROOT / "model" / "trevik_analog.sv")
        codes = sweep_codes(model, values, tables, folder)
        axes.step(range(len(codes)), codes, where="mid", color=COLOURS[corner], label=corner)
    axes.set_xlabel("relative humidity (%RH)")
    axes.set_ylabel("8-bit code")
    finish(figure, axes, f"Humidity code of the model, parameters from block runs ({run})", path)


# TRIMMED ERROR
def trim_plot(trim_runs, run, path):
    samples = sorted(trim_runs.glob("typ_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if len(samples) != 20:
        raise MeasureError(f"{trim_runs}: {len(samples)} typ samples, 20 expected")
    figure, axes = plt.subplots(figsize=SIZE)
    for index, folder in enumerate(samples):
        rows = log_lines(folder / "command.log", ERROR)
        axes.plot(rows[:, 0], rows[:, 1], color="C0", alpha=0.6, label="20 samples" if index == 0 else None)
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="k", linestyle="--", label="limit" if limit > 0 else None)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after trim at 37 C (C)")
    finish(figure, axes, f"Trimmed error under mismatch at typ, model ({run})", path)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from stored signoff sim runs")
    parser.add_argument("--run", required=True, help="name of the run in the README, printed in each title")
    parser.add_argument("--model", type=Path, required=True, help="spec/model folder of a model bench run")
    parser.add_argument("--trim", type=Path, required=True, help="spec/trim folder of a 20-sample trim run at typ")
    parser.add_argument("--trim-corner", type=Path, required=True, help="spec/trim_corner folder of a corner trim run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()

    scratch = ROOT / "build" / "plots"
    ratio_plot(arguments.trim_corner, arguments.run, arguments.out / "ratio_temperature.png")
    humidity_plot(arguments.model, arguments.run, arguments.out / "humidity_code.png", scratch)
    trim_plot(arguments.trim, arguments.run, arguments.out / "trimmed_error.png")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"make_plots: {error}")
