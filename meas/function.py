"""Gain at each code from the function bench: a sine through every code after power-up."""

import sys

import numpy as np

from . import cli, raw
from .codes import segments
from .spectrum import harmonics

FREQUENCY = 5e6
PERIODS = 5
CODES = 8


def programmed_db(code):
    return -(4 + code)


def gains_db(plot, frequency=FREQUENCY, periods=PERIODS):
    """{code: gain in dB} over the last whole periods of each code's segment; each code exactly once."""
    time = plot.scale.real
    out, into = plot.pair("out"), plot.pair("in")
    found = {}
    for code, start, end in segments(plot):
        if code in found:
            raise raw.RawError(f"code {code} appears twice")
        if end - start < periods / frequency:
            raise raw.RawError(f"code {code} lasts {end - start:.3g} s, shorter than {periods} periods")
        ratio = abs(harmonics(time, out, frequency, periods, end, 1)[0]) / abs(harmonics(time, into, frequency, periods, end, 1)[0])
        found[code] = 20 * np.log10(ratio)
    return found


def measure(path):
    plots = raw.expect(raw.read(path), 1, "transient")
    found = gains_db(plots[0])
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise raw.RawError(f"no segment of code {', '.join(map(str, missing))}")
    return [(code, found[code], abs(found[code] - programmed_db(code))) for code in range(CODES)]


def lines(values):
    return [f"gain_db = {gain:.4f}" for _, gain, _ in values] + [f"gain_error_db = {error:.4f}" for _, _, error in values]


def main(argv):
    return cli.run("function", measure, lines, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
