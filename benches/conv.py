import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import figure, read_columns
from measure.edges import count_between, crossings
from measure.release import release_state
from measure.serial import read_word
from model import Model
from model_blocks import ROOT, Simulator, block_runs, write_params

NAMES = ["osc_a", "osc_b", "sclk", "sdo", "dtr", "run", "cref", "ct", "crh", "vl_a", "vl_b"]
REFERENCE_CYCLES = 256
BITS = 9
START_RISES = 2e-6  # the host raises START here, after its reset pulse
NETLIST = ".include cells.spice"

# capacitor and V_L buffer of each oscillator in each mode
CAPACITORS = {"temp": {"a": ("cref", "vl_a"), "b": ("ct", "vl_b")},
              "hum": {"a": ("cref", "vl_a"), "b": ("crh", "vl_b")}}


def model_code(folder, vddd, mode):
    """Code of the real-number model, with its parameters from block runs at this run's own corner."""
    deck = (folder / "run.sp").read_text().splitlines()
    if NETLIST not in deck:
        raise MeasureError(f"run.sp: no line {NETLIST!r}, so the corner's header cannot be told from the deck")
    header = folder / "model_header.spice"
    header.write_text("\n".join(deck[1:deck.index(NETLIST)]) + "\n")

    simulator = Simulator(folder=folder, header=header, netlist=folder / "cells.spice", vddd=vddd)
    values, tables, _ = block_runs(simulator, at_once=6)
    params = folder / "model_params.txt"
    write_params(params, values, tables, os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
    model = Model(folder, ROOT / "model" / "trevik_analog.sv")
    return model.run(params, mode == "hum", "model_conversion")[2], sum(simulator.cpu.values())


def conversion(folder, mode, vdda, vddd):
    """The code read on SDO against the run's own edge count, and the state at release."""
    run = read_columns(folder / "conv.dat", NAMES)
    time, level = run["x"], vddd / 2

    # Before the reset pulse the logic's outputs are unknown, and the bridges hold them at mid-rail, which ls_up
    # can pass at fast_hot. Only what run does after START rises counts.
    releases = crossings(time, run["run"], vdda / 2)
    releases = releases[releases > START_RISES]
    if releases.size != 1:
        raise MeasureError(f"run rose {releases.size} times after START rose, once expected")
    release = releases[0]

    reference, measuring = ("osc_a", "osc_b") if mode == "temp" else ("osc_b", "osc_a")
    reference_edges = crossings(time, run[reference], level)
    reference_edges = reference_edges[reference_edges > release]
    if reference_edges.size < REFERENCE_CYCLES:
        raise MeasureError(f"{reference_edges.size} reference edges after release, {REFERENCE_CYCLES} needed")
    end = reference_edges[REFERENCE_CYCLES - 1]
    edge_count = count_between(crossings(time, run[measuring], level), release, end)

    # DTR wanders about mid-rail for the first nanoseconds, before the logic is reset
    ready = crossings(time, run["dtr"], level)
    ready = ready[ready > release]
    clock = crossings(time, run["sclk"], level)
    if ready.size == 0 or clock.size == 0 or ready[0] > clock[0]:
        raise MeasureError("DTR did not rise between release and the host's first SCLK edge")
    code = read_word(time, run["sclk"], run["sdo"], level, BITS)

    figures = {"code": code, "edge_count": edge_count, "code_error": abs(code - edge_count),
               "conversion_ms": 1e3 * (ready[0] - release)}
    return figures | release_state(time, run, CAPACITORS[mode], release, level)


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    figures = conversion(folder, mode, vdda, vddd)
    for name, value in figures.items():
        print(figure(name, value), flush=True)

    # MODEL
    predicted, seconds = model_code(folder, vddd, mode)
    print(figure("model_code", predicted))
    print(figure("model_code_error", abs(predicted - figures["code"])))
    print(f"cpu model block runs: {seconds:.1f} s")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in CAPACITORS:
            raise MeasureError("usage: conv.py temp|hum")
        main(sys.argv[1])
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"conv: {error}")
