"""Operating-point record of every transistor in the core and the bias.

Writes the deck build/records/op.sp from the netlists, runs it with
`signoff sim records/records.toml op --schematic` at the five corners and
writes doc/operating_points.md. `make oprecord` runs it.
"""

import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FILES = sorted(Path("circuits").glob("*.sp"))
DECK = Path("build/records/op.sp")
RECORD = Path("doc/operating_points.md")
MARGIN_MV = 30

# devices that are switches or start-up aids, not held to saturation
EXEMPT = {
    "xdut.xopen.xbias.xms1": "start-up pull-up, a long weak device in triode by design",
    "xdut.xopen.xbias.xms2": "start-up sense, in triode while the bias runs",
    "xdut.xopen.xbias.xms3": "start-up kick, off while the bias runs",
    "xdut.xopen.xcore.x2.xmsd": "stage 2 start-up sense, in triode holding the vb2 pull-down off while running",
    "xdut.xopen.xcore.x2.xmsu": "stage 2 start-up pull-up, a long weak device",
    "xdut.xopen.xcore.x2.xmsp": "stage 2 start-up pull-down on vb2, off while running",
    "xdut.xopen.xnet.xswp": "narrow-band switch, off with nb low and in triode when on",
    "xdut.xopen.xnet.xswn": "narrow-band switch, off with nb low and in triode when on",
    "xdut.xopen.xnet.xmb1n": "nb buffer, a logic inverter",
    "xdut.xopen.xnet.xmb1p": "nb buffer, a logic inverter",
    "xdut.xopen.xnet.xmb2n": "nb buffer, a logic inverter",
    "xdut.xopen.xnet.xmb2p": "nb buffer, a logic inverter",
    "xdut.xopen.xnet.xswd": "switch of the narrow setting's cd, off with nb low and in triode when on",
    "xdut.xopen.xgneg.xmbs": "switch of the gn roll-off branch, off with gn low and in triode when on",
    "xdut.xopen.xgneg.xmsd": "gn source switch, off with gn low and in triode when on",
    "xdut.xopen.xgneg.xmsc": "gn source switch, off with gn low and in triode when on",
    "xdut.xopen.xgneg.xmst": "gn source switch, off with gn low and in triode when on",
    "xdut.xopen.xgneg.xmnu": "gn pull-down of the sink gates, on with gn low",
    "xdut.xopen.xgneg.xmi1n": "gn buffer, a logic inverter",
    "xdut.xopen.xgneg.xmi1p": "gn buffer, a logic inverter",
    "xdut.xopen.xgneg.xmi2n": "gn buffer, a logic inverter",
    "xdut.xopen.xgneg.xmi2p": "gn buffer, a logic inverter",
}


def read_subcircuits(paths):
    subcircuits = {}
    name = None
    for path in paths:
        for line in path.read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subcircuits[name] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subcircuits[name]["lines"].append(words)
    return subcircuits


def transistors(subcircuits, cell, prefix):
    """Yield (path, kind, d, g, s, sizes) for every MOS below cell."""
    for words in subcircuits[cell]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        model = nets[-1]
        sizes = " ".join(w for w in words[1:] if "=" in w)
        path = f"{prefix}.{words[0]}"
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            yield path, model, nets[0], nets[1], nets[2], sizes
        elif model in subcircuits:
            yield from transistors(subcircuits, model, path)


def write_deck(devices):
    lines = ["tisal op: operating point of every transistor, written by records/oprecord.py",
             ".include circuits/tisal.sp", ".include benches/parts.sp", "",
             "vsup vdd 0 {vdd}", "xdut inp inn outp outn nb gn vdd 0 tisal", "xnb nb 0 mode_pin level=0",
             "xgn gn 0 mode_pin level=0",
             "xload outp outn 0 next_stage", "iin inn inp dc 0", "rsrc inp inn 400", "",
             ".control", "op"]
    for index, (path, model, *_rest) in enumerate(devices):
        probe = f"@n.{path}.n{model}"
        lines.append(f"let m{index} = abs({probe}[vds]) - abs({probe}[vdss])")
        lines.append(f'echo "margin{index} = $&m{index}"')
    lines += [".endc", ".end", ""]
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text("\n".join(lines))


def run_corner(corner, count):
    result = subprocess.run(["signoff", "sim", "records/records.toml", "op", "--corner", corner,
                             "--schematic", "--samples", "0"], capture_output=True, text=True)
    log = Path(f"build/signoff/records.sim.op/spec/op/{corner}/run.log")
    margins = {}
    if result.returncode == 0 and log.exists():
        for match in re.finditer(r"^margin(\d+) = (\S+)$", log.read_text(), re.M):
            margins[int(match.group(1))] = float(match.group(2)) * 1e3
    if result.returncode != 0 or len(margins) != count:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"op record: corner {corner} gave {len(margins)} of {count} figures")
    return margins


def main():
    subcircuits = read_subcircuits(FILES + [Path("benches/parts.sp")])
    devices = list(transistors(subcircuits, "tisal", "xdut"))
    write_deck(devices)
    table = {corner: run_corner(corner, len(devices)) for corner in CORNERS}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits"], capture_output=True,
                           text=True).stdout.strip()
    out = ["# Operating points", "",
           "Generated by `make oprecord` (records/oprecord.py), which runs "
           "`signoff sim records/records.toml op --schematic --corner CORNER` at the five corners "
           f"on the schematic netlists at commit {commit}{' with uncommitted circuit changes' if dirty else ''}.",
           "", f"Each figure is |vds| - |vdss| in mV at the idle operating point, where vdss is the PSP "
           f"model's saturation voltage. A device held to saturation needs {MARGIN_MV} mV at every corner. "
           "Diode-connected devices are saturated by construction and are listed without a mark.", "",
           "| Device | Size | " + " | ".join(CORNERS) + " | Status |",
           "|---|---|" + "---|" * len(CORNERS) + "---|"]
    misses = 0
    for index, (path, model, drain, gate, _source, sizes) in enumerate(devices):
        values = [table[c][index] for c in CORNERS]
        name = path.removeprefix("xdut.xopen.")
        if drain == gate:
            status = "diode"
        elif path in EXEMPT:
            status = "exempt: " + EXEMPT[path]
        elif min(values) >= MARGIN_MV:
            status = "met"
        else:
            status = "**short**"
            misses += 1
        out.append(f"| {name} | {model.split('_')[-1]} {sizes} | "
                   + " | ".join(f"{v:.0f}" for v in values) + f" | {status} |")
    out += ["", f"{misses} device(s) held to saturation miss the {MARGIN_MV} mV margin at some corner.", ""]
    RECORD.write_text("\n".join(out))
    print(f"{RECORD}: {len(devices)} devices, {misses} short of the margin")


if __name__ == "__main__":
    main()
