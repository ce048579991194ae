import importlib.util
import json
import os
from pathlib import Path

import gdstk
import pytest

spec = importlib.util.spec_from_file_location("routes", Path(__file__).parent.parent / "layout" / "routes.py")
routes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(routes)

KIT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / routes.TECH

# round values, so that the expected figures read plainly
TECH = {"sheet": dict.fromkeys(routes.METALS, 0.1), "cut": dict.fromkeys(routes.VIAS, 10.0),
        "contact": {"diffusion": 17.0, "poly": 15.0}}

MINI = """.subckt mini inp vdd vss
xm1 vss inp vdd vdd sg13_lv_pmos w=1u l=1u
.ends mini
"""


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def cut(cell, layer, x, y, size=0.19):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def save(cell, folder, name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / name
    library.write_gds(path)
    return str(path)


def extract(cell, folder, tech=TECH):
    return routes.Extraction(routes.read_gds(save(cell, folder), cell.name), tech)


def mini_core(folder, extra=None):
    """one pmos with its gate, source and drain routed to labelled pins, written with its probes and netlist"""
    cell = gdstk.Cell("mini")
    box(cell, routes.ACTIV, 0, 0, 2, 1)
    box(cell, routes.GATPOLY, 0.9, -1.0, 1.1, 1.3)
    box(cell, routes.GATPOLY, 0.7, -1.0, 1.3, -0.5)
    for x, y in [(1.0, -0.75), (0.3, 0.5), (1.7, 0.5)]:
        cut(cell, routes.CONT, x, y, 0.16)
        cut(cell, 19, x, y)
        cut(cell, 29, x, y)

    # gate to the inp pin, 30.85 um of 0.3 um metal3 from the label to the via
    box(cell, 8, 0.6, -1.1, 1.4, -0.4)
    box(cell, 10, 0.6, -1.1, 1.4, -0.4)
    box(cell, 30, -30, -0.9, 1.4, -0.6)
    cell.add(gdstk.Label("inp", (-29.85, -0.75), layer=30, texttype=25))

    # source to vdd on metal3, drain to vss on metal4 with a pin-datatype label
    box(cell, 8, 0.1, 0.1, 0.5, 0.9)
    box(cell, 10, 0.1, 0.1, 0.5, 0.9)
    box(cell, 30, -30, 0.35, 0.5, 0.65)
    cell.add(gdstk.Label("vdd", (-29.85, 0.5), layer=30, texttype=25))
    box(cell, 8, 1.5, 0.1, 1.9, 0.9)
    box(cell, 10, 1.5, 0.1, 1.9, 0.9)
    box(cell, 30, 1.5, 0.1, 1.9, 0.9)
    cut(cell, 49, 1.7, 0.5)
    box(cell, 50, 1.5, 0.3, 31.5, 0.7)
    cell.add(gdstk.Label("vss", (31.3, 0.5), layer=50, texttype=2))
    if extra:
        extra(cell)

    probes = {"inp": {"layer": [30, 0], "x": -10, "y": -0.75}, "vdd": {"layer": [30, 0], "x": -10, "y": 0.5},
              "vss": {"layer": [30, 0], "x": 1.7, "y": 0.5}}
    units = [{"name": "xm1.0", "kind": "pmos", "box": [-0.5, -1.5, 2.5, 1.5]}]
    (folder / "mini.nets.json").write_text(json.dumps({"nets": probes, "units": units}))
    (folder / "mini.sp").write_text(MINI)
    gds = save(cell, folder, "mini.gds")
    return ["--gds", gds, "--nets", str(folder / "mini.nets.json"), "--netlist", str(folder / "mini.sp"),
            "--top", "mini", "--tech", str(KIT_TECH)]


@pytest.fixture
def mini_routes(monkeypatch):
    monkeypatch.setattr(routes, "ROUTES", [("inp", "gate", ("xm1",), 3.0)])


def fails(arguments, message):
    with pytest.raises(SystemExit) as raised:
        routes.main(arguments)
    assert raised.value.code not in (0, None)
    assert message in str(raised.value.code)


def test_kit_values_are_read_from_the_magic_deck():
    tech = routes.read_tech(str(KIT_TECH))
    assert tech["sheet"]["Metal1"] == pytest.approx(0.110)
    assert tech["sheet"]["Metal3"] == pytest.approx(0.088)
    assert tech["sheet"]["TopMetal1"] == pytest.approx(0.018)
    assert tech["cut"]["Via2"] == pytest.approx(9.0)
    assert tech["cut"]["TopVia1"] == pytest.approx(2.2)
    assert tech["contact"] == pytest.approx({"diffusion": 17.0, "poly": 15.0})


def test_missing_tech_value_fails(tmp_path):
    lines = KIT_TECH.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.split()[:2] == ["contact", "via3"])
    deck = tmp_path / "deck.tech"
    deck.write_text("".join(lines[:first] + lines[first + 1:]))
    with pytest.raises(routes.RouteError, match="via3"):
        routes.read_tech(str(deck))
    with pytest.raises(routes.RouteError, match="not found"):
        routes.read_tech(str(tmp_path / "none.tech"))


