"""Devices of the block netlists, and the sizes that the sizing scripts give for them.

The netlists in circuits/ are the source of every drawn size. A sizing script
either computes a size from the gm/ID tables and the design's currents, or,
where a sweep of the closed loop set it, reads it here. Either way it records
the size in a Sizes list, which the script prints and tests/test_sizing.py
holds to the netlists.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# what a sizing script gives for each kind of device
KEYS = {"mos": ("w", "l", "ng"), "rppd": ("w", "l", "b"), "cap_cmim": ("w", "l")}
DEFAULTS = {"ng": 1, "b": 0}


def number(text):
    """A SPICE number in SI units: 21.75u is 2.175e-05."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def micrometres(text):
    """A length in um, read without a round trip through metres when it is given in u."""
    if text.lower().endswith("u"):
        return float(text[:-1])
    return round(number(text) * 1e6, 9)


@dataclass
class Device:
    cell: str
    name: str
    nets: list
    model: str
    params: dict
    comment: str

    @property
    def kind(self):
        return "mos" if self.model in MOS else self.model

    def size(self, key):
        """w and l in um; ng and b as counts, with the netlist defaults."""
        if key in ("w", "l"):
            return micrometres(self.params[key])
        if key in self.params:
            return int(self.params[key])
        return DEFAULTS[key]

    def sizes(self):
        return {key: self.size(key) for key in KEYS[self.kind]}


def read(folder=CIRCUITS):
    """Every device of every subcircuit in folder/*.sp, as {cell: {name: Device}}."""
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        cell = None
        for line in path.read_text().splitlines():
            text, _, comment = line.partition("$")
            words = text.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].startswith("+"):
                raise ValueError(f"{path.name}: continuation lines are not read: {line}")
            if words[0].lower() == ".subckt":
                cell = words[1]
                cells[cell] = {}
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and words[0].lower().startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                cells[cell][words[0].lower()] = Device(cell, words[0].lower(), nets[:-1], nets[-1], params,
                                                       comment.strip())
    return cells


_CELLS = None


def _cells():
    global _CELLS
    if _CELLS is None:
        _CELLS = read()
    return _CELLS


def device(cell, name):
    """One device of the netlists."""
    try:
        return _cells()[cell][name]
    except KeyError:
        raise KeyError(f"no device {name} in {cell} (circuits/)") from None


def devices(cell, pattern):
    """Names of the devices of cell whose names match pattern, in name order."""
    return sorted(name for name in _cells()[cell] if re.fullmatch(pattern, name))


@dataclass
class Size:
    """What a sizing script gives for one or more devices alike."""

    cell: str
    names: tuple
    kind: str
    sizes: dict
    value: float = None
    drawn: bool = False
    note: str = ""


@dataclass
class Sizes:
    """The sizes of one sizing script, with the lines it prints between them."""

    entries: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def say(self, text=""):
        self.lines.append(text)

    def _add(self, cell, names, kind, sizes, value, drawn, note):
        names = tuple(names.split()) if isinstance(names, str) else tuple(names)
        entry = Size(cell, names, kind, sizes, value, drawn, note)
        self.entries.append(entry)
        self.lines.append(entry)
        return entry

    def mos(self, cell, names, w, l, ng=1, note="", drawn=False):
        return self._add(cell, names, "mos", {"w": w, "l": l, "ng": ng}, None, drawn, note)

    def rppd(self, cell, names, w, l, b=0, ohms=None, note="", drawn=False):
        return self._add(cell, names, "rppd", {"w": w, "l": l, "b": b}, ohms, drawn, note)

    def cmim(self, cell, names, side, farads, note="", drawn=False):
        return self._add(cell, names, "cap_cmim", {"w": side, "l": side}, farads, drawn, note)

    def drawn_mos(self, cell, names, note=""):
        """A transistor size set after the first cut, read from the netlist."""
        names = names.split() if isinstance(names, str) else list(names)
        found = device(cell, names[0]).sizes()
        return self.mos(cell, names, found["w"], found["l"], found["ng"], note, drawn=True)

    def drawn_rppd(self, cell, names, ohms_of, note=""):
        """A resistor set after the first cut, read from the netlist; ohms_of(w, l, b) gives its value."""
        names = names.split() if isinstance(names, str) else list(names)
        found = device(cell, names[0]).sizes()
        return self.rppd(cell, names, found["w"], found["l"], found["b"], ohms_of(found["w"], found["l"], found["b"]),
                         note, drawn=True)

    def drawn_cmim(self, cell, names, farads_per_um2, note=""):
        """A capacitor set after the first cut, read from the netlist."""
        names = names.split() if isinstance(names, str) else list(names)
        found = device(cell, names[0]).sizes()
        if found["w"] != found["l"]:
            raise ValueError(f"{cell} {names[0]}: the sizing takes square plates, the netlist draws "
                             f"{found['w']} um by {found['l']} um")
        return self.cmim(cell, names, found["w"], found["w"] ** 2 * farads_per_um2, note, drawn=True)

    def text(self):
        return "\n".join(line if isinstance(line, str) else show(line) for line in self.lines)


def show(entry):
    """One printed line of a Size."""
    sizes = entry.sizes
    text = f"{' '.join(entry.names):22} w={sizes['w']:g}u l={sizes['l']:g}u"
    if entry.kind == "mos":
        text += f" ng={sizes['ng']}"
    elif entry.kind == "rppd":
        text += f" b={sizes['b']}"
    if entry.value is not None:
        text += f", {engineering(entry.value, 'Ohm' if entry.kind == 'rppd' else 'F')}"
    if entry.note:
        text += f", {entry.note}"
    if entry.drawn:
        text += " [as drawn]"
    return text


def engineering(value, unit):
    for factor, prefix in ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
                           (1e-15, "f")):
        if abs(value) >= factor:
            return f"{value / factor:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"
