import numpy as np

from measure import MeasureError


def _checked(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.size < 3:
        raise MeasureError("x and y must be equal arrays of three points or more")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x must rise strictly")
    return x, y


def sensitivity_pct(x, y, at):
    """Relative slope 100 d ln(y)/dx at x = at, from the two samples around it."""
    x, y = _checked(x, y)
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at} lies outside the sweep {x[0]} to {x[-1]}")
    if np.any(y <= 0):
        raise MeasureError("y must be positive")
    slope = np.gradient(np.log(y), x)
    return 100.0 * float(np.interp(at, x, slope))


def endpoint_nonlinearity(x, y, low, high):
    """Largest distance of y from the straight line through its values at low and high, in units of x."""
    x, y = _checked(x, y)
    if not x[0] <= low < high <= x[-1]:
        raise MeasureError(f"{low} to {high} is not inside the sweep {x[0]} to {x[-1]}")
    inside = (x >= low) & (x <= high)
    y_low, y_high = np.interp(low, x, y), np.interp(high, x, y)
    slope = (y_high - y_low) / (high - low)
    if slope == 0:
        raise MeasureError("the endpoint line is flat")
    error = y[inside] - (y_low + slope * (x[inside] - low))
    return float(np.max(np.abs(error)) / abs(slope))
