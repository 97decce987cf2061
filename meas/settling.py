"""Gain settling after one-code steps, from the settling bench's raw file."""

import sys

import numpy as np

from . import cli, raw
from .codes import segments

AFTER = 1e-6
CODES = 8


def gain(plot):
    return plot.pair("out") / plot.pair("in")


def step_errors(plot, after=AFTER):
    """[(from code, to code, |gain 1 us after the step / final gain| in dB)] for every code step."""
    time, ratio = plot.scale.real, gain(plot)
    found = []
    runs = segments(plot)
    for (before, _, _), (code, start, end) in zip(runs, runs[1:]):
        if end - start < after * 1.5:
            raise raw.RawError(f"code {code} lasts {end - start:.3g} s, too short to judge {after:.3g} s after its step")
        early = np.interp(start + after, time, ratio)
        final = np.interp(end, time, ratio)
        if early / final <= 0:
            raise raw.RawError(f"the gain changes sign after the step into code {code}")
        found.append((before, code, abs(20 * np.log10(early / final))))
    return found


def worst_by_code(steps, codes=CODES):
    """The worst error of the steps into each code, in code order; every code must be reached."""
    worst = {}
    for _, code, error in steps:
        worst[code] = max(error, worst.get(code, 0.0))
    missing = [code for code in range(codes) if code not in worst]
    if missing:
        raise raw.RawError(f"no step into code {', '.join(map(str, missing))}")
    return [worst[code] for code in range(codes)]


def measure(path):
    plots = raw.expect(raw.read(path), 1, "transient")
    return worst_by_code(step_errors(plots[0]))


def main(argv):
    return cli.run("settling", measure, lambda values: [f"error_db = {value:.5f}" for value in values], argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
