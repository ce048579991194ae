"""Noise shares of the noise bench: python3 -m measure.post_noise."""

import math
from pathlib import Path

from .table import MeasureError, print_figures, read_assignments, run_post

# the route resistors of the drawn core (rrip and the like in tisal_open) count with the ota
# the negative-conductance cell: its pair, its sinks with their degeneration, and the rest
# (tail, mirrors, switches, roll-off branch)
GROUPS = (("ota", ".xcore."), ("ota", ".xopen.rr"), ("bias", ".xbias."), ("network", ".xnet."),
          ("source", "rsrc"), ("load", ".xload."), ("mode", ".xnb."), ("mode", ".xgn."),
          ("gn_pair", ".xgneg.xmcp."), ("gn_pair", ".xgneg.xmcn."),
          ("gn_sinks", ".xgneg.xmsp."), ("gn_sinks", ".xgneg.xmsn."),
          ("gn_sinks", ".xgneg.xrsp."), ("gn_sinks", ".xgneg.xrsn."), ("gn_rest", ".xgneg."))


def shares(values):
    """Sum the squared output densities of each group of devices."""
    total = values.get("onoise_spectrum")
    if total is None or "inoise_spectrum" not in values:
        raise MeasureError("noise table has no onoise_spectrum or inoise_spectrum")
    gain = total / values["inoise_spectrum"]
    power = {name: 0.0 for name, _ in GROUPS}
    devices = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's parts (thermal, 1/f) repeat its own name with a suffix
    totals = [name for name in devices
              if not any(name.startswith(other + "_") for other in devices if other != name)]
    for name in totals:
        value = values[name]
        for group, key in GROUPS:
            if key in name:
                power[group] += value ** 2
                break
        else:
            raise MeasureError(f"noise source {name} belongs to no group")
    counted = sum(power.values())
    if counted <= 0 or abs(counted - total ** 2) > 0.05 * total ** 2:
        raise MeasureError(f"groups add to {math.sqrt(counted):.3g}, total is {total:.3g}")
    return {group: math.sqrt(value) / gain for group, value in power.items()}


def main(folder):
    values = read_assignments(Path(folder) / "noise_parts.txt")
    print_figures({f"in_{group}_pa": (current * 1e12, 3) for group, current in shares(values).items()})


if __name__ == "__main__":
    run_post(main, "post_noise")
