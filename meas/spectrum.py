"""Tones of a transient waveform over whole periods."""

import numpy as np

from .raw import RawError

SAMPLES_PER_PERIOD = 256


def harmonics(time, signal, frequency, periods, end, count=9):
    """Complex amplitudes of harmonics 1..count over the last whole periods before end."""
    return tones(time, signal, [frequency * order for order in range(1, count + 1)], periods / frequency, end)


def tones(time, signal, frequencies, window, end):
    """Complex amplitudes at each frequency over the window that ends at end.

    Every frequency must make a whole number of periods in the window, so that each falls on a
    bin of its own with no leakage. The waveform is resampled at SAMPLES_PER_PERIOD points to a
    period of the first frequency."""
    start = end - window
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise RawError(f"the window {start:.4g} s to {end:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    cycles = np.asarray(frequencies, dtype=float) * window
    bins = np.rint(cycles).astype(int)
    if np.any(np.abs(cycles - bins) > 1e-6) or np.any(bins < 1):
        odd = [f"{frequency:.6g} Hz" for frequency, count, whole in zip(frequencies, cycles, bins)
               if abs(count - whole) > 1e-6 or whole < 1]
        raise RawError(f"no whole number of periods of {', '.join(odd)} fits in {window:.4g} s")
    periods = bins[0]
    inside = np.count_nonzero((time >= start) & (time <= end))
    if inside < 8 * bins.max():
        raise RawError(f"only {inside} time points in {bins.max()} periods: the waveform is too coarse")
    points = periods * SAMPLES_PER_PERIOD
    if 2 * bins.max() >= points:
        raise RawError(f"{max(frequencies):.4g} Hz lies above half the resampling rate")
    grid = start + np.arange(points) * (window / points)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples) * 2 / points
    return spectrum[bins]


def thd_dbc(time, signal, frequency, periods, end, orders=range(2, 10)):
    tones = harmonics(time, signal, frequency, periods, end, max(orders))
    fundamental = abs(tones[0])
    if fundamental == 0:
        raise RawError("the fundamental is zero")
    power = sum(abs(tones[order - 1]) ** 2 for order in orders)
    return 10 * np.log10(max(power, 1e-30) / fundamental**2)
