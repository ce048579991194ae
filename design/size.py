"""Sweep the gm/ID tables at the typical corner and print every block's sizes."""

import runpy
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import gmid  # noqa: E402

TABLES = Path("build/gmid_tt")


def main():
    gmid.sweep(TABLES.resolve())
    for script in sorted((HERE / "sizing").glob("*.py")):
        print(f"== {script.stem}")
        sys.argv = [str(script), str(TABLES.resolve())]
        runpy.run_path(str(script), run_name="__main__")


if __name__ == "__main__":
    main()
