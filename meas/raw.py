"""ngspice raw files, ASCII or binary, with one plot or several appended."""

from dataclasses import dataclass, field

import numpy as np


# node voltages of a 1.98 V design stay well inside this bound
VOLTAGE_LIMIT = 10.0


class RawError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    flags: str
    variables: list
    data: dict = field(default_factory=dict)

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.data[self.variables[0]]

    def pair(self, pin):
        """Differential voltage of a pin pair, out for v(outp) - v(outn)."""
        return self[f"v({pin}p)"] - self[f"v({pin}n)"]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.variables)}")
        return self.data[key]


def _header(blob, start):
    """Header lines up to the data marker, and where the data begin."""
    fields, position = {}, start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("the file ends inside a header")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            break
        if ":" not in line:
            raise RawError(f"unreadable header line: {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"the header has no '{key}'")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise RawError("the header's counts are not numbers") from None
    names, kinds = [], []
    for _ in range(count):
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("the file ends inside the list of variables")
        words = blob[position:end].decode("latin-1").split()
        position = end + 1
        if len(words) < 3 or words[0] != str(len(names)):
            raise RawError(f"unreadable variable line: {' '.join(words)!r}")
        names.append(words[1].lower())
        kinds.append(words[2].lower())
    end = blob.find(b"\n", position)
    marker = blob[position:end].decode("latin-1").strip() if end >= 0 else ""
    if marker not in ("Values:", "Binary:"):
        raise RawError(f"expected Values: or Binary:, found {marker!r}")
    return fields, names, kinds, points, marker, end + 1


def _binary(blob, position, names, points, is_complex):
    width = 16 if is_complex else 8
    size = width * len(names) * points
    if position + size > len(blob):
        raise RawError(f"binary data cut short: {len(blob) - position} of {size} bytes")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(points, len(names))
    return {name: table[:, index].copy() for index, name in enumerate(names)}, position + size


def _ascii(blob, position, names, points, is_complex):
    following = blob.find(b"\nTitle:", position)
    end = len(blob) if following < 0 else following + 1
    lines = [line for line in blob[position:end].decode("latin-1").split("\n") if line.strip()]
    if len(lines) != points * len(names):
        raise RawError(f"ASCII data hold {len(lines)} lines where {points} points of {len(names)} vectors need {points * len(names)}")
    table = np.zeros((points, len(names)), dtype=complex if is_complex else float)
    for row, line in enumerate(lines):
        point, index = divmod(row, len(names))
        words = line.split()
        if index == 0:
            if len(words) != 2 or words[0] != str(point):
                raise RawError(f"unreadable data line {line.strip()!r} at point {point}")
            words = words[1:]
        if len(words) != 1:
            raise RawError(f"unreadable data line {line.strip()!r} at point {point}")
        try:
            parts = [float(part) for part in words[0].split(",")]
        except ValueError:
            raise RawError(f"not a number: {words[0]!r}") from None
        if len(parts) != (2 if is_complex else 1):
            raise RawError(f"expected {'a complex' if is_complex else 'a real'} number, found {words[0]!r}")
        table[point, index] = complex(*parts) if is_complex else parts[0]
    return {name: table[:, index].copy() for index, name in enumerate(names)}, end


def _plausible(plot, names, kinds, data, is_complex):
    """A damaged value that is still a number: time or frequency that fails to increase, or a node
    voltage far outside the supply. AC responses are left alone, since an injected 1 A makes volts of ohms."""
    scale = names[0]
    if scale in ("time", "frequency"):
        steps = np.diff(data[scale].real)
        if np.any(steps <= 0):
            point = int(np.flatnonzero(steps <= 0)[0]) + 1
            raise RawError(f"{scale} of plot '{plot}' does not increase at point {point} "
                           f"({data[scale].real[point - 1]:.6g} then {data[scale].real[point]:.6g})")
    if is_complex:
        return
    for name, kind in zip(names[1:], kinds[1:]):
        if kind != "voltage" or name.startswith("i(") or "#branch" in name:
            continue
        largest = float(np.max(np.abs(data[name])))
        if largest > VOLTAGE_LIMIT:
            raise RawError(f"vector {name} of plot '{plot}' reaches {largest:.4g} V, beyond {VOLTAGE_LIMIT:g} V")


def read(path):
    """Every plot in the file, in the order written. A file that is cut short or garbled raises RawError,
    and so does one whose time or frequency fails to increase or whose node voltages are implausible."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    plots, position = [], 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        if not blob.startswith(b"Title:", position):
            raise RawError(f"expected a plot's Title: at byte {position}")
        fields, names, kinds, points, marker, position = _header(blob, position)
        is_complex = "complex" in fields["flags"]
        reader = _binary if marker == "Binary:" else _ascii
        data, position = reader(blob, position, names, points, is_complex)
        for name, vector in data.items():
            if not np.all(np.isfinite(vector)):
                raise RawError(f"vector {name} of plot '{fields['plotname']}' holds a value that is not finite")
        _plausible(fields["plotname"], names, kinds, data, is_complex)
        plots.append(Plot(fields["plotname"], fields["flags"], names, data))
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def expect(plots, count, kind):
    """Exactly count plots whose name starts with kind, or RawError: a code must never drop out."""
    chosen = [plot for plot in plots if plot.name.lower().startswith(kind.lower())]
    if len(chosen) != count or len(plots) != count:
        raise RawError(f"expected {count} {kind} plots, found {len(chosen)} of {len(plots)}")
    for plot in chosen:
        if len(plot.scale) < 2:
            raise RawError(f"plot '{plot.name}' has fewer than two points")
    return chosen
