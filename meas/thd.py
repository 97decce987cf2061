"""THD of the output at each code, from the thd bench's raw file."""

import sys

from . import cli, raw
from .spectrum import thd_dbc

FREQUENCY = 5e6
PERIODS = 4
CODES = 8


def measure(path):
    plots = raw.expect(raw.read(path), CODES, "transient")
    values = []
    for plot in plots:
        time = plot.scale.real
        out = plot.pair("out")
        values.append(thd_dbc(time, out, FREQUENCY, PERIODS, time[-1]))
    return values


def main(argv):
    return cli.run("thd", measure, lambda values: [f"thd_dbc = {value:.4f}" for value in values], argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
