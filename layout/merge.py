"""Magic's netlist of a drawn cell with the fingers of each device merged into one instance."""

import argparse
import collections
import itertools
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


def schematic_fingers(texts, cell):
    """{finger key: [ng of each schematic device]} of the flattened cell, nets named as Magic names them (x1/n is x1_n)"""
    subcircuits, current = {}, None
    for source, text in texts:
        for index, line in logical_lines(text, source):
            line = line.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0] == ".subckt":
                current = subcircuits[words[1]] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] == "x":
                current[1].append((f"{source}:{index}", line))
    if cell not in subcircuits:
        raise MergeError(f"no .subckt {cell} in the schematic")

    found = collections.defaultdict(list)

    def walk(name, nets, prefix):
        ports, lines = subcircuits[name]
        for where, line in lines:
            try:
                instance, nodes, model, parameters = split_instance(line)
            except MergeError as error:
                raise MergeError(f"{where}: {error}") from None
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in subcircuits:
                if len(nodes) != len(subcircuits[model][0]):
                    raise MergeError(f"{where}: {instance} has {len(nodes)} nodes, {model} {len(subcircuits[model][0])} ports")
                walk(model, dict(zip(subcircuits[model][0], mapped)), prefix + instance + "_")
            elif model in MOS_MODELS:
                if len(nodes) != 4 or "w" not in parameters or "l" not in parameters:
                    raise MergeError(f"{where}: cannot read the MOS device {instance}")
                count = round(number(parameters.get("ng", "1")))
                drain, gate, source, bulk = mapped
                found[finger_key(model, gate, bulk, drain, source, number(parameters["w"]) / count, number(parameters["l"]))].append(count)

    walk(cell, {port: port for port in subcircuits[cell][0]}, "")
    return found


def finger_key(model, gate, bulk, drain, source, width, length):
    return (model.lower(), gate.lower(), bulk.lower(), tuple(sorted((drain.lower(), source.lower()))),
            round(width * 1e9), round(length * 1e9))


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
    # capacitance on top of what Magic extracted. Each schematic device keeps
    # an instance of its own, because the kit draws the length and width
    # errors once an instance: four replica fingers merged into one would see
    # one length error where the schematic averages four.
    def lines(self, names, counts):
        drain, source = self.orientation()
        total = dict.fromkeys(JUNCTION, 0.0)
        for finger_drain, _, junctions in self.fingers:
            swap = SWAPPED if finger_drain != drain else {key: key for key in JUNCTION}
            for key in JUNCTION:
                total[swap[key]] += junctions[key]
        mean = {key: total[key] / len(self.fingers) for key in JUNCTION}
        junction = [f"{key}={mean[key] * 1e12:.6g}p" if key[0] == "a" else f"{key}={mean[key] * 1e6:.6g}u" for key in JUNCTION]
        extra = [f"{key}={value}" for key, value in self.extra]
        return [" ".join([next(names), drain, self.gate, source, self.bulk, self.model,
                          f"w={self.width}", f"l={self.length}", "ng=1", f"m={count}", *junction, *extra])
                for count in counts]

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


def merge(text, cell, schematic, source="netlist"):
    """the merged netlist of cell, and (fingers, devices); schematic is what schematic_fingers returns"""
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

    names = (f"Xm{index}" for index in itertools.count())
    merged, unmatched = [], dict(schematic)
    for group in sorted(groups.values(), key=Group.order):
        key = finger_key(group.model, group.gate, group.bulk, *group.orientation(), number(group.width), number(group.length))
        counts = sorted(unmatched.pop(key, []), reverse=True)
        if counts and sum(counts) != len(group.fingers):
            raise MergeError(f"{source}: {len(group.fingers)} fingers of {group.model} {' '.join(key[3])} with gate {group.gate}, "
                             f"against {sum(counts)} in the schematic")
        merged += group.lines(names, counts or [len(group.fingers)])
    if unmatched:
        model, gate, _, pair, *_ = next(iter(unmatched))
        raise MergeError(f"{source}: no fingers of the schematic's {model} {' '.join(pair)} with gate {gate}")
    out = []
    for item in body:
        out.extend(merged if item == ("merged",) else [item])
    return "\n".join(out) + "\n", (fingers, len(merged))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("magic", type=Path, help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("merged", type=Path, help="netlist to write")
    parser.add_argument("schematic", type=Path, nargs="+", help="the cell's schematic and the files of its subcircuits")
    parser.add_argument("--cell", default="tisal_core")
    args = parser.parse_args(argv)

    try:
        devices = schematic_fingers([(str(path), path.read_text()) for path in args.schematic], args.cell)
        merged, (fingers, devices) = merge(args.magic.read_text(), args.cell, devices, str(args.magic))
    except (OSError, MergeError) as error:
        sys.exit(f"merge: {error}")

    head = (f"* {args.cell}, generated by layout/merge.py from {args.magic}: do not edit\n"
            f"* {fingers} MOS fingers merged into {devices} devices, one for each of the schematic, wiring as Magic wrote it\n")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(head + merged)
    print(f"wrote {args.merged}: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main()
