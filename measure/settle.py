"""Settling of a tone's amplitude, for turn-on benches."""

import numpy as np

from .table import MeasureError

POINTS = 200

# the 1 MHz test tone of the transient benches: 0.1 mA peak, settled within
# 0.5 dB, and off below a quarter of the 0.2 V peak that 66 dBOhm gives
TONE_HZ = 1e6
TONE_AMPS = 0.1e-3
TOLERANCE_DB = 0.5
FLOOR_V = 0.05
SLIP_S = 1e-12


def require_span(time, start, stop, path):
    """Fail unless the record begins by start and runs on to stop."""
    if time[0] > start or time[-1] < stop - SLIP_S:
        raise MeasureError(f"{path}: record from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                           f"the bench needs {start * 1e6:.1f} to {stop * 1e6:.1f} us")


def segment(time, values, start, stop):
    """The record from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    cut = np.concatenate(([start], time[inside], [stop]))
    return cut, np.interp(cut, time, values)


def cycle_amplitude(time, values, frequency, points=POINTS):
    """Amplitude of a tone over a sliding window of one period.

    The record is resampled to `points` samples a period, and each window
    is reduced to its component at `frequency`, so a DC level does not
    count. Returns the window centres and the amplitudes.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record has values that are not finite")
    if not frequency > 0:
        raise MeasureError(f"tone frequency {frequency} is not positive")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    period = 1 / frequency
    step = period / points
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    if count < 3 * points:
        raise MeasureError(f"the record is {(time[-1] - time[0]) / period:.2f} periods long, three at least are needed")

    grid = time[0] + step * np.arange(count)
    product = np.interp(grid, time, values) * np.exp(-2j * np.pi * frequency * grid)
    running = np.concatenate(([0], np.cumsum(product)))
    window = running[points:] - running[:-points]
    return grid[:window.size] + period / 2, 2 * np.abs(window) / points


def settling_time(time, values, frequency, start, tolerance_db, floor):
    """Time from start until the per-cycle amplitude stays within tolerance_db of its final value.

    The final value is the amplitude of the last period of the record. It
    must exceed floor, and the period before it must agree with it to a
    fifth of the tolerance, or the record ends before the output has
    settled. Returns (settling time in s, final amplitude).
    """
    if not tolerance_db > 0:
        raise MeasureError(f"tolerance {tolerance_db} dB is not positive")
    centre, amplitude = cycle_amplitude(time, values, frequency)
    final = amplitude[-1]
    if not final > floor:
        raise MeasureError(f"final amplitude {final:.3g} is not above {floor:.3g}: the output never turned on")

    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(amplitude / final))
    if error_db[-1 - POINTS] > tolerance_db / 5:
        raise MeasureError(f"amplitude still moves by {error_db[-1 - POINTS]:.2f} dB in the last period: record too short")

    outside = np.nonzero(error_db > tolerance_db)[0]
    settled = centre[0] if outside.size == 0 else centre[outside[-1] + 1]
    return float(settled - start), float(final)
