import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("plots", Path(__file__).parent.parent / "records" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CASES = Path(__file__).parent / "cases"
HEADER = "corner,source,tone1_mhz,tone2_mhz,product_mhz,im3_db\n"


def make_run(root, bench, corner, files, extracted=True):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    first = "* tisal_core, extracted by Magic" if extracted else "* tisal_core schematic"
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{first}\n")
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def test_example_sweep_reads_the_failed_product_as_none():
    rows = plots.read_sweep(CASES / "im3_sweep_example.csv")
    first = rows[0]
    assert (first["corner"], first["source"], first["tone1"], first["tone2"], first["product"], first["im3"]) == \
        ("tt", "model", 15.0, 25.0, 5.0, 84.1)
    assert plots.failed_runs(rows) == ["transistor ss_cold at 60 and 115 MHz"]


@pytest.mark.parametrize("body", ["", "tt,model,40,75,5\n", "tt,model,forty,75,5,79\n", "tt,spice,40,75,5,79\n",
                                  "tt,model,40,75,5,lost\n", "tt,model,40,75,5,nan\n", "tt,model,40,79,1,80\n"])
def test_garbled_or_incomplete_sweep_fails(tmp_path, body):
    path = tmp_path / "sweep.csv"
    path.write_text(HEADER + body)
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path)


def test_sweep_reads_columns_by_name_and_fails_on_a_missing_column_or_file(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("corner,source,netlist,tone2_mhz,tone1_mhz,product_mhz,im3_db\ntt,model,model,75,40,5,79\n")
    row = plots.read_sweep(path)[0]
    assert row["tone1"] == 40 and row["tone2"] == 75
    path.write_text("corner,source,tone_mhz,tone2_mhz,product_mhz,im3_db\ntt,model,40,75,5,79\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_sweep(path)
    with pytest.raises(plots.PlotError, match="missing.csv"):
        plots.read_sweep(tmp_path / "missing.csv")


def test_run_folder_in_both_layouts(tmp_path):
    signoff = make_run(tmp_path / "signoff", "ac", "tt", {})
    assert plots.run_folder(tmp_path / "signoff", "ac", "tt") == signoff
    single = make_run(tmp_path / "sims" / "ac_ss_hot", "ac", "ss_hot", {})
    assert plots.run_folder(tmp_path / "sims", "ac", "ss_hot") == single
    with pytest.raises(plots.PlotError, match="ac at ff_cold"):
        plots.run_folder(tmp_path / "signoff", "ac", "ff_cold")


def test_netlist_source_reads_the_cells_file(tmp_path):
    assert plots.netlist_source(make_run(tmp_path, "ac", "tt", {})) == "extracted core"
    assert plots.netlist_source(make_run(tmp_path, "ac", "ss_hot", {}, extracted=False)) == "schematic"
    merged = make_run(tmp_path, "ac", "ff_hot", {})
    (merged / "cells.spice").write_text("* The cells of bench ac\n* tisal_core, extracted by the project\n")
    assert plots.netlist_source(merged) == "extracted core"
    with pytest.raises(plots.PlotError, match="cells.spice"):
        plots.netlist_source(tmp_path)


def test_loop_gain_uses_the_double_injection_formula(tmp_path):
    # tv = ti = 2 T + 1 gives back T exactly
    text = "frequency tv_re tv_im ti_re ti_im\n1e5 201 0 201 0\n1e6 21 0 21 0\n1e7 1 -2 1 -2\n"
    folder = make_run(tmp_path, "loop_dm", "tt", {"loop.dat": text})
    frequency, loop = plots.loop_gain(folder / "loop.dat")
    assert np.allclose(frequency, [1e5, 1e6, 1e7])
    assert np.allclose(loop, [100, 10, -1j])


@pytest.mark.parametrize("text", ["", "frequency zt\n", "frequency zt\n1e5 66\n1e6 sixty\n",
                                  "frequency zt\n1e6 66\n1e5 66\n", "frequency zin\n1e5 66\n1e6 65\n"])
def test_garbled_curve_fails_naming_the_file(tmp_path, text):
    path = tmp_path / "zt.dat"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="zt.dat"):
        plots.read_curve(path, ["frequency", "zt"])


def test_a_missing_corner_stops_the_plot(tmp_path):
    make_run(tmp_path, "ac", "tt", {"zt.dat": "frequency zt\n1e5 66\n1e9 20\n"})
    with pytest.raises(plots.PlotError, match="ac at ss_cold"):
        plots.corner_runs(tmp_path, "ac", ["tt", "ss_cold"], "zt.dat")
    make_run(tmp_path, "ac", "ss_cold", {})
    with pytest.raises(plots.PlotError, match="ss_cold/zt.dat"):
        plots.corner_runs(tmp_path, "ac", ["tt", "ss_cold"], "zt.dat")


def test_transimpedance_plot_is_written(tmp_path):
    for corner in ("tt", "ss_cold"):
        make_run(tmp_path / "runs", "ac", corner, {"zt.dat": "frequency zt\n1e5 66\n1e7 65\n1e9 20\n"})
    path = plots.plot_transimpedance(tmp_path / "runs", ["tt", "ss_cold"], tmp_path / "plots")
    assert path.stat().st_size > 1000


def test_narrow_band_plot_needs_both_settings(tmp_path):
    for corner in ("tt", "ss_cold"):
        make_run(tmp_path / "runs", "ac", corner, {"zt.dat": "frequency zt\n1e5 66\n1e7 65\n1e9 20\n"})
    make_run(tmp_path / "runs", "ac", "tt_nb_1.0", {"zt.dat": "frequency zt\n1e5 66\n1e7 55\n1e9 20\n"})
    with pytest.raises(plots.PlotError, match="ac at ss_cold with nb = 1"):
        plots.plot_narrow_band(tmp_path / "runs", ["tt", "ss_cold"], tmp_path / "plots")
    make_run(tmp_path / "runs", "ac", "ss_cold_nb_1.0", {"zt.dat": "frequency zt\n1e5 66\n1e7 55\n1e9 20\n"})
    path = plots.plot_narrow_band(tmp_path / "runs", ["tt", "ss_cold"], tmp_path / "plots")
    assert path.stat().st_size > 1000


def test_script_stops_naming_the_missing_run(tmp_path):
    with pytest.raises(SystemExit, match="no run of ac at tt"):
        plots.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots"), "--only", "transimpedance"])
    assert not (tmp_path / "plots").exists()


def test_sweep_keeps_the_setting_of_each_row(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("corner,nb,source,tone1_mhz,tone2_mhz,product_mhz,im3_db\n"
                    "tt,0,model,40,75,5,79\ntt,1,model,40,79,1,81\n")
    assert [row["nb"] for row in plots.read_sweep(path)] == [0, 1]
    assert plots.read_sweep(CASES / "im3_sweep_example.csv")[0]["nb"] == 0
    path.write_text("corner,nb,source,tone1_mhz,tone2_mhz,product_mhz,im3_db\ntt,1,model,40,75,5,79\n")
    with pytest.raises(plots.PlotError, match="nb low"):
        plots.read_sweep(path)
    path.write_text("corner,nb,source,tone1_mhz,tone2_mhz,product_mhz,im3_db\ntt,2,model,40,75,5,79\n")
    with pytest.raises(plots.PlotError, match="neither 0 nor 1"):
        plots.read_sweep(path)
