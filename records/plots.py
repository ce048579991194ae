"""Datasheet plots from the benches' run folders: python3 records/plots.py [--runs FOLDER]."""

import argparse
import csv
import io
import math
import os
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "records"))
import config  # noqa: E402
from measure.loop import middlebrook  # noqa: E402
from measure.post_turnon import RAMP_END_S  # noqa: E402
from measure.post_turnon import figures as turnon_figures  # noqa: E402
from measure import post_mode_switch  # noqa: E402
from measure.settle import cycle_amplitude  # noqa: E402
from measure.table import MeasureError, column, read_columns  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    from PIL import Image
except ImportError:
    plt = None

CONFIG = ROOT / "signoff" / "tisal.toml"
RUNS = Path("build/signoff/tisal")
SWEEP = Path("doc/im3_sweep.csv")
OUT = Path("doc/plots")
SWEEP_COLUMNS = ["corner", "source", "tone1_mhz", "tone2_mhz", "product_mhz", "im3_db"]
OFFSET_PRODUCT_MHZ = 5.0
TURNON_SPAN_US = 10
# folder suffixes of a run at nb = 1: signoff run writes the row's integer, signoff sim --at a float
NARROW = ("_nb_1", "_nb_1.0")
SIZE = (8, 5)
DPI = 100


class PlotError(RuntimeError):
    """An input of a plot is missing or cannot be read."""


def run_folder(runs, bench, corner):
    """The folder of one bench at one corner, in a sign-off tree or in a per-run --out folder"""
    runs = Path(runs)
    candidates = [runs / "spec" / bench / corner, runs / bench / corner,
                  runs / f"{bench}_{corner}" / "spec" / bench / corner]
    for folder in candidates:
        if folder.is_dir():
            return folder
    raise PlotError(f"no run of {bench} at {corner}: looked for {', '.join(str(c) for c in candidates)}")


def netlist_source(folder):
    """'extracted core' when the run simulated Magic's or the merged netlist of tisal_core, else 'schematic'"""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the netlist of the run is unknown")
    with path.open() as handle:
        head = "".join(handle.readline() for _ in range(5))
    return "extracted core" if "extracted by Magic" in head or "extracted by the project" in head else "schematic"


def read_curve(path, names):
    """Columns of a wrdata file as arrays; a missing, empty or garbled file raises PlotError"""
    try:
        data = read_columns(path)
        curve = [np.array(column(data, name, path)) for name in names]
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if np.any(np.diff(curve[0]) <= 0):
        raise PlotError(f"{path}: {names[0]} is not strictly increasing")
    return curve


def corner_runs(runs, bench, corners, filename):
    """{corner: (path, netlist source)} for every corner; all of them must be there"""
    found = {}
    for corner in corners:
        folder = run_folder(runs, bench, corner)
        path = folder / filename
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        found[corner] = (path, netlist_source(folder))
    return found


def source_note(found, what=""):
    """Footnote naming the netlists and the folder that a plot was read from"""
    sources = sorted({source for _path, source in found.values()})
    if sources == ["extracted core"]:
        netlist = "Extracted core (Magic's netlist, fingers merged), feedback network and bias as schematics"
    elif sources == ["schematic"]:
        netlist = "Schematic netlists"
    else:
        netlist = "Mixed netlists: " + ", ".join(f"{name} {source}" for name, (_p, source) in found.items())
    folder = os.path.commonpath([str(path.parent) for path, _source in found.values()])
    return f"{netlist}. {what}Runs under {folder}."


def limits():
    rows = {row["name"]: row for row in config.rows(CONFIG)}
    return {name: (rows[name].get("min"), rows[name].get("max")) for name in rows}


def figure(note):
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    fig.text(0.01, 0.01, textwrap.fill(note, 170), fontsize=7, color="0.3")
    return fig


def save(fig, path):
    """PNG of 256 colours, which keeps a plot of five dense curves under 100 kB"""
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    return path


def log_axis(ax, label, ticks=None):
    ax.set_xscale("log")
    ax.set_xlabel(label)
    ax.grid(True, which="both", color="0.9")
    if ticks:
        ax.set_xticks(ticks)
    ax.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _position: f"{value:g}"))
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def transimpedance_axes(ax, title):
    ax.set_xlim(0.1, 1000)
    log_axis(ax, "frequency (MHz)")
    ax.set_ylabel("transimpedance (dBOhm)")
    ax.set_title(title)
    ax.legend(fontsize=8, loc="lower left")


