import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import direct_operating_points, figure, read_columns
from measure.edges import crossings, edge_ratio

CYCLES = 4  # a noiseless period repeats, and four resolve a few ppm against the 0.1 % row
RELEASE = 100e-6


def ratio(path, vddd):
    run = read_columns(path, ["osc_a", "osc_b"])
    reference = crossings(run["x"], run["osc_a"], vddd / 2)
    measured = crossings(run["x"], run["osc_b"], vddd / 2)
    # the first reference cycle still carries the release, so timing starts at the second edge
    return edge_ratio(measured, reference[reference > RELEASE][1:], CYCLES)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    direct_operating_points(folder / "run.log")
    low, high = ratio(folder / "supply_30.dat", vddd), ratio(folder / "supply_36.dat", vddd)
    print(figure("ratio_30", low))
    print(figure("ratio_36", high))
    print(figure("ratio_shift_pct", 100 * abs(high - low) / low))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"supply: {error}")
