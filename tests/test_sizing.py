"""The sizing scripts against the netlists.

Every size a script in design/sizing/ gives (w, l, ng and b, drawn exactly)
must be the netlist's, and every resistor or capacitor value it gives must be
within 1 % of the value the netlist's comment states for that device. The
scripts run on gm/ID tables swept afresh, so ngspice and the kit are needed.
"""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

DESIGN = Path(__file__).resolve().parents[1] / "design"
sys.path.insert(0, str(DESIGN))
import gmid  # noqa: E402
import netlists  # noqa: E402

SCRIPTS = sorted((DESIGN / "sizing").glob("*.py"))
STATED = re.compile(r"(\d+(?:\.\d+)?)\s*(kohm|ohm|pf|ff)\b", re.IGNORECASE)
UNITS = {"kohm": 1e3, "ohm": 1.0, "pf": 1e-12, "ff": 1e-15}
VALUE_TOLERANCE = 0.01
SIZE_TOLERANCE = 1e-6


def load(path):
    spec = importlib.util.spec_from_file_location(f"sizing_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stated_value(comment):
    """The first resistance or capacitance a netlist comment gives, in Ohm or F."""
    match = STATED.search(comment)
    return float(match.group(1)) * UNITS[match.group(2).lower()] if match else None


def disagreements(entries, cells):
    """One line for every size or value of entries that the netlists do not draw."""
    found = []
    for entry in entries:
        for name in entry.names:
            drawn = cells.get(entry.cell, {}).get(name)
            if drawn is None:
                found.append(f"{entry.cell} {name}: sized, but the netlists have no such device")
                continue
            if drawn.kind != entry.kind:
                found.append(f"{entry.cell} {name}: sized as {entry.kind}, drawn as {drawn.model}")
                continue
            for key, value in entry.sizes.items():
                if abs(drawn.size(key) - value) > SIZE_TOLERANCE:
                    found.append(f"{entry.cell} {name}: {key}={value:g} from the sizing, {key}={drawn.size(key):g} "
                                 "in the netlist")
            stated = stated_value(drawn.comment)
            if entry.value is not None and stated is not None and abs(entry.value - stated) > VALUE_TOLERANCE * stated:
                found.append(f"{entry.cell} {name}: {entry.value:.4g} from the sizing, {stated:.4g} in the netlist's "
                             f"comment ({drawn.comment})")
    return found


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    return gmid.sweep(tmp_path_factory.mktemp("gmid_tt"))


def test_there_are_sizing_scripts():
    assert [path.stem for path in SCRIPTS] == ["bias", "stage12", "stage3"]


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_sizes_are_the_netlists(script, tables):
    sizes = load(script).size(tables)
    assert sizes.entries, f"{script.name} gives no sizes"
    problems = disagreements(sizes.entries, netlists.read())
    assert not problems, f"{script.name} and circuits/ disagree:\n" + "\n".join(problems)


def test_every_block_of_the_sizing_is_covered(tables):
    cells = {entry.cell for script in SCRIPTS for entry in load(script).size(tables).entries}
    assert cells == {"tisal_bias", "tisal_stage1", "tisal_stage2", "tisal_stage3", "tisal_cmfb"}


def test_a_size_off_the_netlist_is_named():
    sizes = netlists.Sizes()
    sizes.mos("tisal_bias", "xmrep", 22.5, 0.3, 3)
    sizes.rppd("tisal_stage1", "xrc3 xrc4", 4.0, 2.04, 0)
    sizes.mos("tisal_bias", "xmgone", 10.0, 2.0, 1)
    problems = disagreements(sizes.entries, netlists.read())
    assert problems == ["tisal_bias xmrep: w=22.5 from the sizing, w=21.75 in the netlist",
                        "tisal_stage1 xrc3: l=2.04 from the sizing, l=1.12 in the netlist",
                        "tisal_stage1 xrc4: l=2.04 from the sizing, l=1.12 in the netlist",
                        "tisal_bias xmgone: sized, but the netlists have no such device"]


def test_a_value_off_the_netlist_comment_is_named():
    sizes = netlists.Sizes()
    sizes.rppd("tisal_stage1", "xrc3", 4.0, 1.12, 0, 150.0)
    sizes.cmim("tisal_stage1", "xcc3a", 54.77, 4.5e-12)
    problems = disagreements(sizes.entries, netlists.read())
    assert len(problems) == 1 and problems[0].startswith("tisal_stage1 xrc3: 150 from the sizing, 90 in the netlist's")


@pytest.mark.parametrize("comment, value", [("125 ohm, 0.1 V drop", 125.0), ("11.3 kohm", 11.3e3),
                                            ("2 x 4.5 pF, bottom plates on o1p", 4.5e-12), ("5 pf, 100 khz", 5e-12),
                                            ("tail allowance 0.19 v", None)])
def test_stated_values(comment, value):
    assert stated_value(comment) == (pytest.approx(value) if value else None)
