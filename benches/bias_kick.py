import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.data import direct_operating_points, figure, read_columns
from measure.edges import crossings, mean_over

RELEASE = 2e-6
IDLE = (1e-6, 2e-6)  # both oscillators idle, before A is released
BEFORE, AFTER = 1e-6, 2e-6  # window around each decision of A
NAMES = ["osc_a", "pbias", "it", "iref_a", "iref_b"]

# the idle oscillator B runs on I_T in temperature mode and on its own reference copy in humidity mode
IDLE_CURRENT = {"temp": "it", "hum": "iref_b"}


def decisions(run, vddd):
    edges = np.sort(np.concatenate([crossings(run["x"], run["osc_a"], vddd / 2, rising=rising)
                                    for rising in (True, False)]))
    # the first cycle after release carries the release itself
    edges = edges[edges > RELEASE][2:]
    edges = edges[edges + AFTER < run["x"][-1]]
    if edges.size < 4:
        raise MeasureError(f"{edges.size} decisions of A after its first cycle, 4 needed")
    return edges


def kicks(path, mode, vddd):
    run = read_columns(path, NAMES)
    time = run["x"]
    current = np.abs(run[IDLE_CURRENT[mode]])
    idle = mean_over(time, current, *IDLE)
    edges = decisions(run, vddd)

    swing = []
    for edge in edges:
        inside = (time > edge - BEFORE) & (time < edge + AFTER)
        swing.append(np.ptp(run["pbias"][inside]))

    # B's current averaged over each whole cycle of A, against its value with both idle; this is the part of the
    # disturbance that the count would see
    shift = [mean_over(time, current, begin, end) / idle - 1 for begin, end in zip(edges[:-2], edges[2:])]
    return 1e3 * max(swing), 1e6 * max(np.abs(shift))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    direct_operating_points(folder / "run.log")
    results = {mode: kicks(folder / f"bias_kick_{mode}.dat", mode, vddd) for mode in IDLE_CURRENT}
    for mode, (swing, shift) in results.items():
        print(figure(f"pbias_{mode}_mv", swing))
        print(figure(f"shift_{mode}_ppm", shift))
    print(figure("pbias_mv", max(result[0] for result in results.values())))
    print(figure("shift_ppm", max(result[1] for result in results.values())))

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"bias_kick: {error}")
