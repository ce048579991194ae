"""In-band IM3 with gn low and then high in one run: python3 -m measure.post_inband."""

from pathlib import Path

import numpy as np

from .intercept import im3_dbc
from .post_im3 import TwoTone
from .settle import FLOOR_V, require_span
from .spectrum import tone_amplitude
from .table import MeasureError, column, print_figures, read_columns, run_post

TONE_AMPS = 0.1e-3
F1_HZ = 6e6
F2_HZ = 7e6

# windows, toggle and record of benches/inband.sp
LOW_S = 0.5e-6
TOGGLE_S = 1.5e-6
HIGH_S = 6.5e-6
WINDOW_S = 1e-6
STOP_S = HIGH_S + WINDOW_S

# gn must sit below this level in the low part and above it in the high part;
# the lowest supply is 1.08 V
GN_LOW_V = 0.2
GN_HIGH_V = 0.9

PARTS = {"low": TwoTone(F1_HZ, F2_HZ, LOW_S, WINDOW_S), "high": TwoTone(F1_HZ, F2_HZ, HIGH_S, WINDOW_S)}


def rejection(time, vout, test, name):
    """IM3 of one part, and the output amplitude of its tone at f1.

    The product is referred to the input through the transimpedance that
    the f1 tone sees in the same part, so the figure is the product below
    that tone at the output.
    """
    tone = tone_amplitude(time, vout, test.f1, *test.window)
    if not tone > FLOOR_V:
        raise MeasureError(f"{name} part: tone at {test.f1 / 1e6:g} MHz is {tone * 1e3:.3g} mV at the output, "
                           f"not above {FLOOR_V * 1e3:.0f} mV")
    product = tone_amplitude(time, vout, test.product, *test.window)
    return im3_dbc(product, tone / TONE_AMPS, TONE_AMPS), tone


def figures(path):
    data = read_columns(path)
    time = np.array(column(data, "time", path))
    vout = np.array(column(data, "vout", path))
    vgn = np.array(column(data, "vgn", path))
    require_span(time, LOW_S, STOP_S, path)

    results = {}
    for name, test in PARTS.items():
        inside = (time >= test.window[0]) & (time < test.window[1])
        level = vgn[inside]
        if level.size == 0:
            raise MeasureError(f"{path}: no point in the {name} window")
        if name == "low" and level.max() > GN_LOW_V or name == "high" and level.min() < GN_HIGH_V:
            raise MeasureError(f"{path}: gn runs from {level.min():.3f} to {level.max():.3f} V "
                               f"in the {name} window")
        results[name] = rejection(time, vout, test, name)

    (low, tone_low), (high, tone_high) = results["low"], results["high"]
    return {
        "im3_low_dbc": (low, 2),
        "im3_high_dbc": (high, 2),
        "im3_gain_db": (high - low, 2),
        "tone_low_mv": (tone_low * 1e3, 2),
        "tone_high_mv": (tone_high * 1e3, 2),
    }


def main(folder):
    print_figures(figures(Path(folder) / "inband.dat"))


if __name__ == "__main__":
    run_post(main, "post_inband")
