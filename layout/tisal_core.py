import json
import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
GRID = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
NBURIED = (32, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)
METAL3_TEXT = (30, 25)
TOPMETAL1_TEXT = (126, 25)

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
WIRE_LOADS = {"cparasitic"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# metal widths of the nets that carry the supply, tail and output currents
WIDE = {"vdd": 3.0, "vss": 3.0, "outp": 2.0, "outn": 2.0, "vsop": 2.0, "vson": 2.0, "x1.cs": 2.0}

# matched nets, the p member drawn left of the axis and the n member right of it
NET_PAIRS = [("inp", "inn"), ("outp", "outn"), ("o1p", "o1n"), ("o2p", "o2n"), ("vsop", "vson"),
             ("x1.g3", "x1.g4"), ("x1.s3", "x1.s4"), ("x2.s5", "x2.s6"), ("x2.g7", "x2.g8"),
             ("x3.gpp", "x3.gpn")]
LEFT_NETS = {p for p, _ in NET_PAIRS}
NET_PARTNER = {**dict(NET_PAIRS), **{n: p for p, n in NET_PAIRS}}

# Low-impedance routes. The output devices take a via on every half micron of each source and
# drain finger and merge the straps of a finger group into one sheet of metal2, and the input pair
# takes its gate from a metal3 bus under each part, fed at every drain. These nets and the input
# pair's gates rise through via stacks to topmetal1 pins beside the devices, where the level above
# joins them on wide metal.
HEAVY = {"x3.xmnp", "x3.xmnn", "x3.xmpp", "x3.xmpn"}
GATE_BUS = {"x1.xm1a", "x1.xm1b", "x1.xm2a", "x1.xm2b"}
PAD_NETS = {"outp", "outn", "vsop", "vson"}
PAD_PORTS = PAD_NETS | {"inp", "inn"}
BUS_HEIGHT = 8.4
TRACK = 1.0
TRUNK = 1.2

# supply grid: the vdd and vss tracks climb to topmetal1 stripes, joined by vertical stripes at both
# edges, vdd inside vss as on metal4
SUPPLIES = ("vdd", "vss")
EDGE_STRIPE = 10.0
STACK, STACK_PITCH = 2.0, 6.0
TM1_SPACE = 1.64

# finger height above which taps go beside each part
TALL_FINGER = 15.0

# longest strip of a resistor meander
SEGMENT = 20.0


def snap(value):
    return round(value / GRID) * GRID


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def um(text):
    return round(number(text) * 1e6, 4)


def micron(value):
    return f"{round(value, 4):g}u"


# netlist

@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict

    @property
    def kind(self):
        return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "res", "cap_cmim": "cap"}[self.model]


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.split("$")[0].rstrip()
            if not raw or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                current = tokens[1]
                subcircuits[current] = (tokens[2:], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                subcircuits[current][1].append(tokens)
    return subcircuits


def flatten(subcircuits, top):
    devices = []

    def walk(cell, prefix, mapping):
        ports, instances = subcircuits[cell]
        for tokens in instances:
            positional = [t for t in tokens if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
            name, model, nodes = positional[0].lower(), positional[-1], positional[1:-1]
            nets = [mapping.get(n, prefix + n) for n in nodes]
            if model in subcircuits:
                inner = dict(zip(subcircuits[model][0], nets))
                walk(model, prefix + name + ".", inner)
            elif model in WIRE_LOADS:
                continue
            elif model in KIT_DEVICES:
                if "m" in params and number(params["m"]) != 1:
                    raise SystemExit(f"{prefix}{name}: m is not drawn")
                devices.append(Device(prefix + name, model, nets, params))
            else:
                raise SystemExit(f"{prefix}{name}: unknown model {model}")

    ports = subcircuits[top][0]
    walk(top, "", {p: p for p in ports})
    return ports, devices


# geometry helpers

def rect(layer, x0, y0, x1, y1):
    return gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1])


def square(layer, x, y, size=0.19):
    half = size / 2
    return rect(layer, x - half, y - half, x + half, y + half)


