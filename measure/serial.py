import numpy as np

from measure import MeasureError
from measure.edges import crossings


def read_word(time, clock, data, level, bits):
    """The word shifted out MSB first, each bit taken from data at a falling clock edge."""
    time, data = np.asarray(time, float), np.asarray(data, float)
    falls = crossings(time, clock, level, rising=False)
    if falls.size < bits:
        raise MeasureError(f"{falls.size} falling clock edges, {bits} needed")
    samples = np.interp(falls[:bits], time, data)
    if np.any(np.abs(samples - level) < 0.25 * level):
        raise MeasureError("a data bit sits between the logic levels at its clock edge")
    word = 0
    for bit in samples > level:
        word = 2 * word + int(bit)
    return word
