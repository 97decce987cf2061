"""Synthetic transients with code pins, for the settling and function tests."""

import numpy as np

VDD = 1.8


def code_pins(codes, edges, time):
    """Pin voltages for codes[i] from edges[i], with 1 ns edges."""
    pins = np.zeros((3, len(time)))
    for bit in range(3):
        levels = [VDD * ((code >> bit) & 1) for code in codes]
        points_t, points_v = [0.0], [levels[0]]
        for edge, before, after in zip(edges[1:], levels, levels[1:]):
            points_t += [edge, edge + 1e-9]
            points_v += [before, after]
        pins[bit] = np.interp(time, points_t, points_v)
    return {f"v(b{bit})": pins[bit] for bit in range(3)}
