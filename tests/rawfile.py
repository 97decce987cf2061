"""Writes ngspice-style binary raw files for the measurement tests."""

import numpy as np


def _kind(vector):
    return "current" if vector.lower().startswith("i(") else "voltage"


def plot_bytes(name, scale_name, scale, vectors):
    is_complex = any(np.iscomplexobj(vector) for vector in vectors.values()) or name.lower().startswith("ac")
    names = [scale_name, *vectors]
    kind = {"time": "time", "frequency": "frequency"}.get(scale_name, "voltage")
    lines = ["Title: test case", "Date: none", f"Plotname: {name}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(scale)}", "Variables:"]
    lines += [f"\t{index}\t{vector}\t{kind if index == 0 else _kind(vector)}" for index, vector in enumerate(names)]
    lines.append("Binary:")
    table = np.column_stack([np.asarray(scale), *[np.asarray(vector) for vector in vectors.values()]])
    if is_complex:
        table = table.astype(complex)
        data = np.column_stack([table.real, table.imag]).reshape(len(scale), 2, len(names)).transpose(0, 2, 1)
        payload = np.ascontiguousarray(data, dtype="<f8").tobytes()
    else:
        payload = np.ascontiguousarray(table.real, dtype="<f8").tobytes()
    return ("\n".join(lines) + "\n").encode() + payload


def write(path, plots):
    """plots: [(plot name, scale name, scale, {vector name: values})]"""
    with open(path, "wb") as stream:
        for plot in plots:
            stream.write(plot_bytes(*plot))
    return path
