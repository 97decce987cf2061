"""Tones of a transient waveform over whole periods."""

import numpy as np

from .raw import RawError

SAMPLES_PER_PERIOD = 256


def harmonics(time, signal, frequency, periods, end, count=9):
    """Complex amplitudes of harmonics 1..count over the last whole periods before end."""
    period = 1.0 / frequency
    start = end - periods * period
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise RawError(f"the window {start:.4g} s to {end:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = np.count_nonzero((time >= start) & (time <= end))
    if inside < 8 * periods:
        raise RawError(f"only {inside} time points in {periods} periods: the waveform is too coarse")
    points = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(points) * (period / SAMPLES_PER_PERIOD)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) * 2 / points
    return np.array([spectrum[periods * order] for order in range(1, count + 1)])


def thd_dbc(time, signal, frequency, periods, end, orders=range(2, 10)):
    tones = harmonics(time, signal, frequency, periods, end, max(orders))
    fundamental = abs(tones[0])
    if fundamental == 0:
        raise RawError("the fundamental is zero")
    power = sum(abs(tones[order - 1]) ** 2 for order in orders)
    return 10 * np.log10(max(power, 1e-30) / fundamental**2)
