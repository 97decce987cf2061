"""Phase margin of the master loop from Middlebrook's double injection at the amplifier output.

Each code has two AC plots: a voltage injected by Vprobe (from the amplifier output L to the gates R),
then a current injected by Iprobe into R.
"""

import sys

import numpy as np

from . import cli, raw
from .crossing import first_fall

CODES = 8


def loop_gain(voltage_run, current_run):
    """The return ratio T, with the loop's inversion taken out, so that a stable loop starts near 0 degrees."""
    tv = -voltage_run["v(eaout)"] / voltage_run["v(gate)"]
    # ngspice's i(vprobe) flows from R through the source to L
    driven = -current_run["i(vprobe)"]
    ti = -driven / (driven + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """(phase margin in degrees, crossing in Hz) at the first fall of |T| through 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise raw.RawError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, already under 1")
    found = first_fall(frequency, magnitude, 1.0)
    if found is None:
        raise raw.RawError("|T| never falls under 1")
    index, fraction, crossing = found
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + at, crossing


def measure(path):
    plots = raw.expect(raw.read(path), 2 * CODES, "ac")
    return [margin(plots[index].scale.real, loop_gain(plots[index], plots[index + 1])) for index in range(0, 2 * CODES, 2)]


def lines(values):
    return [f"pm_deg = {pm:.3f}" for pm, _ in values] + [f"crossing_mhz = {crossing / 1e6:.4f}" for _, crossing in values]


def main(argv):
    return cli.run("loop", measure, lines, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