def test_straight_track_is_sheet_times_squares(tmp_path):
    cell = gdstk.Cell("track")
    box(cell, 30, 0, 0, 300, 0.3)
    extraction = extract(cell, tmp_path)
    ohms = extraction.between(("Metal3", (0.15, 0.15)), ("Metal3", (299.85, 0.15)))
    assert ohms == pytest.approx(0.1 * 999, rel=0.005)


def test_parallel_vias_divide_the_cut_value(tmp_path):
    tech = {**TECH, "sheet": dict.fromkeys(routes.METALS, 1e-6)}
    for count in (1, 2, 4, 8):
        cell = gdstk.Cell(f"vias{count}")
        box(cell, 8, 0, 0, 10, 2)
        box(cell, 10, 0, 0, 10, 2)
        for index in range(count):
            cut(cell, 19, 0.5 + index, 1.0)
        extraction = extract(cell, tmp_path, tech)
        ohms = extraction.between(("Metal1", (9.5, 1)), ("Metal2", (9.5, 1)))
        assert ohms == pytest.approx(10.0 / count, rel=1e-3)


def test_joined_terminals_and_star(tmp_path):
    cell = gdstk.Cell("line")
    box(cell, 30, 0, 0, 100, 1)
    extraction = extract(cell, tmp_path)
    ends = [extraction.node("Metal3", (x, 0.5), "terminal") for x in (0.5, 50.0, 99.5)]
    network = routes.Network(extraction, extraction.component[ends[0]])
    matrix = routes.between(network, [[node] for node in ends])
    assert matrix[0, 2] == pytest.approx(0.1 * 99, rel=0.02)
    assert matrix[0, 1] + matrix[1, 2] == pytest.approx(matrix[0, 2], rel=1e-3)

    # the middle terminal sits on the path, so the fitted star puts the whole line on the two ends
    star = routes.star([("a", "end"), ("b", "tap"), ("c", "end")], matrix)
    assert star["b tap"] == pytest.approx(0.0, abs=0.05)
    assert star["a end"] + star["c end"] == pytest.approx(matrix[0, 2], rel=0.01)

    # from a pin, the star is the resistance to each terminal
    star = routes.star([("pin", ""), ("b", "tap"), ("c", "end")], matrix)
    assert star == pytest.approx({"b tap": matrix[0, 1], "c end": matrix[0, 2]})


def test_l_bend_counts_both_arms(tmp_path):
    cell = gdstk.Cell("bend")
    box(cell, 10, 0, 0, 100, 1)
    box(cell, 10, 99, 0, 100, 100)
    extraction = extract(cell, tmp_path)

    # 98.5 squares each way to the corner square, which counts as 0.56 of one
    ohms = extraction.between(("Metal2", (0.5, 0.5)), ("Metal2", (99.5, 99.5)))
    assert ohms == pytest.approx(0.1 * (2 * 98.5 + 0.56), rel=0.01)


