"""IM3 of the two-tone bench: python3 -m measure.post_im3."""

import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .intercept import im3_dbc, input_intercept
from .spectrum import tone_amplitude
from .table import MeasureError, column, print_figures, read_assignments, read_columns, run_post

TONE_AMPS = 0.3e-3
TONES_FILE = "im3_tones.txt"


@dataclass(frozen=True)
class TwoTone:
    """Tones and FFT window of one two-tone run; the product lies at 2 f1 - f2."""

    f1: float
    f2: float
    start: float
    length: float

    def __post_init__(self):
        for name, value in (("f1", self.f1), ("f2", self.f2), ("start", self.start), ("window", self.length)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"{name} must be a positive finite number, got {value!r}")
        if not self.f1 < self.f2 < 2 * self.f1:
            raise MeasureError(f"tones at {self.f1:g} and {self.f2:g} Hz put no product between 0 and f1")

    @property
    def tones(self):
        return self.f1, self.f2

    @property
    def product(self):
        return 2 * self.f1 - self.f2

    @property
    def window(self):
        return self.start, self.start + self.length


def read_two_tone(path):
    """The tones and window that a run used, from the file that its deck prints them to."""
    values = read_assignments(path)
    missing = [name for name in ("f1", "f2", "start", "window") if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return TwoTone(values["f1"], values["f2"], values["start"], values["window"])


class Rejection(NamedTuple):
    im3_dbc: float
    zt_ohm: float
    time: np.ndarray
    vout: np.ndarray
    tran: dict


def product_rejection(ac_path, tran_path, test):
    """IM3 rejection, transimpedance at the product and the output waveform of one two-tone run."""
    ac = read_columns(ac_path)
    frequency = column(ac, "frequency", ac_path)
    if len(frequency) != 1 or abs(frequency[0] - test.product) > 1:
        raise MeasureError(f"{ac_path}: expected one point at {test.product:g} Hz")
    zt = abs(complex(column(ac, "zt_re", ac_path)[0], column(ac, "zt_im", ac_path)[0]))

    tran = read_columns(tran_path)
    time = np.array(column(tran, "time", tran_path))
    vout = np.array(column(tran, "vout", tran_path))
    product = tone_amplitude(time, vout, test.product, *test.window)
    return Rejection(im3_dbc(product, zt, TONE_AMPS), zt, time, vout, tran)


def main(folder):
    folder = Path(folder)
    test = read_two_tone(folder / TONES_FILE)
    tran_path = folder / "im3_tran.dat"
    run = product_rejection(folder / "im3_ac.dat", tran_path, test)
    time, tran = run.time, run.tran
    tones = [tone_amplitude(time, run.vout, f, *test.window) for f in test.tones]

    inside = (time >= test.window[0]) & (time <= test.window[1])
    waves = {name: np.array(column(tran, name, tran_path))
             for name in ("vop", "von", "iop", "ion", "iswitch", "vswitch")}
    swing = max(np.ptp(waves[name][inside]) / 2 for name in ("vop", "von"))
    peak = max(np.max(np.abs(waves[name][inside] - np.mean(waves[name][inside]))) for name in ("iop", "ion"))
    switch_peak = np.max(np.abs(waves["iswitch"][inside]))
    switch_vds = [tone_amplitude(time, waves["vswitch"], f, *test.window) for f in test.tones]

    print_figures({"im3_dbc": (run.im3_dbc, 2), "zt_product_dbohm": (20 * np.log10(run.zt_ohm), 2),
                   "tone1_out_mv": (tones[0] * 1e3, 2), "tone2_out_mv": (tones[1] * 1e3, 2),
                   "iip3_ma": (input_intercept(TONE_AMPS, run.im3_dbc) * 1e3, 2),
                   "out_swing_mv": (swing * 1e3, 1), "stage3_peak_ma": (peak * 1e3, 3),
                   "switch_peak_ma": (switch_peak * 1e3, 3),
                   "switch_vds_f1_mv": (switch_vds[0] * 1e3, 2), "switch_vds_f2_mv": (switch_vds[1] * 1e3, 2)})


if __name__ == "__main__":
    run_post(main, "post_im3")