def via_rows(low, high, pitch=2.0):
    span = high - low
    if span < 0.6:
        return [snap((low + high) / 2)]
    count = int((span - 0.5) // pitch) + 1
    if count == 1:
        return [snap((low + high) / 2)]
    step = (span - 0.5) / (count - 1)
    return [snap(low + 0.25 + i * step) for i in range(count)]


def finger_vias(start, end, pitch=0.48):
    """via centres on one finger, from start towards end"""
    step = pitch if end >= start else -pitch
    count = int(abs(end - start) / pitch + 1e-6) + 1
    return [snap(start + i * step) for i in range(count)]


def cut_array(shapes, layer, box, size, pitch, margin):
    """an array of square cuts of the given size, centred in box less the margin"""
    x0, y0, x1, y1 = box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin
    nx, ny = int((x1 - x0 - size) // pitch) + 1, int((y1 - y0 - size) // pitch) + 1
    if x1 - x0 < size or y1 - y0 < size:
        raise SystemExit(f"no room for a cut of {layer} in {box}")
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(nx):
        for j in range(ny):
            shapes.append(square(layer, cx + (i - (nx - 1) / 2) * pitch, cy + (j - (ny - 1) / 2) * pitch, size))


def subtract(spans, cuts):
    """the parts of the intervals in spans that no interval in cuts covers"""
    for low, high in cuts:
        spans = [piece for a, b in spans for piece in ((a, min(b, low)), (max(a, high), b)) if piece[1] > piece[0]]
    return spans


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(found))


# pcells

class PCells:
    def __init__(self):
        self.requests = {}
        self.cells = None

    def name(self, kind, **params):
        key = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p")
        self.requests[key] = (kind, params)
        return key

    def build(self, folder):
        os.makedirs(folder, exist_ok=True)
        spec = os.path.join(folder, "pcells.json")
        gds = os.path.join(folder, "pcells.gds")
        with open(spec, "w") as handle:
            json.dump([[k, kind, p] for k, (kind, p) in sorted(self.requests.items())], handle)
        env = dict(os.environ)
        pdk = env.setdefault("PDK_ROOT", "/opt/pdk")
        env["KLAYOUT_PATH"] = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout")
        script = os.path.join(ROOT, "layout", "pcells.py")
        # the kit's pcell library writes and deletes a file of fixed name in the temporary
        # folder, so builds side by side would race on it without a folder of their own
        scratch = os.path.join(BUILD, "tmp")
        os.makedirs(scratch, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=scratch) as private:
            env.update(TMPDIR=private, TEMP=private, TMP=private)
            subprocess.run(["klayout", "-zz", "-rd", f"spec_file={spec}", "-rd", f"gds_file={gds}", "-r", script],
                           check=True, env=env, stdout=subprocess.DEVNULL)
        library = gdstk.read_gds(gds)
        self.cells = {}
        for cell in library.cells:
            # kit labels inside the pcells would name nets of their own
            cell.remove(*cell.labels)
            self.cells[cell.name] = cell
        return self.cells


# units: one pcell with its straps, contacts and taps, in local coordinates

@dataclass
class Unit:
    name: str
    kind: str
    bbox: tuple
    shapes: list = field(default_factory=list)
    references: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    rises: list = field(default_factory=list)
    sheets: list = field(default_factory=list)
    buses: list = field(default_factory=list)
    family: str = ""
    nwell: tuple = None
    x: float = 0.0


@dataclass
class Part:
    device: Device
    index: int
    fingers: int
    nets: dict
    dummy: bool = False


def finger_split(fingers, parts):
    parts = max(1, min(parts, fingers))
    base, extra = divmod(fingers, parts)
    sizes = [base] * parts
    # spare fingers go to the outer parts in pairs, so that a split device reads the same from either end
    for index in range(extra // 2):
        sizes[index] += 1
        sizes[-1 - index] += 1
    if extra % 2:
        sizes[parts // 2] += 1
    return sizes


def mos_geometry(device):
    width, length = um(device.params["w"]), um(device.params["l"])
    fingers = int(number(device.params.get("ng", "1")))
    if abs(width / fingers / GRID - round(width / fingers / GRID)) > 1e-6:
        raise SystemExit(f"{device.name}: finger width {width / fingers:g} um is off the 5 nm grid")
    return snap(width / fingers), length, fingers


def mos_pcell_name(pcells, kind, finger, length, fingers):
    return pcells.name(kind, w=micron(finger * fingers), l=micron(length), ng=str(fingers))


def mos_span(length, fingers):
    return snap(fingers * (length + 0.38) + 0.3)


def mos_unit(pcells, part):
    device = part.device
    finger, length, _ = mos_geometry(device)
    span = mos_span(length, part.fingers)
    key = mos_pcell_name(pcells, device.kind, finger, length, part.fingers)
    tap_kind = "ntap1" if device.kind == "pmos" else "ptap1"
    tap_key = pcells.name(tap_kind, w=micron(span + 1.4), l="1u")
    if pcells.cells is None:
        return None
    cell = pcells.cells[key]
    activ = max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    height = activ[3] - activ[1]
    if abs(activ[2] - activ[0] - span) > 0.001 or activ[0] != 0:
        raise SystemExit(f"{key}: active area {activ} differs from the expected {span} um")
    strips = sorted({round((b[0] + b[2]) / 2, 3) for b in boxes(cell, METAL1)
                     if b[1] >= -0.01 and b[3] <= height + 0.01})
    gates = sorted({round((b[0] + b[2]) / 2, 3) for b in boxes(cell, POLY) if b[1] < 0 and b[3] > height})
    if len(strips) != part.fingers + 1 or len(gates) != part.fingers:
        raise SystemExit(f"{key}: {len(strips)} strips and {len(gates)} gates for {part.fingers} fingers")
    nets = part.nets
    label = f"{device.name}.dummy" if part.dummy else f"{device.name}.{part.index}"
    unit = Unit(label, device.kind, (-1.0, -0.7, span + 1.0, height + 1.9))
    unit.references.append((cell, 0, 0))

    # sources and drains alternate from the left; sources leave downwards and drains upwards,
    # so their metal2 never runs side by side; dummies leave downwards only
    flipped = device.name in FLIPPED
    heavy = device.name in HEAVY and not part.dummy
    for index, x in enumerate(strips):
        net = nets["s"] if index % 2 == 0 else nets["d"]
        double = height >= 2.0 and not part.dummy and not heavy
        if part.dummy or (index % 2 == 0) != flipped:
            unit.shapes.append(rect(METAL1, x - 0.105, 0, x + 0.105, min(height, 0.9 if double else 0.6)))
            unit.shapes.append(square(VIA1, x, 0.25))
            if double:
                unit.shapes.append(square(VIA1, x, 0.66))
            unit.straps.append((x, 0.81 if double else 0.395, net))
            if heavy:
                # a via every half micron up the finger, clear of the drain sheet above
                unit.shapes.append(rect(METAL1, x - 0.105, 0, x + 0.105, height))
                unit.shapes.append(rect(METAL2, x - 0.1, 0.105, x + 0.1, height - 0.7))
                unit.shapes.extend(square(VIA1, x, y) for y in finger_vias(0.25, height - 0.895))
        else:
            unit.shapes.append(rect(METAL1, x - 0.105, max(0, height - (0.9 if double else 0.6)), x + 0.105, height))
            unit.shapes.append(square(VIA1, x, height - 0.25))
            if double:
                unit.shapes.append(square(VIA1, x, height - 0.66))
            unit.rises.append((x, height - (0.81 if double else 0.395), net))
            if heavy:
                unit.shapes.append(rect(METAL1, x - 0.105, 0, x + 0.105, height))
                unit.shapes.append(rect(METAL2, x - 0.1, 0.7, x + 0.1, height - 0.105))
                unit.shapes.extend(square(VIA1, x, y) for y in finger_vias(height - 0.25, 0.895))
    if heavy:
        for entries, rising in ((unit.straps, False), (unit.rises, True)):
            for net in {n for _, _, n in entries}:
                xs = [x for x, _, n in entries if n == net]
                unit.sheets.append((net, min(xs), max(xs), entries[0][1], rising, True))

    # gate bar under the fingers, gate strap beside the last strip
    gate_x = snap(span + 0.5)
    left = snap(gates[0] - 0.15)
    unit.shapes.append(rect(POLY, left, -0.54, gate_x + 0.2, -0.18))
    for x in gates + [gate_x]:
        unit.shapes.append(square(CONT, x, -0.36, 0.16))
    if device.name in GATE_BUS and not part.dummy:
        # a deeper bar, two vias at every drain and at the end, down to a metal3 bus under the part
        unit.shapes.append(rect(METAL1, left, -1.0, gate_x + 0.2, -0.24))
        drains = [x for index, x in enumerate(strips) if index % 2 == 1]
        for x in drains + [gate_x]:
            unit.shapes.append(square(VIA1, x, -0.39))
            unit.shapes.append(square(VIA1, x, -0.85))
            unit.shapes.append(rect(METAL2, x - 0.15, -2.05, x + 0.15, -0.2))
            unit.shapes.append(square(VIA2, x, -1.45))
            unit.shapes.append(square(VIA2, x, -1.9))
        bus = (-0.6, snap(-1.2 - BUS_HEIGHT), snap(span + 0.9), -1.2)
        unit.shapes.append(rect(METAL3, *bus))
        unit.buses.append((nets["g"], bus))
        unit.bbox = (unit.bbox[0], bus[1] - 0.1, unit.bbox[2], unit.bbox[3])
    else:
        unit.shapes.append(rect(METAL1, left, -0.54, gate_x + 0.2, -0.24))
        unit.shapes.append(square(VIA1, gate_x, -0.39))
        unit.straps.append((gate_x, -0.24, nets["g"]))

    # bulk tie along the top, strapped down the left side
    unit.references.append((pcells.cells[tap_key], -0.7, height + 0.6))
    unit.shapes.append(rect(METAL1, -0.62, height + 0.68, -0.18, height + 1.52))
    unit.shapes.append(square(VIA1, -0.4, height + 1.1))
    unit.straps.append((-0.4, height + 1.245, nets["b"]))
    unit.family = "n"
    if device.kind == "pmos":
        unit.nwell = unit.bbox
        unit.family = "p:" + nets["b"]
    return unit


def side_tap(pcells, kind, net, height):
    tap_kind = "ntap1" if kind == "pmos" else "ptap1"
    key = pcells.name(tap_kind, w="1u", l=micron(height + 1.6))
    if pcells.cells is None:
        return None
    unit = Unit(f"tap.{net}", "tap", (-0.3, -0.7, 1.3, height + 1.9))
    unit.references.append((pcells.cells[key], 0, 0))
    unit.shapes.append(square(VIA1, 0.5, 0.35))
    unit.straps.append((0.5, 0.495, net))
    unit.family = "n"
    if kind == "pmos":
        unit.nwell = unit.bbox
        unit.family = "p:" + net
    return unit


def resistor_unit(pcells, device, nets, dummy=False):
    width, length = um(device.params["w"]), um(device.params["l"])
    segments = max(1, math.ceil(length / SEGMENT - 1e-6))
    if dummy:
        length, segments = length / segments, 1
    piece = snap(length / segments)
    key = pcells.name("rppd", w=micron(width), l=micron(piece), b="0")
    if pcells.cells is None:
        return None
    cell = pcells.cells[key]
    pads = sorted(boxes(cell, METAL1), key=lambda b: b[1])
    bottom, top = pads[0], pads[-1]
    pitch = snap(width + 1.0)
    span = (segments - 1) * pitch + width
    unit = Unit(device.name, "res", (-0.25, bottom[1] - 0.18, span + 0.25, top[3] + 0.18))
    unit.family = "r"

    # long resistors are drawn as a meander of equal strips joined on metal1
    for index in range(segments):
        unit.references.append((cell, index * pitch, 0))
        if index + 1 < segments:
            pad = top if index % 2 == 0 else bottom
            unit.shapes.append(rect(METAL1, index * pitch + 0.02, pad[1], (index + 1) * pitch + width - 0.02, pad[3]))
    low_y = snap((bottom[1] + bottom[3]) / 2)
    high_y = snap((top[1] + top[3]) / 2)
    last = (segments - 1) * pitch
    head(unit, bottom, 0, low_y, nets[0], False, dummy)
    if segments % 2 == 0:
        head(unit, bottom, last, low_y, nets[1], False, dummy)
    else:
        head(unit, top, last, high_y, nets[1], True, dummy)
    return unit


def head(unit, pad, offset, y, net, rising, single=False):
    """a resistor's contact pad: a via every 0.6 um across it, their straps joined by a sheet"""
    low, high = offset + pad[0] + 0.25, offset + pad[2] - 0.25
    count = 1 if single or high - low < 0.6 else int((high - low) / 0.6 + 1e-6) + 1
    middle = (low + high) / 2
    xs = [snap(middle + (i - (count - 1) / 2) * 0.6) for i in range(count)]
    for x in xs:
        unit.shapes.append(square(VIA1, x, y))
        if rising:
            unit.rises.append((x, y - 0.145, net))
        else:
            unit.straps.append((x, y + 0.145, net))
    if count > 1:
        unit.sheets.append((net, xs[0], xs[-1], y + (-0.145 if rising else 0.145), rising, False))


def stack(shapes, x, y):
    """metal5 down to metal2 at (x, y), three by three cuts a level"""
    for via, metal in [(VIA4, METAL4), (VIA3, METAL3), (VIA2, METAL2)]:
        shapes.append(square(metal, x, y, 1.2))
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                shapes.append(square(via, x + 0.41 * i, y + 0.41 * j))


def plate_straps(unit, x, y, net):
    """two straps from a capacitor terminal's stack, joined by a sheet"""
    for dx in (-0.3, 0.3):
        unit.straps.append((snap(x + dx), y, net))
    unit.sheets.append((net, snap(x - 0.3), snap(x + 0.3), y, False, False))


def capacitor_unit(pcells, device):
    width, length = um(device.params["w"]), um(device.params["l"])
    key = pcells.name("cmim", w=micron(width), l=micron(length))
    if pcells.cells is None:
        return None
    unit = Unit(device.name, "cap", (-0.6, -4.2, width + 0.6, length + 0.6))
    unit.family = "c"
    unit.references.append((pcells.cells[key], 0, 0))

    # bottom plate on metal5, tab at the lower left
    unit.shapes.append(rect(METAL5, -0.6, -2.0, 1.0, -0.6))
    stack(unit.shapes, 0.2, -1.3)
    plate_straps(unit, 0.2, -1.9, device.nodes[1])

    # top plate on topmetal1, down to a metal5 island below the bottom plate
    unit.shapes.append(rect(TOPMETAL1, width - 2.2, -4.2, width - 0.4, 2.0))
    unit.shapes.append(rect(METAL5, width - 1.9, -4.1, width - 0.7, -1.8))
    unit.shapes.append(square(TOPVIA1, width - 1.3, -2.4, 0.42))
    unit.shapes.append(square(TOPVIA1, width - 1.3, -3.3, 0.42))
    stack(unit.shapes, width - 1.3, -3.4)
    plate_straps(unit, snap(width - 1.3), -4.0, device.nodes[0])
    return unit


def mirror_unit(unit):
    """the unit reflected about its own y axis"""
    x0, y0, x1, y1 = unit.bbox
    image = Unit(unit.name, unit.kind, (-x1, y0, -x0, y1), family=unit.family)
    image.shapes = [shape.copy().mirror((0, 0), (0, 1)) for shape in unit.shapes]
    for cell, x, y, *flipped in unit.references:
        image.references.append((cell, -x, y, not any(flipped)))
    image.straps = [(-x, y, net) for x, y, net in unit.straps]
    image.rises = [(-x, y, net) for x, y, net in unit.rises]
    image.sheets = [(net, -high, -low, y, rising, pad) for net, low, high, y, rising, pad in unit.sheets]
    image.buses = [(net, (-x1, y0, -x0, y1)) for net, (x0, y0, x1, y1) in unit.buses]
    if unit.nwell:
        n0, m0, n1, m1 = unit.nwell
        image.nwell = (-n1, m0, -n0, m1)
    return image


# parts and floorplan items

class Parts:
    def __init__(self, devices, split, partners):
        self.devices = {d.name: d for d in devices}
        self.parts = {}
        self.used = set()
        self.partners = {**partners, **{b: a for a, b in partners.items()}}
        for device in devices:
            if device.kind in ("nmos", "pmos"):
                fingers = mos_geometry(device)[2]
                nets = dict(zip("dgsb", device.nodes))
                # nmos sit in the substrate, which the ptap ties join to vss
                if device.kind == "nmos" and nets["b"] != "vss":
                    raise SystemExit(f"{device.name}: nmos bulk on {nets['b']}, the substrate is vss")
                self.parts[device.name] = [Part(device, i, n, nets)
                                           for i, n in enumerate(finger_split(fingers, split.get(device.name, 1)))]
            else:
                self.parts[device.name] = [Part(device, 0, 1, device.nodes)]
        for name, other in partners.items():
            self.check_partners(name, other)

    def check_partners(self, name, other):
        # a netlist may drop both members of a pair (a planted fault shorts Rc), never one
        if name not in self.devices and other not in self.devices:
            return
        if name not in self.devices or other not in self.devices:
            raise SystemExit(f"{name} and {other}: one of a matched pair is missing from the netlist")
        first, second = self.devices[name], self.devices[other]
        swapped = [NET_PARTNER.get(net, net) for net in first.nodes]
        if first.model != second.model or first.params != second.params or swapped != second.nodes:
            raise SystemExit(f"{name} and {other} are not mirror images: {first.nodes} {second.nodes}")

    def expand(self, item):
        """floorplan item -> items of one part each; a device that the netlist lacks gives none"""
        if item in ("tap<", "tap>"):
            return [item]
        if item.startswith("dummy:"):
            return [item] if item.split(":")[1] in self.devices else []
        match = re.fullmatch(r"([\w.]+)(?:\[(\d+)(?::(\d+))?\])?", item)
        if not match:
            raise SystemExit(f"floorplan item {item} is not understood")
        if match.group(1) not in self.parts:
            return []
        name, first, last = match.groups()
        count = len(self.parts[name])
        if first is None:
            indices = range(count)
        else:
            indices = range(int(first), min(count, int(last) if last else int(first) + 1))
        return [f"{name}[{index}]" for index in indices]

    def mirror(self, item):
        """the item that sits at the mirror image of this one, nets swapped"""
        if item in ("tap<", "tap>"):
            return item
        if item.startswith("dummy:"):
            _, name, *rest = item.split(":")
            return ":".join(["dummy", self.partners.get(name, name), *rest])
        name, index = re.fullmatch(r"([\w.]+)\[(\d+)\]", item).groups()
        index = int(index)
        if name in self.partners:
            image, image_index = self.partners[name], index
        else:
            # a device of its own straddles the axis, its parts paired from the two ends
            image, image_index = name, len(self.parts[name]) - 1 - index
            if image_index == index:
                raise SystemExit(f"{item} is its own mirror image and must sit on the axis")
        if self.parts[name][index].fingers != self.parts[image][image_index].fingers:
            raise SystemExit(f"{item} and its mirror image differ in fingers: a device split across the axis "
                             f"needs a finger count that its parts share evenly (SPLIT), or a place on the axis")
        return f"{image}[{image_index}]"

    def take(self, item):
        if item.startswith("dummy:"):
            _, name, *rest = item.split(":")
            device = self.devices.get(name)
            if device is None:
                raise SystemExit(f"floorplan item {item} names no device of the netlist")
            if device.kind in ("nmos", "pmos"):
                fingers = int(rest[0]) if rest else 2
                rail = device.nodes[3]
                return [Part(device, 0, fingers, dict.fromkeys("dgsb", rail), dummy=True)]
            return [Part(device, 0, 1, ["vss", "vss"], dummy=True)]
        name, index = re.fullmatch(r"([\w.]+)\[(\d+)\]", item).groups()
        key = (name, int(index))
        if key in self.used:
            raise SystemExit(f"{item} is placed twice")
        self.used.add(key)
        return [self.parts[name][int(index)]]

    def leftovers(self):
        return [f"{name}[{p.index}]" for name, parts in self.parts.items() for p in parts
                if (name, p.index) not in self.used]


def build_unit(pcells, part):
    kind = part.device.kind
    if kind in ("nmos", "pmos"):
        return mos_unit(pcells, part)
    if kind == "res":
        return resistor_unit(pcells, part.device, part.nets, part.dummy)
    return capacitor_unit(pcells, part.device)


def row_units(pcells, parts, items):
    """units of one row; a tall-fingered part gets a bulk tap on each side"""
    units = []
    for item in items:
        if item in ("tap<", "tap>"):
            units.append(item)
            continue
        for part in parts.take(item):
            unit = build_unit(pcells, part)
            if part.device.kind in ("nmos", "pmos") and mos_geometry(part.device)[0] > TALL_FINGER:
                units.extend(["tap>", (unit, part), "tap<"])
            else:
                units.append((unit, part))

    # a tap takes its bulk from the transistor it points at, and its height from the tallest beside it
    resolved = []
    for index, entry in enumerate(units):
        if entry not in ("tap<", "tap>"):
            resolved.append(entry[0])
            continue
        step = -1 if entry == "tap<" else 1
        source = index + step
        while 0 <= source < len(units) and units[source] in ("tap<", "tap>"):
            source += step
        if not 0 <= source < len(units) or units[source][1].device.kind not in ("nmos", "pmos"):
            continue
        part = units[source][1]
        beside = [units[i][1] for i in (index - 1, index + 1)
                  if 0 <= i < len(units) and units[i] not in ("tap<", "tap>")
                  and units[i][1].device.kind == part.device.kind]
        height = max(mos_geometry(p.device)[0] for p in beside + [part])
        net = part.nets["b"]
        previous = resolved[-1] if resolved else None
        if previous is not None and previous.kind == "tap" and previous.straps[0][2] == net:
            continue
        resolved.append(side_tap(pcells, part.device.kind, net, height))
    return resolved


# assembly

@dataclass
class Placed:
    unit: Unit
    x: float
    y: float


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.placed = []
        self.rows = []
        self.channels = []
        self.buses = []
        self.pins = []
        self.turns = {}

    @staticmethod
    def gap(left, right):
        if left.family != right.family:
            return 4.0
        return 3.0 if left.family == "c" else 0.4

    def add_row(self, left, centre, right, pivot=None):
        """left: units from the outer edge to the axis; right: their mirror images; centre: a group on
        the axis, centred as a whole or on its pivot unit"""
        units = left + centre + right
        if not units:
            return None
        height = max(u.bbox[3] - u.bbox[1] for u in units)

        # the centre group straddles the axis, the halves mirror each other about it
        names = [u.name.split(".dummy")[0] for u in centre]
        middle = next((i for i, name in enumerate(names) if name == pivot or name.startswith(f"{pivot}.")), None)
        if pivot and middle is None:
            raise SystemExit(f"{pivot} is not in the centre group of its row")
        if middle is None:
            width = sum(u.bbox[2] - u.bbox[0] for u in centre) + sum(map(self.gap, centre, centre[1:]))
            x = snap(-width / 2)
            for index, unit in enumerate(centre):
                if index:
                    x += self.gap(centre[index - 1], unit)
                unit.x = snap(x - unit.bbox[0])
                x = unit.x + unit.bbox[2]
        else:
            anchor = centre[middle]
            anchor.x = snap(-(anchor.bbox[0] + anchor.bbox[2]) / 2)
            for index in range(middle + 1, len(centre)):
                before = centre[index - 1]
                centre[index].x = snap(before.x + before.bbox[2] + self.gap(before, centre[index]) - centre[index].bbox[0])
            for index in range(middle - 1, -1, -1):
                after = centre[index + 1]
                centre[index].x = snap(after.x + after.bbox[0] - self.gap(centre[index], after) - centre[index].bbox[2])
        if centre:
            width = 2 * max(max(-(u.x + u.bbox[0]), u.x + u.bbox[2]) for u in centre)
        if left and centre:
            cursor = snap(-width / 2) - max(self.gap(left[-1], centre[0]), self.gap(centre[-1], right[-1]))
        elif left:
            cursor = -self.gap(left[-1], right[-1]) / 2
        for index in range(len(left) - 1, -1, -1):
            unit = left[index]
            if index < len(left) - 1:
                cursor -= self.gap(unit, left[index + 1])
            unit.x = snap(cursor - unit.bbox[2])
            cursor = unit.x + unit.bbox[0]
        for unit, image in zip(left, right):
            image.x = -unit.x
        ordered = left + centre + right[::-1]
        return ordered, height

    def place_row(self, ordered, height, top):
        rises = [(snap(u.x + x), y - u.bbox[3], net) for u in ordered for x, y, net in u.rises]
        if rises:
            top = self.add_channel(rises, top, rising=True)

        # units hang from the top of the row, so the bulk ties of a row line up
        row = [Placed(unit, unit.x, snap(top - unit.bbox[3])) for unit in ordered]
        sheets = [(net, snap(p.x + low), snap(p.x + high), snap(p.y + y), rising, pad)
                  for p in row for net, low, high, y, rising, pad in p.unit.sheets]
        if rises:
            channel = self.channels[-1]
            channel["straps"] = [(x, snap(top + y), net) for x, y, net in channel["straps"]]
            channel["sheets"] = [sheet[:4] + sheet[5:] for sheet in sheets if sheet[4]]
        bottom = snap(top - height)
        self.placed.extend(row)
        self.rows.append((row, bottom, top))
        for p in row:
            for net, (x0, y0, x1, y1) in p.unit.buses:
                self.buses.append((net, (snap(p.x + x0), snap(p.y + y0), snap(p.x + x1), snap(p.y + y1)),
                                   len(self.rows) - 1))
        straps = [(snap(p.x + x), snap(p.y + y), net) for p in row for x, y, net in p.unit.straps]
        cursor = self.add_channel(straps, bottom)
        self.channels[-1]["sheets"] = [sheet[:4] + sheet[5:] for sheet in sheets if not sheet[4]]
        return cursor

    def add_channel(self, straps, top, rising=False):
        """metal3 tracks under a row (over it, for rising straps), laid out in mirror image about the axis"""
        count, reach = {}, {}
        for x, _, net in straps:
            count[net] = count.get(net, 0) + 1
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))
        spans = {net: [low - 0.3, high + 0.3] for net, (low, high) in reach.items()}

        # beside a matched net, a net of its own spans a symmetric range and a matched net spans the
        # mirror image of its partner; a channel of local nets alone keeps its tracks short
        matched = any(net in NET_PARTNER for net in spans)
        for net in list(spans):
            partner = NET_PARTNER.get(net)
            if partner is None and not matched:
                continue
            if partner is None:
                edge = max(-spans[net][0], spans[net][1])
                spans[net] = [-edge, edge]
                continue
            own, other = spans[net], spans.get(partner)
            if other is not None:
                own = [min(own[0], -other[1]), max(own[1], -other[0])]
            spans[net], spans[partner] = own, [-own[1], -own[0]]
            count[net] = count[partner] = max(count.get(net, 0), count.get(partner, 0))

        # a pair whose tracks meet at the axis takes two tracks between guards of vss, so that each
        # member has the same neighbours; a pair kept to its own sides shares one track height.
        # The p trunk is left of the axis, so a p track right of it would cross over to it.
        slots, seen = [], set()
        for net in sorted(spans, key=lambda n: (n not in PAD_NETS, -count[n], n)):
            if net in seen:
                continue
            partner = NET_PARTNER.get(net)
            if partner is None:
                slots.append([(net,)])
                seen.add(net)
                continue
            p, n = (net, partner) if net in LEFT_NETS else (partner, net)
            seen.update((p, n))
            low, high = spans[p]
            if high < -0.2:
                slots.append([(p, n)])
            else:
                # the order alternates from one channel to the next, so that neither member keeps the
                # nearer place to the tracks below
                turn = self.turns.get(p, 0)
                self.turns[p] = turn + 1
                upper, lower = ((p,), (n,)) if turn % 2 == 0 else ((n,), (p,))
                slots.append(["guard", upper, lower, "guard"])
        if rising:
            slots.reverse()
        order = []
        for slot in (s for group in slots for s in group):
            if slot == "guard" and order and order[-1] == "guard":
                continue
            order.append(slot)

        # the two tracks of a pair that meets at the axis keep wider spaces, for less load on either
        def alone(slot):
            return slot != "guard" and len(slot) == 1 and slot[0] in NET_PARTNER

        cursor = top - 0.8
        tracks, primary = [], {}
        for position, slot in enumerate(order):
            nets = ("vss",) if slot == "guard" else slot
            width = WIDE.get(nets[0], TRACK) if slot != "guard" else 0.3
            for net in nets:
                span = list(spans[net]) if slot != "guard" else [-0.3, 0.3]
                track = {"net": net, "y0": snap(cursor - width), "y1": snap(cursor), "x0": span[0], "x1": span[1]}
                tracks.append(track)
                if slot != "guard":
                    primary[net] = track
            following = order[position + 1] if position + 1 < len(order) else "guard"
            cursor -= width + (0.8 if alone(slot) or alone(following) else 0.4)
        # rising straps are stored relative to the row top until the row is placed
        self.channels.append({"straps": straps, "tracks": tracks, "primary": primary, "rising": rising, "sheets": []})
        return snap(cursor - 0.4)

    def nwells(self):
        for row, _, _ in self.rows:
            run = []
            for placed in row + [None]:
                family = placed.unit.family if placed else None
                if run and family != run[0].unit.family:
                    if run[0].unit.nwell:
                        x0 = min(p.x + p.unit.nwell[0] for p in run)
                        x1 = max(p.x + p.unit.nwell[2] for p in run)
                        y0 = min(p.y + p.unit.nwell[1] for p in run)
                        y1 = max(p.y + p.unit.nwell[3] for p in run)
                        self.cell.add(rect(NWELL, x0, y0, x1, y1))
                        # the buried layer of the ntap strips is joined across the run (NBL.b)
                        self.cell.add(rect(NBURIED, x0 + 0.06, y1 - 1.54, x1 - 0.06, y1 - 0.06))
                    run = []
                if placed:
                    run.append(placed)

    def trunks(self, ports):
        edge = max(max(abs(p.x + p.unit.bbox[0]), abs(p.x + p.unit.bbox[2])) for p in self.placed)
        self.left, self.right = snap(-edge - 8.0), snap(edge + 8.0)
        # metal4 inside the units (the capacitor terminals) is kept clear of the trunks
        reserved = []
        for placed in self.placed:
            for shape in placed.unit.shapes:
                if (shape.layer, shape.datatype) == METAL4:
                    (x0, y0), (x1, y1) = shape.bounding_box()
                    reserved.append((placed.x + x0, placed.x + x1, placed.y + y0, placed.y + y1))
        reserved.extend((x0, x1, y0, y1) for x0, y0, x1, y1 in self.pads())
        where = {}
        for index, channel in enumerate(self.channels):
            for net in channel["primary"]:
                where.setdefault(net, []).append(index)
        self.trunk_list = []

        def span(*nets):
            ys = [y for net in nets for i in where[net] for y in (self.channels[i]["primary"][net]["y0"],
                                                                  self.channels[i]["primary"][net]["y1"])]
            return snap(min(ys) - 0.1), snap(max(ys) + 0.1)

        def free(x, width, y0, y1):
            return all(x + width / 2 + 0.4 <= r[0] or x - width / 2 - 0.4 >= r[1] or y1 + 0.4 <= r[2]
                       or y0 - 0.4 >= r[3] for r in reserved)

        # supply rails run down both edges, and every supply track, guards included, reaches both
        rails = {"vss": 1.5, "vdd": 5.5}
        for net, inset in rails.items():
            ys = [y for channel in self.channels for track in channel["tracks"] if track["net"] == net
                  for y in (track["y0"], track["y1"])]
            if not ys:
                continue
            y0, y1 = snap(min(ys) - 0.1), snap(max(ys) + 0.1)
            for x in (self.left + inset, self.right - inset):
                width = WIDE[net]
                self.trunk_list.append((net, x, width, y0, y1))
                reserved.append((x - width / 2, x + width / 2, y0, y1))

        # other trunks come in mirror pairs, a matched net and its partner or a net of its own twice,
        # except that a net met only in channels without matched nets takes one trunk
        for net in sorted(where):
            partner = NET_PARTNER.get(net)
            if net in rails or len(where[net]) < 2 or (partner and net not in LEFT_NETS):
                continue
            y0, y1 = span(net, partner or net)
            width = max(TRUNK, WIDE.get(net, TRUNK))
            local = partner is None and not any(other in NET_PARTNER for i in where[net]
                                                for other in self.channels[i]["primary"])
            xs = sorted(x for i in where[net] for x, _, n in self.channels[i]["straps"] if n == net)
            if local:
                preferred = xs[len(xs) // 2]
            else:
                preferred = -max(sorted(map(abs, xs))[len(xs) // 2], width + 1.0)
            for step in range(600):
                offset = (step + 1) // 2 * (1 if step % 2 else -1) * 0.8
                x = snap(preferred + offset)
                if abs(x) - width / 2 > self.right - 9 or (not local and x > -(width / 2 + 0.6)):
                    continue
                if free(x, width, y0, y1) and (local or free(-x, width, y0, y1)):
                    break
            else:
                raise SystemExit(f"no room for the trunks of {net}")
            for image, at in ((net, x),) if local else ((net, x), (partner or net, -x)):
                reserved.append((at - width / 2, at + width / 2, y0, y1))
                self.trunk_list.append((image, at, width, y0, y1))

        for net, x, width, y0, y1 in self.trunk_list:
            self.cell.add(rect(METAL4, x - width / 2, y0, x + width / 2, y1))
            for channel in self.channels:
                tracks = channel["tracks"] if net in rails else [channel["primary"][net]] if net in channel["primary"] else []
                for track in tracks:
                    if track["net"] != net:
                        continue
                    track["x0"] = min(track["x0"], x - width / 2 - 0.3)
                    track["x1"] = max(track["x1"], x + width / 2 + 0.3)
                    self.via_array(VIA3, x - width / 2, track["y0"], x + width / 2, track["y1"])

        # a matched port and a supply run on their own side to the edge of the cell, where the label
        # sits; a port of its own drops on metal4 from its lowest channel to a pad at the bottom edge,
        # in a mirror pair of drops unless that channel is the last one and holds no matched net
        self.labels = []
        bottom = snap(min(t["y0"] for channel in self.channels for t in channel["tracks"]) - 1.6)
        for port in ports:
            if port not in where or port in PAD_PORTS or port in SUPPLIES:
                continue
            if port in NET_PARTNER or port in rails:
                track = self.channels[where[port][0]]["primary"][port]
                middle = (track["y0"] + track["y1"]) / 2
                if port in NET_PARTNER and port not in LEFT_NETS:
                    track["x1"] = self.right
                    self.labels.append((port, (self.right - 0.3, middle)))
                else:
                    track["x0"] = self.left
                    self.labels.append((port, (self.left + 0.3, middle)))
                continue
            index = max(where[port])
            channel = self.channels[index]
            track = channel["primary"][port]
            single = index == len(self.channels) - 1 and not any(net in NET_PARTNER for net in channel["primary"])
            xs = sorted(x for x, _, net in channel["straps"] if net == port)
            preferred = xs[len(xs) // 2] if single else -max(0.8, min(map(abs, xs)))
            width = 0.4
            for step in range(600):
                offset = (step + 1) // 2 * (1 if step % 2 else -1) * 0.8
                x = snap(preferred + offset)
                if abs(x) + width / 2 > self.right - 9 or (not single and x > -(width / 2 + 0.6)):
                    continue
                if free(x, width, bottom, track["y1"]) and (single or free(-x, width, bottom, track["y1"])):
                    break
            else:
                raise SystemExit(f"no room for the drop of port {port}")
            for at in (x,) if single else (x, -x):
                reserved.append((at - width / 2, at + width / 2, bottom, track["y1"]))
                self.cell.add(rect(METAL4, at - width / 2, bottom, at + width / 2, track["y1"]))
                self.via_array(VIA3, at - width / 2, track["y0"], at + width / 2, track["y1"])
                track["x0"] = min(track["x0"], at - width / 2 - 0.3)
                track["x1"] = max(track["x1"], at + width / 2 + 0.3)
                self.cell.add(rect(METAL3, at - width / 2, bottom, at + width / 2, bottom + 0.8))
                self.via_array(VIA3, at - width / 2, bottom, at + width / 2, bottom + 0.8)
            self.labels.append((port, (x, bottom + 0.4)))

    def stack(self, low, high):
        """metal3 up to metal5 over the box low, with metal5 stretched over high"""
        shapes = [rect(METAL4, *low), rect(METAL5, *high)]
        cut_array(shapes, VIA3, low, 0.19, 0.96, 0.06)
        cut_array(shapes, VIA4, low, 0.19, 0.96, 0.06)
        return shapes

    def pads(self):
        """via stacks and topmetal1 pins of the low-impedance nets; returns the metal4 it takes"""
        shapes, metal4, metal5, plates = [], [], [], {}

        # output devices: a stack over each stretch of track that a sheet reaches
        for channel in self.channels:
            reach = {}
            for net, low, high, _, pad in channel["sheets"]:
                if pad and net in PAD_NETS:
                    a, b = reach.get(net, (low, high))
                    reach[net] = (min(a, low), max(b, high))
            for net, (low, high) in reach.items():
                track = channel["primary"][net]
                box = (snap(low - 0.5), track["y0"], snap(high + 0.5), track["y1"])
                track["x0"], track["x1"] = min(track["x0"], box[0]), max(track["x1"], box[2])
                shapes += self.stack(box, box)
                metal4.append(box)
                metal5.append((net, box))
                plates.setdefault(net, []).append(box)

        # the stretches of one net, highest first, joined by a bar of topmetal1 at the end of the
        # lower stretch that faces the upper one
        for net, stretches in plates.items():
            stretches.sort(key=lambda b: -b[1])
            bars = [[b[0] - 0.45, b[1] - 0.45, b[2] + 0.45, b[3] + 0.45] for b in stretches]
            for upper, lower in zip(bars, bars[1:]):
                if (upper[0] + upper[2]) < (lower[0] + lower[2]):
                    x0, x1 = lower[0], lower[0] + 8.0
                else:
                    x0, x1 = lower[2] - 8.0, lower[2]
                upper[0], upper[2] = min(upper[0], x0), max(upper[2], x1)
                bars.append([x0, lower[1], x1, upper[3]])
            for box, bar in zip(stretches, bars):
                cut_array(shapes, TOPVIA1, box, 0.42, 1.0, 0.1)
            shapes += [rect(TOPMETAL1, *bar) for bar in bars]
            pin = bars[len(stretches) - 1]
            self.pins.append((net, (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2))

        # input pair: each net's topmetal1 band lies over the buses of one row; a bus in the other row
        # climbs to metal5 over half its width and crosses to the band, the other half left to the
        # bus of the other net in the same column
        if self.buses:
            rows = sorted({row for _, _, row in self.buses})
            nets = sorted({net for net, _, _ in self.buses}, key=lambda n: n not in LEFT_NETS)
            if len(rows) != 2 or len(nets) != 2:
                raise SystemExit(f"gate buses of {nets} in rows {rows}: two nets in two rows expected")
            home = dict(zip(nets, rows))
            bands = {}
            for net in nets:
                boxes_in_row = [box for _, box, row in self.buses if row == home[net]]
                bands[net] = (min(b[0] for b in boxes_in_row), min(b[1] for b in boxes_in_row),
                              max(b[2] for b in boxes_in_row), max(b[3] for b in boxes_in_row))
            for net, box, row in self.buses:
                band = bands[net]
                if row == home[net]:
                    low = high = box
                    landing = box
                else:
                    middle = (box[0] + box[2]) / 2
                    low = (box[0], box[1], snap(middle - 0.3), box[3]) if row < home[net] else \
                        (snap(middle + 0.3), box[1], box[2], box[3])
                    high = (low[0], min(low[1], band[1]), low[2], max(low[3], band[3]))
                    landing = (low[0], band[1], low[2], band[3])
                shapes += self.stack(low, high)
                cut_array(shapes, TOPVIA1, landing, 0.42, 1.0, 0.45)
                metal4.append(low)
                metal5.append((net, high))
            for net, band in bands.items():
                shapes.append(rect(TOPMETAL1, *band))
                side = -12.0 if net in LEFT_NETS else 12.0
                self.pins.append((net, (band[0] + band[2]) / 2 + side, (band[1] + band[3]) / 2))

        # metal5 of two nets must not meet
        for index, (net, a) in enumerate(metal5):
            for other, b in metal5[index + 1:]:
                if net != other and a[0] < b[2] + 0.3 and b[0] < a[2] + 0.3 and a[1] < b[3] + 0.3 and b[1] < a[3] + 0.3:
                    raise SystemExit(f"metal5 of {net} at {a} meets metal5 of {other} at {b}")
        for shape in shapes:
            self.cell.add(shape)
        return metal4

    def grid(self):
        """topmetal1 stripes over the supply tracks with via stacks wherever metal4 and metal5 are free,
        joined by vertical stripes at both edges, with the supply pins on them"""
        def taken(layer, clearance):
            found = []
            for polygon in self.cell.get_polygons(layer=layer[0], datatype=layer[1]):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append((x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance))
            # blocked on either side, so that the grid stays symmetric about the axis
            return found + [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in found]

        # free spans end on a 10 nm grid, so that every cut array is centred on the 5 nm grid
        def free(blocked, low, high, y0, y1):
            spans = subtract([(low, high)], [(b[0], b[2]) for b in blocked if b[1] < y1 and b[3] > y0])
            return [(math.ceil(a * 100 - 1e-6) / 100, math.floor(b * 100 + 1e-6) / 100) for a, b in spans]

        # stripes keep well clear of other topmetal1, so that the two input pins see alike supply coupling,
        # and stay off the metal5 of other nets, which the input pair's gates cross on
        wide = taken(TOPMETAL1, 6.0) + taken(MIM, 0.6) + taken(METAL5, 1.0)
        metal5 = taken(METAL5, 0.6)
        metal4 = taken(METAL4, 0.6)
        shapes = []

        # vertical stripes beside the units
        edge = max(max(abs(p.x + p.unit.bbox[0]), abs(p.x + p.unit.bbox[2])) for p in self.placed)
        inner = snap(edge + 1.7)
        columns = {"vdd": (inner, snap(inner + EDGE_STRIPE))}
        columns["vss"] = (snap(columns["vdd"][1] + TM1_SPACE), snap(columns["vdd"][1] + TM1_SPACE + EDGE_STRIPE))

        # one stripe over each wide supply track, as tall as its channel and the topmetal1 around allow;
        # two stripes in one channel share it, and stripes of neighbouring channels keep their space
        stripes = []
        for channel in self.channels:
            top, bottom = max(t["y1"] for t in channel["tracks"]), min(t["y0"] for t in channel["tracks"])
            found = sorted(((net, track["y0"], track["y1"]) for net, track in channel["primary"].items()
                            if net in SUPPLIES), key=lambda s: s[1])
            for index, (net, y0, y1) in enumerate(found):
                low = bottom if index == 0 else snap((found[index - 1][2] + y0 + TM1_SPACE) / 2)
                high = top if index == len(found) - 1 else snap((y1 + found[index + 1][1] - TM1_SPACE) / 2)
                stripes.append([net, max(y0, low), min(y1, high), low, high])
        stripes.sort(key=lambda s: s[3])
        for lower, upper in zip(stripes, stripes[1:]):
            if upper[3] - lower[4] < TM1_SPACE:
                middle = (lower[4] + upper[3]) / 2
                lower[4], upper[3] = max(lower[2], snap(middle - TM1_SPACE / 2)), min(upper[1], snap(middle + TM1_SPACE / 2))
        for stripe in stripes:
            net, y0, y1, low, high = stripe
            end = columns[net][1] if net == "vdd" else inner - TM1_SPACE
            for b in wide:
                if b[0] < end and b[2] > -end and not (b[1] < y1 and b[3] > y0):
                    if b[1] >= y1:
                        high = min(high, b[1])
                    elif b[3] <= y0:
                        low = max(low, b[3])
            low, high = math.ceil(low * 100 - 1e-6) / 100, math.floor(high * 100 + 1e-6) / 100
            if high - low >= 30.0:
                raise SystemExit(f"{net} stripe from {low} to {high} would need slits")
            stripe[3:] = [low, high, end]

        reach = inner - 0.6
        for net, y0, y1, low, high, end in stripes:
            ends = columns[net][1]
            plates = [(a, b) for a, b in free(wide, -ends, ends, y0, y1) if b - a >= 3.0]
            shapes.extend(rect(TOPMETAL1, a, y0, b, y1) for a, b in plates)
            shapes.extend(rect(TOPMETAL1, a, low, b, high) for a, b in free(wide, -end, end, low, high) if b - a >= 3.0)
            for a, b in free(metal5, -reach, reach, y0, y1):
                if b - a < 1.0:
                    continue
                shapes.append(rect(METAL5, a, y0, b, y1))
                for left, right in plates:
                    if min(b, right) - max(a, left) >= 1.3:
                        cut_array(shapes, TOPVIA1, (max(a, left), y0, min(b, right), y1), 0.42, 0.84, 0.42)

                # stacks on the left half, mirrored
                for p, q in free(metal4, a, min(b, -0.3), y0, y1):
                    x = p
                    while x + 0.8 <= q:
                        for box in ((x, y0, min(x + STACK, q), y1), (-min(x + STACK, q), y0, -x, y1)):
                            shapes.append(rect(METAL4, *box))
                            cut_array(shapes, VIA3, box, 0.19, 0.48, 0.06)
                            cut_array(shapes, VIA4, box, 0.19, 0.48, 0.06)
                        x += STACK_PITCH

        # the vdd column parts where a vss stripe crosses to its own column, and the parts meet again on
        # metal5 under the crossing
        low = min(s[3] for s in stripes if s[0] == "vdd")
        high = max(s[4] for s in stripes if s[0] == "vdd")
        crossings = sorted((snap(y0 - TM1_SPACE), snap(y1 + TM1_SPACE)) for net, y0, y1, *_ in stripes
                           if net == "vss" and low < y0 and y1 < high)
        pieces = subtract([(low, high)], crossings)
        if any(b - a < TM1_SPACE for a, b in pieces):
            raise SystemExit(f"vdd column pieces {pieces}: too short for topmetal1")
        spans = {"vdd": pieces, "vss": [(min(s[1] for s in stripes if s[0] == "vss"),
                                         max(s[2] for s in stripes if s[0] == "vss"))]}
        for side in (-1, 1):
            for net, (a, b) in columns.items():
                x0, x1 = sorted((side * a, side * b))
                shapes.extend(rect(TOPMETAL1, x0, y0, x1, y1) for y0, y1 in spans[net])
                # a pin where each stripe meets its column, as the level above straps the columns
                self.pins.extend((net, (x0 + x1) / 2, (s[1] + s[2]) / 2) for s in stripes if s[0] == net)
            x0, x1 = sorted((side * columns["vdd"][0], side * columns["vdd"][1]))
            for (start, below), (above, stop) in zip(pieces, pieces[1:]):
                bottom, top = max(snap(below - 2.1), start), min(snap(above + 2.1), stop)
                shapes.append(rect(METAL5, x0, bottom, x1, top))
                cut_array(shapes, TOPVIA1, (x0, bottom, x1, below), 0.42, 0.84, 0.42)
                cut_array(shapes, TOPVIA1, (x0, above, x1, top), 0.42, 0.84, 0.42)

        for shape in shapes:
            self.cell.add(shape)

    def via_array(self, layer, x0, y0, x1, y1, pitch=0.48):
        nx = max(1, int((x1 - x0 - 0.29) // pitch) + 1)
        ny = max(1, int((y1 - y0 - 0.29) // pitch) + 1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for i in range(nx):
            for j in range(ny):
                self.cell.add(square(layer, cx + (i - (nx - 1) / 2) * pitch, cy + (j - (ny - 1) / 2) * pitch))

    def draw(self):
        for placed in self.placed:
            unit = placed.unit
            for shape in unit.shapes:
                self.cell.add(shape.copy().translate(placed.x, placed.y))
            for cell, x, y, *flags in unit.references:
                flipped = any(flags)
                self.cell.add(gdstk.Reference(cell, (snap(placed.x + x), snap(placed.y + y)),
                                              rotation=math.pi if flipped else 0, x_reflection=flipped))
        for channel in self.channels:
            for track in channel["tracks"]:
                self.cell.add(rect(METAL3, track["x0"], track["y0"], track["x1"], track["y1"]))

            # a sheet joins the straps of a finger group, with a via array where it meets its track
            for net, low, high, y, _ in channel["sheets"]:
                track = channel["primary"][net]
                y0, y1 = track["y0"], track["y1"]
                box = (low - 0.15, y0, high + 0.15, y1)
                bottom, top = (y, y1) if channel["rising"] else (y0, y)
                self.cell.add(rect(METAL2, low - 0.15, bottom, high + 0.15, top))
                shapes = []
                cut_array(shapes, VIA2, box, 0.19, 0.48, 0.06)
                for shape in shapes:
                    self.cell.add(shape)
            for x, y, net in channel["straps"]:
                track = channel["primary"][net]
                y0, y1 = track["y0"], track["y1"]
                if channel["rising"]:
                    self.cell.add(rect(METAL2, x - 0.15, y, x + 0.15, y1))
                else:
                    self.cell.add(rect(METAL2, x - 0.15, y0, x + 0.15, y))
                if any(n == net and low <= x <= high for n, low, high, *_ in channel["sheets"]):
                    continue
                for yv in via_rows(y0 - 0.1, y1 + 0.1, 0.45):
                    self.cell.add(square(VIA2, x, yv))
        self.nwells()
        self.grid()
        self.probes = {}
        for channel in self.channels:
            for net, track in channel["primary"].items():
                self.probes.setdefault(net, {"layer": list(METAL3), "x": snap((track["x0"] + track["x1"]) / 2),
                                             "y": snap((track["y0"] + track["y1"]) / 2)})
        for text, (x, y) in self.labels:
            self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
        for text, x, y in self.pins:
            self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TOPMETAL1_TEXT[0], texttype=TOPMETAL1_TEXT[1]))
            self.probes.setdefault(text, {"layer": list(TOPMETAL1), "x": snap(x), "y": snap(y)})


def assemble(name, ports, devices, floorplan, split, partners):
    pcells = PCells()
    for attempt in range(2):
        parts = Parts(devices, split, partners)
        rows = []
        for left, centre, *pivot in floorplan:
            left = [item for entry in left for item in parts.expand(entry)]
            centre = [item for entry in centre for item in parts.expand(entry)]
            images = [parts.mirror(item) for item in left]
            rows.append([row_units(pcells, parts, items) for items in (left, centre, images)] + pivot)
        leftover = parts.leftovers()
        if leftover:
            raise SystemExit(f"{name}: not in the floorplan: {' '.join(leftover)}")
        if attempt == 0:
            pcells.build(os.path.join(BUILD, "layout"))

    layout = Layout(name)
    top = 0.0
    for left, centre, images, *pivot in rows:
        if len(left) != len(images):
            raise SystemExit(f"{name}: a row and its mirror image differ in units")
        right = [mirror_unit(unit) for unit in images]
        for unit, image in zip(left, right):
            if abs((unit.bbox[2] - unit.bbox[0]) - (image.bbox[2] - image.bbox[0])) > 1e-6:
                raise SystemExit(f"{name}: {unit.name} and {image.name} differ in size")
        placed = layout.add_row(left, centre, right, *pivot)
        if placed:
            top = layout.place_row(*placed, top)
    layout.trunks(ports)
    layout.draw()
    library = gdstk.Library(name + "_lib", unit=1e-6, precision=1e-9)
    library.add(layout.cell, *layout.cell.dependencies(True))
    return library, layout


# floorplan of the core: the p half left of the axis, the n half its mirror image, signal flowing down

# tails whose drains leave downwards, to meet the sources of their pair in the same channel
FLIPPED = {"x1.xmt", "x4.xmt"}

# devices drawn at each other's mirror image
PARTNERS = {
    "x1.xm1a": "x1.xm2a", "x1.xm1b": "x1.xm2b", "x1.xm3": "x1.xm4",
    "x1.xrd3": "x1.xrd4", "x1.xrb1p": "x1.xrb1n", "x1.xrc3": "x1.xrc4",
    "x1.xcc3a": "x1.xcc4a", "x1.xcc3b": "x1.xcc4b",
    "x2.xm5": "x2.xm6", "x2.xrd5": "x2.xrd6", "x2.xm7": "x2.xm8", "x2.xrz7": "x2.xrz8",
    "x2.xcz7": "x2.xcz8", "x2.xrb2p": "x2.xrb2n", "x2.xccm1": "x2.xccm3",
    "x3.xmnp": "x3.xmnn", "x3.xm9n": "x3.xm9p", "x3.xm11n": "x3.xm11p", "x3.xmpp": "x3.xmpn",
    "x3.xm13p": "x3.xm13n", "x3.xmr1": "x3.xmr3", "x3.xmr2": "x3.xmr4",
    "x4.xrsp": "x4.xrsn", "x4.xcsp": "x4.xcsn",
}

# parts of each split device; a device of its own split across the axis needs an even count
SPLIT = {
    "x1.xmt": 16,
    "x1.xm1a": 2, "x1.xm1b": 2, "x1.xm2a": 2, "x1.xm2b": 2,
    "x1.xm3": 4, "x1.xm4": 4, "x2.xm5": 2, "x2.xm6": 2,
    "x2.xmnb": 3,
    "x3.xmnp": 4, "x3.xmnn": 4,
    "x3.xmpp": 2, "x3.xmpn": 2,
    "x4.xm1": 4, "x4.xm2": 4,
    "xmbd": 2, "xmb1": 2, "xmb2": 2, "xmb4": 2, "x1.xmpd": 2, "x4.xmpb": 2, "x4.xmt": 2,
    "x3.xmpd": 2, "x3.xmpr": 2, "x3.xmnm": 2, "x3.xmi": 2, "x3.xmk": 2, "x4.xm3": 2, "x4.xm4": 2,
}

# each row: the left half from its outer edge to the axis, a group centred on the axis, and the
# unit of that group to centre exactly, where it is not the group as a whole;
# the right half is the mirror image of the left, every device replaced by its partner

# input pair, ABAB over BABA in halves of each unit, the tail outside on both sides
PAIR_UPPER = (["x1.xmt[0:4]", "tap>", "dummy:x1.xm1a:4", "x1.xm1a[0]", "x1.xm2a[1]"], [])
PAIR_LOWER = (["x1.xmt[4:8]", "tap>", "dummy:x1.xm1a:4", "x1.xm2b[0]", "x1.xm1b[1]"], [])

# stage 1 loads ABAB over BABA, the stage 2 transconductors crossed between the rows
LOADS_UPPER = (["x2.xmnb[0]", "dummy:x1.xm3:2", "x2.xm5[0]", "x1.xm3[0]", "x1.xm4[2]"], [])
LOADS_LOWER = (["dummy:x1.xm3:2", "x2.xm6[1]", "x1.xm4[3]", "x1.xm3[1]"], [])

CAPACITORS = (["x2.xcz7", "x1.xcc3a", "x1.xcc3b", "x2.xccm1"], ["x2.xccm2"])

# matched resistors, each with a dummy strip on both sides, the stage 2 load across the axis,
# and the sense resistors of the common-mode loops nearest the axis, to keep their middle nodes short
RESISTORS = (["dummy:x1.xrd3", "x1.xrd3", "dummy:x1.xrd3", "dummy:x2.xrd5", "x2.xrd5", "dummy:x2.xrd5",
              "dummy:x1.xrb1p", "x1.xrb1p", "dummy:x1.xrb1p", "dummy:x2.xrz7", "x2.xrz7", "dummy:x2.xrz7",
              "dummy:x1.xrc3", "x1.xrc3", "dummy:x1.xrc3", "dummy:x4.xrsp", "x4.xrsp", "dummy:x4.xrsp",
              "dummy:x2.xrb2p", "x2.xrb2p", "dummy:x2.xrb2p"],
             ["x2.xr2"])

# bias mirrors, stage 2 loads, stage 3 crossed mirrors, the cmfb pair ABBA across the axis about
# the capacitor on its output
PMOS = (["xmbd[0]", "xmb1[0]", "xmb2[0]", "xmb4[0]", "x1.xmpd[0]", "x4.xmpb[0]", "x3.xmpd[0]", "x3.xmpr[0]",
         "x2.xm7", "dummy:x3.xmpp:2", "x3.xmpp[0]", "x3.xm11n", "x3.xmpp[1]", "dummy:x3.xmpp:2", "x3.xm13p",
         "x4.xmt[0]", "dummy:x4.xm1:2", "x4.xm1[0]", "x4.xm2[0]", "x4.xm2[1]", "x4.xm1[1]"], ["x4.xcc"])

# output nmos with the replica fingers inside, the cmfb mirror across the axis
OUTPUT = (["x4.xcsp", "x3.xmnp[0]", "x3.xmr1", "x3.xmnp[1]", "x3.xmnp[2]", "x3.xmr2", "x3.xmnp[3]", "x3.xm9n",
           "x3.xmnm[0]", "x3.xmi[0]", "x3.xmk[0]", "x4.xm3[0]", "x4.xm4[0]"], [])

# devices of their own that cannot be split in two, about the vq capacitor on the axis; the stage 2
# common-mode amplifier is kept together, because wiring on its mirror and tail nodes costs that
# loop its phase margin
SINGLES = ([], ["x2.xmsd", "x2.xmsp", "x2.xmct", "x2.xmca", "x2.xmcb", "x2.xmpa", "x2.xmpb",
                "x1.xmnb", "x1.xmnm", "x2.xmnb[1]", "x3.xmns", "x4.xmb", "x4.xmbm", "x3.xrq", "x3.xcq",
                "x3.xrs", "x3.xmps", "x2.xmsu"], "x3.xcq")

FLOORPLAN = [PAIR_UPPER, PAIR_LOWER, CAPACITORS, LOADS_UPPER, LOADS_LOWER, RESISTORS, PMOS, OUTPUT, SINGLES]


def main():
    circuits = os.path.join(ROOT, "circuits")
    paths = [os.path.join(circuits, name) for name in sorted(os.listdir(circuits)) if name.endswith(".sp")]
    ports, devices = flatten(read_subcircuits(paths), "tisal_core")
    library, layout = assemble("tisal_core", ports, devices, FLOORPLAN, SPLIT, PARTNERS)
    folder = os.path.join(BUILD, "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "tisal_core.gds")
    library.write_gds(path)
    # one point on a metal3 track of each routed net, and the outline of each placed unit, so that
    # later scripts can name the nets and devices of the gds
    units = [{"name": p.unit.name, "kind": p.unit.kind,
              "box": [round(p.x + p.unit.bbox[0], 3), round(p.y + p.unit.bbox[1], 3),
                      round(p.x + p.unit.bbox[2], 3), round(p.y + p.unit.bbox[3], 3)]} for p in layout.placed]
    with open(os.path.join(folder, "tisal_core.nets.json"), "w") as handle:
        json.dump({"nets": layout.probes, "units": units}, handle, indent=1, sort_keys=True)
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"{path}: {len(devices)} devices, {len(layout.placed)} units, "
          f"{x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
