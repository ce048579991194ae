import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results", Path(__file__).parent.parent / "design" / "results.py")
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
        importlib.util.spec_from_file_location("config", Path(__file__).parent.parent / "design" / "config.py"))
    config.__spec__.loader.exec_module(config)
    (tmp_path / "limits.toml").write_text('kind = "models"\n[[spec]]\nname = "locked"\nmin = 1\n')
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                       '[[bench]]\nname = "ac"\n[[spec]]\nname = "own"\nmax = 2\n')
    assert [row["name"] for row in config.rows(tmp_path / "own.toml")] == ["locked", "own"]
    assert config.benches(tmp_path / "own.toml") == ["ac"]
    assert config.load(tmp_path / "own.toml")["kind"] == "models"
