"""Settings of a run, read from the run.sp that the sign-off leaves beside the raw file."""

import re
from pathlib import Path

from .raw import RawError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# ngspice ends a transient on its stop time to within rounding
END_TOLERANCE = 1e-12


def spice_number(text):
    """A SPICE number such as 12e6, 12000000.0 or 12meg; None if it is not one."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if found is None:
        return None
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def run_deck(path):
    deck = Path(path).parent / "run.sp"
    try:
        return deck, deck.read_text(errors="replace")
    except OSError:
        raise RawError(f"no {deck} beside the raw file") from None


def parameter(path, name, environ):
    """A bench parameter of the run: $SIGNOFF_NAME, or else the last .param NAME of run.sp, since
    the sign-off appends its own values after the deck's."""
    key = f"SIGNOFF_{name.upper()}"
    if key in environ:
        value = spice_number(environ[key])
        if value is None:
            raise RawError(f"{key} is {environ[key]!r}, not a number")
        return value
    try:
        deck, text = run_deck(path)
    except RawError as error:
        raise RawError(f"no {key} and {error}") from None
    values = re.findall(rf"^\s*\.param\b.*?\b{re.escape(name)}\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not values:
        raise RawError(f"{deck} sets no {name}")
    value = spice_number(values[-1])
    if value is None:
        raise RawError(f"{name} in {deck} is {values[-1]!r}, not a number")
    return value


def stop_time(path):
    """The stop time of the tran lines of run.sp, which must all agree."""
    deck, text = run_deck(path)
    found = re.findall(r"^\s*\.?tran\s+(\S+)\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise RawError(f"{deck} runs no transient")
    stops = {spice_number(stop) for _, stop in found}
    if None in stops:
        raise RawError(f"a tran line of {deck} has a stop time that is not a number")
    if len(stops) > 1:
        raise RawError(f"the tran lines of {deck} stop at different times")
    return stops.pop()


def check_ends(plots, path):
    """The stop time of the deck, which every plot's time must end on. A file cut short, or one
    from another run, would otherwise be judged over a window in the wrong place."""
    stop = stop_time(path)
    for index, plot in enumerate(plots):
        last = float(plot.scale.real[-1])
        if abs(last - stop) > END_TOLERANCE + 1e-9 * stop:
            raise RawError(f"plot {index + 1} ends at {last:.6g} s, not at the stop time {stop:.6g} s of run.sp")
    return stop

