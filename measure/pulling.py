from measure import MeasureError


def pulling_ppm(coupled, single):
    """Distance of the coupled ratio from the single-oscillator ratio, in ppm of the latter."""
    if not single > 0 or not coupled > 0:
        raise MeasureError("both ratios must be positive")
    return 1e6 * abs(coupled - single) / single
