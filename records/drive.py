"""Drive impedance of every net of the core and the DC current of every device.

Writes the deck build/routes/drive.sp, runs it with
`signoff sim records/records.toml drive --schematic --corner tt` and writes
build/routes/drive.json. `make drive` runs it.
"""

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from tisal_core import flatten, read_subcircuits  # noqa: E402

CORNER = "tt"
FREQUENCY = 1e6
DECK = ROOT / "build/routes/drive.sp"
RESULT = ROOT / "build/routes/drive.json"
LOG = ROOT / f"build/signoff/records.sim.drive/spec/drive/{CORNER}/run.log"

# nodes of the deck that xdut (tisal) is placed on
BENCH = ["inp", "inn", "outp", "outn", "nb", "gn", "vdd", "0"]
HELD = {"vdd": "held by the ideal vdd source of the bench, reported as 0",
        "0": "held at ground by the bench, reported as 0"}

# A probe on a node name that ngspice does not know makes a new node, held only by
# rshunt (1e15 Ohm), so an impedance this high means the probe missed its net.
FLOATING_OHM = 1e9

VALUE = re.compile(r"^(vdc|zre|zim|ide|ibody|rdc)(\d+) = (.*)$")


def parse_values(text):
    """Return {(name, index): value} from the lines the deck prints; raise ValueError."""
    values = {}
    for line in text.splitlines():
        if not re.match(r"^(vdc|zre|zim|ide|ibody|rdc)\d", line):
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        key = (match.group(1), int(match.group(2)))
        try:
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"not a number: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"not a finite number: {line!r}")
        if key in values:
            raise ValueError(f"printed twice: {line!r}")
        values[key] = value
    return values


def instance_path(subcircuits, cell, target):
    for words in subcircuits[cell][1]:
        model = [w for w in words if "=" not in w][-1]
        if model == target:
            return [words]
        if model in subcircuits:
            below = instance_path(subcircuits, model, target)
            if below:
                return [words] + below
    return []


def core_nodes(subcircuits):
    """Map a net of the flattened core to its node in the deck."""
    path = instance_path(subcircuits, "tisal", "tisal_core")
    if not path:
        raise SystemExit("drive: tisal holds no tisal_core")
    scope = dict(zip(subcircuits["tisal"][0], BENCH))
    prefix = "xdut."
    for words in path:
        positional = [w for w in words if "=" not in w]
        name, nodes, model = positional[0].lower(), positional[1:-1], positional[-1]
        scope = {port: scope.get(node, prefix + node) for port, node in zip(subcircuits[model][0], nodes)}
        prefix += name + "."
    return lambda net: scope.get(net, prefix + net), prefix


def write_deck(probes, devices, prefix):
    lines = ["tisal drive: impedance at every core net and device currents, written by records/drive.py",
             ".include circuits/tisal.sp", ".include benches/parts.sp", "",
             "vsup vdd 0 {vdd}", "xdut inp inn outp outn nb gn vdd 0 tisal", "xnb nb 0 mode_pin level=0",
             "xgn gn 0 mode_pin level=0",
             "xload outp outn 0 next_stage", "iin inn inp dc 0 ac 0", "rsrc inp inn 400", "",
             "* one probe a node, from ground into the node, on the name that ngspice gives the",
             "* node once the subcircuits are flattened"]
    lines += [f"iz{index} 0 {name} dc 0 ac 0" for index, name in enumerate(probes)]
    lines += ["", ".control", "set num_threads=1", "op"]
    for index, name in enumerate(probes + ["vdd"]):
        lines += [f"let vdc{index} = v({name})", f"print vdc{index}"]
    for index, device in enumerate(devices):
        element = f"@n.{prefix}{device.name}"
        if device.kind in ("nmos", "pmos"):
            lines += [f"let ide{index} = {element}.n{device.model}[ide]", f"print ide{index}"]
        elif device.kind == "res":
            lines += [f"let ibody{index} = {element}.nr1[ibody]", f"print ibody{index}",
                      f"let rdc{index} = {element}.nr1[r_dc]", f"print rdc{index}"]
    for index, name in enumerate(probes):
        lines += [f"alter @iz{index}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let zre{index} = real(v({name}))", f"print zre{index}",
                  f"let zim{index} = imag(v({name}))", f"print zim{index}",
                  f"alter @iz{index}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text("\n".join(lines))


def run():
    command = ["signoff", "sim", "records/records.toml", "drive", "--corner", CORNER, "--schematic",
               "--samples", "0"]
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    seconds = time.monotonic() - start
    if result.returncode != 0 or not LOG.exists():
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"drive: {' '.join(command)} failed")
    text = LOG.read_text()
    # ngspice falls back to a transient when the operating point fails, and says so only here
    if "Transient op started" in text:
        raise SystemExit(f"drive: an operating point did not converge ({LOG})")
    try:
        return parse_values(text), seconds
    except ValueError as error:
        raise SystemExit(f"drive: {LOG}: {error}") from None


