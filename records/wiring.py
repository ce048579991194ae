"""The drawn core's wiring resistance back-annotated into the schematic, written to doc/wiring.md.

`make wiring` runs it outside CI. It reads build/routes/star.json (layout/routes.py
--star), puts a resistor in series with every device terminal of every inner net
of the core and the DC drop of the supplies in series with every device on them,
in a copy of the project under build/wiring/, and runs the benches there and on
an unchanged copy, on the schematic at nominal devices.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from tisal_core import read_subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STAR = ROOT / "build/routes/star.json"
SCRATCH = ROOT / "build/wiring"
RECORD = ROOT / "doc/wiring.md"
CORE = ["tisal_core", "tisal_stage1", "tisal_stage2", "tisal_stage3", "tisal_cmfb"]
RAILS = ("vdd", "vss")
POSITION = {"drain": 0, "gate": 1, "source": 2}
WORKERS = 8
ROW = re.compile(r"^row (\S+), (.+?) on the \S+(?: \S+)?: (\S+) (\S+) \((.*?)\) at (\S+)")

# bench and corners: each row at its worst corner in the last sign-off, and tt
RUNS = [("loop_dm", "tt"), ("loop_dm", "ff_cold"), ("loop_dm", "ff_hot"), ("loop_cm", "ff_hot"),
        ("loop_s2cm", "ff_cold"), ("ac", "ss_hot"), ("ac", "ff_cold"), ("zin", "ss_hot"), ("noise", "ss_hot"),
        ("tran", "tt"), ("quiescent", "ss_hot"), ("quiescent", "tt"), ("im3", "ss_cold"), ("psrr", "ss_hot"),
        ("psrr", "ss_cold"), ("turnon", "ss_cold"), ("startup", "ff_cold")]

# the listed routes, already simulated at the core's pins
PINNED = {"inp", "inn", "outp", "outn", "vsop", "vson"}


def hierarchy():
    """each subcircuit of the core: its instance prefix, and its ports mapped to the core's nets"""
    subcircuits = read_subcircuits(sorted(str(path) for path in (ROOT / "circuits").glob("*.sp")))
    ports, instances = subcircuits["tisal_core"]
    prefix, nets = {"tisal_core": ""}, {"tisal_core": {port: port for port in ports}}
    for tokens in instances:
        positional = [token for token in tokens if "=" not in token]
        if positional[-1] in CORE:
            prefix[positional[-1]] = positional[0].lower() + "."
            nets[positional[-1]] = dict(zip(subcircuits[positional[-1]][0], positional[1:-1]))
    return prefix, nets