def test_two_metals_in_parallel_halve_the_track(tmp_path):
    tech = {**TECH, "cut": dict.fromkeys(routes.VIAS, 1e-6)}
    cell = gdstk.Cell("pair")
    box(cell, 10, 0, 0, 60, 0.3)
    box(cell, 30, 0, 0, 60, 0.3)
    for x in (0.15, 59.85):
        cut(cell, 29, x, 0.15)
    extraction = extract(cell, tmp_path, tech)
    ohms = extraction.between(("Metal2", (0.15, 0.15)), ("Metal2", (59.85, 0.15)))
    assert ohms == pytest.approx(0.1 * 199 / 2, rel=0.01)


def test_overlapping_shapes_are_merged_not_doubled(tmp_path):
    cell = gdstk.Cell("overlap")
    box(cell, 30, 0, 0, 60, 0.3)
    box(cell, 30, 20, 0, 40, 0.3)
    extraction = extract(cell, tmp_path)
    ohms = extraction.between(("Metal3", (0.15, 0.15)), ("Metal3", (59.85, 0.15)))
    assert ohms == pytest.approx(0.1 * 199, rel=0.01)


def test_mini_core_include(tmp_path, mini_routes):
    arguments = mini_core(tmp_path)
    include = tmp_path / "routes.sp"
    routes.main(arguments + ["--include", str(include)])
    lines = include.read_text().splitlines()
    assert lines[0].startswith("* generated by layout/routes.py")
    value = float(next(line for line in lines if line.startswith(".param rt_inp=")).split("=")[1])

    # metal3 from the label to the via, then via2 and via1 at 9 Ohm
    assert value == pytest.approx(30.85 / 0.3 * 0.088 + 18, rel=0.01)


def test_mini_core_record(tmp_path, mini_routes):
    arguments = mini_core(tmp_path)
    drive = tmp_path / "drive.json"
    drive.write_text(json.dumps({"devices": {"xm1": {"id_a": -1e-3}},
                                 "nets": {"inp": {"z_ohm": 100.0}, "vdd": {"z_ohm": 1e4}, "vss": {"z_ohm": 1e4}}}))
    record = tmp_path / "routes.md"
    routes.main(arguments + ["--record", str(record), "--drive", str(drive), "--commit", "0123abc"])
    text = record.read_text()
    assert "Generated by `make routes` (layout/routes.py) at commit 0123abc" in text
    assert "| inp | 27.0 | 100.0 | 0.270 |" in text
    row = next(line for line in text.splitlines() if line.startswith("| mini | xm1 | source |"))
    assert float(row.split("|")[7]) == pytest.approx(1e-3 * (30.85 / 0.3 * 0.088 + 18) * 1e3, rel=0.02)


def test_record_without_device_currents_fails(tmp_path, mini_routes):
    fails(mini_core(tmp_path) + ["--record", str(tmp_path / "routes.md"), "--drive", str(tmp_path / "none.json")],
          "device currents not found")


def test_missing_net_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(routes, "ROUTES", [("inp", "gate", ("xm1",), 3.0), ("outp", "drain", ("xm1",), 3.0)])
    fails(mini_core(tmp_path) + ["--include", str(tmp_path / "routes.sp")], "route outp: no such labelled net")


def test_probe_off_metal_fails(tmp_path, mini_routes):
    arguments = mini_core(tmp_path)
    nets = json.loads((tmp_path / "mini.nets.json").read_text())
    nets["nets"]["o1p"] = {"layer": [30, 0], "x": 100.0, "y": 100.0}
    (tmp_path / "mini.nets.json").write_text(json.dumps(nets))
    fails(arguments + ["--include", str(tmp_path / "routes.sp")], "probe of net o1p at (100, 100) is on no Metal3")


