import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import post_inband
from measure.post_inband import F1_HZ, F2_HZ, HIGH_S, LOW_S, STOP_S, TOGGLE_S, TONE_AMPS, WINDOW_S, figures
from measure.table import MeasureError

from .deck import params as deck_params, value

DECK = Path(__file__).parent.parent / "benches" / "inband.sp"
CASES = Path(__file__).parent / "cases"
PRODUCT_HZ = 2 * F1_HZ - F2_HZ


def part(tone_volts, product_volts):
    return {F1_HZ: tone_volts, F2_HZ: 0.98 * tone_volts, PRODUCT_HZ: product_volts,
            3 * F1_HZ - 2 * F2_HZ: 0.5 * product_volts, 2 * F2_HZ - F1_HZ: 1.2 * product_volts}


def write(path, low, high, start=LOW_S - 20e-9, stop=STOP_S, step=1e-9, columns=("vout", "vgn"), vdd=1.2):
    """A record of the bench: gn rises at the toggle, and the spectrum changes between the windows."""
    time = np.arange(start, stop + step / 2, step)
    before = time < (TOGGLE_S + HIGH_S) / 2
    vout = np.full_like(time, 0.002)
    for k, spectrum in enumerate((low, high)):
        mask = before if k == 0 else ~before
        for index, (frequency, amplitude) in enumerate(spectrum.items()):
            vout[mask] += amplitude * np.sin(2 * np.pi * frequency * time[mask] + 0.7 * index + 0.3 * k)
    waves = {"vout": vout, "vgn": vdd * np.clip((time - TOGGLE_S) / 1e-9, 0, 1)}
    header = " time " + " ".join(columns)
    np.savetxt(path, np.column_stack([time] + [waves[name] for name in columns]),
               fmt="%.12e", header=header, comments="")
    return path


def dbc(tone, product):
    return 20 * math.log10(tone / product)


def test_figures_of_both_parts(tmp_path):
    path = write(tmp_path / "inband.dat", part(0.186, 9e-6), part(0.188, 4e-6))
    result = figures(path)
    assert result["im3_low_dbc"][0] == pytest.approx(dbc(0.186, 9e-6), abs=0.05)
    assert result["im3_high_dbc"][0] == pytest.approx(dbc(0.188, 4e-6), abs=0.05)
    assert result["im3_gain_db"][0] == pytest.approx(dbc(0.188, 4e-6) - dbc(0.186, 9e-6), abs=0.1)
    assert result["tone_low_mv"][0] == pytest.approx(186, abs=0.05)
    assert result["tone_high_mv"][0] == pytest.approx(188, abs=0.05)


def test_product_that_grows_with_gn_high_gives_negative_gain(tmp_path):
    result = figures(write(tmp_path / "inband.dat", part(0.186, 4e-6), part(0.188, 40e-6)))
    assert result["im3_gain_db"][0] == pytest.approx(-20 + 20 * math.log10(0.188 / 0.186), abs=0.1)


def test_main_prints_every_figure(tmp_path, capsys):
    write(tmp_path / "inband.dat", part(0.186, 9e-6), part(0.188, 4e-6))
    post_inband.main(tmp_path)
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["im3_low_dbc", "im3_high_dbc", "im3_gain_db", "tone_low_mv", "tone_high_mv"]


@pytest.mark.parametrize("start, stop", [(LOW_S - 20e-9, STOP_S - 0.1e-6), (LOW_S + 10e-9, STOP_S)])
def test_record_that_misses_a_window_fails(tmp_path, start, stop):
    path = write(tmp_path / "inband.dat", part(0.186, 9e-6), part(0.188, 4e-6), start=start, stop=stop)
    with pytest.raises(MeasureError, match="the bench needs"):
        figures(path)


@pytest.mark.parametrize("columns, missing", [(("vout",), "vgn"), (("vgn",), "vout")])
def test_record_without_a_column_fails(tmp_path, columns, missing):
    path = write(tmp_path / "inband.dat", part(0.186, 9e-6), part(0.188, 4e-6), columns=columns)
    with pytest.raises(MeasureError, match=f"no column '{missing}'"):
        figures(path)


@pytest.mark.parametrize("name, message", [("absent.dat", "no such file"), ("empty.dat", "no data"),
                                           ("garbled.dat", "fields"), ("header_only.dat", "no data")])
def test_unreadable_record_fails(tmp_path, name, message):
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / "inband.dat")
    with pytest.raises(MeasureError, match=message):
        post_inband.main(tmp_path)


def test_gn_that_never_rises_fails(tmp_path):
    path = write(tmp_path / "inband.dat", part(0.186, 9e-6), part(0.188, 4e-6), vdd=0.0)
    with pytest.raises(MeasureError, match="in the high window"):
        figures(path)


def test_output_without_tones_fails(tmp_path):
    path = write(tmp_path / "inband.dat", part(0.186, 9e-6), part(1e-3, 4e-6))
    with pytest.raises(MeasureError, match="high part: tone"):
        figures(path)


def test_deck_toggles_and_records_where_the_post_expects():
    deck = DECK.read_text()
    params = deck_params(deck)
    assert value(params["t_low"]) == pytest.approx(LOW_S)
    assert value(params["t_toggle"]) == pytest.approx(TOGGLE_S)
    assert value(params["t_high"]) == pytest.approx(HIGH_S)
    assert value(params["window"]) == pytest.approx(WINDOW_S)
    assert re.search(r"^\.csparam stop = \{t_high \+ window\}$", deck, re.MULTILINE)
    assert re.search(r"^\.csparam saved = \{t_low - \d+n\}$", deck, re.MULTILINE)
    assert re.search(r"^tran \S+ \$&stop \$&saved", deck, re.MULTILINE)
    assert re.search(r"^vgn drive 0 pwl\(0 0 \{t_toggle\} 0 \{t_toggle \+ 1n\} \{vdd\}\)$", deck, re.MULTILINE)


def test_deck_drives_the_tones_the_post_expects():
    tones = re.findall(r"^itone\d inn inp dc 0 sin\(0 (\S+) (\S+)\)$", DECK.read_text(), re.MULTILINE)
    assert [(value(amps), value(frequency)) for amps, frequency in tones] == \
        [(pytest.approx(TONE_AMPS), F1_HZ), (pytest.approx(TONE_AMPS), F2_HZ)]
