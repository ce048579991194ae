import math

import numpy as np
import pytest

from measure.table import MeasureError
from model import bench, fit

FREQUENCY = np.geomspace(1e5, 5e9, 157)
S = 2j * math.pi * FREQUENCY
PAIR = complex(-2e8, 3e9)
PAIR_RESIDUE = complex(4e5, -1e5)
REALS = ((-3e7, 2e4), (-6e9, 8e6))


def known_admittance():
    total = 1e-3 + S * 2e-13
    total = total + PAIR_RESIDUE / (S - PAIR) + PAIR_RESIDUE.conjugate() / (S - PAIR.conjugate())
    for pole, residue in REALS:
        total = total + residue / (S - pole)
    return total


def test_pole_pairs_recovers_known_poles():
    result = fit.pole_pairs(FREQUENCY, known_admittance(), order=4)
    poles = sorted((pole for pole, _ in result["terms"]), key=abs)
    expected = sorted([complex(REALS[0][0], 0), PAIR, complex(REALS[1][0], 0)], key=abs)
    assert len(poles) == 3
    for found, wanted in zip(poles, expected):
        assert abs(found - wanted) < 1e-3 * abs(wanted)
    assert result["d"] == pytest.approx(1e-3, rel=1e-3)
    assert result["e"] == pytest.approx(2e-13, rel=1e-2)
    assert result["error"] < 1e-4


def test_sections_give_back_the_fit():
    result = fit.pole_pairs(FREQUENCY, known_admittance(), order=4)
    packed = fit.sections(result)
    assert len(packed) == 2
    direct = fit.evaluate_pole_pairs(result, FREQUENCY)
    stacked = fit.evaluate_sections(result["d"], result["e"], packed, FREQUENCY)
    assert np.max(np.abs(stacked - direct) / np.abs(direct)) < 1e-9


def test_pole_pairs_sees_a_sign_and_a_factor_of_two():
    result = fit.pole_pairs(FREQUENCY, known_admittance(), order=4)
    fitted = fit.evaluate_pole_pairs(result, FREQUENCY)
    assert np.max(np.abs(fitted - known_admittance()) / np.abs(known_admittance())) < 1e-4
    assert np.max(np.abs(fitted - 2 * known_admittance()) / np.abs(known_admittance())) > 0.5
    flipped = fit.pole_pairs(FREQUENCY, -known_admittance(), order=4)
    assert flipped["d"] == pytest.approx(-1e-3, rel=1e-3)


def test_pole_pairs_refuses_a_poor_fit():
    noisy = known_admittance() * (1 + 0.3 * np.sin(np.arange(FREQUENCY.size)))
    with pytest.raises(fit.FitError, match="exceeds"):
        fit.pole_pairs(FREQUENCY, noisy, order=2, limit=0.05)


@pytest.mark.parametrize("frequency, response, message", [
    ([], [], "non-empty"),
    (FREQUENCY, known_admittance()[:-1], "differ in length"),
    (FREQUENCY[:5], known_admittance()[:5], "too few"),
    (np.where(FREQUENCY > 1e9, np.nan, FREQUENCY), known_admittance(), "not finite"),
])
def test_pole_pairs_refuses_bad_input(frequency, response, message):
    with pytest.raises(fit.FitError, match=message):
        fit.pole_pairs(frequency, response, order=4)


def odd_current(x, y):
    return -0.04 * x + -2e-3 * y + -0.4 * x ** 3 + 0.03 * x * x * y + 6e-3 * x * y * y - 3e-4 * y ** 3


def grid(x_range, y_range, points=13):
    x, y = np.meshgrid(np.linspace(-x_range, x_range, points), np.linspace(-y_range, y_range, points))
    return x.ravel(), y.ravel()


def test_surface_recovers_odd_coefficients():
    x, y = grid(0.04, 0.3)
    result = fit.surface(x, y, odd_current(x, y), fit.ODD_TERMS)
    wanted = {(1, 0): -0.04, (0, 1): -2e-3, (3, 0): -0.4, (2, 1): 0.03, (1, 2): 6e-3, (0, 3): -3e-4}
    for term, value in wanted.items():
        assert result["coefficients"][term] == pytest.approx(value, rel=1e-6, abs=1e-12)
    for term in ((5, 0), (0, 5), (3, 2)):
        assert abs(result["coefficients"][term]) < 1e-6


def test_surface_recovers_even_coefficients_with_an_offset():
    x, y = grid(0.03, 0.2)
    common = 1e-6 - 0.07 * x * x - 8e-3 * x * y + 1e-4 * y * y
    result = fit.surface(x, y, common, fit.EVEN_TERMS)
    assert result["coefficients"][(2, 0)] == pytest.approx(-0.07, rel=1e-6)
    assert result["coefficients"][(1, 1)] == pytest.approx(-8e-3, rel=1e-6)
    assert result["coefficients"][(0, 2)] == pytest.approx(1e-4, rel=1e-6)
    assert result["coefficients"][(0, 0)] == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("x, y, current, message", [
    ([], [], [], "non-empty"),
    ([0.0] * 30, list(range(30)), list(range(30)), "move both"),
    ([1.0, 2.0], [1.0, 2.0], [1.0], "differ in length"),
    (list(range(10)), list(range(10)), list(range(10)), "too few"),
])
def test_surface_refuses_bad_input(x, y, current, message):
    with pytest.raises(fit.FitError, match=message):
        fit.surface(x, y, current, fit.ODD_TERMS)


