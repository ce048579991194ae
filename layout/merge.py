"""Magic's netlist of a drawn cell with the fingers of each device merged into one instance."""

import argparse
import collections
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
FINGER_KEYS = {"w", "l", "ad", "as", "pd", "ps", "ng", "pre_layout"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text, source):
    """(line number, text) with continuation lines joined"""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError(f"{source}:{index}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def split_instance(line):
    """name, nodes, model, {key: text} of an X line"""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if len(plain) < 2 or words[1:len(plain) + 1] != plain:
        raise MergeError("expected nodes and a model before the parameters")
    parameters = {}
    for word in settings:
        key, _, value = word.partition("=")
        if not key or not value or key.lower() in parameters:
            raise MergeError(f"bad parameter {word!r}")
        parameters[key.lower()] = value
    return words[0], plain[:-1], plain[-1], parameters


class Group:
    def __init__(self, model, gate, bulk, width, length, extra):
        self.model, self.gate, self.bulk = model, gate, bulk
        self.width, self.length, self.extra = width, length, extra
        self.fingers = []

    def add(self, drain, source, junctions):
        self.fingers.append((drain, source, junctions))

    def orientation(self):
        """drain and source as most fingers have them, alphabetical on a tie, so that rebuilds agree"""
        counts = collections.Counter((drain, source) for drain, source, _ in self.fingers)
        return max(sorted(counts), key=lambda pair: (counts[pair], pair[0] <= pair[1]))

    # Fingers are counted with m, not ng: PSP takes the gate-edge perimeter of
    # an ng device as w/ng and loses about a quarter of its drain junction.
    # pre_layout=0 stays, or the kit adds estimated overlap and fringe
    # capacitance on top of what Magic extracted.
    def line(self, name):
        drain, source = self.orientation()
        total = dict.fromkeys(JUNCTION, 0.0)
        for finger_drain, _, junctions in self.fingers:
            swap = SWAPPED if finger_drain != drain else {key: key for key in JUNCTION}
            for key in JUNCTION:
                total[swap[key]] += junctions[key]
        count = len(self.fingers)
        words = [name, drain, self.gate, source, self.bulk, self.model]
        words += [f"w={self.width}", f"l={self.length}", "ng=1", f"m={count}"]
        words += [f"{key}={total[key] / count * 1e12:.6g}p" if key[0] == "a" else f"{key}={total[key] / count * 1e6:.6g}u"
                  for key in JUNCTION]
        words += [f"{key}={value}" for key, value in self.extra]
        return " ".join(words)

    def order(self):
        return (self.model.lower(), *self.orientation(), self.gate, self.bulk, self.width, self.length)


def finger(name, nodes, model, parameters):
    if len(nodes) != 4:
        raise MergeError(f"{name}: a MOS finger needs four nodes, found {len(nodes)}")
    unknown = sorted(set(parameters) - FINGER_KEYS)
    if unknown:
        raise MergeError(f"{name}: unexpected parameters {', '.join(unknown)}")
    missing = [key for key in ("w", "l", *JUNCTION) if key not in parameters]
    if missing:
        raise MergeError(f"{name}: missing {', '.join(missing)}")
    if "ng" in parameters and number(parameters["ng"]) != 1:
        raise MergeError(f"{name}: ng={parameters['ng']}, expected one device a finger")
    if parameters.get("pre_layout") not in (None, "0"):
        raise MergeError(f"{name}: pre_layout={parameters['pre_layout']}, expected 0 on an extracted finger")
    return {key: number(parameters[key]) for key in JUNCTION}


def merge(text, cell, source="netlist"):
    """the merged netlist of cell, and (fingers, devices)"""
    lines = logical_lines(text, source)
    if not lines or lines[0][1] != f"* {cell}, extracted by Magic":
        raise MergeError(f"{source}: first line is not '* {cell}, extracted by Magic'")

    body, groups = [], {}
    inside = done = False
    fingers = 0
    for index, line in lines[1:]:
        where = f"{source}:{index}"
        lower = line.lower()
        if not line or line.startswith("*"):
            body.append(line)
            continue
        if done:
            raise MergeError(f"{where}: text after .ends")
        if lower.startswith(".subckt"):
            words = line.split()
            if inside or len(words) < 2 or words[1] != cell:
                raise MergeError(f"{where}: expected one .subckt {cell}")
            inside = True
            body.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise MergeError(f"{where}: .ends outside the subcircuit")
            done = True
            body.append(("merged",))
            body.append(line)
            continue
        if not inside:
            raise MergeError(f"{where}: cannot parse {line[:60]!r} outside the subcircuit")
        kind = line[0].upper()
        if kind in "RC":
            words = line.split()
            if len(words) != 4:
                raise MergeError(f"{where}: cannot parse {line[:60]!r}")
            number(words[3])
            body.append(line)
            continue
        if kind != "X":
            raise MergeError(f"{where}: cannot parse {line[:60]!r}")
        try:
            name, nodes, model, parameters = split_instance(line)
            if model.lower() not in MOS_MODELS:
                body.append(line)
                continue
            junctions = finger(name, nodes, model, parameters)
        except MergeError as error:
            raise MergeError(f"{where}: {error}") from None

        drain, gate, source_node, bulk = nodes
        extra = tuple(sorted((key, value) for key, value in parameters.items() if key not in ("w", "l", "ng", *JUNCTION)))
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source_node))), parameters["w"], parameters["l"], extra)
        if key not in groups:
            groups[key] = Group(model, gate, bulk, parameters["w"], parameters["l"], extra)
        groups[key].add(drain, source_node, junctions)
        fingers += 1

    if not done:
        raise MergeError(f"{source}: no .ends {cell}")
    if not fingers:
        raise MergeError(f"{source}: no MOS finger found")

    merged = [group.line(f"Xm{index}") for index, group in enumerate(sorted(groups.values(), key=Group.order))]
    out = []
    for item in body:
        out.extend(merged if item == ("merged",) else [item])
    return "\n".join(out) + "\n", (fingers, len(groups))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("magic", type=Path, help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("merged", type=Path, help="netlist to write")
    parser.add_argument("--cell", default="tisal_core")
    args = parser.parse_args(argv)

    try:
        text = args.magic.read_text()
        merged, (fingers, devices) = merge(text, args.cell, str(args.magic))
    except (OSError, MergeError) as error:
        sys.exit(f"merge: {error}")

    head = (f"* {args.cell}, generated by layout/merge.py from {args.magic}: do not edit\n"
            f"* {fingers} MOS fingers merged into {devices} devices, wiring as Magic wrote it\n")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(head + merged)
    print(f"wrote {args.merged}: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main()
