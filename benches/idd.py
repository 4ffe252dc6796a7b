import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import direct_operating_points, figure, largest, read_columns
from measure.edges import crossings, mean_over

RELEASE = 1e-6
CYCLES = 4
IDLE = (0, RELEASE)  # run low, at the idle operating point


def currents(path, vddd):
    run = read_columns(path, ["osc_a", "idda"])
    edges = crossings(run["x"], run["osc_a"], vddd / 2)
    edges = edges[edges > RELEASE]
    if edges.size < CYCLES + 2:
        raise MeasureError(f"{path.name}: {edges.size} cycles of osc_a after release, {CYCLES + 2} needed")
    # whole cycles from the second edge on, so the release transient is left out
    return -mean_over(run["x"], run["idda"], edges[1], edges[1 + CYCLES]), -mean_over(run["x"], run["idda"], *IDLE)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    direct_operating_points(folder / "run.log")
    running, idle = {}, {}
    for mode in ("temp", "hum"):
        running[mode], idle[mode] = (1e6 * current for current in currents(folder / f"idd_{mode}.dat", vddd))
        print(figure(f"idda_{mode}_ua", running[mode]))
        print(figure(f"idle_{mode}_ua", idle[mode]))
    print(figure("idda_ua", largest(running)))
    print(figure("idle_ua", largest(idle)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"idd: {error}")
