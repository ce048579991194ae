"""Phase margin and crossover of a loop bench: python3 -m measure.post_loop."""

import os
import sys
from pathlib import Path

import numpy as np

from .loop import phase_margin
from .table import MeasureError, column, read_columns


def main(folder):
    path = Path(folder) / "loop.dat"
    data = read_columns(path)
    frequency = np.array(column(data, "frequency", path))
    loop = np.array(column(data, "loop_re", path)) + 1j * np.array(column(data, "loop_im", path))
    margin, crossover = phase_margin(frequency, loop)
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_mhz = {crossover / 1e6:.2f}")
    print(f"loop_dc_db = {20 * np.log10(abs(loop[0])):.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"post_loop: {error}")
