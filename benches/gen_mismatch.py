import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.data import figure, read_columns
from measure.linearity import sensitivity_pct

MIDDLE = 37.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sweep = read_columns(folder / "gen_mismatch.dat", ["it", "iref_a"], least_rows=3)
    if np.any(sweep["it"] <= 0) or np.any(sweep["iref_a"] <= 0):
        raise MeasureError("a generator output is not sourcing current")
    # the slope is a central difference only where 37 C is a sweep point
    if not np.any(np.isclose(sweep["x"], MIDDLE)):
        raise MeasureError(f"the sweep has no point at {MIDDLE} C")
    it = float(np.interp(MIDDLE, sweep["x"], sweep["it"]))
    iref = float(np.interp(MIDDLE, sweep["x"], sweep["iref_a"]))

    print(figure("ratio37", it / iref))
    print(figure("ptat_gain_pct_per_c", sensitivity_pct(sweep["x"], sweep["it"], MIDDLE)))
    print(figure("it_ua", 1e6 * it))
    print(figure("iref_ua", 1e6 * iref))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"gen_mismatch: {error}")
