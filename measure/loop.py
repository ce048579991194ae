"""Loop gain from double injection, and its phase margin."""

import numpy as np

from .table import MeasureError


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios.

    voltage_ratio is -v(return side)/v(forward side) with a series source,
    current_ratio is the current into the return side over the current into
    the forward side with a shunt source. Both are positive at low frequency
    for a negative-feedback loop.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Worst phase margin over every downward unity crossing.

    Returns (margin in degrees, crossing frequency in Hz) for the crossing
    with the smallest margin. The loop gain must start above unity with a
    phase near zero (negative feedback, as middlebrook() returns it).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or loop.shape != frequency.shape:
        raise MeasureError("loop gain needs two or more points of equal length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not strictly increasing")
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain has values that are not finite")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain starts at {magnitude[0]:.3g}, not above unity")
    if abs(np.angle(loop[0], deg=True)) > 90:
        raise MeasureError("loop gain does not start in phase: positive feedback or a swapped sign")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    level = np.log(magnitude)
    crossings = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls through unity in the sweep")
    worst = None
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(np.exp(log_f)))
    return worst
