"""Phase margin of a feedback loop from Middlebrook's double injection at a break.

Each code has two AC plots: a voltage injected by Vprobe (from the driving side L to the driven
side R), then a current injected by Iprobe into R. The master loop breaks at the amplifier output
(bench loop), the follower loop of spuatt_bias between ref and refg (bench bias_loop).
"""

import sys
from dataclasses import dataclass

import numpy as np

from . import cli, raw
from .crossing import first_fall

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


# Below its poles a negative-feedback loop sits between 0 and -90 degrees and a loop of the wrong
# sign between 180 and 90, so the bounds lie halfway between the two.
NEGATIVE = (-135.0, 45.0)


def margin(frequency, gain):
    """(phase margin in degrees, crossing in Hz) at the first fall of |T| through 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise raw.RawError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, already under 1")
    start = np.degrees(np.angle(gain[0]))
    if not NEGATIVE[0] < start < NEGATIVE[1]:
        raise raw.RawError(f"T starts at {start:.1f} deg at {frequency[0]:.3g} Hz, which is not negative feedback")
    found = first_fall(frequency, magnitude, 1.0)
    if found is None:
        raise raw.RawError("|T| never falls under 1")
    index, fraction, crossing = found
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])

    # wrap into (-360, 0], but never across a whole turn that the loop really made
    if at <= -360:
        raise raw.RawError(f"the phase has fallen a whole turn, to {at:.1f} deg, before |T| crosses 1 at {crossing:.4g} Hz")
    at = -((-at) % 360.0)
    return 180 + at, crossing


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
