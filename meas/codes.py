"""Code segments of a transient, read from the code pins."""

import numpy as np

from .raw import RawError

EDGE = 20e-9


COARSE = ("b0", "b1", "b2")
FINE = ("f0", "f1", "b0", "b1", "b2")


def code_of(pins, half):
    """Code at every time point, from the pins LSB first against half the supply."""
    return sum((pin > half) * 2**index for index, pin in enumerate(pins))


def _edge(time, pins, half, index):
    """The time at which the earliest changing pin crosses half the supply, between two points."""
    if index == 0:
        return float(time[0])
    crossings = []
    for pin in pins:
        before, after = pin[index - 1] - half[index - 1], pin[index] - half[index]
        if (before > 0) != (after > 0):
            crossings.append(time[index - 1] + before / (before - after) * (time[index] - time[index - 1]))
    return float(min(crossings, default=time[index]))


def segments(plot, edge=EDGE, bits=COARSE):
    """(code, start, end) for each run of one code, start at its edge and end at its last point.

    With bits=FINE the code is the fine one, 4k + f, and the deck must save f0 and f1 too.

    Bits that cross at slightly different times inside one code edge make runs shorter than
    edge; those are dropped, and the runs on either side joined when they hold the same code.
    """
    time, half = plot.scale.real, plot["v(vdd)"] / 2
    pins = [plot[f"v({bit})"] for bit in bits]
    code = code_of(pins, half)
    changes = np.flatnonzero(np.diff(code) != 0) + 1
    starts, ends = np.r_[0, changes], np.r_[changes, len(code)]
    found = []
    for first, last in zip(starts, ends):
        start, end = _edge(time, pins, half, first), float(time[last - 1])
        if last < len(code) and first > 0 and time[last] - time[first] < edge:
            continue
        if found and found[-1][0] == int(code[first]):
            found[-1] = (found[-1][0], found[-1][1], end)
        else:
            found.append((int(code[first]), start, end))
    if not found:
        raise RawError("the waveform holds no code")
    return found
