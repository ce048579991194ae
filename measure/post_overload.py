"""Recovery of the TIA from a burst that clips its output: python3 -m measure.post_overload."""

from pathlib import Path

import numpy as np

from .settle import FLOOR_V, SLIP_S, TOLERANCE_DB, TONE_AMPS, TONE_HZ, cycle_amplitude, require_span, segment
from .spectrum import tone_amplitude
from .table import MeasureError, column, print_figures, read_columns, run_post

# times of benches/overload.sp: the tone before the burst, the burst, the
# window of Z_T after it and the end of the record
BEFORE_S = 20e-6
BURST_S = 23e-6
BURST_END_S = 24e-6
AFTER_S = 28e-6
STOP_S = 30e-6


def amplitude(time, values, start, stop):
    return tone_amplitude(*segment(time, values, start, stop), TONE_HZ, start, stop)


def reference(time, values):
    """The tone's amplitude over the three periods before the burst, which must be steady."""
    level = amplitude(time, values, BEFORE_S, BURST_S)
    if not level > FLOOR_V:
        raise MeasureError(f"amplitude {level:.3g} V before the burst is not above {FLOOR_V:.3g} V: "
                           "the output never turned on")
    _, cycles = cycle_amplitude(*segment(time, values, BEFORE_S, BURST_S), TONE_HZ)
    drift = np.max(np.abs(20 * np.log10(cycles / level)))
    if drift > TOLERANCE_DB / 5:
        raise MeasureError(f"amplitude moves by {drift:.2f} dB in the periods before the burst: "
                           "the output has not settled after the supply ramp")
    return level


def recovery(time, values, level):
    """Time from the end of the burst until the tone's amplitude stays within tolerance of level.

    The windows begin at the end of the burst, so a recovery never reads
    below half a period (0.5 us). The amplitude must be back before the
    window of Z_T after the burst begins, or the output counts as latched.
    """
    centre, cycles = cycle_amplitude(*segment(time, values, BURST_END_S, STOP_S), TONE_HZ)
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(cycles / level))
    outside = np.nonzero(error_db > TOLERANCE_DB)[0]
    if outside.size == 0:
        return float(centre[0] - BURST_END_S)

    last = outside[-1]
    if last + 1 == centre.size or centre[last + 1] > AFTER_S + 0.5 / TONE_HZ + SLIP_S:
        raise MeasureError(f"amplitude {error_db[last]:.2f} dB from its value before the burst "
                           f"{(centre[last] - BURST_END_S) * 1e6:.2f} us after the burst, and "
                           f"{error_db[-1]:.2f} dB at the end of the record: the output has not recovered")
    return float(centre[last + 1] - BURST_END_S)


def figures(path):
    data = read_columns(path)
    time = np.array(column(data, "time", path))
    vout = np.array(column(data, "vout", path))
    require_span(time, BEFORE_S, STOP_S, path)

    level = reference(time, vout)
    recovered = recovery(time, vout, level)
    after = amplitude(time, vout, AFTER_S, STOP_S)
    return {
        "recover_us": (recovered * 1e6, 2),
        "zt_after_dbohm": (20 * np.log10(after / TONE_AMPS), 2),
    }


def main(folder):
    print_figures(figures(Path(folder) / "overload.dat"))


if __name__ == "__main__":
    run_post(main, "post_overload")
