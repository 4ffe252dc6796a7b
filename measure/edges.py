import numpy as np

from measure import MeasureError


def crossings(time, voltage, level, rising=True):
    """Times at which the waveform crosses level, found by linear interpolation between samples."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal arrays of two samples or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")

    below = voltage < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_ratio(measured, reference, cycles, start=None):
    """Frequency ratio f_meas/f_ref, timed from edges over whole reference cycles.

    The window runs from the first reference edge after start over the given number of reference cycles. The
    measuring oscillator's cycles in that window are counted from its own edges, with the fractional cycle at each
    end interpolated between its neighbouring edges.
    """
    measured, reference = np.asarray(measured, float), np.asarray(reference, float)
    if start is not None:
        reference = reference[reference >= start]
    if cycles < 1 or reference.size < cycles + 1:
        raise MeasureError(f"{reference.size} reference edges, {cycles + 1} needed")
    begin, end = reference[0], reference[cycles]
    if measured.size < 2 or measured[0] > begin or measured[-1] < end:
        raise MeasureError("the measuring edges do not span the reference window")
    phase = np.arange(measured.size, dtype=float)
    return (np.interp(end, measured, phase) - np.interp(begin, measured, phase)) / cycles


def count_between(edges, begin, end):
    """Number of edges in the half-open window (begin, end]."""
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges > begin) & (edges <= end)))


def mean_over(time, value, begin, end):
    """Time average of a sampled value over [begin, end], by the trapezoid rule on the samples and their interpolated ends."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"the window {begin} to {end} is not inside the record")
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    v = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - begin))
