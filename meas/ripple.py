"""Output spurs from sines on vdd at each code, from the ripple bench's raw file."""

import os
import sys

import numpy as np

from . import cli, raw
from .deck import check_ends, parameter
from .spectrum import tones

TONE = 5e6
WINDOW = 1e-6
# the eight coarse codes and code 31
CODES = 9
RIPPLES = ("fripple", "fripple2", "fripple3", "fripple4")
# largest error of the ripple found on vdd against vripple
SUPPLY_TOLERANCE = 0.1
# with vripple = 0, what vdd may still carry at a ripple frequency
SUPPLY_FLOOR = 1e-6


def ripple_frequencies(path, environ=os.environ):
    """The ripple frequencies of the run that wrote path, leaving out those set to 0."""
    found = [parameter(path, name, environ) for name in RIPPLES]
    if any(frequency < 0 for frequency in found):
        raise raw.RawError(f"a ripple frequency is negative: {found}")
    found = [frequency for frequency in found if frequency > 0]
    if not found:
        raise raw.RawError("every ripple frequency is 0")
    return found


def spur_frequencies(ripples, tone=TONE, window=WINDOW):
    """Each f_ripple and its two sidebands, none of which may fall on the tone or its harmonics."""
    found = []
    for ripple in np.atleast_1d(ripples):
        for frequency in (ripple, abs(tone - ripple), tone + ripple):
            if abs(frequency / tone - round(frequency / tone)) * tone * window < 0.5:
                raise raw.RawError(f"with f_ripple = {ripple:.6g} Hz a spur falls at {frequency:.6g} Hz, "
                                   f"on the tone or one of its harmonics")
            found.append(frequency)
    return found


def spur_dbc(time, signal, ripples, end=None, tone=TONE, window=WINDOW):
    """Largest of the spurs against the tone, in dBc, over the window that ends at end (the last
    point if None)."""
    end = time[-1] if end is None else end
    amplitudes = np.abs(tones(time, signal, [tone, *spur_frequencies(ripples, tone, window)], window, end))
    if amplitudes[0] == 0:
        raise raw.RawError("the tone is zero")

    # with no ripple the spurs are the resampling's own floor, far below any limit
    return 20 * np.log10(max(amplitudes[1:].max(), 1e-15 * amplitudes[0]) / amplitudes[0])


def check_supply(time, vdd, ripples, vripple, end, window=WINDOW):
    """vdd must carry vripple at each ripple frequency. A ripple at another frequency, or none at
    all, leaves the spurs at the resampling's floor, which would read as met."""
    amplitudes = np.abs(tones(time, vdd, [TONE, *ripples], window, end))[1:]
    for frequency, amplitude in zip(ripples, amplitudes):
        if abs(amplitude - vripple) > SUPPLY_TOLERANCE * vripple + SUPPLY_FLOOR:
            raise raw.RawError(f"vdd carries {amplitude * 1e3:.4g} mV at {frequency / 1e6:.6g} MHz "
                               f"where vripple is {vripple * 1e3:.4g} mV")


def measure(path, environ=os.environ):
    ripples = ripple_frequencies(path, environ)
    vripple = parameter(path, "vripple", environ)
    plots = raw.expect(raw.read(path), CODES, "transient")
    stop = check_ends(plots, path)
    values = []
    for plot in plots:
        time = plot.scale.real
        check_supply(time, plot["v(vdd)"], ripples, vripple, stop)
        values.append(spur_dbc(time, plot.pair("out"), ripples, stop))
    return values


def main(argv):
    return cli.run("ripple", measure, lambda values: [f"spur_dbc = {value:.4f}" for value in values], argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
