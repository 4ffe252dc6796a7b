import numpy as np

from measure import MeasureError

NEAR = 20  # the weight is resolved point by point below NEAR / window, and its mean 3/8 of sin^4 is used above
POINTS = 8001


def _checked(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("a noise spectrum needs matching frequency and density vectors of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of a noise spectrum must be positive and rising")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    return frequency, density


def _power(frequency, density, grid):
    """Power density on a grid, interpolated in log-log between the analysis points."""
    floor = np.finfo(float).tiny
    log_power = np.log(np.maximum(density, floor) ** 2)
    return np.exp(np.interp(np.log(grid), np.log(frequency), log_power))


def band_rms(frequency, density, low, high):
    """RMS value of a one-sided amplitude density (unit/sqrt(Hz)) integrated from low to high."""
    frequency, density = _checked(frequency, density)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the spectrum")
    grid = np.geomspace(low, high, POINTS)
    return float(np.sqrt(np.trapezoid(_power(frequency, density, grid), grid)))


def allan_deviation(frequency, density, window):
    """Allan deviation of a signal averaged over window seconds, from its one-sided amplitude density.

    sigma^2 = 2 * integral of S(f) sin^4(pi f T) / (pi f T)^2 df
    """
    frequency, density = _checked(frequency, density)
    if not window > 0:
        raise MeasureError("the averaging window must be positive")

    edge = min(frequency[-1], NEAR / window)
    near = np.linspace(frequency[0], edge, POINTS)
    angle = np.pi * near * window
    variance = np.trapezoid(_power(frequency, density, near) * 2 * np.sin(angle) ** 4 / angle ** 2, near)
    if frequency[-1] > edge:
        far = np.geomspace(edge, frequency[-1], POINTS)
        variance += np.trapezoid(_power(frequency, density, far) * 0.75 / (np.pi * far * window) ** 2, far)
    return float(np.sqrt(variance))
