import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import figure, largest, read_columns
from measure.edges import crossings, mean_over

RELEASE = 60e-6
CYCLES = 4


def supply_current(path, vddd):
    run = read_columns(path, ["osc_a", "idda"])
    edges = crossings(run["x"], run["osc_a"], vddd / 2)
    edges = edges[edges > RELEASE]
    if edges.size < CYCLES + 2:
        raise MeasureError(f"{path.name}: {edges.size} cycles of osc_a after release, {CYCLES + 2} needed")
    # whole cycles from the second edge on, so the release transient is left out
    return -mean_over(run["x"], run["idda"], edges[1], edges[1 + CYCLES])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    modes = {mode: 1e6 * supply_current(folder / f"idd_{mode}.dat", vddd) for mode in ("temp", "hum")}
    for mode, current in modes.items():
        print(figure(f"idda_{mode}_ua", current))
    print(figure("idda_ua", largest(modes)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"idd: {error}")
