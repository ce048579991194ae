"""Settling of the TIA's output after the nb pin toggles: python3 -m measure.post_mode_switch."""

from pathlib import Path

import numpy as np

from .settle import FLOOR_V, TOLERANCE_DB, TONE_AMPS, TONE_HZ, require_span, segment, settling_time
from .table import MeasureError, column, print_figures, read_columns, run_post

# toggle times and record length of benches/mode_switch.sp
NARROW_S = 1e-6
WIDE_S = 13e-6
STOP_S = 25e-6


def settle(time, values, start, stop, name):
    try:
        return settling_time(*segment(time, values, start, stop), TONE_HZ, start, TOLERANCE_DB, FLOOR_V)
    except MeasureError as error:
        raise MeasureError(f"{name} segment: {error}") from None


def figures(path):
    data = read_columns(path)
    time = np.array(column(data, "time", path))
    vout = np.array(column(data, "vout", path))
    require_span(time, NARROW_S, STOP_S, path)

    # The first window ends a period after the toggle, so a settling time
    # never reads below half a period (0.5 us).
    narrow, narrow_final = settle(time, vout, NARROW_S, WIDE_S, "narrow")
    wide, wide_final = settle(time, vout, WIDE_S, STOP_S, "wide")
    return {
        "settle_narrow_us": (narrow * 1e6, 2),
        "settle_wide_us": (wide * 1e6, 2),
        "settle_us": (max(narrow, wide) * 1e6, 2),
        "zt_narrow_dbohm": (20 * np.log10(narrow_final / TONE_AMPS), 2),
        "zt_wide_dbohm": (20 * np.log10(wide_final / TONE_AMPS), 2),
    }


def main(folder):
    print_figures(figures(Path(folder) / "mode_switch.dat"))


if __name__ == "__main__":
    run_post(main, "post_mode_switch")
