"""The shared entry point of the measurement scripts that benches run after ngspice."""

import os
import sys

from .raw import RawError


def run(bench, measure, lines, argv):
    """Measures the raw file named in argv, or BENCH.raw in $SIGNOFF_DIR, and prints lines(result).

    A file that can't be read, or that lacks a code, prints nothing on stdout and returns 1."""
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.raw")
    try:
        result = measure(path)
    except RawError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for line in lines(result):
        print(line)
    return 0
