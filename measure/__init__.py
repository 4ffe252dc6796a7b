"""Measurements on ngspice results for the Trevik benches."""


class MeasureError(Exception):
    """Raised when an input is missing, short or cannot be read."""
