"""IM3 of the two-tone bench: python3 -m measure.post_im3."""

from pathlib import Path

import numpy as np

from .intercept import im3_dbc, input_intercept
from .spectrum import tone_amplitude
from .table import MeasureError, column, print_figures, read_columns, run_post

TONE_AMPS = 0.3e-3
TONES_HZ = (40e6, 75e6)
PRODUCT_HZ = 2 * TONES_HZ[0] - TONES_HZ[1]
WINDOW_S = (300e-9, 700e-9)


def product_rejection(ac_path, tran_path, product_hz=PRODUCT_HZ):
    """IM3 rejection, transimpedance at the product and the output waveform of one two-tone run."""
    ac = read_columns(ac_path)
    frequency = column(ac, "frequency", ac_path)
    if len(frequency) != 1 or abs(frequency[0] - product_hz) > 1:
        raise MeasureError(f"{ac_path}: expected one point at {product_hz:g} Hz")
    zt = abs(complex(column(ac, "zt5_re", ac_path)[0], column(ac, "zt5_im", ac_path)[0]))

    tran = read_columns(tran_path)
    time = np.array(column(tran, "time", tran_path))
    vout = np.array(column(tran, "vout", tran_path))
    product = tone_amplitude(time, vout, product_hz, *WINDOW_S)
    return im3_dbc(product, zt, TONE_AMPS), zt, tran, time, vout


def main(folder):
    folder = Path(folder)
    tran_path = folder / "im3_tran.dat"
    rejection, zt, tran, time, vout = product_rejection(folder / "im3_ac.dat", tran_path)
    tones = [tone_amplitude(time, vout, f, *WINDOW_S) for f in TONES_HZ]

    inside = (time >= WINDOW_S[0]) & (time <= WINDOW_S[1])
    swing = max(np.ptp(np.array(column(tran, name, tran_path))[inside]) / 2 for name in ("vop", "von"))
    peak = max(np.max(np.abs(np.array(column(tran, name, tran_path))[inside]
                             - np.mean(np.array(column(tran, name, tran_path))[inside])))
               for name in ("iop", "ion"))

    print_figures({"im3_dbc": (rejection, 2), "zt5_dbohm": (20 * np.log10(zt), 2),
                   "tone40_out_mv": (tones[0] * 1e3, 2), "tone75_out_mv": (tones[1] * 1e3, 2),
                   "iip3_ma": (input_intercept(TONE_AMPS, rejection) * 1e3, 2),
                   "out_swing_mv": (swing * 1e3, 1), "stage3_peak_ma": (peak * 1e3, 3)})


if __name__ == "__main__":
    run_post(main, "post_im3")
