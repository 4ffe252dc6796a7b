import numpy as np

from measure import MeasureError
from measure.data import largest
from measure.edges import crossings


def first_half_error(time, output, release, level):
    """The first charging half period after release against the mean of the next four, in percent.

    The oscillator output is high while its capacitor charges, so the first half period runs from release to the
    first falling edge.
    """
    rises = crossings(time, output, level)
    falls = crossings(time, output, level, rising=False)
    rises, falls = rises[rises > release], falls[falls > release]
    if falls.size < 6 or rises.size < 5:
        raise MeasureError("too few edges after release")
    steady = np.mean(falls[1:5] - rises[:4])
    return 100 * ((falls[0] - release) / steady - 1)


def precharge_mv(time, capacitor, low, release):
    """Distance of a capacitor from its V_L buffer output at release, in mV."""
    if not time[0] <= release <= time[-1]:
        raise MeasureError("the release lies outside the record")
    return 1e3 * abs(np.interp(release, time, capacitor) - np.interp(release, time, low))


def release_state(time, run, capacitors, release, level):
    """Each capacitor's distance from its V_L buffer at release and each oscillator's first half period error.

    capacitors maps each side to the names of its capacitor and V_L buffer columns, and the oscillator outputs are the
    columns osc_<side>. The figures come in printing order, each side's value ahead of the larger of the two.
    """
    distances = {side: precharge_mv(time, run[capacitor], run[low], release)
                 for side, (capacitor, low) in capacitors.items()}
    halves = {side: first_half_error(time, run[f"osc_{side}"], release, level) for side in capacitors}
    figures = {f"precharge_{side}_mv": distance for side, distance in distances.items()}
    figures["precharge_mv"] = largest(distances)
    figures |= {f"first_half_{side}_pct": error for side, error in halves.items()}
    figures["first_half_pct"] = abs(largest(halves, magnitude=True))
    return figures
