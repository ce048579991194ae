"""Readers for the files that the benches write."""

import math
import os
import re
import sys
from pathlib import Path


class MeasureError(RuntimeError):
    """Raised when an input is missing, empty or cannot be read."""


def read_columns(path):
    """Read an ngspice wrdata file (header line of names, then numbers).

    Returns a dict from column name to a list of floats. A repeated name
    gets a numeric suffix, so a complex vector keeps both of its columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    names = []
    for name in header:
        unique, count = name, 1
        while unique in names:
            count += 1
            unique = f"{name}_{count}"
        names.append(unique)
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {field} is not finite")
            columns[name].append(value)
    return columns


ASSIGNMENT = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


def read_assignments(path):
    """Read 'name = value' lines, as ngspice's print writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = ASSIGNMENT.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def column(columns, name, path="input"):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name!r} (has {', '.join(columns)})")
    return columns[name]


def print_figures(figures):
    """Print figures as 'name = value' lines, the form the sign-off reads."""
    for name, (value, digits) in figures.items():
        print(f"{name} = {value:.{digits}f}")


def run_post(main, name):
    """Run a post script on the bench's run folder; a bad input exits non-zero."""
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
