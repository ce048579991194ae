"""IM3 over blocker offsets: python3 -m model.sweep at one corner, or --record for doc/.

At one corner and one setting of nb (run by `signoff sim records/records.toml
sweep --corner C --at nb=N`) the model is fitted as the model bench fits it,
for every tone pair over the swings that the pair gives, and run at that
pair; the transistors with the extracted core are run at the spot-check
offsets. --record runs that at tt and ss_cold with nb low and high and
writes doc/im3_sweep.csv and doc/im3_sweep.md.
"""

import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure.table import MeasureError, column, print_figures, read_columns

from . import bench, fit


class Setting(NamedTuple):
    product_mhz: float
    window_s: float
    passband_mhz: tuple


# tone pairs in MHz: the blocker nearer the band at f1, the product at 2 f1 - f2
OFFSETS_MHZ = (20, 30, 40, 50, 60, 75, 100, 125, 150, 200)
SPOT_CHECKS_MHZ = (20, 40, 150)
PASSBAND_BLOCKER_MHZ = 100

# for each level of nb: the product of the offset sweep, the FFT window, which holds a
# whole number of periods of every tone and product, and the products across the passband
SETTINGS = {0: Setting(5, 400e-9, (2.5, 7.5, 10, 12.5, 15)),
            1: Setting(1, 1e-6, (2, 3))}
MODES = {0: "nb low", 1: "nb high"}

CORNERS = ("tt", "ss_cold")
CONFIG = "records/records.toml"
RECORD_CSV = Path("doc/im3_sweep.csv")
RECORD_TEXT = Path("doc/im3_sweep.md")
FIELDS = ("corner", "nb", "source", "netlist", "tone1_mhz", "tone2_mhz", "product_mhz", "im3_db")
# sweep runs at a time under --record, each one ngspice thread
PARALLEL = 2


def tone_pairs(setting):
    pairs = [(f1, 2 * f1 - setting.product_mhz) for f1 in OFFSETS_MHZ]
    pairs += [(PASSBAND_BLOCKER_MHZ, 2 * PASSBAND_BLOCKER_MHZ - product) for product in setting.passband_mhz]
    return pairs


def node_responses(corner, op, cards):
    """Half-differential response of each stage node to the source current, from the model's own AC analysis."""
    text = f"""tisal model: stage node responses
{bench.model_tia(corner, op, cards)}
iac inn inp dc 0 ac 1
rsrc inp inn 400
.control
set wr_singlescale
set wr_vecnames
ac dec 100 1meg 1g
let ind = abs(v(inp) - v(inn)) / 2
let o1d = abs(v(o1p) - v(o1n)) / 2
let o2d = abs(v(o2p) - v(o2n)) / 2
let outd = abs(v(outp) - v(outn)) / 2
wrdata sweep_response.dat ind o1d o2d outd
.endc
.end
"""
    bench.simulate(corner, "sweep_response", text)
    path = corner.folder / "sweep_response.dat"
    data = read_columns(path)
    return {name: np.array(column(data, name, path)) for name in ("frequency", "ind", "o1d", "o2d", "outd")}


def pair_swings(responses, pair):
    """Peak swing of each stage node under the two tones of a pair, in volts."""
    frequency = responses["frequency"]
    return {node: bench.TONE_AMPS * sum(float(np.interp(f * 1e6, frequency, responses[node])) for f in pair)
            for node in ("ind", "o1d", "o2d", "outd")}


