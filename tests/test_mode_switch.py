import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import post_mode_switch
from measure.post_mode_switch import NARROW_S, STOP_S, WIDE_S, figures
from measure.table import MeasureError

from .deck import params as deck_params, value

DECK = Path(__file__).parent.parent / "benches" / "mode_switch.sp"
TONE = 1e6
WIDE_V = 0.2
NARROW_V = 0.19

# the one-period window weighs the tone's own phase, as in test_settle
SLACK = 0.15e-6


def relaxation(final, sign, tau, start):
    return lambda t: final * (1 + sign * 0.9 * np.exp(-(t - start) / tau))


def envelope(narrow, wide):
    def level(t):
        return np.where(t < NARROW_S, WIDE_V, np.where(t < WIDE_S, narrow(t), wide(t)))
    return level


def write(path, level, stop=STOP_S, step=5e-9):
    time = np.arange(0, stop + step / 2, step)
    values = level(time) * np.sin(2 * np.pi * TONE * time + 0.4) + 0.01
    np.savetxt(path, np.column_stack([time, values]), fmt="%.9e", header=" time vout", comments="")
    return path


def expected(sign, tau, tolerance_db=0.5):
    band = 1 - 10 ** (-tolerance_db / 20) if sign < 0 else 10 ** (tolerance_db / 20) - 1
    smear = 2 * tau * TONE * math.sinh(1 / (2 * tau * TONE))
    return tau * math.log(0.9 * smear / band)


def test_settling_after_each_toggle(tmp_path):
    level = envelope(relaxation(NARROW_V, -1, 1e-6, NARROW_S), relaxation(WIDE_V, 1, 0.5e-6, WIDE_S))
    result = figures(write(tmp_path / "mode_switch.dat", level))
    narrow, wide = expected(-1, 1e-6), expected(1, 0.5e-6)
    assert result["settle_narrow_us"][0] == pytest.approx(narrow * 1e6, abs=SLACK * 1e6)
    assert result["settle_wide_us"][0] == pytest.approx(wide * 1e6, abs=SLACK * 1e6)
    assert result["settle_us"][0] == max(result["settle_narrow_us"][0], result["settle_wide_us"][0])
    assert result["zt_narrow_dbohm"][0] == pytest.approx(20 * math.log10(NARROW_V / 0.1e-3), abs=0.01)
    assert result["zt_wide_dbohm"][0] == pytest.approx(20 * math.log10(WIDE_V / 0.1e-3), abs=0.01)


def test_instant_switch_reads_half_a_period(tmp_path):
    level = envelope(lambda t: NARROW_V + 0 * t, lambda t: WIDE_V + 0 * t)
    result = figures(write(tmp_path / "mode_switch.dat", level))
    assert result["settle_us"][0] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("moving", ["narrow", "wide"])
def test_segment_still_moving_fails(tmp_path, moving):
    slow = {"narrow": relaxation(NARROW_V, -1, 5e-6, NARROW_S), "wide": relaxation(WIDE_V, 1, 5e-6, WIDE_S)}
    fast = {"narrow": relaxation(NARROW_V, -1, 0.3e-6, NARROW_S), "wide": relaxation(WIDE_V, 1, 0.3e-6, WIDE_S)}
    parts = {name: slow[name] if name == moving else fast[name] for name in slow}
    path = write(tmp_path / "mode_switch.dat", envelope(parts["narrow"], parts["wide"]))
    with pytest.raises(MeasureError, match=f"{moving} segment: .*too short"):
        figures(path)


def test_segment_without_output_fails(tmp_path):
    level = envelope(lambda t: 1e-3 + 0 * t, lambda t: WIDE_V + 0 * t)
    with pytest.raises(MeasureError, match="narrow segment: .*never turned on"):
        figures(write(tmp_path / "mode_switch.dat", level))


def test_short_record_fails(tmp_path):
    level = envelope(lambda t: NARROW_V + 0 * t, lambda t: WIDE_V + 0 * t)
    with pytest.raises(MeasureError, match="the bench needs"):
        figures(write(tmp_path / "mode_switch.dat", level, stop=20e-6))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post_mode_switch.main(tmp_path)


def test_deck_toggles_where_the_post_expects():
    deck = DECK.read_text()
    params = deck_params(deck)
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck, re.MULTILINE)
    assert value(params["t_narrow"]) == pytest.approx(NARROW_S)
    assert value(params["t_wide"]) == pytest.approx(WIDE_S)
    assert stop and value(stop.group(1)) == pytest.approx(STOP_S)
