"""Phase margin of a feedback loop from Middlebrook's double injection at a break.

Each code has two AC plots: a voltage injected by Vprobe (from the driving side L to the driven
side R), then a current injected by Iprobe into R. The master loop breaks at the amplifier output
(bench loop), the follower loop of spuatt_bias between ref and refg (bench bias_loop).
"""

import sys
from dataclasses import dataclass

import numpy as np

from . import cli, raw

# codes 0, 4 ... 28 and 31 on the master loop, the coarse codes on the others
POINTS = {"loop": 9, "bias_loop": 8, "ref_loop": 8}


@dataclass(frozen=True)
class Break:
    left: str
    right: str
    probe: str


# every break of a bench, in the order that its deck writes them at each code
BREAKS = {
    "loop": (Break("v(eaout)", "v(gate)", "i(vprobe)"),),
    "bias_loop": (Break("v(ref)", "v(refg)", "i(vprobe)"),),
    # spuatt_ref's two drivers, rp's then rn's
    "ref_loop": (Break("v(rpd)", "v(rpl)", "i(vprobep)"), Break("v(rnd)", "v(rnl)", "i(vproben)")),
}


def loop_gain(voltage_run, current_run, where=BREAKS["loop"][0]):
    """The return ratio T, with the loop's inversion taken out, so that a stable loop starts near 0 degrees."""
    tv = -voltage_run[where.left] / voltage_run[where.right]
    # ngspice's i(vprobe) flows from R through the source to L
    driven = -current_run[where.probe]
    ti = -driven / (driven + 1)
    return (tv * ti - 1) / (tv + ti + 2)


# The sign is read at the sweep's first point, which must lie below the loop's lowest pole: there
# a loop sits near 0 degrees (negative feedback) or 180 (the wrong sign) and |T| is nearly flat.
# Past its poles the phase no longer tells the sign, since three poles take a loop of the wrong
# sign to within 40 degrees of 0 and two take it to a few degrees. So we refuse a first point whose
# phase is more than 30 degrees from both, or where |T| changes by more than 6 dB a decade. One
# pole reaches 6 dB a decade only past 30 degrees, so the slope catches a loop past two or more.
# The master loop at ss, -40 C is the closest yet: -8.9 degrees and -1.2 dB a decade at 1 Hz.
FLAT_PHASE = 30.0
FLAT_SLOPE_DB = 6.0


def check_start(frequency, gain):
    start = np.degrees(np.angle(gain[0]))
    if abs(start) > 180 - FLAT_PHASE:
        raise raw.RawError(f"T starts at {start:.1f} deg at {frequency[0]:.3g} Hz, which is not negative feedback")
    if abs(start) > FLAT_PHASE:
        raise raw.RawError(f"T starts at {start:.1f} deg at {frequency[0]:.3g} Hz, so the sweep does not start "
                           f"below the loop's lowest pole and cannot tell its sign")
    slope = 20 * np.log10(abs(gain[1]) / abs(gain[0])) / np.log10(frequency[1] / frequency[0])
    if abs(slope) > FLAT_SLOPE_DB:
        raise raw.RawError(f"|T| changes by {slope:.1f} dB a decade at {frequency[0]:.3g} Hz, so the sweep does "
                           f"not start below the loop's lowest pole and cannot tell its sign")


def crossings(frequency, magnitude):
    """(index, fraction, frequency) of every crossing of |T| through 1, either way, interpolated on
    log axes between the points on either side."""
    level = np.log10(magnitude)
    found = []
    for index in np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0)) + 1:
        fraction = level[index - 1] / (level[index - 1] - level[index])
        logs = np.log10(frequency[index - 1 : index + 1])
        found.append((index, fraction, 10 ** (logs[0] + fraction * (logs[1] - logs[0]))))
    return found


def margin(frequency, gain):
    """(phase margin in degrees, crossing in Hz): the smallest margin over every crossing of |T|
    through 1, and the first fall through 1.

    A resonance can lift |T| over 1 again after its first fall, and the loop then rings at the
    later crossing however well it is damped at the first."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise raw.RawError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, already under 1")
    check_start(frequency, gain)
    found = crossings(frequency, magnitude)
    if not found:
        raise raw.RawError("|T| never falls under 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for index, fraction, crossing in found:
        at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])

        # wrap into (-360, 0], but never across a whole turn that the loop really made
        if at <= -360:
            raise raw.RawError(f"the phase has fallen a whole turn, to {at:.1f} deg, before |T| crosses 1 at {crossing:.4g} Hz")
        margins.append(180 - ((-at) % 360.0))
    return min(margins), found[0][2]


def measure(path, bench="loop"):
    breaks = BREAKS[bench]
    plots = raw.expect(raw.read(path), 2 * POINTS[bench] * len(breaks), "ac")
    return [
        margin(plots[index].scale.real, loop_gain(plots[index], plots[index + 1], breaks[index // 2 % len(breaks)]))
        for index in range(0, len(plots), 2)
    ]


def lines(values):
    return [f"pm_deg = {pm:.3f}" for pm, _ in values] + [f"crossing_mhz = {crossing / 1e6:.4f}" for _, crossing in values]


def main(argv):
    """python3 -m meas.loop [--bench NAME] [RAW]; NAME is a key of BREAKS and names the raw file too."""
    argv = list(argv)
    bench = "loop"
    if "--bench" in argv:
        at = argv.index("--bench")
        if at + 1 >= len(argv) or argv[at + 1] not in BREAKS:
            print(f"loop: --bench takes one of {', '.join(BREAKS)}", file=sys.stderr)
            return 2
        bench = argv[at + 1]
        del argv[at : at + 2]
    return cli.run(bench, lambda path: measure(path, bench), lines, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