def take(values, key):
    if key not in values:
        raise SystemExit(f"drive: {LOG} holds no {key[0]}{key[1]}")
    return values[key]


def main():
    paths = sorted((ROOT / "circuits").glob("*.sp")) + [ROOT / "benches" / "parts.sp"]
    subcircuits = read_subcircuits(paths)
    ports, devices = flatten(subcircuits, "tisal_core")
    node, prefix = core_nodes(subcircuits)

    nets = list(ports)
    for device in devices:
        nets += [net for net in device.nodes if net not in nets]
    probes = []
    for net in nets:
        if node(net) not in HELD and node(net) not in probes:
            probes.append(node(net))

    write_deck(probes, devices, prefix)
    values, seconds = run()

    def voltage(net):
        if node(net) == "0":
            return 0.0
        return take(values, ("vdc", (probes + ["vdd"]).index(node(net))))

    # nets
    table = {}
    for net in nets:
        if node(net) in HELD:
            entry = {"z_ohm": 0.0, "z_re": 0.0, "z_im": 0.0, "v_dc": voltage(net), "note": HELD[node(net)]}
        else:
            index = probes.index(node(net))
            real, imaginary = take(values, ("zre", index)), take(values, ("zim", index))
            magnitude = math.hypot(real, imaginary)
            if magnitude > FLOATING_OHM:
                raise SystemExit(f"drive: {net} ({node(net)}) shows {magnitude:.3g} Ohm, "
                                 "so its probe is not on it")
            entry = {"z_ohm": magnitude, "z_re": real, "z_im": imaginary, "v_dc": voltage(net)}
        shared = [other for other in nets if other != net and node(other) == node(net)]
        if shared:
            joined = "joined to " + " and ".join(shared) + " in tisal"
            entry["note"] = f"{entry['note']}, {joined}" if "note" in entry else joined
        table[net] = entry

    # devices
    currents = {}
    for index, device in enumerate(devices):
        if device.kind in ("nmos", "pmos"):
            # psp reports the currents of a pmos device with the signs of an nmos one
            current = take(values, ("ide", index)) * (-1.0 if device.kind == "pmos" else 1.0)
        elif device.kind == "res":
            current = -take(values, ("ibody", index))
            expected = (voltage(device.nodes[0]) - voltage(device.nodes[1])) / take(values, ("rdc", index))
            if abs(current - expected) > 1e-3 * abs(expected) + 1e-12:
                raise SystemExit(f"drive: {device.name} carries {current:.4g} A against {expected:.4g} A "
                                 "from its node voltages")
        else:
            current = 0.0
        currents[device.name] = {"kind": device.kind, "id_a": current, "nodes": device.nodes}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits", "benches"], capture_output=True,
                           text=True, cwd=ROOT).stdout.strip()
    record = {"generated_by": "records/drive.py (make drive) through "
                              f"signoff sim records/records.toml drive --schematic --corner {CORNER}",
              "commit": commit + (" with uncommitted circuit changes" if dirty else ""),
              "corner": CORNER, "netlist": "schematic", "frequency_hz": FREQUENCY,
              "conventions": {"z": "1 A AC injected from ground into the net, every other source at AC 0, "
                                   "the TIA closed in the ac bench",
                              "v_dc": "operating point, V",
                              "id_a": "DC current into the drain of a MOS device, from the first node to the "
                                      "second of an rppd resistor, none in a cap_cmim"},
              "nets": table, "devices": currents}
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{RESULT.relative_to(ROOT)}: {len(table)} nets, {len(currents)} devices, "
          f"{len(probes)} ac runs in {seconds:.1f} s")


if __name__ == "__main__":
    main()
