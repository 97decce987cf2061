"""-3 dB frequency of the input-to-output gain at each code, from the bandwidth bench's raw file."""

import sys

import numpy as np

from . import cli, raw

CODES = 8


def gain(plot):
    return np.abs(plot["v(outp)"] - plot["v(outn)"]) / np.abs(plot["v(inp)"] - plot["v(inn)"])


def f3db(frequency, magnitude):
    """First frequency where the gain falls 3 dB under its value at the lowest frequency, interpolated on log axes."""
    limit = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < limit)
    if len(below) == 0:
        raise raw.RawError(f"the gain never falls 3 dB below its value at {frequency[0]:.4g} Hz")
    index = below[0]
    if index == 0:
        raise raw.RawError("the gain starts below its own reference")
    low, high = np.log10(frequency[index - 1 : index + 1]), np.log10(magnitude[index - 1 : index + 1])
    fraction = (np.log10(limit) - high[0]) / (high[1] - high[0])
    return 10 ** (low[0] + fraction * (low[1] - low[0]))


def measure(path):
    values = []
    for plot in raw.expect(raw.read(path), CODES, "ac"):
        values.append(f3db(plot.scale.real, gain(plot)))
    return values


def main(argv):
    return cli.run("bandwidth", measure, lambda values: [f"f3db_mhz = {value / 1e6:.4f}" for value in values], argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
