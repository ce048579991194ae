import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import post_overload
from measure.post_overload import AFTER_S, BEFORE_S, BURST_END_S, BURST_S, STOP_S, figures
from measure.table import MeasureError

from .deck import params as deck_params, value

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "overload.sp"
TONE = 1e6
LEVEL_V = 0.2
RAIL_V = 1.2

# the one-period window weighs the tone's own phase, as in test_settle
SLACK = 0.15e-6


def steady(level=LEVEL_V):
    return lambda t: level + 0 * t


def relaxation(sign, tau, final=LEVEL_V):
    """Back to final from 0.1 or 1.9 times it after the burst."""
    return lambda t: final * (1 + sign * 0.9 * np.exp(-np.clip(t - BURST_END_S, 0, None) / tau))


def joined(before, after):
    return lambda t: np.where(t < BURST_END_S, before(t), after(t))


def write(path, level, start=19e-6, stop=STOP_S, step=5e-9):
    """Tone with the given envelope, and a 40 MHz burst clipped at the rails from 23 to 24 us."""
    time = np.arange(start, stop + step / 2, step)
    values = level(time) * np.sin(2 * np.pi * TONE * time + 0.4) + 0.01
    burst = (time >= BURST_S) & (time <= BURST_END_S)
    loud = values + 3 * np.sin(2 * np.pi * 40e6 * (time - BURST_S))
    values = np.where(burst, np.clip(loud, -RAIL_V, RAIL_V), values)
    np.savetxt(path, np.column_stack([time, values]), fmt="%.9e", header=" time vout", comments="")
    return path


def expected(sign, tau, tolerance_db=0.5):
    band = 1 - 10 ** (-tolerance_db / 20) if sign < 0 else 10 ** (tolerance_db / 20) - 1
    smear = 2 * tau * TONE * math.sinh(1 / (2 * tau * TONE))
    return tau * math.log(0.9 * smear / band)


# recovery

@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_recovery_of_exponential_envelope(tmp_path, sign, tau):
    result = figures(write(tmp_path / "overload.dat", joined(steady(), relaxation(sign, tau))))
    assert result["recover_us"][0] == pytest.approx(expected(sign, tau) * 1e6, abs=SLACK * 1e6)
    assert result["zt_after_dbohm"][0] == pytest.approx(20 * math.log10(LEVEL_V / 0.1e-3), abs=0.01)


def test_instant_recovery_reads_half_a_period(tmp_path):
    result = figures(write(tmp_path / "overload.dat", steady()))
    assert result["recover_us"][0] == pytest.approx(0.5, abs=0.01)


def test_recovery_is_judged_against_the_tone_before_the_burst(tmp_path):
    # settles fast, but 1 dB low: never within 0.5 dB of the amplitude before the burst
    after = relaxation(-1, 0.3e-6, final=LEVEL_V * 10 ** (-1 / 20))
    with pytest.raises(MeasureError, match="has not recovered"):
        figures(write(tmp_path / "overload.dat", joined(steady(), after)))


def test_latched_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="has not recovered"):
        figures(write(tmp_path / "overload.dat", joined(steady(), steady(0.005))))


def test_output_back_only_within_the_last_window_fails(tmp_path):
    late = AFTER_S + 0.5e-6
    after = lambda t: np.where(t < late, 0.005, LEVEL_V)
    with pytest.raises(MeasureError, match="has not recovered"):
        figures(write(tmp_path / "overload.dat", joined(steady(), after)))


def test_output_back_before_the_last_window_passes(tmp_path):
    back = AFTER_S - 1.5e-6
    after = lambda t: np.where(t < back, 0.005, LEVEL_V)
    result = figures(write(tmp_path / "overload.dat", joined(steady(), after)))
    # the first window that holds enough of the tone after the step, as in test_settle
    share = (1 - 10 ** (-0.5 / 20)) * LEVEL_V / (LEVEL_V - 0.005)
    recovered = back + (0.5 - share) / TONE - BURST_END_S
    assert result["recover_us"][0] == pytest.approx(recovered * 1e6, abs=SLACK * 1e6)


# the tone before the burst

def test_output_still_rising_before_the_burst_fails(tmp_path):
    rising = lambda t: LEVEL_V * (1 - 0.5 * np.exp(-(t - 19e-6) / 3e-6))
    with pytest.raises(MeasureError, match="not settled"):
        figures(write(tmp_path / "overload.dat", rising))


def test_output_that_never_turned_on_fails(tmp_path):
    with pytest.raises(MeasureError, match="never turned on"):
        figures(write(tmp_path / "overload.dat", steady(0.01)))


# the record

@pytest.mark.parametrize("start, stop", [(19e-6, 27e-6), (19e-6, STOP_S - 10e-9), (21e-6, STOP_S)])
def test_record_cut_short_fails(tmp_path, start, stop):
    with pytest.raises(MeasureError, match="the bench needs"):
        figures(write(tmp_path / "overload.dat", steady(), start=start, stop=stop))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post_overload.main(tmp_path)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.post_overload"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_figures(tmp_path):
    write(tmp_path / "overload.dat", joined(steady(), relaxation(-1, 0.3e-6)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["recover_us", "zt_after_dbohm"]


def test_post_exits_non_zero_on_a_latch(tmp_path):
    write(tmp_path / "overload.dat", joined(steady(), steady(0.005)))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "has not recovered" in result.stderr
    assert "recover_us" not in result.stdout


# the deck

def test_deck_times_match_the_post():
    deck = DECK.read_text()
    params = deck_params(deck)
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)", deck, re.MULTILINE)
    windows = re.findall(r"^meas\s+tran\s+\w+\s+\w+\s+\w+\s+from=(\S+)\s+to=(\S+)", deck, re.MULTILINE)
    burst = re.search(r"^bburst\s.*sin\(2 \* pi \* (\S+) \* \(time - t_burst\)\)", deck, re.MULTILINE)

    assert value(params["t_burst"]) == pytest.approx(BURST_S)
    assert value(params["t_burst"]) + value(params["burst_length"]) == pytest.approx(BURST_END_S)
    assert tran and value(tran.group(2)) == pytest.approx(STOP_S)
    assert value(tran.group(3)) < BEFORE_S
    assert windows
    for start, stop in windows:
        assert BEFORE_S - 1e-12 < value(start) < value(stop) < BURST_S + 1e-12
    assert burst
    periods = value(burst.group(1)) * value(params["burst_length"])
    assert periods == pytest.approx(round(periods))
