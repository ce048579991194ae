import math
from pathlib import Path

import numpy as np
import pytest

from measure.post_turnon import figures
from measure.settle import cycle_amplitude, settling_time
from measure.table import MeasureError

CASES = Path(__file__).parent / "cases"
TONE = 1e6
START = 0.1e-6

# the window sees a changing envelope weighted by the tone's own phase, which
# moves a settling time by up to a seventh of a period from these estimates
SLACK = 0.15e-6


def record(envelope, stop=12e-6, step=5e-9, level=0.0):
    time = np.arange(0, stop, step)
    return time, envelope(time) * np.sin(2 * np.pi * TONE * time + 0.4) + level


def exponential(sign, tau):
    return lambda t: 0.2 * (1 + sign * 0.9 * np.exp(-np.clip(t - START, 0, None) / tau))


def expected(sign, tau, tolerance_db=0.5):
    """Exponential envelope seen through a one-period window centred on t."""
    band = 1 - 10 ** (-tolerance_db / 20) if sign < 0 else 10 ** (tolerance_db / 20) - 1
    smear = 2 * tau * TONE * math.sinh(1 / (2 * tau * TONE))
    return tau * math.log(0.9 * smear / band)


# amplitude

def test_cycle_amplitude_of_steady_tone_ignores_dc():
    time, values = record(lambda t: 0.2 + 0 * t, level=0.35)
    centre, amplitude = cycle_amplitude(time, values, TONE)
    assert np.allclose(amplitude, 0.2, rtol=1e-3)
    assert centre[0] == pytest.approx(0.5e-6)


# settling

@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_settling_time_of_exponential_envelope(sign, tau):
    time, values = record(exponential(sign, tau))
    settled, final = settling_time(time, values, TONE, START, 0.5, 0.05)
    assert settled == pytest.approx(expected(sign, tau), abs=SLACK)
    assert final == pytest.approx(0.2, rel=1e-3)


def test_settling_time_follows_tolerance():
    time, values = record(exponential(-1, 1e-6))
    settled, _ = settling_time(time, values, TONE, START, 1.0, 0.05)
    assert settled == pytest.approx(expected(-1, 1e-6, 1.0), abs=SLACK)


def dips(first, second):
    """Envelope of 0.2 with a dip to `first` at 2 us and to `second` at 6 us, each 0.5 us long."""
    def envelope(t):
        level = np.full_like(t, 0.2)
        level[(t >= 2e-6) & (t < 2.5e-6)] = first
        level[(t >= 6e-6) & (t < 6.5e-6)] = second
        return level
    return envelope


@pytest.mark.parametrize("first, second", [(0.0, 0.1), (0.1, 0.0)])
def test_settling_time_follows_last_excursion_in_either_order(first, second):
    time, values = record(dips(first, second))
    settled, _ = settling_time(time, values, TONE, START, 0.5, 0.05)
    # the last window that still overlaps the late dip enough to fail
    share = (1 - 10 ** (-0.5 / 20)) * 0.2 / (0.2 - second)
    assert settled == pytest.approx(6.5e-6 - share * 1e-6 + 0.5e-6 - START, abs=SLACK)


def test_settling_time_refuses_output_that_never_turns_on():
    time, values = record(lambda t: 1e-4 + 0 * t)
    with pytest.raises(MeasureError, match="never turned on"):
        settling_time(time, values, TONE, START, 0.5, 0.05)


def test_settling_time_refuses_record_that_ends_too_soon():
    time, values = record(exponential(-1, 5e-6))
    with pytest.raises(MeasureError, match="too short"):
        settling_time(time, values, TONE, START, 0.5, 0.05)


@pytest.mark.parametrize("stop", [2.5e-6, 0.0])
def test_cycle_amplitude_refuses_short_record(stop):
    time, values = record(lambda t: 0.2 + 0 * t, stop=stop + 5e-9)
    with pytest.raises(MeasureError):
        cycle_amplitude(time, values, TONE)


def test_cycle_amplitude_refuses_bad_input():
    time, values = record(lambda t: 0.2 + 0 * t)
    with pytest.raises(MeasureError, match="increasing"):
        cycle_amplitude(time[::-1], values, TONE)
    with pytest.raises(MeasureError, match="equal length"):
        cycle_amplitude(time, values[:-1], TONE)
    with pytest.raises(MeasureError, match="not finite"):
        cycle_amplitude(time, np.where(time > 5e-6, np.nan, values), TONE)
    with pytest.raises(MeasureError, match="not positive"):
        cycle_amplitude(time, values, 0.0)


# post script

def test_post_turnon_reads_bench_output():
    result = figures(CASES / "turnon_step.dat")
    # step from 0.03 to 0.2 V at 3.1 us, 0.1 us after the start of the record's ramp
    assert result["turnon_us"][0] == pytest.approx(3.42, abs=0.03)
    assert result["zt_dbohm"][0] == pytest.approx(20 * math.log10(0.2 / 0.1e-3), abs=0.02)


@pytest.mark.parametrize("name, message", [("absent.dat", "no such file"), ("empty.dat", "no data"),
                                           ("garbled.dat", "fields"), ("header_only.dat", "no data")])
def test_post_turnon_refuses_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        figures(CASES / name)


def test_post_turnon_refuses_missing_column(tmp_path):
    path = tmp_path / "turnon.dat"
    path.write_text(" time vdiff\n 0 0\n 1e-9 0\n")
    with pytest.raises(MeasureError, match="no column"):
        figures(path)
