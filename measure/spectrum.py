"""Tone amplitudes from transient waveforms by a coherent DFT."""

import numpy as np

from .table import MeasureError


def resample(time, values, start, stop, points):
    """Uniform samples on [start, stop), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("waveform needs two or more samples of equal length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform time is not strictly increasing")
    if stop <= start:
        raise MeasureError("window stop must follow its start")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the waveform "
                           f"({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def tone_amplitude(time, values, frequency, start, stop, points=8192):
    """Peak amplitude of one tone, which must fit a whole number of periods in the window."""
    periods = frequency * (stop - start)
    if frequency <= 0 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"{frequency:g} Hz does not fit a whole number of periods "
                           f"in {stop - start:g} s")
    if round(periods) >= points / 2:
        raise MeasureError(f"{frequency:g} Hz is above the Nyquist limit of {points} points")
    _, samples = resample(time, values, start, stop, points)
    phase = np.exp(-2j * np.pi * round(periods) * np.arange(points) / points)
    return float(2 * abs(np.dot(samples, phase)) / points)
