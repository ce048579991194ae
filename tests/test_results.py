import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results", Path(__file__).parent.parent / "records" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def entries(*values):
    return [(value, f"corner {index}", "extracted") for index, value in enumerate(values)]


@pytest.mark.parametrize("order", [(48.0, 61.0), (61.0, 48.0)])
def test_worst_of_a_lower_bound_is_the_least(order):
    assert results.worst(entries(*order), "45", None)[0] == 48.0


@pytest.mark.parametrize("order", [(11.2, 9.5), (9.5, 11.2)])
def test_worst_of_an_upper_bound_is_the_greatest(order):
    assert results.worst(entries(*order), None, "12")[0] == 11.2


@pytest.mark.parametrize("order", [(64.9, 66.7), (66.7, 64.9)])
def test_worst_of_a_band_is_nearest_either_edge(order):
    assert results.worst(entries(*order), "64", "68")[0] == 64.9
    assert results.worst(entries(64.3, 67.5), "64", "68")[0] == 64.3


def test_figure_names_the_corner_and_says_when_nothing_ran():
    values = {"noise": {"tt": entries(9.9), "ss_hot": [(11.2, "ss_hot", "extracted")]}}
    assert results.figure(values, "noise", None, "12") == "11.2 (ss_hot)"
    assert results.figure(values, "noise", None, "12", "tt") == "9.9"
    assert results.figure(values, "noise", None, "12", "ff_cold") == "not run here"
    assert results.figure(values, "zin", None, "100") == "not measured"


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.read_values(tmp_path)


def test_config_adds_the_included_rows_first(tmp_path, monkeypatch):
    config = importlib.util.module_from_spec(
        importlib.util.spec_from_file_location("config", Path(__file__).parent.parent / "records" / "config.py"))
    config.__spec__.loader.exec_module(config)
    (tmp_path / "limits.toml").write_text('kind = "models"\n[[spec]]\nname = "locked"\nmin = 1\n')
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                       '[[bench]]\nname = "ac"\n[[spec]]\nname = "own"\nmax = 2\n')
    assert [row["name"] for row in config.rows(tmp_path / "own.toml")] == ["locked", "own"]
    assert config.benches(tmp_path / "own.toml") == ["ac"]
    assert config.load(tmp_path / "own.toml")["kind"] == "models"


CASES = Path(__file__).parent / "cases"
RUN = CASES / "model_run" / "tisal" / "spec"


def cells(**corners):
    return {corner: [(value, corner, "schematic")] for corner, value in corners.items()}


@pytest.mark.parametrize("low, high", [(64.9, 66.7), (66.7, 64.9)])
def test_spread_gives_least_typical_and_greatest(low, high):
    assert results.spread(cells(tt=65.9, ss_hot=low, ff_cold=high)) == (64.9, 65.9, 66.7)


def test_spread_leaves_samples_out_and_has_no_typical_without_tt():
    values = cells(ss_cold=71.1, ff_hot=82.6)
    values["ss_cold"].append((50.0, "ss_cold sample 3", "schematic"))
    assert results.spread(values) == (71.1, None, 82.6)
    assert results.spread({"tt": [(60.0, "tt sample 1", "schematic")]}) is None


@pytest.mark.parametrize("first, second", [(60.01, 64.42), (64.42, 60.01)])
def test_worst_sample_of_a_lower_bound(first, second):
    values = {"tt": [(first, "tt sample 1", "schematic")], "ss_cold": [(second, "ss_cold sample 5", "schematic")],
              "ff_hot": [(10.0, "ff_hot", "schematic")]}
    assert results.worst_sample(values, 45, None)[0] == 60.01
    assert results.worst_sample(cells(tt=10.0), 45, None) is None


def test_status_words():
    met = [(9.9, "tt", "x"), (11.2, "ss_hot", "x")]
    unmet = met + [(12.5, "ff_hot", "x")]
    assert results.status(met, None, 12, False, False) == "met"
    assert results.status(unmet, None, 12, False, False) == "unmet"
    assert results.status(unmet, None, 12, False, True) == "unmet, pending"
    assert results.status(unmet, None, 12, True, False) == "unmet (stretch)"
    assert results.status([], None, 3, False, True) == "pending"
    assert results.status([], None, 3, False, False) == "not measured"
    assert results.status([(-0.5, "tt", "x")], 0, 1, False, False) == "unmet"


