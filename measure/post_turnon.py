"""Turn-on time of the TIA after a supply ramp: python3 -m measure.post_turnon."""

from pathlib import Path

import numpy as np

from .settle import FLOOR_V, TOLERANCE_DB, TONE_AMPS, TONE_HZ, settling_time
from .table import column, print_figures, read_columns, run_post

RAMP_END_S = 100e-9


def figures(path):
    data = read_columns(path)
    time = np.array(column(data, "time", path))
    vout = np.array(column(data, "vout", path))
    turnon, final = settling_time(time, vout, TONE_HZ, RAMP_END_S, TOLERANCE_DB, FLOOR_V)
    return {"turnon_us": (turnon * 1e6, 2), "zt_dbohm": (20 * np.log10(final / TONE_AMPS), 2)}


def main(folder):
    print_figures(figures(Path(folder) / "turnon.dat"))


if __name__ == "__main__":
    run_post(main, "post_turnon")
