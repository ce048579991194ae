"""Phase margin and crossover of a loop bench: python3 -m measure.post_loop."""

from pathlib import Path

import numpy as np

from .loop import middlebrook, phase_margin
from .table import column, print_figures, read_columns, run_post


def main(folder):
    path = Path(folder) / "loop.dat"
    data = read_columns(path)
    frequency = np.array(column(data, "frequency", path))
    ratio = {name: np.array(column(data, f"{name}_re", path)) + 1j * np.array(column(data, f"{name}_im", path))
             for name in ("tv", "ti")}
    loop = middlebrook(ratio["tv"], ratio["ti"])
    margin, crossover = phase_margin(frequency, loop)
    print_figures({"pm_deg": (margin, 2), "ugf_mhz": (crossover / 1e6, 2),
                   "loop_dc_db": (20 * np.log10(abs(loop[0])), 2)})


if __name__ == "__main__":
    run_post(main, "post_loop")
