import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import figure, read_columns
from measure.edges import count_between, crossings
from measure.release import release_state
from measure.serial import read_word

NAMES = ["osc_a", "osc_b", "sclk", "sdo", "dtr", "run", "cref", "ct", "crh", "vl_a", "vl_b"]
REFERENCE_CYCLES = 256
BITS = 9
START_RISES = 2e-6  # the host raises START here, after its reset pulse

# capacitor and V_L buffer of each oscillator in each mode
CAPACITORS = {"temp": {"a": ("cref", "vl_a"), "b": ("ct", "vl_b")},
              "hum": {"a": ("cref", "vl_a"), "b": ("crh", "vl_b")}}


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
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

    print(figure("code", code))
    print(figure("edge_count", edge_count))
    print(figure("code_error", abs(code - edge_count)))
    print(figure("conversion_ms", 1e3 * (ready[0] - release)))

    # state at release
    for name, value in release_state(time, run, CAPACITORS[mode], release, level).items():
        print(figure(name, value))


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in CAPACITORS:
            raise MeasureError("usage: conv.py temp|hum")
        main(sys.argv[1])
    except (MeasureError, KeyError) as error:
        sys.exit(f"conv: {error}")
