import argparse
import hashlib
import json
import os
import sys
import time
from collections import defaultdict

import gdstk
import numpy as np
import scipy.sparse as sparse
from scipy.sparse import csgraph
from scipy.sparse import linalg

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tisal_core import ROOT, flatten, read_subcircuits  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "tisal_core.gds")
NETS = os.path.join(ROOT, "build", "gds", "tisal_core.nets.json")
DRIVE = os.path.join(ROOT, "build", "routes", "drive.json")
TECH = os.path.join("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
TOP = "tisal_core"

# conducting layers: gds layer, plane of the magic extraction deck
METALS = {"Metal1": (8, "metal1"), "Metal2": (10, "metal2"), "Metal3": (30, "metal3"), "Metal4": (50, "metal4"),
          "Metal5": (67, "metal5"), "TopMetal1": (126, "metal6"), "TopMetal2": (134, "metal7")}

# cuts: gds layer, contact type of the deck, the metals they join
VIAS = {"Via1": (19, "via1", "Metal1", "Metal2"), "Via2": (29, "via2", "Metal2", "Metal3"),
        "Via3": (49, "via3", "Metal3", "Metal4"), "Via4": (66, "via4", "Metal4", "Metal5"),
        "TopVia1": (125, "via5", "Metal5", "TopMetal1"), "TopVia2": (133, "via6", "TopMetal1", "TopMetal2")}
CONTACTS = {"diffusion": "alldiffcont", "poly": "pc"}

CUT_BETWEEN = {frozenset((lower, upper)): via for via, (_, _, lower, upper) in VIAS.items()}

ACTIV, GATPOLY, CONT, POLYRES, MIM = 1, 5, 6, 128, 36
TEXT_TYPES = (25, 2)
RAILS = ("vdd", "vss")

# listed routes: net, terminal role, devices, budget of the whole path in ohms
INPUT_PAIR = ("x1.xm1a", "x1.xm1b", "x1.xm2a", "x1.xm2b")
ROUTES = [("inp", "gate", INPUT_PAIR, 3.0), ("inn", "gate", INPUT_PAIR, 3.0),
          ("outp", "drain", ("x3.xmnp", "x3.xmpp"), 3.0), ("outn", "drain", ("x3.xmnn", "x3.xmpn"), 3.0),
          ("vsop", "source", ("x3.xmnp",), 1.0), ("vson", "source", ("x3.xmnn",), 1.0)]

# mesh: cells at most ASPECT times longer than wide and at most LONGEST on a side
ASPECT = 2.0
LONGEST = 2.0
THINNEST = 0.1
EPS = 1e-4
BATCH = 192
MIRROR_LIMIT = 1e-3
CARRYING = ("source", "drain", "end")
Z_SHARE = 0.1


class RouteError(Exception):
    pass


# kit values

def read_tech(path):
    if not os.path.isfile(path):
        raise RouteError(f"{path}: Magic tech file not found")
    wanted = {("resist", plane) for _, plane in METALS.values()}
    wanted |= {("contact", name) for _, name, *_ in VIAS.values()} | {("contact", name) for name in CONTACTS.values()}
    found = {}
    inside, typical = False, True
    for number, raw in enumerate(open(path), 1):
        tokens = raw.split("#")[0].split()
        if not tokens:
            continue
        if not inside:
            inside = tokens == ["extract"]
            continue
        if tokens == ["end"]:
            break
        if tokens[0] == "variants":
            names = "".join(tokens[1:])
            typical = names == "*" or "()" in names.split(",")
            continue
        if not typical or tokens[0] not in ("resist", "contact") or len(tokens) < 3:
            continue
        key = (tokens[0], tokens[1].rsplit("/", 1)[-1] if tokens[0] == "resist" else tokens[1])
        if key not in wanted:
            continue
        try:
            value = float(tokens[2]) / 1000
        except ValueError:
            raise RouteError(f"{path}:{number}: unreadable {tokens[0]} value {tokens[2]!r}") from None
        if key in found and found[key] != value:
            raise RouteError(f"{path}:{number}: {key[1]} given twice for the typical corner")
        found[key] = value
    if not inside:
        raise RouteError(f"{path}: no extract section")
    missing = sorted(name for _, name in wanted - set(found))
    if missing:
        raise RouteError(f"{path}: no typical value for {', '.join(missing)}")
    return {"sheet": {metal: found[("resist", plane)] for metal, (_, plane) in METALS.items()},
            "cut": {via: found[("contact", name)] for via, (_, name, *_) in VIAS.items()},
            "contact": {kind: found[("contact", name)] for kind, name in CONTACTS.items()}}


# geometry

def read_gds(path, top=None):
    if not os.path.isfile(path):
        raise RouteError(f"{path}: GDS not found")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise RouteError(f"{path}: unreadable GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if top is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise RouteError(f"{path}: {len(tops)} top cells, expected one")
        return tops[0]
    if top not in cells:
        raise RouteError(f"{path}: no cell {top}")
    return cells[top]


def shapes(cell, layer, datatype=0):
    return cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None, layer=layer, datatype=datatype)


def decompose(points, where):
    """rectangles covering a rectilinear polygon, in slabs along y, slabs of equal span merged"""
    points = np.round(points, 4)
    following = np.roll(points, -1, axis=0)
    vertical = points[:, 0] == following[:, 0]
    horizontal = points[:, 1] == following[:, 1]
    if not np.all(vertical | horizontal):
        corner = points[~(vertical | horizontal)][0]
        raise RouteError(f"{where}: edge off the axes at ({corner[0]:g}, {corner[1]:g})")
    xs = points[vertical, 0]
    low = np.minimum(points[vertical, 1], following[vertical, 1])
    high = np.maximum(points[vertical, 1], following[vertical, 1])
    turn = np.sign(following[vertical, 1] - points[vertical, 1])
    levels = np.unique(points[:, 1])
    rectangles, open_spans = [], {}
    for bottom, top in zip(levels[:-1], levels[1:]):
        crossing = (low <= bottom) & (high >= top) & (turn != 0)
        order = np.argsort(xs[crossing], kind="stable")
        edges, winding = xs[crossing][order], np.cumsum(turn[crossing][order])
        spans, start = [], None
        for index in range(len(edges) - 1):
            if winding[index] != 0 and start is None:
                start = edges[index]
            if winding[index] == 0 and start is not None:
                spans.append((start, edges[index]))
                start = None
        if start is not None:
            spans.append((start, edges[-1]))
        current = {}
        for x0, x1 in spans:
            if x1 - x0 <= EPS:
                continue
            if (x0, x1) in open_spans:
                rectangles[open_spans[(x0, x1)]][3] = top
                current[(x0, x1)] = open_spans[(x0, x1)]
            else:
                current[(x0, x1)] = len(rectangles)
                rectangles.append([x0, bottom, x1, top])
        open_spans = current
    return rectangles


class Plane:
    """the merged shapes of one layer, cut into rectangles, with a point lookup"""

    def __init__(self, name, polygons):
        self.name = name
        self.polygons = gdstk.boolean(polygons, [], "or", precision=1e-4) if polygons else []
        rectangles, owner = [], []
        for index, polygon in enumerate(self.polygons):
            for box in decompose(polygon.points, name):
                rectangles.append(box)
                owner.append(index)
        self.boxes = np.array(rectangles, dtype=float).reshape(-1, 4)
        self.owner = np.array(owner, dtype=int)

    def locate(self, points):
        """index of the rectangle under each point, -1 where there is none"""
        points = np.asarray(points, dtype=float).reshape(-1, 2)
        found = np.full(len(points), -1)
        order = np.argsort(points[:, 0])
        xs = points[order, 0]
        for index, (x0, y0, x1, y1) in enumerate(self.boxes):
            first, last = np.searchsorted(xs, x0 - EPS, "left"), np.searchsorted(xs, x1 + EPS, "right")
            if first == last:
                continue
            candidates = order[first:last]
            hit = candidates[(points[candidates, 1] >= y0 - EPS) & (points[candidates, 1] <= y1 + EPS)]
            hit = hit[found[hit] < 0]
            found[hit] = index
        return found

    def inner_points(self, polygons):
        """one point inside each of the given shapes"""
        points = []
        for polygon in polygons:
            for x0, y0, x1, y1 in decompose(polygon.points, self.name):
                points.append(((x0 + x1) / 2, (y0 + y1) / 2))
        return np.array(points, dtype=float).reshape(-1, 2)

    def touched(self, others):
        """polygons of this plane that overlap any of the other shapes"""
        if not self.polygons or not others:
            return set()
        common = gdstk.boolean(self.polygons, others, "and", precision=1e-4)
        hits = self.locate(self.inner_points(common))
        return set(self.owner[hits[hits >= 0]].tolist())


class Mesh(Plane):
    """a metal plane as cells of a finite-volume mesh, numbered from first"""

    def __init__(self, name, polygons, sheet, first):
        super().__init__(name, polygons)
        self.sheet = sheet
        width = self.boxes[:, 2] - self.boxes[:, 0]
        height = self.boxes[:, 3] - self.boxes[:, 1]
        along_x = np.minimum(ASPECT * np.maximum(height, THINNEST), LONGEST)
        along_y = np.minimum(ASPECT * np.maximum(width, THINNEST), LONGEST)
        self.nx = np.maximum(1, np.ceil(width / along_x - 1e-9)).astype(int)
        self.ny = np.maximum(1, np.ceil(height / along_y - 1e-9)).astype(int)
        self.dx, self.dy = width / self.nx, height / self.ny
        counts = self.nx * self.ny
        self.base = first + np.concatenate([[0], np.cumsum(counts)[:-1]]).astype(int)
        self.count = int(counts.sum())
        self.first = first
        self.links = self.inner_links() + self.joint_links()

    def cell(self, box, i, j):
        return self.base[box] + i * self.ny[box] + j

    def column(self, box, x):
        return np.clip(((x - self.boxes[box, 0]) // self.dx[box]).astype(int), 0, self.nx[box] - 1)

    def row(self, box, y):
        return np.clip(((y - self.boxes[box, 1]) // self.dy[box]).astype(int), 0, self.ny[box] - 1)

    def inner_links(self):
        links = []
        for box in range(len(self.boxes)):
            nx, ny, dx, dy = self.nx[box], self.ny[box], self.dx[box], self.dy[box]
            grid = self.base[box] + np.arange(nx * ny).reshape(nx, ny)
            if nx > 1:
                a, b = grid[:-1, :].ravel(), grid[1:, :].ravel()
                links.append((a, b, np.full(len(a), dy / dx / self.sheet)))
            if ny > 1:
                a, b = grid[:, :-1].ravel(), grid[:, 1:].ravel()
                links.append((a, b, np.full(len(a), dx / dy / self.sheet)))
        return links

    def joint_links(self):
        """conductances across the shared edge of rectangles one above the other"""
        bottoms = defaultdict(list)
        for box, (owner, y0) in enumerate(zip(self.owner, self.boxes[:, 1])):
            bottoms[(owner, y0)].append(box)
        links = []
        for lower, (owner, y1) in enumerate(zip(self.owner, self.boxes[:, 3])):
            for upper in bottoms.get((owner, y1), []):
                low = max(self.boxes[lower, 0], self.boxes[upper, 0])
                high = min(self.boxes[lower, 2], self.boxes[upper, 2])
                if high - low <= EPS:
                    continue
                cuts = [low, high]
                for box in (lower, upper):
                    grid = self.boxes[box, 0] + self.dx[box] * np.arange(1, self.nx[box])
                    cuts.extend(grid[(grid > low + EPS) & (grid < high - EPS)])
                cuts = np.unique(cuts)
                middle, length = (cuts[:-1] + cuts[1:]) / 2, np.diff(cuts)
                keep = length > EPS
                middle, length = middle[keep], length[keep]
                a = self.cell(lower, self.column(lower, middle), self.ny[lower] - 1)
                b = self.cell(upper, self.column(upper, middle), 0)
                distance = (self.dy[lower] + self.dy[upper]) / 2
                links.append((a, b, length / distance / self.sheet))
        return links

    def nodes(self, points):
        """mesh cell under each point, -1 where there is no metal"""
        points = np.asarray(points, dtype=float).reshape(-1, 2)
        boxes = self.locate(points)
        found = np.full(len(points), -1)
        hit = boxes >= 0
        box = boxes[hit]
        found[hit] = self.cell(box, self.column(box, points[hit, 0]), self.row(box, points[hit, 1]))
        return found


def centres(polygons):
    boxes = np.array([polygon.bounding_box() for polygon in polygons], dtype=float).reshape(-1, 2, 2)
    return boxes.mean(axis=1)


# netlist

def read_netlist(paths, top):
    for path in paths:
        if not os.path.isfile(path):
            raise RouteError(f"{path}: netlist not found")
    try:
        subcircuits = read_subcircuits(paths)
        if top not in subcircuits:
            raise RouteError(f"no subcircuit {top} in {' '.join(paths)}")
        ports, devices = flatten(subcircuits, top)
    except SystemExit as error:
        raise RouteError(f"netlist: {error}") from None
    blocks = {}
    for tokens in subcircuits[top][1]:
        positional = [t for t in tokens if "=" not in t]
        if positional[-1] in subcircuits:
            blocks[positional[0].lower()] = positional[-1]
    blocks[""] = top
    return ports, {device.name: device for device in devices}, blocks


def read_nets(path):
    if not os.path.isfile(path):
        raise RouteError(f"{path}: net probes not found")
    try:
        data = json.load(open(path))
        probes = {net: (int(probe["layer"][0]), int(probe["layer"][1]), float(probe["x"]), float(probe["y"]))
                  for net, probe in data["nets"].items()}
        units = [(unit["name"], unit["kind"], tuple(float(v) for v in unit["box"])) for unit in data["units"]]
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise RouteError(f"{path}: unreadable ({error!r})") from None
    if not probes:
        raise RouteError(f"{path}: no nets")
    return probes, units


# extraction

class Extraction:
    def __init__(self, cell, tech):
        self.cell = cell
        self.metals = {}
        first = 0
        for name, (layer, _) in METALS.items():
            self.metals[name] = Mesh(name, shapes(cell, layer), tech["sheet"][name], first)
            first += self.metals[name].count
        if first == 0:
            raise RouteError("no metal in the GDS")
        self.size = first
        self.layers = np.empty(first, dtype=object)
        for name, mesh in self.metals.items():
            self.layers[mesh.first:mesh.first + mesh.count] = name
        links = [link for mesh in self.metals.values() for link in mesh.links]
        for name, (layer, _, lower, upper) in VIAS.items():
            cuts = shapes(cell, layer)
            if not cuts:
                continue
            points = centres(cuts)
            a, b = self.metals[lower].nodes(points), self.metals[upper].nodes(points)
            landed = (a >= 0) & (b >= 0)
            links.append((a[landed], b[landed], np.full(int(landed.sum()), 1.0 / tech["cut"][name])))
        rows = np.concatenate([a for a, _, _ in links] + [np.zeros(0, int)])
        cols = np.concatenate([b for _, b, _ in links] + [np.zeros(0, int)])
        values = np.concatenate([g for _, _, g in links] + [np.zeros(0)])
        adjacency = sparse.coo_matrix((values, (rows, cols)), shape=(self.size, self.size)).tocsr()
        self.adjacency = (adjacency + adjacency.T).tocsr()
        _, self.component = csgraph.connected_components(self.adjacency, directed=False)
        self.nets, self.pins, self.terminals = {}, defaultdict(list), defaultdict(list)

    def between(self, first, second):
        """effective resistance between two (metal, point) places"""
        a, b = (self.node(metal, point, metal) for metal, point in (first, second))
        if self.component[a] != self.component[b]:
            raise RouteError("the two places are not connected")
        return float(Network(self, self.component[a]).resistance([a], [b])[0])

    def node(self, metal, point, what):
        node = self.metals[metal].nodes([point])[0]
        if node < 0:
            raise RouteError(f"{what} at ({point[0]:g}, {point[1]:g}) is on no {metal} shape")
        return int(node)

    def metal_of(self, layer, what):
        for name, (number, _) in METALS.items():
            if number == layer:
                return name
        raise RouteError(f"{what} is on layer {layer}, which is no metal")

    def name_nets(self, probes):
        for net, (layer, datatype, x, y) in sorted(probes.items()):
            what = f"probe of net {net}"
            if datatype != 0:
                raise RouteError(f"{what} is on {layer}/{datatype}, not a drawing layer")
            self.nets[net] = self.component[self.node(self.metal_of(layer, what), (x, y), what)]
        for label in self.cell.labels:
            what = f"label {label.text} ({label.layer}/{label.texttype})"
            if label.texttype not in TEXT_TYPES:
                raise RouteError(f"{what} is on neither a text nor a pin datatype")
            node = self.node(self.metal_of(label.layer, what), label.origin, what)
            net = label.text
            if net in self.nets and self.nets[net] != self.component[node]:
                raise RouteError(f"{what} is not connected to the probe of net {net}")
            self.nets[net] = self.component[node]
            self.pins[net].append(node)
        owners = defaultdict(list)
        for net, component in self.nets.items():
            owners[component].append(net)
        shorts = [names for names in owners.values() if len(names) > 1]
        if shorts:
            raise RouteError("nets joined in the GDS: " + "; ".join(" ".join(sorted(names)) for names in shorts))
        self.net_of = {component: net for net, component in self.nets.items()}

    def find_terminals(self, units, devices):
        cell = self.cell
        activ = Plane("Activ", shapes(cell, ACTIV))
        poly = Plane("GatPoly", shapes(cell, GATPOLY))
        channel = activ.touched(poly.polygons)
        # the kit draws a resistor's body on PolyRes alone, abutting the poly heads under its contacts
        resistive = poly.touched(gdstk.offset(shapes(cell, POLYRES), 0.01))
        terminals = []

        # contact cuts, each a terminal at the metal1 over it
        cuts = shapes(cell, CONT)
        points = centres(cuts)
        on_poly, on_activ = poly.locate(points), activ.locate(points)
        metal = self.metals["Metal1"].nodes(points)
        stray = (metal < 0) | ((on_poly < 0) & (on_activ < 0))
        if stray.any():
            x, y = points[np.argmax(stray)]
            raise RouteError(f"{int(stray.sum())} contact cuts without metal1 or without poly or active "
                             f"under them, the first at ({x:g}, {y:g})")
        for point, over_poly, over_activ, node in zip(points, on_poly, on_activ, metal):
            if over_poly >= 0:
                kind = "resistor" if poly.owner[over_poly] in resistive else "gate"
            else:
                kind = "diffusion" if activ.owner[over_activ] in channel else "tap"
            terminals.append((kind, node, point))

        # capacitor plates, at the middle of each mim shape
        mim = Plane("MIM", shapes(cell, MIM))
        for polygon in mim.polygons:
            boxes = np.array(decompose(polygon.points, "MIM"))
            largest = boxes[np.argmax((boxes[:, 2] - boxes[:, 0]) * (boxes[:, 3] - boxes[:, 1]))]
            point = ((largest[0] + largest[2]) / 2, (largest[1] + largest[3]) / 2)
            terminals.append(("bottom", self.node("Metal5", point, "MIM bottom plate"), point))
            terminals.append(("top", self.node("TopMetal1", point, "MIM top plate"), point))

        if not terminals:
            raise RouteError("no contact cut and no MIM in the GDS")
        kinds = np.array([kind for kind, _, _ in terminals])
        nodes = np.array([node for _, node, _ in terminals])
        points = np.array([point for _, _, point in terminals])
        owner = np.full(len(terminals), -1)
        for index, (name, unit_kind, (x0, y0, x1, y1)) in enumerate(units):
            inside = ((points[:, 0] >= x0 - EPS) & (points[:, 0] <= x1 + EPS) &
                      (points[:, 1] >= y0 - EPS) & (points[:, 1] <= y1 + EPS))
            if (inside & (owner >= 0)).any():
                raise RouteError(f"unit {name} overlaps another unit over a terminal")
            owner[inside] = index
        if (owner < 0).any():
            x, y = points[np.argmax(owner < 0)]
            raise RouteError(f"{int((owner < 0).sum())} terminals lie in no unit, the first at ({x:g}, {y:g})")

        # a wire that joins units must be a named net; wires inside one unit (a resistor's meander) need not
        grouped, unnamed = defaultdict(list), defaultdict(set)
        for kind, node, point, index in zip(kinds, nodes, points, owner):
            if self.component[node] in self.net_of:
                grouped[index].append((str(kind), int(node), point))
            else:
                unnamed[self.component[node]].add(units[index][0])
        for component, names in unnamed.items():
            if len(names) > 1:
                raise RouteError(f"a net joining {', '.join(sorted(names)[:4])} has neither probe nor label")
        for index, found in sorted(grouped.items()):
            name, unit_kind, _ = units[index]
            nets = {self.net_of[self.component[node]] for _, node, _ in found}
            for kind, node, point in found:
                net = self.net_of[self.component[node]]
                device, role = self.role(name, unit_kind, kind, net, nets, len(found), devices)
                self.terminals[net].append({"device": device, "role": role, "node": node,
                                            "x": float(point[0]), "y": float(point[1])})

    def role(self, unit, unit_kind, kind, net, unit_nets, unit_count, devices):
        if unit_kind == "tap":
            if kind != "tap":
                raise RouteError(f"tap unit {unit} holds a {kind} terminal on {net}")
            return None, "tap"
        if unit_kind in ("pmos", "nmos"):
            device_name, part = unit.rsplit(".", 1)
            dummy = part == "dummy"
        else:
            device_name = unit
            # dummy strips of a resistor carry the resistor's own name, and both their ends sit on one net
            dummy = unit_kind == "res" and len(unit_nets) == 1 and unit_count > 1
        device = devices.get(device_name)
        if device is None:
            raise RouteError(f"unit {unit} names no device of the netlist")
        if dummy:
            return device_name, "dummy"
        expected = {"gate": ["gate"], "diffusion": ["drain", "source"], "tap": ["bulk"],
                    "resistor": ["end"], "top": ["plate"], "bottom": ["plate"]}[kind]
        if device.kind in ("pmos", "nmos"):
            nodes = dict(zip(("drain", "gate", "source", "bulk"), device.nodes))
            roles = [role for role in expected if nodes.get(role) == net]
        elif device.kind == "res":
            roles = ["end"] if "end" in expected and net in device.nodes[:2] else []
        else:
            roles = ["plate"] if "plate" in expected and net in device.nodes[:2] else []
        if not roles:
            raise RouteError(f"{kind} terminal of {unit} is on {net}, which the netlist does not give it")
        return device_name, roles[-1] if len(roles) == 1 else "source"


# network solution

class Network:
    """the mesh of one net, solved with chosen nodes grounded"""

    def __init__(self, extraction, component):
        self.nodes = np.flatnonzero(extraction.component == component)
        self.adjacency = extraction.adjacency[self.nodes][:, self.nodes].tocsr()
        self.solvers = {}

    def local(self, nodes):
        return np.searchsorted(self.nodes, np.asarray(nodes, dtype=int))

    def peel(self, ground):
        """strip the dangling branches, leaf by leaf, keeping the grounded nodes"""
        indptr, indices, data = self.adjacency.indptr, self.adjacency.indices, self.adjacency.data
        degree = np.diff(indptr)
        alive = np.ones(len(self.nodes), bool)
        parent = np.full(len(self.nodes), -1)
        step = np.zeros(len(self.nodes))
        kept = set(ground)
        stack = [int(node) for node in np.flatnonzero(degree == 1) if node not in kept]
        order = []
        while stack:
            node = stack.pop()
            if degree[node] != 1 or not alive[node]:
                continue
            for index in range(indptr[node], indptr[node + 1]):
                if alive[indices[index]]:
                    break
            neighbour = int(indices[index])
            alive[node] = False
            parent[node], step[node] = neighbour, 1.0 / data[index]
            order.append(node)
            degree[neighbour] -= 1
            if degree[neighbour] == 1 and neighbour not in kept:
                stack.append(neighbour)
        return alive, parent, step, order

    def solver(self, ground):
        key = tuple(sorted(set(self.local(ground).tolist())))
        if key not in self.solvers:
            alive, parent, step, order = self.peel(key)
            anchor, distance = np.arange(len(self.nodes)), np.zeros(len(self.nodes))
            for node in reversed(order):
                anchor[node] = anchor[parent[node]]
                distance[node] = distance[parent[node]] + step[node]
            core = np.flatnonzero(alive)
            free = np.zeros(len(self.nodes), bool)
            free[core] = True
            free[list(key)] = False
            position = np.full(len(self.nodes), -1)
            position[free] = np.arange(int(free.sum()))
            block = self.adjacency[core][:, core]
            laplacian = sparse.diags(np.asarray(block.sum(axis=1)).ravel()) - block
            inner = free[core]
            reduced = laplacian.tocsr()[inner][:, inner].tocsc()
            factor = linalg.splu(reduced, permc_spec="MMD_AT_PLUS_A") if reduced.shape[0] else None
            self.solvers[key] = {"free": free, "position": position, "factor": factor, "anchor": anchor,
                                 "distance": distance, "parent": parent, "step": step, "order": order}
        return self.solvers[key]

    def resistance(self, ground, targets):
        """effective resistance from the grounded nodes to each target node"""
        solver = self.solver(ground)
        local = self.local(targets)
        anchors = solver["anchor"][local]
        unique = np.unique(anchors[solver["free"][anchors]])
        core = dict.fromkeys(anchors.tolist(), 0.0)
        for start in range(0, len(unique), BATCH):
            chunk = unique[start:start + BATCH]
            columns = np.arange(len(chunk))
            rhs = np.zeros((solver["factor"].shape[0], len(chunk)))
            rhs[solver["position"][chunk], columns] = 1.0
            solution = solver["factor"].solve(rhs)
            core.update(zip(chunk.tolist(), solution[solver["position"][chunk], columns].tolist()))
        return np.array([core[anchor] for anchor in anchors.tolist()]) + solver["distance"][local]

    def potential(self, ground, injected):
        """potential of every node, in a dict by node, with currents injected and drawn at the ground"""
        return dict(zip(self.nodes.tolist(), self.voltage(ground, injected).tolist()))

    def voltage(self, ground, injected):
        solver = self.solver(ground)
        current = np.zeros(len(self.nodes))
        for node, amperes in injected:
            current[self.local([node])[0]] += amperes
        for node in solver["order"]:
            current[solver["parent"][node]] += current[node]
        voltage = np.zeros(len(self.nodes))
        free = solver["free"]
        if solver["factor"] is not None:
            voltage[free] = solver["factor"].solve(current[free])
        for node in reversed(solver["order"]):
            voltage[node] = voltage[solver["parent"][node]] + current[node] * solver["step"][node]
        return voltage

    def shares(self, ground, node, layers):
        """the resistance from the ground to a node, split by the layer (or cut) that dissipates it"""
        voltage = self.voltage(ground, [(node, 1.0)])
        links = sparse.triu(self.adjacency, k=1).tocoo()
        power = links.data * (voltage[links.row] - voltage[links.col]) ** 2
        names = layers[self.nodes]
        split = defaultdict(float)
        for lower, upper, watts in zip(names[links.row], names[links.col], power):
            split[lower if lower == upper else CUT_BETWEEN[frozenset((lower, upper))]] += watts
        return dict(split)


def between(network, groups):
    """resistance between every two groups of nodes, each group joined into one node"""
    local = [np.unique(network.local(group)) for group in groups]
    size = len(network.nodes)
    column = np.full(size, -1)
    for index, nodes in enumerate(local):
        if (column[nodes] >= 0).any():
            raise RouteError("two terminal groups share a node")
        column[nodes] = index
    rest = column < 0
    column[rest] = len(local) + np.arange(int(rest.sum()))
    joining = sparse.csr_matrix((np.ones(size), (np.arange(size), column)), shape=(size, int(column.max()) + 1))
    laplacian = sparse.diags(np.asarray(network.adjacency.sum(axis=1)).ravel()) - network.adjacency
    joined = (joining.T @ laplacian @ joining).tocsc()
    reduced = joined[1:, 1:].tocsc()
    factor = linalg.splu(reduced, permc_spec="MMD_AT_PLUS_A")
    count = len(local)
    rhs = np.zeros((reduced.shape[0], count - 1))
    rhs[np.arange(count - 1), np.arange(count - 1)] = 1.0
    green = np.zeros((count, count))
    green[1:, 1:] = factor.solve(rhs)[:count - 1]
    diagonal = np.diag(green)
    return diagonal[:, None] + diagonal[None, :] - 2 * green


def star(keys, matrix):
    """a resistor from the net to each device terminal: from the pin where there is one, else the least-squares
    fit of the resistances between every two terminals"""
    count = len(keys)
    if keys[0][0] == "pin":
        values = matrix[0, 1:]
        keys = keys[1:]
    elif count == 2:
        values = np.full(2, matrix[0, 1] / 2)
    else:
        sums = matrix.sum(axis=1)
        total = sums.sum() / (2 * count - 2)
        values = np.clip((sums - total) / (count - 2), 0.0, None)
    return {f"{device} {role}": float(value) for (device, role), value in zip(keys, values)}


def device_groups(terminals):
    """contacts of each device terminal, bulk ties and dummies left out"""
    groups = defaultdict(list)
    for terminal in terminals:
        if terminal["device"] and terminal["role"] not in ("dummy", "bulk", "tap"):
            groups[(terminal["device"], terminal["role"])].append(terminal["node"])
    return groups


def spread(network, terminals, pins):
    """largest resistance of a net: from its pins to the farthest terminal, or between two terminals"""
    nodes = [t["node"] for t in terminals]
    if pins:
        values = network.resistance(pins, nodes)
        far = int(np.argmax(values))
        return values[far], None, terminals[far]
    values = network.resistance([nodes[0]], nodes)
    start = int(np.argmax(values))
    values = network.resistance([nodes[start]], nodes)
    far = int(np.argmax(values))
    return values[far], terminals[start], terminals[far]


def describe(terminal):
    if terminal is None:
        return "pin"
    if terminal["device"] is None:
        return f"bulk tap at ({terminal['x']:.1f}, {terminal['y']:.1f})"
    return f"{terminal['device']} {terminal['role']}"


def analyse(extraction, ports, devices, blocks, drive=None):
    figures = {"routes": [], "nets": [], "supply": {}, "drop": {}, "mirrors": [], "over": []}
    networks = {}
    for net in sorted(extraction.nets):
        if not extraction.terminals.get(net):
            raise RouteError(f"net {net} reaches no device terminal")
        networks[net] = Network(extraction, extraction.nets[net])
    for port in ports:
        if port not in extraction.nets:
            raise RouteError(f"port {port} is not a net of the GDS")
        if not extraction.pins.get(port):
            raise RouteError(f"port {port} has no label")

    # listed routes
    for net, role, listed, budget in ROUTES:
        if net not in extraction.nets or not extraction.pins.get(net):
            raise RouteError(f"route {net}: no such labelled net")
        wanted = {name for name in listed if name in devices and role_net(devices[name], role) == net}
        if not wanted:
            raise RouteError(f"route {net}: no {role} of {', '.join(listed)} on it in the netlist")
        terminals = [t for t in extraction.terminals[net] if t["device"] in wanted and t["role"] == role]
        missing = wanted - {t["device"] for t in terminals}
        if missing:
            raise RouteError(f"route {net}: no {role} terminal of {', '.join(sorted(missing))} in the GDS")
        values = networks[net].resistance(extraction.pins[net], [t["node"] for t in terminals])
        far = int(np.argmax(values))
        tied = between(networks[net], [extraction.pins[net], [t["node"] for t in terminals]])[0, 1]
        shares = networks[net].shares(extraction.pins[net], terminals[far]["node"], extraction.layers)

        # the device's own contacts joined, as the transistor and the merged netlist join them
        names = sorted(wanted)
        matrix = between(networks[net], [extraction.pins[net]] +
                         [[t["node"] for t in terminals if t["device"] == name] for name in names])
        each = dict(zip(names, matrix[0, 1:]))
        device = max(each, key=each.get)
        figures["routes"].append({"net": net, "role": role, "devices": sorted(wanted), "terminals": len(terminals),
                                  "device_ohms": float(each[device]), "device": device,
                                  "ohms": float(values[far]), "tied": float(tied), "far": describe(terminals[far]),
                                  "budget": budget, "shares": shares})

    # every net: the farthest contact, and the farthest two device terminals with their contacts joined
    for net in sorted(extraction.nets):
        terminals = extraction.terminals[net]
        ohms, start, far = spread(networks[net], terminals, extraction.pins.get(net))
        row = {"net": net, "terminals": len(terminals), "ohms": float(ohms), "from": describe(start),
               "to": describe(far), "port": net in ports, "device_ohms": 0.0, "between": "one terminal"}
        groups = device_groups(terminals)
        keys = sorted(groups)
        if net in RAILS:
            keys = []
        elif extraction.pins.get(net):
            keys = [("pin", "")] + keys
            groups[("pin", "")] = list(extraction.pins[net])
        if len(keys) > 1:
            matrix = between(networks[net], [groups[key] for key in keys])
            first, second = np.unravel_index(int(np.argmax(matrix)), matrix.shape)
            row["device_ohms"] = float(matrix[first, second])
            row["between"] = " and ".join(" ".join(keys[index]).strip() for index in sorted((first, second)))
            row["star"] = star(keys, matrix)
        figures["nets"].append(row)

    # supplies, per device
    for rail in RAILS:
        if rail not in extraction.nets or not extraction.pins.get(rail):
            raise RouteError(f"supply {rail}: no such labelled net")
        held = [t for t in extraction.terminals[rail] if t["device"] and t["role"] not in ("dummy", "bulk")]
        values = networks[rail].resistance(extraction.pins[rail], [t["node"] for t in held])
        rows = {}
        for terminal, ohms in zip(held, values):
            row = rows.setdefault(terminal["device"], {"device": terminal["device"], "roles": set(), "cuts": 0,
                                                        "ohms": 0.0, "block": block_of(terminal["device"], blocks)})
            row["roles"].add(terminal["role"])
            row["cuts"] += 1
            row["ohms"] = max(row["ohms"], float(ohms))
        figures["supply"][rail] = sorted(rows.values(), key=lambda row: (row["block"], row["device"]))

    if drive is not None:
        dc_drop(extraction, devices, blocks, drive, networks, figures)
    return figures


def role_net(device, role):
    if device.kind not in ("pmos", "nmos"):
        return None
    return dict(zip(("drain", "gate", "source", "bulk"), device.nodes))[role]


def block_of(device, blocks):
    return blocks[device.split(".", 1)[0] if "." in device else ""]


def read_drive(path, devices):
    if not os.path.isfile(path):
        raise RouteError(f"{path}: device currents not found, so the supply drop cannot be computed")
    try:
        data = json.load(open(path))
        currents = {name: float(entry["id_a"]) for name, entry in data["devices"].items()}
        impedances = {net: float(entry["z_ohm"]) for net, entry in data["nets"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise RouteError(f"{path}: unreadable ({error!r})") from None
    unknown = sorted(set(currents) - set(devices))
    if unknown:
        raise RouteError(f"{path}: devices not in the core netlist: {' '.join(unknown[:8])}")
    return {"currents": currents, "impedances": impedances, "path": path}


def entering(device, role, net, amperes):
    """current from the net into the device at a terminal on it"""
    if device.kind in ("pmos", "nmos"):
        return {"drain": amperes, "source": -amperes}.get(role, 0.0)
    if device.kind == "res":
        first, second = device.nodes[:2]
        return amperes * ((net == first) - (net == second))
    return 0.0


def dc_drop(extraction, devices, blocks, drive, networks, figures):
    currents = drive["currents"]
    for rail in RAILS:
        network = networks[rail]
        held = defaultdict(list)
        for terminal in extraction.terminals[rail]:
            if terminal["device"] and terminal["role"] not in ("dummy", "bulk"):
                held[terminal["device"]].append(terminal)
        carrying = {name: [t for t in terminals if t["role"] in CARRYING] for name, terminals in held.items()}
        missing = sorted(name for name, terminals in carrying.items() if terminals and name not in currents)
        if missing:
            raise RouteError(f"{drive['path']}: no current for {' '.join(missing)}, which draw on {rail}")
        injected, shares = [], {}
        for name, terminals in carrying.items():
            shares[name] = entering(devices[name], terminals[0]["role"], rail, currents[name]) if terminals else 0.0
            for terminal in terminals:
                injected.append((terminal["node"], -shares[name] / len(terminals)))
        voltage = network.potential(extraction.pins[rail], injected)
        sense = -1.0 if rail == "vdd" else 1.0
        rows = {}
        for name, terminals in held.items():
            drops = [sense * voltage[t["node"]] for t in carrying[name] or terminals]
            rows[name] = {"device": name, "block": block_of(name, blocks), "amperes": shares[name],
                          "drop": float(np.mean(drops)), "worst": float(max(drops, key=abs))}
        figures["drop"][rail] = sorted(rows.values(), key=lambda row: (row["block"], row["device"]))

        # mirrors and replicas: transistors sharing a gate net with their sources on this rail
        groups = defaultdict(list)
        for device in devices.values():
            if device.kind in ("pmos", "nmos") and device.nodes[2] == rail:
                groups[device.nodes[1]].append(device)
        for gate, members in sorted(groups.items()):
            if len(members) < 2:
                continue
            members.sort(key=lambda device: (device.nodes[0] != gate, device.name))
            reference = members[0]
            diode = reference.nodes[0] == gate
            for device in members[1:]:
                if device.name not in rows or reference.name not in rows:
                    raise RouteError(f"mirror {reference.name} to {device.name}: no source terminal on {rail}")
                offset = rows[device.name]["drop"] - rows[reference.name]["drop"]
                figures["mirrors"].append({"rail": rail, "gate": gate, "reference": reference.name, "diode": diode,
                                           "device": device.name, "offset": offset,
                                           "flag": abs(offset) > MIRROR_LIMIT})

    # the supplies and the output-stage returns are held by the bench's sources, so their impedance is zero
    # and their drops are judged above
    route = {row["net"]: row["device_ohms"] for row in figures["nets"]}
    figures["held"] = []
    for net, impedance in sorted(drive["impedances"].items()):
        if net not in route:
            raise RouteError(f"{drive['path']}: net {net} is not a routed net of the GDS")
        if impedance == 0:
            figures["held"].append(net)
        elif route[net] > Z_SHARE * impedance:
            figures["over"].append({"net": net, "ohms": route[net], "z": impedance})
    figures["checked"] = len(drive["impedances"]) - len(figures["held"])


# outputs

def write_include(path, figures, gds):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    lines = [f"* generated by layout/routes.py from the GDS {gds}, do not edit",
             "* resistance of the core's part of each route, pin to the farthest device it serves, in ohms"]
    for row in figures["routes"]:
        lines.append(f".param rt_{row['net']}={row['device_ohms']:.4g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ohms(value):
    return f"{value:.3g}" if value < 10 else f"{value:.1f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def write_record(path, figures, tech, source, gds, commit, seconds, drive_source):
    digest = hashlib.sha256(open(source, "rb").read()).hexdigest()[:12]
    made = f" at commit {commit}" if commit else ""
    text = ["# Route resistance of the drawn core", "",
            f"Generated by `make routes` (layout/routes.py){made}, from {gds} (SHA-256 {digest}). Do not edit.", "",
            "Magic extracts only the capacitance of the core's wiring, so every bench sees the drawn routes as zero "
            "ohms. The figures below are the resistance of those routes, solved on a mesh of the drawn metal. Each "
            "metal shape is cut into cells no longer than twice their width, joined through the sheet resistance of "
            "the layer, and each via cut is a resistor of its own value between the cells it lands on. A route ends "
            "at the metal1 over a contact cut. The cut itself is counted with the device, because a gate finger's "
            "contact is in parallel with every other finger's. A capacitor plate is taken at the middle of its MIM "
            "shape. The figure of a listed route is the resistance from the net's label (the pin) to the contacts "
            "of one device taken together, because the transistor, and the merged netlist that the benches "
            "simulate, join its fingers into one terminal. The largest over the devices that the route serves is "
            "held to the budget and simulated in series at the core's pin. The resistance to the farthest single "
            "contact is given beside it. It adds the finger's own metal1 strip and strap vias, which carry only "
            "that finger's share of the current. The figure of any other net is the resistance from its pin to its "
            "farthest contact, or between its two farthest contacts where the net has no label. The budget of a "
            "route covers the whole path, so the core's part must leave room for the strap of the top level.", "",
            "Sheet and cut resistances are the typical values of the kit's Magic extraction deck "
            "(ihp-sg13g2-extract.tech).", ""]
    rows = []
    vias = list(VIAS)
    for index, (metal, sheet) in enumerate(tech["sheet"].items()):
        via = vias[index] if index < len(vias) else ""
        rows.append([metal, f"{sheet * 1000:g}", via, f"{tech['cut'][via]:g}" if via else ""])
    rows.append(["", "", "Cont on diffusion, not counted", f"{tech['contact']['diffusion']:g}"])
    rows.append(["", "", "Cont on poly, not counted", f"{tech['contact']['poly']:g}"])
    text += table(["Layer", "Sheet, mOhm/sq", "Cut", "Cut, Ohm"], rows)

    text += ["## Listed routes", "",
             "Core is the figure held to the budget, to the farthest device with its contacts joined. All joined is "
             "the resistance to every listed contact tied together, the least that the route can add.", ""]
    rows = []
    for row in figures["routes"]:
        within = "yes" if row["device_ohms"] < row["budget"] else "no"
        rows.append([row["net"], f"{row['role']} of {', '.join(row['devices'])}", row["terminals"],
                     ohms(row["device_ohms"]), row["device"], ohms(row["tied"]), ohms(row["ohms"]), row["far"],
                     f"{row['budget']:g}", within])
    text += table(["Route", "Terminals", "Cuts", "Core, Ohm", "Farthest device", "All joined, Ohm",
                   "Farthest contact, Ohm", "Contact", "Budget, Ohm", "Within"], rows)
    text += ["The farthest contact's figure splits by layer as follows (Ohm).", ""]
    used = [name for name in layer_order() if any(row["shares"].get(name, 0) > 0.005 for row in figures["routes"])]
    text += table(["Route"] + used, [[row["net"]] + [ohms(row["shares"].get(name, 0.0)) for name in used]
                                     for row in figures["routes"]])

    for rail in RAILS:
        drops = {row["device"]: row for row in figures["drop"][rail]}
        text += [f"## Supply {rail}", "",
                 f"Resistance from the {rail} pin to the farthest contact of each device on {rail}, and the DC drop "
                 f"with every device's current at tt, shared equally among its contacts on {rail} that carry it. "
                 "Bulk ties and dummies are left out, because they carry no current.", ""]
        rows = []
        for row in figures["supply"][rail]:
            drop = drops[row["device"]]
            rows.append([row["block"], row["device"], ", ".join(sorted(row["roles"])), row["cuts"], ohms(row["ohms"]),
                         f"{abs(drop['amperes']) * 1e3:.3g}", f"{drop['drop'] * 1e3:.3f}",
                         f"{drop['worst'] * 1e3:.3f}"])
        text += table(["Block", "Device", "Terminals", "Cuts", "Resistance, Ohm", "Current, mA", "Mean drop, mV",
                       "Worst drop, mV"], rows)

    text += ["## Mirrors and replicas", "",
             "Transistors that share a gate net and have their sources on a supply are compared with the "
             "diode-connected one, or with the first by name where none is diode-connected. The offset is the "
             f"device's mean drop less the reference's, and an offset over {MIRROR_LIMIT * 1e3:g} mV is flagged.", ""]
    rows = [[row["rail"], row["gate"], row["reference"] if row["diode"] else f"{row['reference']} (no diode)",
             row["device"], f"{row['offset'] * 1e3:+.3f}", "yes" if row["flag"] else "no"]
            for row in figures["mirrors"]]
    text += table(["Supply", "Gate", "Reference", "Device", "Offset, mV", "Flagged"], rows) if rows else ["None.", ""]

    text += ["## Nets against their driving impedance", "",
             f"Of the {figures['checked']} nets whose driving impedance at tt is known, those whose route resistance "
             f"exceeds {Z_SHARE:g} of it are listed. The impedance is read at 1 MHz with the TIA closed in the ac "
             f"bench ({drive_source}). The nets held by the bench's sources ({', '.join(figures['held'])}) are left "
             "out, and their drops are given above.", ""]
    listed = {row["net"] for row in figures["routes"]}
    if figures["over"]:
        text += table(["Net", "Route, Ohm", "Impedance, Ohm", "Ratio", "Budgeted route"],
                      [[row["net"], ohms(row["ohms"]), ohms(row["z"]), f"{row['ohms'] / row['z']:.3f}",
                        "yes" if row["net"] in listed else "no"] for row in figures["over"]])
        text += ["The budgeted routes are held to their budgets above. The wiring of every other net, these "
                 "included, is put back into the schematic by `make wiring` (doc/wiring.md), which runs each bench "
                 "at its worst corner with and without it.", ""]
    else:
        text += ["None.", ""]

    text += ["## Every net", "",
             "Devices is the largest resistance between two device terminals of the net, or between its pin and one, "
             "with each terminal's contacts joined. It is the figure compared with the driving impedance above. "
             "Contacts is the largest from the pin, or between two single contacts, with bulk ties and dummies "
             "included. The supplies are given by device above.", ""]
    rows = [[row["net"], row["terminals"], ohms(row["device_ohms"]), row["between"], ohms(row["ohms"]), row["from"],
             row["to"]] for row in figures["nets"]]
    text += table(["Net", "Cuts", "Devices, Ohm", "Between", "Contacts, Ohm", "From", "To"], rows)
    text += [f"Extraction and solution took {seconds:.0f} s."]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


def layer_order():
    order = []
    for via, (_, _, lower, upper) in VIAS.items():
        order += [name for name in (lower, via, upper) if name not in order]
    return order


def main(argv=None):
    parser = argparse.ArgumentParser(description="resistance of the drawn core's routes")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--nets", default=NETS)
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), TECH))
    parser.add_argument("--netlist", nargs="+")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--drive", default=DRIVE)
    parser.add_argument("--include")
    parser.add_argument("--record")
    parser.add_argument("--star")
    parser.add_argument("--commit")
    args = parser.parse_args(argv)
    if not (args.include or args.record or args.star):
        parser.error("give --include, --record or --star")
    started = time.time()
    try:
        tech = read_tech(args.tech)
        netlist = args.netlist or sorted(os.path.join(ROOT, "circuits", name)
                                         for name in os.listdir(os.path.join(ROOT, "circuits")) if name.endswith(".sp"))
        ports, devices, blocks = read_netlist(netlist, args.top)
        drive = read_drive(args.drive, devices) if args.record or args.star else None
        probes, units = read_nets(args.nets)
        cell = read_gds(args.gds, args.top)
        extraction = Extraction(cell, tech)
        extraction.name_nets(probes)
        extraction.find_terminals(units, devices)
        figures = analyse(extraction, ports, devices, blocks, drive)
    except RouteError as error:
        sys.exit(f"routes: {error}")
    seconds = time.time() - started
    gds = os.path.relpath(args.gds, ROOT) if os.path.abspath(args.gds).startswith(ROOT + os.sep) else args.gds
    if args.include:
        write_include(args.include, figures, gds)
        print(f"wrote {args.include}: " + ", ".join(f"{row['net']} {row['device_ohms']:.3g} Ohm"
                                                     for row in figures["routes"]))
    if args.star:
        os.makedirs(os.path.dirname(args.star) or ".", exist_ok=True)
        with open(args.star, "w") as handle:
            json.dump({"generated_by": "layout/routes.py", "gds": gds,
                       "nets": {row["net"]: row["star"] for row in figures["nets"] if "star" in row},
                       "drops": {rail: {row["device"]: row["drop"] for row in figures["drop"][rail]}
                                 for rail in RAILS}}, handle, indent=1, sort_keys=True)
        print(f"wrote {args.star}")
    if args.record:
        write_record(args.record, figures, tech, args.gds, gds, args.commit, seconds,
                     os.path.relpath(args.drive, ROOT))
        over = sum(row["device_ohms"] >= row["budget"] for row in figures["routes"])
        flagged = sum(row["flag"] for row in figures["mirrors"])
        print(f"wrote {args.record}: {over} of {len(figures['routes'])} routes over budget, "
              f"{flagged} mirror offsets over {MIRROR_LIMIT * 1e3:g} mV, {len(figures['over'])} nets over "
              f"{Z_SHARE:g} of their driving impedance, {seconds:.0f} s")


if __name__ == "__main__":
    main()
