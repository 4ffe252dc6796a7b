import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.data import figure, read_columns
from measure.linearity import endpoint_nonlinearity, sensitivity_pct

LOW, HIGH, MIDDLE = 30.0, 45.0, 37.0


def at_middle(sweep, name):
    return float(np.interp(MIDDLE, sweep["x"], sweep[name]))


def ptat_share(path):
    """Part of I_REF that follows ip, from the slope of I_REF against an extra current into the ip input."""
    probe = read_columns(path, ["iref", "ip"], least_rows=3)
    slope = np.polyfit(probe["x"], probe["iref"], 1)[0]
    return slope * probe["ip"][0] / probe["iref"][0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sweep = read_columns(folder / "gen_temp.dat", ["it", "iref_a", "iref_b", "vh", "vl", "unit"])
    if np.any(sweep["it"] <= 0) or np.any(sweep["iref_a"] <= 0):
        raise MeasureError("a generator output is not sourcing current")
    ratio = sweep["it"] / sweep["iref_a"]

    print(figure("sens_pct_per_c", sensitivity_pct(sweep["x"], ratio, MIDDLE)))
    print(figure("nonlin_c", endpoint_nonlinearity(sweep["x"], ratio, LOW, HIGH)))
    print(figure("ctat_share_pct", 100 * (1 - ptat_share(folder / "gen_share.dat"))))
    print(figure("it_ua", 1e6 * at_middle(sweep, "it")))
    print(figure("iref_ua", 1e6 * at_middle(sweep, "iref_a")))
    print(figure("iref_b_ua", 1e6 * at_middle(sweep, "iref_b")))
    print(figure("vh", at_middle(sweep, "vh")))
    print(figure("vl", at_middle(sweep, "vl")))
    print(figure("pbias_unit_ua", 1e6 * at_middle(sweep, "unit")))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"gen_temp: {error}")
