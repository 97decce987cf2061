"""Where a magnitude response first falls through a level, interpolated on log axes."""

import numpy as np


def first_fall(frequency, magnitude, level):
    """(index, fraction, frequency) of the first point under level, the fraction of the way from
    the point before it, and the crossing frequency; None if the magnitude never falls under level.
    The first point must not be under level already: the caller says why that is wrong."""
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    high, low = np.log10(magnitude[index - 1 : index + 1])
    fraction = (high - np.log10(level)) / (high - low)
    logs = np.log10(frequency[index - 1 : index + 1])
    return index, fraction, 10 ** (logs[0] + fraction * (logs[1] - logs[0]))