def test_surface_file_must_hold_every_column(tmp_path):
    path = tmp_path / "s3_surface.dat"
    path.write_text("v-sweep xh yh current\n0 0 0 0\n1 1 1 1\n")
    with pytest.raises(MeasureError, match="no column 'common'"):
        bench.surface_columns(path)


def test_garbled_and_missing_block_results_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_complex(tmp_path / "s1_gain.dat", "gain")
    with pytest.raises(MeasureError, match="not a number"):
        bench.read_complex("tests/cases/model/garbled_gain.dat", "gain")


def test_block_results_read_as_complex():
    frequency, gain = bench.read_complex("tests/cases/model/stage_gain.dat", "gain")
    _, entry = bench.read_complex("tests/cases/model/stage_gain.dat", "entry")
    assert entry[1] == complex(3e-6, 1.7e-4)
    assert list(frequency) == [1e5, 1e6]
    assert gain[0] == complex(-35.0, 0.5)
    assert gain[1] == complex(-25.0, 20.0)


# parameters of the run

def corner_environment(tmp_path, **parameters):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    environment.update({f"SIGNOFF_{name.upper()}": value for name, value in parameters.items()})
    return environment


def test_nb_is_low_unless_the_sign_off_sets_it(tmp_path):
    assert bench.Corner(corner_environment(tmp_path)).parameters == {"nb": 0.0}
    high = bench.Corner(corner_environment(tmp_path, nb="1.0", f2="79000000.0", window="1e-06"))
    assert high.nb == 1.0
    assert high.parameters == {"nb": 1.0, "f2": 79e6, "window": 1e-6}


@pytest.mark.parametrize("level, message", [("high", "not a number"), ("2", "logic level")])
def test_nb_that_is_no_logic_level_fails(tmp_path, level, message):
    with pytest.raises(bench.ModelError, match=message):
        bench.Corner(corner_environment(tmp_path, nb=level))


def test_gn_high_is_refused_and_gn_low_is_read_as_the_default(tmp_path):
    with pytest.raises(bench.ModelError, match="no negative-conductance cell"):
        bench.Corner(corner_environment(tmp_path, gn="1.0"))
    assert bench.Corner(corner_environment(tmp_path, gn="0")).parameters == {"nb": 0.0}
    assert "xgn gn 0 mode_pin level=0" in bench.tia_hookup(0.0)


def test_mode_pin_drives_the_feedback_network_of_every_deck(tmp_path):
    corner = bench.Corner(corner_environment(tmp_path, nb="1"))
    op = {name: 0.6 for name in bench.NODES}
    cards = {stage: {} for stage in (1, 2, 3)}
    for text in (bench.tia_hookup(corner.nb), bench.next_stages(2, op, corner.nb),
                 bench.model_tia(corner, op, cards)):
        assert "xnb nb 0 mode_pin level={1 * vdd}" in text
    assert "xfb inp inn outp outn nb vdd 0 tisal_feedback" in bench.model_tia(corner, op, cards)
    assert "vsup vdd 0 {vdd}" in bench.model_tia(corner, op, cards)


def test_two_tone_deck_sets_its_parameters_after_the_deck_defaults(tmp_path):
    corner = bench.Corner(corner_environment(tmp_path, nb="1"))
    lines = bench.two_tone_deck(corner, {"nb": 1.0, "f1": 40e6, "f2": 79e6, "window": 1e-6}).splitlines()
    assert lines[-2:] == [".param nb=1 f1=40000000 f2=79000000 window=1e-06", ".end"]
    assert lines.index(".param nb = 0") < len(lines) - 2
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert not any(line.startswith(".include circuits") for line in lines)
    assert "wrdata im3_nodes.dat o1d o2d ind outd o1c o2c outc" in lines


# sweep plan

@pytest.mark.parametrize("nb", [0, 1])
def test_every_sweep_pair_fits_its_window(nb):
    from model import sweep
    setting = sweep.SETTINGS[nb]
    for f1, f2 in sweep.tone_pairs(setting):
        for frequency in (f1, f2, 2 * f1 - f2):
            periods = frequency * 1e6 * setting.window_s
            assert periods >= 1 and periods == pytest.approx(round(periods), abs=1e-9)
    assert (40, 80 - setting.product_mhz) in sweep.tone_pairs(setting)


def test_sweep_record_has_tables_for_both_settings(tmp_path, monkeypatch):
    from model import sweep
    monkeypatch.setattr(sweep, "RECORD_TEXT", tmp_path / "im3_sweep.md")
    rows = [dict(zip(sweep.FIELDS, values)) for values in (
        ("tt", "0", "transistor", "extracted", "40", "75", "5", "78.55"),
        ("tt", "0", "model", "model", "100", "197.5", "2.5", "68.31"),
        ("tt", "1", "model", "model", "40", "79", "1", "81.20"),
        ("tt", "1", "model", "model", "100", "198", "2", "failed"))]
    sweep.write_text(rows, [], "abc1234")
    text = (tmp_path / "im3_sweep.md").read_text()
    assert "## Blocker offset, product at 5 MHz, nb low" in text
    assert "## Blocker offset, product at 1 MHz, nb high" in text
    assert "| tt | model | 40 | 79 | 1 | 81.20 |" in text
    assert "- model at 100 and 198 MHz, tt, nb high" in text
