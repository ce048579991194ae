"""The sign-off configurations as data, for the record scripts."""

import tomllib
from pathlib import Path


def load(path):
    """A configuration with its included files merged: lists add up, as signoff reads them."""
    path = Path(path)
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    include = data.pop("include", None)
    if include:
        for key, value in load(include).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data


def rows(path):
    return load(path).get("spec", [])


def benches(path):
    return [bench["name"] for bench in load(path).get("bench", [])]


def corners(path):
    return {corner["name"]: corner for corner in load(path).get("corner", [])}
