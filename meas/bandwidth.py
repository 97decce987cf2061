"""-3 dB frequency of the input-to-output gain at each code, from the bandwidth bench's raw file."""

import sys

import numpy as np

from . import cli, raw
from .crossing import first_fall

CODES = 8


def gain(plot):
    return np.abs(plot.pair("out") / plot.pair("in"))


def f3db(frequency, magnitude):
    """First frequency where the gain falls 3 dB under its value at the lowest frequency, interpolated on log axes."""
    limit = magnitude[0] / np.sqrt(2)
    if magnitude[0] <= 0:
        raise raw.RawError("the gain starts below its own reference")
    found = first_fall(frequency, magnitude, limit)
    if found is None:
        raise raw.RawError(f"the gain never falls 3 dB below its value at {frequency[0]:.4g} Hz")
    return found[2]


def measure(path):
    values = []
    for plot in raw.expect(raw.read(path), CODES, "ac"):
        values.append(f3db(plot.scale.real, gain(plot)))
    return values


def main(argv):
    return cli.run("bandwidth", measure, lambda values: [f"f3db_mhz = {value / 1e6:.4f}" for value in values], argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
