import numpy as np

from measure import MeasureError


def settling_time(time, value, tolerance, start=0.0, hold=0.1, unsettled=None):
    """Time from start until the value stays within tolerance (relative) of its last sample.

    The value must then stay in that band for at least the last hold share of the record, or it is taken as still
    moving when the record ends. A value still moving, or zero at the end, raises, unless unsettled is given, which
    is then returned in place of the time (a start-up bench passes the length of its record as a lower bound).
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two samples or more")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    final = value[-1]
    if final == 0:
        if unsettled is not None:
            return float(unsettled)
        raise MeasureError("the final value is zero, so no relative band exists")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return float(time[0] - start)
    settled = time[outside[-1] + 1] if outside[-1] + 1 < time.size else time[-1]
    if time[-1] - settled < hold * (time[-1] - time[0]):
        if unsettled is not None:
            return float(unsettled)
        raise MeasureError("the value has not settled before the last part of the record")
    return float(settled - start)