def plot_transimpedance(runs, corners, out):
    found = corner_runs(runs, "ac", corners, "zt.dat")
    low, high = limits()["zt_1mhz"]
    bandwidth, _ = limits()["bandwidth"]
    fig = figure(source_note(found))
    ax = fig.add_axes([0.1, 0.17, 0.86, 0.74])
    for corner, (path, _source) in found.items():
        frequency, zt = read_curve(path, ["frequency", "zt"])
        ax.plot(frequency / 1e6, zt, label=corner)
    target = (low + high) / 2
    ax.axhline(target, color="k", linestyle="--", linewidth=0.8, label=f"{target:g} dBOhm target")
    ax.axhline(target - 3, color="0.5", linestyle=":", linewidth=0.8, label="target - 3 dB")
    ax.axvline(bandwidth, color="r", linestyle="--", linewidth=0.8,
               label=f"{bandwidth:g} MHz bandwidth limit")
    transimpedance_axes(ax, "Differential transimpedance")
    return save(fig, out / "transimpedance.png")


def narrow_name(runs, bench, corner):
    """The run name of a corner at nb = 1, as signoff run or signoff sim wrote it"""
    for suffix in NARROW:
        try:
            run_folder(runs, bench, corner + suffix)
            return corner + suffix
        except PlotError:
            pass
    raise PlotError(f"no run of {bench} at {corner} with nb = 1: looked for {', '.join(corner + s for s in NARROW)}")


def plot_narrow_band(runs, corners, out):
    wide = corner_runs(runs, "ac", corners, "zt.dat")
    narrow_names = {corner: narrow_name(runs, "ac", corner) for corner in corners}
    narrow = corner_runs(runs, "ac", list(narrow_names.values()), "zt.dat")
    low, high = limits()["bw_narrow"]
    fig = figure(source_note({**wide, **narrow}, "Solid: nb low, dashed: nb high. "))
    ax = fig.add_axes([0.1, 0.17, 0.86, 0.74])
    for index, corner in enumerate(corners):
        frequency, zt = read_curve(wide[corner][0], ["frequency", "zt"])
        ax.plot(frequency / 1e6, zt, color=f"C{index}", label=corner)
        frequency, zt = read_curve(narrow[narrow_names[corner]][0], ["frequency", "zt"])
        ax.plot(frequency / 1e6, zt, color=f"C{index}", linestyle="--")
    ax.axvspan(low, high, color="0.92", label=f"bw_narrow, {low:g} to {high:g} MHz")
    transimpedance_axes(ax, "Differential transimpedance in both bandwidth settings")
    return save(fig, out / "narrow_band.png")


def plot_mode_switch(runs, corners, out):
    found = corner_runs(runs, "mode_switch", corners, "mode_switch.dat")
    fig = figure(source_note(found, f"nb rises at {post_mode_switch.NARROW_S * 1e6:g} us and falls at "
                                    f"{post_mode_switch.WIDE_S * 1e6:g} us, 1 MHz tone of 0.1 mA peak. "))
    ax = fig.add_axes([0.1, 0.17, 0.86, 0.74])
    for index, (corner, (path, _source)) in enumerate(found.items()):
        time, vout = read_curve(path, ["time", "vout"])
        try:
            settle = post_mode_switch.figures(path)
        except MeasureError as error:
            raise PlotError(str(error)) from None
        centre, amplitude = cycle_amplitude(time, vout, post_mode_switch.TONE_HZ)
        ax.plot(time * 1e6, vout, linewidth=0.4, color=f"C{index}", alpha=0.35)
        ax.plot(centre * 1e6, amplitude, color=f"C{index}",
                label=f"{corner}: amplitude, settled in {settle['settle_us'][0]:.2f} us")
    for toggle in (post_mode_switch.NARROW_S, post_mode_switch.WIDE_S):
        ax.axvline(toggle * 1e6, color="k", linestyle="--", linewidth=0.8)
    ax.set_xlim(0, post_mode_switch.STOP_S * 1e6)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V(outp, outn) and its amplitude (V)")
    ax.set_title("Output while nb toggles")
    ax.grid(True, color="0.9")
    ax.legend(fontsize=8, loc="lower right")
    return save(fig, out / "mode_switch.png")


