"""Output spurs from a sine on vdd at each code, from the ripple bench's raw file."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import cli, raw
from .spectrum import tones

TONE = 5e6
WINDOW = 1e-6
CODES = 8

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 12e6, 12000000.0 or 12meg; None if it is not one."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if found is None:
        return None
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def ripple_frequency(path, environ=os.environ):
    """fripple of the run that wrote path: $SIGNOFF_FRIPPLE, or else the last .param fripple of the
    run.sp beside the raw file, since the sign-off appends its own values after the deck's."""
    if "SIGNOFF_FRIPPLE" in environ:
        value = spice_number(environ["SIGNOFF_FRIPPLE"])
        if value is None:
            raise raw.RawError(f"SIGNOFF_FRIPPLE is {environ['SIGNOFF_FRIPPLE']!r}, not a number")
        return value
    deck = Path(path).parent / "run.sp"
    try:
        text = deck.read_text(errors="replace")
    except OSError:
        raise raw.RawError(f"no SIGNOFF_FRIPPLE and no {deck} to read fripple from") from None
    values = re.findall(r"^\s*\.param\b.*?\bfripple\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not values:
        raise raw.RawError(f"{deck} sets no fripple")
    value = spice_number(values[-1])
    if value is None:
        raise raw.RawError(f"fripple in {deck} is {values[-1]!r}, not a number")
    return value


def spur_frequencies(ripple, tone=TONE, window=WINDOW):
    """f_ripple and the two sidebands, none of which may fall on the tone or its harmonics."""
    found = [ripple, abs(tone - ripple), tone + ripple]
    for frequency in found:
        if abs(frequency / tone - round(frequency / tone)) * tone * window < 0.5:
            raise raw.RawError(f"with f_ripple = {ripple:.6g} Hz a spur falls at {frequency:.6g} Hz, "
                               f"on the tone or one of its harmonics")
    return found


def spur_dbc(time, signal, ripple, tone=TONE, window=WINDOW):
    """Largest of the spurs against the tone, in dBc, over the window that ends at the last point."""
    amplitudes = np.abs(tones(time, signal, [tone, *spur_frequencies(ripple, tone, window)], window, time[-1]))
    if amplitudes[0] == 0:
        raise raw.RawError("the tone is zero")

    # with no ripple the spurs are the resampling's own floor, far below any limit
    return 20 * np.log10(max(amplitudes[1:].max(), 1e-15 * amplitudes[0]) / amplitudes[0])


def measure(path, environ=os.environ):
    ripple = ripple_frequency(path, environ)
    plots = raw.expect(raw.read(path), CODES, "transient")
    return [spur_dbc(plot.scale.real, plot.pair("out"), ripple) for plot in plots]


def main(argv):
    return cli.run("ripple", measure, lambda values: [f"spur_dbc = {value:.4f}" for value in values], argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