def test_net_without_terminal_fails(tmp_path, mini_routes):
    def spare(cell):
        box(cell, 30, -30, 3, 0, 3.3)
        cell.add(gdstk.Label("spare", (-29.85, 3.15), layer=30, texttype=25))

    fails(mini_core(tmp_path, spare) + ["--include", str(tmp_path / "routes.sp")], "net spare reaches no device")


def test_joined_nets_fail(tmp_path, mini_routes):
    def short(cell):
        box(cell, 30, -20, -0.9, -19.7, 0.65)

    fails(mini_core(tmp_path, short) + ["--include", str(tmp_path / "routes.sp")], "nets joined in the GDS")


def test_garbled_gds_fails(tmp_path, mini_routes):
    arguments = mini_core(tmp_path)
    gds = Path(arguments[1])
    gds.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    fails(arguments + ["--include", str(tmp_path / "routes.sp")], "unreadable GDS")
    gds.write_bytes(os.urandom(2048))
    fails(arguments + ["--include", str(tmp_path / "routes.sp")], "unreadable GDS")


def test_slanted_edge_fails(tmp_path):
    cell = gdstk.Cell("slant")
    cell.add(gdstk.Polygon([(0, 0), (10, 0), (11, 1), (0, 1)], layer=30))
    with pytest.raises(routes.RouteError, match="off the axes"):
        extract(cell, tmp_path)


def test_keyhole_polygon_decomposes_whole(tmp_path):
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((3, 3), (7, 7)), "not")
    assert len(ring) == 1
    boxes = routes.decompose(ring[0].points, "ring")
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) == pytest.approx(84)


def test_resistor_and_capacitor_terminals(tmp_path):
    cell = gdstk.Cell("parts")
    box(cell, routes.POLYRES, 0, 0, 1, 2)
    for y0, y in ((-0.4, -0.2), (2.0, 2.2)):
        box(cell, routes.GATPOLY, 0, y0, 1, y0 + 0.4)
        cut(cell, routes.CONT, 0.5, y, 0.16)
        box(cell, 8, 0.1, y - 0.2, 0.9, y + 0.2)
        box(cell, 10, 0.1, y - 0.2, 0.9, y + 0.2)
        cut(cell, 19, 0.5, y)
        cut(cell, 29, 0.5, y)
    box(cell, 30, -10, -0.35, 0.7, -0.05)
    cell.add(gdstk.Label("a", (-9.8, -0.2), layer=30, texttype=25))
    box(cell, 30, 0.3, 2.05, 9.9, 2.35)
    cut(cell, 49, 9.7, 2.2)
    box(cell, 50, 9.45, 2.0, 9.95, 2.4)
    cut(cell, 66, 9.7, 2.2)
    box(cell, routes.MIM, 10, 0, 15, 5)
    box(cell, 67, 9.4, -0.6, 15.6, 5.6)
    box(cell, 126, 10.5, 0.5, 14.5, 4.5)
    cell.add(gdstk.Label("c", (12.5, 2.5), layer=126, texttype=25))
    netlist = tmp_path / "parts.sp"
    netlist.write_text(".subckt parts a b c\nxr1 a b vss rppd w=1u l=2u b=0\nxc1 b c cap_cmim w=5u l=5u\n.ends parts\n")
    _, devices, _ = routes.read_netlist([str(netlist)], "parts")

    extraction = extract(cell, tmp_path, routes.read_tech(str(KIT_TECH)))
    extraction.name_nets({"a": (30, 0, -5, -0.2), "b": (30, 0, 5, 2.2)})
    extraction.find_terminals([("xr1", "res", (-0.3, -0.6, 1.3, 2.6)), ("xc1", "cap", (9, -1, 16, 6))], devices)
    found = {net: sorted((t["device"], t["role"]) for t in terminals)
             for net, terminals in extraction.terminals.items()}
    assert found == {"a": [("xr1", "end")], "b": [("xc1", "plate"), ("xr1", "end")], "c": [("xc1", "plate")]}
