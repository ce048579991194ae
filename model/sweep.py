"""IM3 over blocker offsets: python3 -m model.sweep at one corner, or --record for doc/.

At one corner (run by `signoff sim records/records.toml sweep --corner C`)
the model is fitted as the model bench fits it, for every tone pair over
the swings that the pair gives, and run at that pair; the transistors
with the extracted core are run at the spot-check offsets. --record runs
that at tt and ss_cold and writes doc/im3_sweep.csv and doc/im3_sweep.md.
"""

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.table import MeasureError, column, print_figures, read_columns

from . import bench, fit

# tone pairs in MHz: the blocker nearer the band at f1, the product at 2 f1 - f2
OFFSETS_MHZ = (20, 30, 40, 50, 60, 75, 100, 125, 150, 200)
PRODUCTS_MHZ = (2.5, 7.5, 10, 12.5, 15)
SPOT_CHECKS_MHZ = (20, 40, 150)
CORNERS = ("tt", "ss_cold")
CONFIG = "records/records.toml"
RECORD_CSV = Path("doc/im3_sweep.csv")
RECORD_TEXT = Path("doc/im3_sweep.md")
FIELDS = ("corner", "source", "netlist", "tone1_mhz", "tone2_mhz", "product_mhz", "im3_db")


def tone_pairs():
    pairs = [(f1, 2 * f1 - 5) for f1 in OFFSETS_MHZ]
    pairs += [(100, 200 - product) for product in PRODUCTS_MHZ]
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
    op = bench.operating_point(corner)
    rows = []

    # transistors at the spot checks; the test point gives the first fit ranges
    swings = None
    for f1 in SPOT_CHECKS_MHZ:
        f2 = 2 * f1 - 5
        try:
            im3, nodes = bench.transistor_two_tone(corner, (f1 * 1e6, f2 * 1e6), 5e6, f"spot{f1}")
            value = f"{im3:.2f}"
            if f1 == 40:
                swings = nodes
        except (bench.ModelError, MeasureError) as failure:
            print(f"sweep: transistors at {f1} and {f2} MHz: {failure}", file=sys.stderr)
            value = "failed"
        rows.append((name, "transistor", "extracted", f1, f2, 5, value))
    if swings is None:
        raise bench.ModelError("no transistor run at the test point, so the fit ranges are unknown")

    # the model, refitted for every pair over ranges that hold its own swings
    pairs = tone_pairs()
    cards, _ = bench.characterise(corner, op, swings)
    responses = node_responses(corner, op, cards)
    for f1, f2 in pairs:
        product = 2 * f1 - f2
        label = f"sweep_{f1:g}_{f2:g}".replace(".", "p")
        try:
            fitted, _ = bench.characterise(corner, op, pair_swings(responses, (f1, f2)))
            bench.simulate(corner, label, bench.model_deck(corner, op, fitted, (f1 * 1e6, f2 * 1e6),
                                                           product * 1e6, label))
            value = f"{bench.two_tone(corner.folder, f'{label}_ac.dat', f'{label}_tran.dat', product * 1e6):.2f}"
        except (bench.ModelError, MeasureError, fit.FitError) as failure:
            print(f"sweep: model at {f1:g} and {f2:g} MHz: {failure}", file=sys.stderr)
            value = "failed"
        rows.append((name, "model", "model", f1, f2, product, value))

    with (corner.folder / "sweep.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerows(rows)
    failed = sum(row[-1] == "failed" for row in rows)
    model = [float(row[-1]) for row in rows if row[1] == "model" and row[-1] != "failed"]
    print_figures({"sweep_points": (len(rows), 0), "sweep_failed": (failed, 0),
                   "im3_model_worst_dbc": (min(model) if model else float("nan"), 2)})
    if failed:
        sys.exit(1)


def record():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    rows, notes, runs = [], [], []
    for corner in CORNERS:
        out = Path("build/sweep") / corner
        command = ["signoff", "sim", CONFIG, "sweep", "--corner", corner, "--samples", "0", "--out", str(out)]
        runs.append((corner, out, command, subprocess.Popen(command, stdout=subprocess.DEVNULL,
                                                            stderr=subprocess.DEVNULL)))
    for corner, out, command, process in runs:
        result = process
        result.wait()
        table = out / "spec" / "sweep" / corner / "sweep.csv"
        if result.returncode != 0:
            notes.append(f"`{' '.join(command)}` exited with {result.returncode}; its log is "
                         f"{out}/spec/sweep/{corner}/command.log.")
        if not table.is_file():
            notes.append(f"The run at {corner} wrote no table, so it has no rows here.")
            continue
        with table.open() as handle:
            rows += list(csv.DictReader(handle))
    if not rows:
        raise SystemExit("no sweep run gave a table: " + " ".join(notes))
    with RECORD_CSV.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    write_text(rows, notes, commit)


def write_text(rows, notes, commit):
    lines = ["# IM3 over blocker offsets", "",
             f"Generated by `make sweep` (model/sweep.py) at commit {commit}, from "
             f"`signoff sim {CONFIG} sweep --corner C` at {' and '.join(CORNERS)}. The model rows come from "
             "the Verilog-A model, fitted at that corner to block simulations of the stage netlists, for "
             "every tone pair over the swings that the pair gives. The transistor rows come from the same two-tone test on "
             "the extracted core with the feedback network and the bias as schematics. Each figure is the "
             "product referred to the input through the transimpedance at its frequency, in dB below one "
             "0.3 mA tone. The table is also in doc/im3_sweep.csv.", ""]
    for title, select in (("Blocker offset, product at 5 MHz", lambda row: float(row["product_mhz"]) == 5),
                          ("Product across the passband, blocker at 100 MHz",
                           lambda row: float(row["tone1_mhz"]) == 100 and row["source"] == "model")):
        lines += [f"## {title}", "", "| Corner | Source | Tone 1 (MHz) | Tone 2 (MHz) | Product (MHz) | IM3 (dB) |",
                  "|---|---|---|---|---|---|"]
        for row in rows:
            if select(row):
                lines.append(f"| {row['corner']} | {row['source']} | {row['tone1_mhz']} | {row['tone2_mhz']} | "
                             f"{row['product_mhz']} | {row['im3_db']} |")
        lines.append("")
    failed = [row for row in rows if row["im3_db"] == "failed"]
    lines += ["## Runs that gave no figure", ""]
    if failed or notes:
        lines += [f"- {row['source']} at {row['tone1_mhz']} and {row['tone2_mhz']} MHz, {row['corner']}"
                  for row in failed] + [f"- {note}" for note in notes]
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
