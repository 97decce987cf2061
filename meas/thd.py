"""THD of the output at each code, from the thd bench's raw file."""

import sys

from . import cli, raw
from .deck import check_ends
from .spectrum import thd_dbc

FREQUENCY = 5e6
PERIODS = 4
CODES = 8


def measure(path):
    plots = raw.expect(raw.read(path), CODES, "transient")
    stop = check_ends(plots, path)
    return [thd_dbc(plot.scale.real, plot.pair("out"), FREQUENCY, PERIODS, stop) for plot in plots]


def main(argv):
    return cli.run("thd", measure, lambda values: [f"thd_dbc = {value:.4f}" for value in values], argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