def plot_input_impedance(runs, corners, out):
    found = corner_runs(runs, "zin", corners, "zin.dat")
    _, limit = limits()["zin"]
    fig = figure(source_note(found))
    ax = fig.add_axes([0.1, 0.17, 0.86, 0.74])
    for corner, (path, _source) in found.items():
        frequency, zin = read_curve(path, ["frequency", "zin"])
        ax.plot(frequency / 1e6, zin, label=corner)
    ax.axhline(limit, color="r", linestyle="--", linewidth=0.8, label=f"{limit:g} Ohm limit")
    ax.set_xlim(20, 200)
    ax.set_ylim(0, limit * 1.1)
    log_axis(ax, "frequency (MHz)", [20, 30, 50, 70, 100, 150, 200])
    ax.set_ylabel("|Zin| differential (Ohm)")
    ax.set_title("Differential input impedance")
    ax.legend(fontsize=8, loc="lower right")
    return save(fig, out / "input_impedance.png")


def loop_gain(path):
    """Loop gain of a loop bench's loop.dat, as measure.post_loop forms it"""
    frequency, tv_re, tv_im, ti_re, ti_im = read_curve(path, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
    loop = middlebrook(tv_re + 1j * tv_im, ti_re + 1j * ti_im)
    if not np.all(np.isfinite(loop)):
        raise PlotError(f"{path}: loop gain has values that are not finite")
    return frequency, loop


def plot_loops(runs, corners, out):
    benches = {"loop_dm": "Differential loop", "loop_cm": "Output common-mode loop"}
    found = {bench: corner_runs(runs, bench, corners, "loop.dat") for bench in benches}
    fig = figure(source_note({f"{b} {c}": v for b, runs_of in found.items() for c, v in runs_of.items()},
                             "Loop gain from double injection. "))
    for column_index, (bench, title) in enumerate(benches.items()):
        left = 0.1 + column_index * 0.47
        magnitude = fig.add_axes([left, 0.55, 0.39, 0.37])
        phase = fig.add_axes([left, 0.14, 0.39, 0.37], sharex=magnitude)
        for corner, (path, _source) in found[bench].items():
            frequency, loop = loop_gain(path)
            magnitude.plot(frequency / 1e6, 20 * np.log10(np.abs(loop)), label=corner)
            phase.plot(frequency / 1e6, np.degrees(np.unwrap(np.angle(loop))), label=corner)
        magnitude.axhline(0, color="k", linewidth=0.6)
        phase.axhline(-180, color="k", linewidth=0.6)
        magnitude.set_title(title, fontsize=10)
        log_axis(magnitude, "")
        log_axis(phase, "frequency (MHz)")
        magnitude.tick_params(labelbottom=False)
        magnitude.set_ylabel("loop gain (dB)" if column_index == 0 else "")
        phase.set_ylabel("phase (deg)" if column_index == 0 else "")
        if column_index == 0:
            magnitude.legend(fontsize=7, loc="lower left")
    return save(fig, out / "loop_gain.png")


def plot_noise(runs, corners, out):
    found = corner_runs(runs, "noise", corners, "noise.dat")
    _, limit = limits()["noise"]
    fig = figure(source_note(found, ".noise, every device noisy, 400 Ohm source included. "))
    ax = fig.add_axes([0.1, 0.17, 0.86, 0.74])
    for corner, (path, _source) in found.items():
        frequency, inoise = read_curve(path, ["frequency", "inoise_spectrum"])
        ax.plot(frequency / 1e6, inoise * 1e12, label=corner)
    ax.plot([1], [limit], "rv", markersize=8, label=f"{limit:g} pA/rtHz limit, at 1 MHz only")
    ax.set_yscale("log")
    ax.set_yticks([5, 7, 10, 15, 20, 30, 50, 70, 100])
    ax.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _position: f"{value:g}"))
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    log_axis(ax, "frequency (MHz)")
    ax.set_ylabel("input-referred noise (pA/rtHz)")
    ax.set_title("Input-referred noise current")
    ax.legend(fontsize=8, loc="upper center")
    return save(fig, out / "noise.png")


