"""Values of the benches' decks, for the tests that hold a post's times to its deck."""

import re

SCALES = (("meg", 1e6), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9))


def value(text):
    """A SPICE number with its scale suffix, such as 1.5u or 40meg."""
    for suffix, scale in SCALES:
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


def params(deck):
    """The .param lines of a deck, name to text."""
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck, re.MULTILINE))