def test_read_values_of_the_case_run():
    values = results.read_values(RUN)
    assert values["zt_1mhz"]["ff_cold"] == [(64.926, "ff_cold", "schematic")]
    assert [entry[1] for entry in values["psrr_1m"]["tt"]] == ["tt sample 1", "tt sample 2"]


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n",
                                  "row,where,value,unit,netlist\nzin,tt,sixty,Ohm,schematic\n",
                                  "row,where,value,unit,netlist\nzin,tt sample x,60,Ohm,schematic\n",
                                  "row,where,value,unit,netlist\nzin,tt\n",
                                  "row,place,value\nzin,tt,60\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(SystemExit):
        results.read_values(tmp_path)


def test_model_figures_by_corner():
    model = results.read_model(RUN / "model")
    assert model == {"tt": {"im3_model_dbc": 78.1, "im3_transistor_dbc": 79.0, "im3_error_db": 0.9},
                     "ss_cold": {"im3_model_dbc": 70.2, "im3_transistor_dbc": 71.1, "im3_error_db": 0.9}}
    assert results.read_model(RUN / "absent") == {}


def test_garbled_model_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text((CASES / "model_garbled.log").read_text())
    with pytest.raises(SystemExit, match="im3_transistor_dbc"):
        results.read_model(tmp_path)


def test_printed_figures_of_a_nominal_run():
    text = ("psrr tt: rej_1m=77.03, psrr_1m_db=77.03\npsrr ss_cold: psrr_1m_db=75.9\n"
            "row psrr_1m, met on the schematic: 77 dB\nNot a sign-off.\n")
    assert results.read_printed(text) == {"psrr.rej_1m": {"tt": 77.03},
                                          "psrr.psrr_1m_db": {"tt": 77.03, "ss_cold": 75.9}}
    with pytest.raises(SystemExit):
        results.read_printed("psrr tt: psrr_1m_db=high\n")


def test_nominal_spread_comes_from_the_row_then_a_twin_row_then_a_nominal_run():
    values = results.read_values(RUN)
    rows = {"pm_dm": {"name": "pm_dm", "figure": "loop_dm.pm_deg"},
            "pm_dm_mismatch": {"name": "pm_dm_mismatch", "figure": "loop_dm.pm_deg", "samples": 20},
            "psrr_1m": {"name": "psrr_1m", "figure": "psrr.psrr_1m_db", "samples": 20}}
    printed = {"psrr.psrr_1m_db": {"tt": 77.0, "ss_cold": 75.9}}
    own, how = results.nominal_cells(values, rows, "pm_dm", printed)
    assert how == "own" and results.spread(own) == (62.4, 68.9, 68.9)
    twin, how = results.nominal_cells(values, rows, "pm_dm_mismatch", printed)
    assert how == "row" and results.spread(twin) == (62.4, 68.9, 68.9)
    run, how = results.nominal_cells(values, rows, "psrr_1m", printed)
    assert how == "nominal" and results.spread(run) == (75.9, 77.0, 77.0)
    assert results.nominal_cells(values, rows, "psrr_1m", {}) == ({}, None)


def test_sampled_only_benches():
    rows = [{"figure": "psrr.psrr_1m_db", "samples": 20}, {"figure": "loop_dm.pm_deg"},
            {"figure": "loop_dm.pm_deg", "samples": 20}, {"figure": "quiescent.iq3_ma", "samples": 20}]
    assert results.sampled_only(rows) == {"": ["psrr", "quiescent"]}
    rows += [{"figure": "psrr.psrr_1m_db", "samples": 20, "at": {"nb": 1}},
             {"figure": "loop_dm.pm_deg", "samples": 20, "at": {"nb": 1}}, {"figure": "loop_dm.pm_deg", "at": {"nb": 1}}]
    assert results.sampled_only(rows) == {"": ["psrr", "quiescent"], "nb=1": ["psrr"]}


def test_settings_of_a_printed_line_and_of_a_row_agree():
    text = "psrr ss_cold: psrr_1m_db=52.5\npsrr ss_cold nb=1: psrr_1m_db=60.1\nim3 tt f2=79000000.0 nb=1.0 window=1e-06: im3_dbc=82\n"
    printed = results.read_printed(text)
    assert printed["psrr.psrr_1m_db"] == {"ss_cold": 52.5}
    assert printed[results.printed_name("psrr.psrr_1m_db", {"nb": 1})] == {"ss_cold": 60.1}
    assert printed[results.printed_name("im3.im3_dbc", {"nb": 1, "f2": 79e6, "window": 1e-6})] == {"tt": 82.0}
    with pytest.raises(SystemExit):
        results.settings_key("nb=high")