def read_sweep(path):
    """Rows of the IM3 sweep record; im3_db is None where the run gave no figure"""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (make sweep writes it)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(SWEEP_COLUMNS) <= {name.strip() for name in reader.fieldnames}:
            raise PlotError(f"{path}: header is {reader.fieldnames}, expected {','.join(SWEEP_COLUMNS)}")
        rows = []
        for number, entry in enumerate(reader, start=2):
            try:
                corner = entry["corner"].strip()
                source = entry["source"].strip()
                tones = [float(entry[name]) for name in ("tone1_mhz", "tone2_mhz", "product_mhz")]
                text = entry["im3_db"].strip()
                # records from before the nb pin hold the wide band only
                level = float(entry.get("nb") or 0)
            except (AttributeError, TypeError, ValueError):
                raise PlotError(f"{path}:{number}: garbled row {entry}") from None
            if level not in (0, 1):
                raise PlotError(f"{path}:{number}: nb {level:g} is neither 0 nor 1")
            if not corner or source not in ("model", "transistor"):
                raise PlotError(f"{path}:{number}: corner {corner!r} or source {source!r} is not valid")
            if text == "failed":
                im3 = None
            else:
                try:
                    im3 = float(text)
                except ValueError:
                    raise PlotError(f"{path}:{number}: im3_db {text!r} is neither a number nor 'failed'") from None
                if not math.isfinite(im3):
                    raise PlotError(f"{path}:{number}: im3_db {text} is not finite")
            if not all(math.isfinite(tone) and tone > 0 for tone in tones):
                raise PlotError(f"{path}:{number}: tone frequencies must be positive")
            rows.append({"corner": corner, "nb": int(level), "source": source, "tone1": tones[0], "tone2": tones[1],
                         "product": tones[2], "im3": im3, "netlist": (entry.get("netlist") or "").strip()})
    if not rows:
        raise PlotError(f"{path}: no rows")
    if not any(abs(row["product"] - OFFSET_PRODUCT_MHZ) < 1e-9 for row in rows if row["nb"] == 0):
        raise PlotError(f"{path}: no row with nb low and the product at {OFFSET_PRODUCT_MHZ:g} MHz, so no offset sweep")
    return rows


def failed_runs(rows):
    return [f"{row['source']} {row['corner']} at {row['tone1']:g} and {row['tone2']:g} MHz"
            for row in rows if row["im3"] is None]


def plot_im3_sweep(path, out):
    # the datasheet plots the wide band; doc/im3_sweep.md holds the narrow band too
    rows = [row for row in read_sweep(path) if row["nb"] == 0]
    minimum, _ = limits()["im3"]
    stretch, _ = limits()["im3_stretch"]
    failed = failed_runs(rows)
    netlists = sorted({row["netlist"] for row in rows if row["source"] == "transistor" and row["netlist"]})
    points = f"transistors, {' and '.join(netlists)}" if netlists else "transistors"
    note = (f"nb low. Lines: Verilog-A model. Points: {points}. Read from {path} (make sweep). "
            + ("Failed: " + "; ".join(failed) + "." if failed else "No run failed."))
    fig = figure(note)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    colours = {corner: f"C{index}" for index, corner in enumerate(corners)}
    panels = [("offset", "tone nearer the band, tone1 (MHz)", "tone1",
               lambda row: abs(row["product"] - OFFSET_PRODUCT_MHZ) < 1e-9),
              ("product", "product frequency, 2 tone1 - tone2 (MHz)", "product",
               lambda row: abs(row["product"] - OFFSET_PRODUCT_MHZ) >= 1e-9)]
    for index, (name, label, key, chosen) in enumerate(panels):
        ax = fig.add_axes([0.08 + index * 0.48, 0.2, 0.4, 0.7])
        for corner in corners:
            for source, style in (("model", "-"), ("transistor", "o")):
                points = sorted((row[key], row["im3"]) for row in rows if chosen(row) and
                                row["corner"] == corner and row["source"] == source and row["im3"] is not None)
                if points:
                    x, y = zip(*points)
                    ax.plot(x, y, style, color=colours[corner],
                            label=corner if source == "model" else None, markersize=5)
        ax.axhline(minimum, color="r", linestyle="--", linewidth=0.8, label=f"{minimum:g} dB limit")
        ax.axhline(stretch, color="r", linestyle=":", linewidth=0.8, label=f"{stretch:g} dB stretch")
        ax.set_xlabel(label)
        ax.grid(True, color="0.9")
        if index == 0:
            ax.set_ylabel("IM3 below 0.3 mA tones, input-referred (dB)")
            ax.set_title(f"Product at {OFFSET_PRODUCT_MHZ:g} MHz, blocker offset swept", fontsize=10)
            ax.legend(fontsize=7, loc="upper right")
        else:
            ax.set_title("Product moved across the passband", fontsize=10)
    return save(fig, out / "im3_sweep.png")


