"""Gain settling after one-code steps, from the settling bench's raw file."""

import sys

import numpy as np

from . import cli, raw
from .codes import FINE, segments
from .deck import check_ends

AFTER = 1e-6
TAIL = 0.5e-6
STILL_DB = 0.001
UNKNOWN_DB = 0.005
# the coarse codes (4k, fine bits low), and 27 and 31: the top coarse step with the fine bits high
CODES = tuple(range(0, 32, 4)) + (27, 31)


def gain(plot):
    return plot.pair("out") / plot.pair("in")


def step_errors(plot, after=AFTER):
    """[(from code, to code, largest |gain / final gain| in dB from 1 us after the step to the segment's end)].

    The final gain is the mean over the segment's last 0.5 us, so that a ring still alive at the
    end does not move it with the phase of its last point. The segment must have stopped moving by
    then (see unsettled_db)."""
    time, ratio = plot.scale.real, gain(plot)
    found = []
    runs = segments(plot, bits=FINE)
    for (before, _, _), (code, start, end) in zip(runs, runs[1:]):
        if end - start < after + 3 * TAIL:
            raise raw.RawError(f"code {code} lasts {end - start:.3g} s, too short to judge {after:.3g} s after its step")
        final = final_gain(time, ratio, end)
        window = (time >= start + after) & (time <= end)
        judged = np.r_[np.interp(start + after, time, ratio), ratio[window]]
        if np.any(judged / final <= 0):
            raise raw.RawError(f"the gain changes sign after the step into code {code}")
        unknown = unsettled_db(time, ratio, end)
        if unknown > UNKNOWN_DB:
            raise raw.RawError(f"the gain into code {code} is still moving at the end of its segment, "
                               f"about {unknown:.4f} dB from its final value")
        found.append((before, code, float(np.max(np.abs(20 * np.log10(judged / final))))))
    return found


def final_gain(time, ratio, end, tail=TAIL):
    """The segment's final gain: its mean over the last tail before end."""
    return _mean(time, ratio, end - tail, end)


def unsettled_db(time, ratio, end, tail=TAIL):
    """How far the gain at end may still be from its final value, in dB.

    We take the mean gain over the last three 0.5 us of the segment. Means, not points, so that a
    ringing tail that is dying out is not taken for a drift. Under 0.001 dB between the last two
    the segment is still. Two drifts of one sign that shrink are summed on as a geometric series,
    and one that does not shrink has no final value at all. Drifts of opposite sign are ringing,
    bounded by the last one."""
    means = [_mean(time, ratio, end - (3 - index) * tail, end - (2 - index) * tail) for index in range(3)]
    first, last = (20 * np.log10(means[index + 1] / means[index]) for index in range(2))
    if abs(last) <= STILL_DB or first * last < 0:
        return abs(last)
    shrink = last / first
    if shrink >= 1:
        return np.inf
    return abs(last) * shrink / (1 - shrink)


def _mean(time, values, start, end):
    """Time average of a waveform between two instants, by the trapezoid rule on its own points."""
    inside = (time > start) & (time < end)
    t = np.r_[start, time[inside], end]
    v = np.r_[np.interp(start, time, values), values[inside], np.interp(end, time, values)]
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start)


def worst_by_code(steps, codes=CODES):
    """The worst error of the steps into each code, in the order of codes; every one must be reached."""
    worst = {}
    for _, code, error in steps:
        worst[code] = max(error, worst.get(code, 0.0))
    missing = [code for code in codes if code not in worst]
    if missing:
        raise raw.RawError(f"no step into code {', '.join(map(str, missing))}")
    return [worst[code] for code in codes]


def measure(path):
    plots = raw.expect(raw.read(path), 1, "transient")
    check_ends(plots, path)
    return worst_by_code(step_errors(plots[0]))


def main(argv):
    return cli.run("settling", measure, lambda values: [f"error_db = {value:.5f}" for value in values], argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
