"""Settling of the TIA's output after the nb pin toggles: python3 -m measure.post_mode_switch."""

from pathlib import Path

import numpy as np

from .settle import segment, settling_time
from .table import MeasureError, column, print_figures, read_columns, run_post

TONE_HZ = 1e6
TONE_AMPS = 0.1e-3
TOLERANCE_DB = 0.5
# a quarter of the 0.2 V peak that 66 dBOhm gives
FLOOR_V = 0.05

# toggle times and record length of benches/mode_switch.sp
NARROW_S = 1e-6
WIDE_S = 13e-6
STOP_S = 25e-6
SLIP_S = 1e-12


def settle(time, values, start, stop, name):
    try:
        return settling_time(*segment(time, values, start, stop), TONE_HZ, start, TOLERANCE_DB, FLOOR_V)
    except MeasureError as error:
        raise MeasureError(f"{name} segment: {error}") from None


def figures(path):
    data = read_columns(path)
    time = np.array(column(data, "time", path))
    vout = np.array(column(data, "vout", path))
    if time[0] > NARROW_S or time[-1] < STOP_S - SLIP_S:
        raise MeasureError(f"{path}: record from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                           f"the bench runs from 0 to {STOP_S * 1e6:.0f} us")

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
