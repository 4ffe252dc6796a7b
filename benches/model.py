import argparse
import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import figure
from measure.edges import crossings, edge_ratio
from measure.model import format_params, half_period, read_params, read_run_log, reversals
from model_blocks import HUMIDITY, RELEASE, ROOT, Simulator, block_runs, print_cpu, sensor, write_params

CYCLES = 4  # a noiseless period repeats, and four resolve a few ppm against the 0.3 % rows
SWEEP = range(0, 101)  # %RH
MARGIN = 1.03  # on the predicted length of each transistor run


def window_ratio(reference, measured, release):
    # the first reference cycle still carries the release, so timing starts at the second edge
    return edge_ratio(measured, reference[reference > release][1:], CYCLES)


# MODEL
class Model:
    """The analog model under trevik_ctrl in Icarus, one conversion a run."""

    def __init__(self, folder, analog):
        self.folder = folder
        self.image = folder / "model_top.vvp"
        sources = [analog, ROOT / "rtl" / "trevik_ctrl.sv", ROOT / "benches" / "model_top.sv"]
        for source in sources:
            if not source.is_file():
                raise MeasureError(f"{source}: no such file")
        result = subprocess.run(["iverilog", "-g2012", "-s", "model_top", "-o", str(self.image), *map(str, sources)],
                                capture_output=True, text=True, check=False)
        (folder / "model_compile.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")

    def run(self, params, humidity_mode, name):
        log = self.folder / f"{name}.log"
        command = ["vvp", "-n", str(self.image), f"+model_params={params}", f"+mode={int(humidity_mode)}", "+long=0"]
        # A fatal error inside a function can leave vvp waiting, so a run that outlasts any conversion is stopped.
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=300, check=False)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: vvp did not finish") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{log}: vvp ended with exit status {result.returncode}")
        try:
            return read_run_log(result.stdout + result.stderr)
        except MeasureError as error:
            raise MeasureError(f"{log}: {error}") from None

    def ratio(self, params, humidity_mode, name):
        release, edges, code = self.run(params, humidity_mode, name)
        reference, measured = (edges["b"], edges["a"]) if humidity_mode else (edges["a"], edges["b"])
        return window_ratio(reference, measured, release), code


# TRANSISTOR RUNS
def circuit_top(folder):
    """spice/trevik.spice without its includes, since every cell below it comes from the run's own netlist."""
    lines = (ROOT / "spice" / "trevik.spice").read_text().splitlines()
    path = folder / "trevik_top.spice"
    path.write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")
    return path


def circuit_ratio(simulator, top, humidity_mode, stop):
    """Edge-timed ratio of the whole analog circuit, released at 100 us as in the supply bench."""
    body = [
        f".include {top}",
        "* SUPPLIES",
        "vdda vdda 0 pwl(0 0 10u {vdd})",
        "vddd vddd 0 dc {vddd}",
        "* CONTROL PINS",
        f"vrun run_src 0 pwl(0 0 {RELEASE:.9g} 0 {RELEASE + 5e-9:.9g} {{vddd}})",
        "rrun run_src run 1k",
        f"vmode mode_src 0 dc {{vddd * {int(humidity_mode)}}}",
        "rmode mode_src mode 1k",
        "* SENSOR",
        f"csensor crh 0 {sensor(HUMIDITY):.6e}",
        "xdut vdda vddd 0 crh run mode osc_a osc_b trevik",
        "* COUNTER INPUT LOADS",
        "cla osc_a 0 5f",
        "clb osc_b 0 5f",
    ]
    mode = "hum" if humidity_mode else "temp"
    run = simulator.transient(f"model_circuit_{mode}", f"model: whole analog circuit, {CYCLES} reference cycles "
                              f"in {'humidity' if humidity_mode else 'temperature'} mode", body, stop,
                              ["osc_a", "osc_b"])
    edges = {side: crossings(run["time"], run[f"osc_{side}"], simulator.vddd / 2) for side in "ab"}
    reference, measured = (edges["b"], edges["a"]) if humidity_mode else (edges["a"], edges["b"])
    return window_ratio(reference, measured, RELEASE)


def run_length(values, tables, humidity_mode):
    reference = 2 * half_period(values, tables, "b" if humidity_mode else "a", humidity_mode)
    measured = 2 * half_period(values, tables, "a" if humidity_mode else "b", humidity_mode)
    return RELEASE + MARGIN * ((CYCLES + 2) * reference + measured)


# HUMIDITY SWEEP
def sweep_codes(model, values, tables, folder):
    """8-bit humidity codes of the model from 0 to 100 %RH, with the core's own capacitance at CRH kept."""
    pin = values["c_b_hum"] - sensor(HUMIDITY)
    codes = []
    for humidity in SWEEP:
        params = folder / "model_params_sweep.txt"
        params.write_text(format_params(values | {"c_b_hum": sensor(humidity) + pin}, tables))
        codes.append(model.run(params, True, "model_sweep")[2])
    return codes


def main():
    parser = argparse.ArgumentParser(description="model bench: block runs, model against transistors, RH sweep")
    parser.add_argument("--analog", type=Path, default=ROOT / "model" / "trevik_analog.sv")
    arguments = parser.parse_args()

    simulator = Simulator.from_environment()
    folder = simulator.folder
    values, tables, block_figures = block_runs(simulator)
    params = folder / "model_params.txt"
    write_params(params, values, tables, os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
    values, tables = read_params(params)
    for name, value in block_figures.items():
        print(figure(name, value), flush=True)

    # MODEL RUNS
    model = Model(folder, arguments.analog.resolve())
    model_ratio, model_code = {}, {}
    for humidity_mode, mode in ((False, "temp"), (True, "hum")):
        model_ratio[mode], model_code[mode] = model.ratio(params, humidity_mode, f"model_run_{mode}")
    codes = sweep_codes(model, values, tables, folder)

    # TRANSISTOR RUNS
    top = circuit_top(folder)
    circuit = {}
    for humidity_mode, mode in ((False, "temp"), (True, "hum")):
        circuit[mode] = circuit_ratio(simulator, top, humidity_mode, run_length(values, tables, humidity_mode))

    for mode in ("temp", "hum"):
        print(figure(f"{mode}_ratio_circuit", circuit[mode], 8))
        print(figure(f"{mode}_ratio_model", model_ratio[mode], 8))
        print(figure(f"{mode}_ratio_error_pct", 100 * abs(model_ratio[mode] - circuit[mode]) / circuit[mode]))
        print(figure(f"{mode}_code_model", model_code[mode]))
    print(figure("rh_reversals", reversals(codes)))
    print(figure("rh_code_0", codes[0]))
    print(figure("rh_code_100", codes[-1]))
    print(figure("rh_span_counts", codes[-1] - codes[0]))

    # CPU TIME
    print_cpu(simulator)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