def test_a_twin_row_must_share_the_settings():
    values = {"pm_dm": {"tt": [(68.0, "tt", "extracted")]}, "pm_dm_narrow": {"tt": [(61.7, "tt nb=1", "extracted")]}}
    rows = {"pm_dm": {"name": "pm_dm", "figure": "loop_dm.pm_deg"},
            "pm_dm_narrow": {"name": "pm_dm_narrow", "figure": "loop_dm.pm_deg", "at": {"nb": 1}},
            "pm_dm_narrow_mismatch": {"name": "pm_dm_narrow_mismatch", "figure": "loop_dm.pm_deg",
                                      "at": {"nb": 1}, "samples": 20},
            "psrr_narrow": {"name": "psrr_narrow", "figure": "psrr.psrr_1m_db", "at": {"nb": 1}, "samples": 20}}
    twin, how = results.nominal_cells(values, rows, "pm_dm_narrow_mismatch", {})
    assert how == "row" and twin == values["pm_dm_narrow"]
    printed = {"psrr.psrr_1m_db": {"tt": 108.0}}
    assert results.nominal_cells(values, rows, "psrr_narrow", printed) == ({}, None)
    printed["psrr.psrr_1m_db nb=1"] = {"tt": 107.0}
    assert results.nominal_cells(values, rows, "psrr_narrow", printed)[0] == {"tt": [(107.0, "tt", "nominal")]}


def test_splice_keeps_the_text_around_the_markers():
    text = f"# Tisal\n\nbefore\n{results.BEGIN}\nold table\n{results.END}\nafter\n"
    assert results.splice(text, ["new", "table"]) == \
        f"# Tisal\n\nbefore\n{results.BEGIN}\nnew\ntable\n{results.END}\nafter\n"
    with pytest.raises(SystemExit):
        results.splice("no markers\n", ["table"])
    with pytest.raises(SystemExit):
        results.splice(f"{results.END}\n{results.BEGIN}\n", ["table"])


def test_datasheet_line_of_a_mismatch_row():
    values = results.read_values(RUN)
    rows = {"pm_dm_mismatch": {"name": "pm_dm_mismatch", "figure": "loop_dm.pm_deg", "min": 50, "unit": "deg",
                               "samples": 20},
            "pm_dm": {"name": "pm_dm", "figure": "loop_dm.pm_deg", "min": 50, "unit": "deg"}}

    def source(name):
        nominal, _how = results.nominal_cells(values, rows, name, {})
        return {"cells": values[name], "nominal": nominal, "run": "A", "nominal_run": "A", "label": "extracted core"}

    lines = results.datasheet_lines([source], rows, set(), {"A": ("`signoff run`", "abc1234", "extracted")}, [])
    assert "| A | `signoff run` | abc1234 | extracted |" in lines
    assert "| pm_dm_mismatch | at least 50 deg | extracted core | 62.4 | 68.9 | 68.9 | 62.12 (ff_hot sample 4) " \
           "| A | met |" in lines


def test_logged_figure_by_corner(tmp_path):
    for corner, text in (("tt", "zt_dbohm = 65.85\npower_mw = 8.039\n"), ("ff_hot", "power_mw = 10.64\n"),
                         ("ss_cold", "no figures here\n")):
        (tmp_path / "tran" / corner).mkdir(parents=True)
        (tmp_path / "tran" / corner / "run.log").write_text(text)
    assert results.read_logged(tmp_path, "tran.power_mw") == {"tt": 8.039, "ff_hot": 10.64}
    (tmp_path / "tran" / "ss_cold" / "run.log").write_text("power_mw = lots\n")
    with pytest.raises(SystemExit, match="power_mw"):
        results.read_logged(tmp_path, "tran.power_mw")


@pytest.mark.parametrize("where, expected", [
    ("tt", ("tt", None)),
    ("ss_cold sample 5", ("ss_cold", 5)),
    ("ff_cold nb=1.0", ("ff_cold", None)),
    ("ff_cold nb=1.0 sample 7", ("ff_cold", 7)),
    ("ss_cold f2=79000000.0 nb=1.0 window=1e-06", ("ss_cold", None)),
])
def test_where_of_a_row_with_settings(where, expected):
    assert results.split_where(where) == expected


@pytest.mark.parametrize("where", ["", "nb=1.0 tt", "tt sample", "tt nb=1.0 sample x", "tt extra"])
def test_garbled_where_fails(where):
    with pytest.raises(results.ResultsError):
        results.split_where(where)