def annotate(text, cell, prefix, ports, star, drops, counter):
    """the subcircuit's text with a resistor or a drop in series with each annotated terminal"""
    out, inside = [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == cell
            local_ports = words[2:]
        if not inside or not words or not words[0].lower().startswith("x") or "=" not in line:
            out.append(line)
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        model, nodes = nodes[-1], nodes[:-1]
        device = prefix + words[0].lower()
        added = []
        for index, node in enumerate(nodes):
            net = ports.get(node, prefix + node) if node in local_ports else prefix + node
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if index > 2:
                    continue
                role = [r for r, p in POSITION.items() if p == index][0]
            elif index > 1:
                continue
            else:
                role = "end" if model == "rppd" else "plate"
            if net in RAILS:
                drop = drops[net].get(device)
                if drop is None or role == "gate" or model == "cap_cmim":
                    continue
                counter[0] += 1
                name = f"{node}_w{counter[0]}"
                nodes[index] = name
                pair = f"{node} {name}" if net == "vdd" else f"{name} {node}"
                added.append(f"vwire{counter[0]} {pair} dc {drop:.6g}")
                continue
            ohms = star.get(net, {}).get(f"{device} {role}")
            if net in PINNED or not ohms:
                continue
            counter[0] += 1
            name = f"{node}_w{counter[0]}"
            nodes[index] = name
            added.append(f"rwire{counter[0]} {name} {node} {ohms:.6g}")
        params = [w for w in words[1:] if "=" in w]
        out.append(" ".join([words[0]] + nodes + [model] + params))
        out.extend(added)
    return "\n".join(out)


def prepare(folder, annotated, star, drops, prefix=None, nets=None):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("benches", "measure", "model", "signoff", "layout", "records"):
        (folder / name).symlink_to(ROOT / name)
    (folder / "build/routes").mkdir(parents=True)
    shutil.copy(ROOT / "build/routes/tisal_routes.sp", folder / "build/routes/tisal_routes.sp")
    circuits = folder / "circuits"
    circuits.mkdir()
    counter = [0]
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        text = path.read_text()
        cell = path.stem
        if annotated and cell in CORE:
            text = annotate(text, cell, prefix[cell], nets[cell], star, drops, counter) + "\n"
        (circuits / path.name).write_text(text)
    return counter[0]


def run(folder, bench, corner):
    out = folder / "build/signoff" / f"{bench}_{corner}"
    result = subprocess.run(["signoff", "sim", "signoff/tisal.toml", bench, "--corner", corner, "--samples", "0",
                             "--schematic", "--out", str(out)], cwd=folder, capture_output=True, text=True)
    rows = [match.groups() for match in map(ROW.match, result.stdout.splitlines()) if match]
    figures = re.search(rf"^{bench} {corner}: (.*)$", result.stdout, re.M)
    if not rows and not figures:
        sys.stderr.write(f"{folder.name} {bench} {corner}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}\n")
        raise SystemExit(f"wiring: {bench} at {corner} did not run in {folder}")
    return rows, dict(re.findall(r"(\w+)=([^,\s]+)", figures.group(1))) if figures else {}


def main():
    if not STAR.is_file():
        raise SystemExit(f"wiring: {STAR} is missing; make routes writes it")
    data = json.loads(STAR.read_text())
    star, drops = data["nets"], data["drops"]

    prefix, nets = hierarchy()
    plain, wired = SCRATCH / "plain", SCRATCH / "wired"
    prepare(plain, False, star, drops)
    count = prepare(wired, True, star, drops, prefix, nets)
    jobs = [(folder, bench, corner) for bench, corner in RUNS for folder in (plain, wired)]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    lines = ["# Wiring resistance in the schematic", "",
             f"Generated by `make wiring` (records/wiring.py) at commit {commit}, from build/routes/star.json "
             f"({data['gds']}). Do not edit.", "",
             "Magic extracts only the capacitance of the drawn core, so the benches of the sign-off see every inner "
             "net of the core as one node. Here the resistance of the drawn wiring is put back into the schematic: "
             "a resistor in series with each device terminal of every inner net, from the net's pin where it has one "
             "or else fitted to the resistances between every two of its terminals (layout/routes.py), and a DC "
             "source in series with the rail terminal of each device on vdd and vss, of the drop that the device "
             "currents at tt make in the drawn supply wiring. The inputs, outputs and output-stage returns carry "
             "their routes at the core's pins in both columns, as in the sign-off. "
             f"{count} elements were added. Both columns run `signoff sim signoff/tisal.toml BENCH --corner CORNER "
             "--samples 0 --schematic` on a copy of the project, one unchanged and one annotated.", "",
             "| Bench | Corner | Row or figure | Schematic | With the wiring | Change |",
             "|---|---|---|---|---|---|"]
    for index in range(0, len(results), 2):
        (rows_plain, figures_plain), (rows_wired, figures_wired) = results[index], results[index + 1]
        bench, corner = jobs[index][1], jobs[index][2]
        wired_rows = {row[0]: row for row in rows_wired}
        shown = set()
        for name, _status, value, unit, _limit, _at in rows_plain:
            if name in shown or name not in wired_rows:
                continue
            shown.add(name)
            other = wired_rows[name][2]
            lines.append(f"| {bench} | {corner} | {name} | {value} {unit} | {other} {unit} | "
                         f"{float(other) - float(value):+.3g} |")
        if not rows_plain:
            for name, value in figures_plain.items():
                if name in figures_wired:
                    lines.append(f"| {bench} | {corner} | {bench}.{name} | {value} | {figures_wired[name]} | "
                                 f"{float(figures_wired[name]) - float(value):+.3g} |")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}: {len(jobs)} runs, {count} elements added")


if __name__ == "__main__":
    main()
