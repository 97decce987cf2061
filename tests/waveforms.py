"""Synthetic transients with code pins, for the settling and function tests."""

import numpy as np

VDD = 1.8


COARSE = ("b0", "b1", "b2")
FINE = ("f0", "f1", "b0", "b1", "b2")


def code_pins(codes, edges, time, names=COARSE):
    """Pin voltages for codes[i] from edges[i], with 1 ns edges; names are the pins LSB first."""
    pins = np.zeros((len(names), len(time)))
    for bit in range(len(names)):
        levels = [VDD * ((code >> bit) & 1) for code in codes]
        points_t, points_v = [0.0], [levels[0]]
        for edge, before, after in zip(edges[1:], levels, levels[1:]):
            points_t += [edge, edge + 1e-9]
            points_v += [before, after]
        pins[bit] = np.interp(time, points_t, points_v)
    return {f"v({name})": pins[bit] for bit, name in enumerate(names)}
