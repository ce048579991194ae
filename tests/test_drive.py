import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("drive", Path(__file__).parent.parent / "records" / "drive.py")
drive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drive)

CASES = Path(__file__).parent / "cases"


def test_printed_values_are_read():
    values = drive.parse_values((CASES / "drive_run.log").read_text())
    assert values == {("vdc", 0): 0.61345474055, ("vdc", 17): 0.10531821634, ("ide", 3): 5.1808550353e-05,
                      ("ibody", 14): -8.372894867e-04, ("rdc", 14): 125.78471128,
                      ("zre", 13): 35.840188351, ("zim", 13): 34.709917350}


def test_garbled_log_fails():
    with pytest.raises(ValueError, match="zim13"):
        drive.parse_values((CASES / "drive_garbled.log").read_text())


@pytest.mark.parametrize("text", ["zre2 = nan", "zre2 = ", "zre2 = 1.0,2.0", "zre2 1.0",
                                  "zre2 = 1.0\nzre2 = 1.0"])
def test_bad_values_fail(text):
    with pytest.raises(ValueError):
        drive.parse_values(text)


def test_core_nets_reach_their_deck_nodes():
    subcircuits = drive.read_subcircuits(sorted((drive.ROOT / "circuits").glob("*.sp")))
    node, prefix = drive.core_nodes(subcircuits)
    assert prefix == "xdut.xopen.xcore."
    assert node("inp") == "xdut.xopen.rinp" and node("outn") == "xdut.xopen.routn"
    assert node("cmo") == node("cmi") == "xdut.cm"
    assert node("vsop") == "xdut.xopen.rvsop" and node("vss") == "0"
    assert node("vcm") == "xdut.xopen.vcm"
    assert node("x1.cs") == "xdut.xopen.xcore.x1.cs"