def plot_turnon(runs, corners, out):
    found = corner_runs(runs, "turnon", corners, "turnon.dat")
    _, limit = limits()["turnon"]
    fig = figure(source_note(found, f"Supply ramp of {RAMP_END_S * 1e9:g} ns from 0 V, "
                                              "1 MHz tone of 0.1 mA peak. "))
    fig.suptitle("Differential output after the supply ramp", fontsize=11, y=0.97)
    fig.text(0.5, 0.905, f"black: turn-on time, red dashed: {limit:g} us limit, both counted from the end of the ramp",
             ha="center", fontsize=8)
    height = 0.75 / len(found)
    axes = []
    for index, (corner, (path, _source)) in enumerate(found.items()):
        time, vout = read_curve(path, ["time", "vout"])
        try:
            turnon = turnon_figures(path)["turnon_us"][0]
        except MeasureError as error:
            raise PlotError(str(error)) from None
        ax = fig.add_axes([0.1, 0.12 + (len(found) - 1 - index) * height, 0.86, height * 0.9],
                          sharex=axes[0] if axes else None)
        axes.append(ax)
        ax.plot(time * 1e6, vout, linewidth=0.7, color=f"C{index}")
        ax.axvline(RAMP_END_S * 1e6 + turnon, color="k", linewidth=0.8)
        ax.axvline(RAMP_END_S * 1e6 + limit, color="r", linestyle="--", linewidth=0.8)
        ax.text(0.995, 0.9, f"{corner}: {turnon:.2f} us", transform=ax.transAxes, ha="right", va="top",
                fontsize=7, bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
        ax.set_ylim(-0.3, 0.3)
        ax.set_xlim(0, TURNON_SPAN_US)
        ax.tick_params(labelsize=7, labelbottom=index == len(found) - 1)
        ax.grid(True, color="0.9")
    axes[len(axes) // 2].set_ylabel("V(outp, outn) (V)")
    axes[-1].set_xlabel("time from the start of the supply ramp (us)", fontsize=9)
    return save(fig, out / "turnon.png")


PLOTS = ("transimpedance", "narrow_band", "input_impedance", "loops", "noise", "im3_sweep", "turnon",
         "mode_switch")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="sign-off folder (FOLDER/spec/BENCH/CORNER) or a folder of "
                             "signoff sim --out folders named BENCH_CORNER")
    parser.add_argument("--sweep", type=Path, default=SWEEP, help="IM3 sweep record")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--only", choices=PLOTS, action="append", help="make only these plots")
    args = parser.parse_args(argv)
    if plt is None:
        raise SystemExit("plots.py needs matplotlib: run it with make plots, whose Python (build/venv) has it")
    corners = list(config.corners(CONFIG))
    switch_corners = {row["name"]: row for row in config.rows(CONFIG)}["mode_switch"].get("corners", corners)
    makers = {"transimpedance": lambda: plot_transimpedance(args.runs, corners, args.out),
              "narrow_band": lambda: plot_narrow_band(args.runs, corners, args.out),
              "mode_switch": lambda: plot_mode_switch(args.runs, switch_corners, args.out),
              "input_impedance": lambda: plot_input_impedance(args.runs, corners, args.out),
              "loops": lambda: plot_loops(args.runs, corners, args.out),
              "noise": lambda: plot_noise(args.runs, corners, args.out),
              "im3_sweep": lambda: plot_im3_sweep(args.sweep, args.out),
              "turnon": lambda: plot_turnon(args.runs, corners, args.out)}
    try:
        for name in args.only or PLOTS:
            print(f"{makers[name]()} written")
    except PlotError as error:
        raise SystemExit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
