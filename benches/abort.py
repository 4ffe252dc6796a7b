import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.data import figure, read_columns
from measure.edges import crossings
from measure.release import release_state

NAMES = ["osc_a", "osc_b", "start", "run", "cref", "ct", "vl_a", "vl_b", "vh_a", "vh_b"]
START_RISES = 2e-6  # the host raises START here, after its reset pulse

# capacitor, V_L buffer and V_H buffer of each oscillator in temperature mode
CAPACITORS = {"a": ("cref", "vl_a"), "b": ("ct", "vl_b")}
HIGHS = {"a": "vh_a", "b": "vh_b"}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    run = read_columns(folder / "abort.dat", NAMES)
    time, level = run["x"], vddd / 2

    releases = crossings(time, run["run"], vdda / 2)
    releases = releases[releases > START_RISES]
    aborts = crossings(time, run["run"], vdda / 2, rising=False)
    aborts = aborts[aborts > START_RISES]
    if releases.size != 2 or aborts.size != 1 or not releases[0] < aborts[0] < releases[1]:
        raise MeasureError(f"run rose {releases.size} and fell {aborts.size} times, a release, an abort and "
                           "a release expected")
    abort, release = aborts[0], releases[1]
    start_rises = crossings(time, run["start"], level)
    start_falls = crossings(time, run["start"], level, rising=False)
    pulse = start_falls[start_falls > abort][0] - start_rises[start_rises < release][-1]
    print(figure("start_high_us", 1e6 * pulse))

    # state at the abort
    for side, (capacitor, _) in CAPACITORS.items():
        headroom = np.interp(abort, time, run[HIGHS[side]]) - np.interp(abort, time, run[capacitor])
        print(figure(f"abort_below_vh_{side}_mv", 1e3 * headroom))

    # state at the second release
    for name, value in release_state(time, run, CAPACITORS, release, level).items():
        print(figure(name, value))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, IndexError) as error:
        sys.exit(f"abort: {error}")