def main():
    corner = bench.Corner(os.environ)
    if not bench.OSDI.is_file():
        raise bench.ModelError(f"{bench.OSDI}: no such file; make model compiles it")
    name = os.environ.get("SIGNOFF_CORNER", "corner")
    if corner.nb not in SETTINGS:
        raise bench.ModelError(f"nb = {corner.nb:g} has no tone plan; the sweep runs at nb = 0 or 1")
    setting = SETTINGS[corner.nb]
    level = f"{corner.nb:g}"
    op = bench.operating_point(corner)
    rows = []

    # transistors at the spot checks; the test point gives the first fit ranges and the window
    swings = test_point = None
    for f1 in SPOT_CHECKS_MHZ:
        f2 = 2 * f1 - setting.product_mhz
        try:
            test, im3, nodes = bench.transistor_two_tone(
                corner, {"f1": f1 * 1e6, "f2": f2 * 1e6, "window": setting.window_s}, f"spot{f1}")
            value = f"{im3:.2f}"
            if f1 == 40:
                swings, test_point = nodes, test
        except (bench.ModelError, MeasureError) as failure:
            print(f"sweep: transistors at {f1} and {f2:g} MHz: {failure}", file=sys.stderr)
            value = "failed"
        rows.append((name, level, "transistor", "extracted", f1, f"{f2:g}", f"{setting.product_mhz:g}", value))
    if swings is None:
        raise bench.ModelError("no transistor run at the test point, so the fit ranges are unknown")

    # the model, refitted for every pair over ranges that hold its own swings
    cards, _ = bench.characterise(corner, op, swings)
    responses = node_responses(corner, op, cards)
    for f1, f2 in tone_pairs(setting):
        product = 2 * f1 - f2
        label = f"sweep_{f1:g}_{f2:g}".replace(".", "p")
        try:
            test = replace(test_point, f1=f1 * 1e6, f2=f2 * 1e6)
            fitted, _ = bench.characterise(corner, op, pair_swings(responses, (f1, f2)))
            bench.simulate(corner, label, bench.model_deck(corner, op, fitted, test, label))
            value = f"{bench.two_tone(corner.folder, f'{label}_ac.dat', f'{label}_tran.dat', test):.2f}"
        except (bench.ModelError, MeasureError, fit.FitError) as failure:
            print(f"sweep: model at {f1:g} and {f2:g} MHz: {failure}", file=sys.stderr)
            value = "failed"
        rows.append((name, level, "model", "model", f"{f1:g}", f"{f2:g}", f"{product:g}", value))

    with (corner.folder / "sweep.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerows(rows)
    failed = sum(row[-1] == "failed" for row in rows)
    model = [float(row[-1]) for row in rows if row[FIELDS.index("source")] == "model" and row[-1] != "failed"]
    print_figures({"sweep_points": (len(rows), 0), "sweep_failed": (failed, 0),
                   "im3_model_worst_dbc": (min(model) if model else float("nan"), 2)})
    if failed:
        sys.exit(1)


def sweep_run(corner, nb):
    """One signoff sim of the sweep; returns its table's rows and notes on what went wrong."""
    out = Path("build/sweep") / f"{corner}_nb{nb}"
    command = ["signoff", "sim", CONFIG, "sweep", "--corner", corner, "--samples", "0",
               "--at", f"nb={nb}", "--out", str(out)]
    result = subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    notes = []
    if result.returncode != 0:
        notes.append(f"`{' '.join(command)}` exited with {result.returncode}; its logs are under {out}/spec/sweep.")
    tables = sorted((out / "spec" / "sweep").glob("*/sweep.csv"))
    if len(tables) != 1:
        notes.append(f"The run at {corner} with {MODES[nb]} wrote {len(tables)} tables, so it has no rows here.")
        return [], notes
    with tables[0].open() as handle:
        return list(csv.DictReader(handle)), notes


def record():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    runs = [(corner, nb) for nb in SETTINGS for corner in CORNERS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda run: sweep_run(*run), runs))
    rows = [row for found, _ in results for row in found]
    notes = [note for _, found in results for note in found]
    if not rows:
        raise SystemExit("no sweep run gave a table: " + " ".join(notes))
    with RECORD_CSV.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    write_text(rows, notes, commit)


def write_text(rows, notes, commit):
    windows = " and ".join((f"{setting.window_s * 1e6:g} us" if setting.window_s >= 1e-6 else
                            f"{setting.window_s * 1e9:g} ns") + f" with {MODES[nb]}" for nb, setting in SETTINGS.items())
    lines = ["# IM3 over blocker offsets", "",
             f"Generated by `make sweep` (model/sweep.py) at commit {commit}, from "
             f"`signoff sim {CONFIG} sweep --corner C --at nb=N` at {' and '.join(CORNERS)}, with nb low "
             "(the wide band) and high (the narrow band). The model rows come from "
             "the Verilog-A model, fitted at that corner and setting to block simulations of the stage netlists, for "
             "every tone pair over the swings that the pair gives. The transistor rows come from the same two-tone test on "
             "the extracted core with the feedback network and the bias as schematics. Each figure is the "
             "product referred to the input through the transimpedance at its frequency, in dB below one "
             f"0.3 mA tone. The FFT window is {windows}. The table is also in doc/im3_sweep.csv.", ""]
    for nb, setting in SETTINGS.items():
        mode = MODES[nb]
        chosen = [row for row in rows if float(row["nb"]) == nb]
        sections = ((f"Blocker offset, product at {setting.product_mhz:g} MHz, {mode}",
                     lambda row: float(row["product_mhz"]) == setting.product_mhz),
                    (f"Product across the passband, blocker at {PASSBAND_BLOCKER_MHZ} MHz, {mode}",
                     lambda row: float(row["tone1_mhz"]) == PASSBAND_BLOCKER_MHZ and row["source"] == "model"))
        for title, select in sections:
            lines += [f"## {title}", "", "| Corner | Source | Tone 1 (MHz) | Tone 2 (MHz) | Product (MHz) | IM3 (dB) |",
                      "|---|---|---|---|---|---|"]
            for row in chosen:
                if select(row):
                    lines.append(f"| {row['corner']} | {row['source']} | {row['tone1_mhz']} | {row['tone2_mhz']} | "
                                 f"{row['product_mhz']} | {row['im3_db']} |")
            lines.append("")
    failed = [row for row in rows if row["im3_db"] == "failed"]
    lines += ["## Runs that gave no figure", ""]
    if failed or notes:
        lines += [f"- {row['source']} at {row['tone1_mhz']} and {row['tone2_mhz']} MHz, {row['corner']}, "
                  f"{MODES[int(float(row['nb']))]}" for row in failed] + [f"- {note}" for note in notes]
    else:
        lines.append("Every run gave a figure.")
    RECORD_TEXT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--record"]:
            record()
        else:
            main()
    except (bench.ModelError, MeasureError, fit.FitError) as failure:
        print(f"sweep: {failure}", file=sys.stderr)
        sys.exit(1)
