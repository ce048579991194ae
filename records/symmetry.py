import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

NETLIST = Path("build/extracted/tisal_core.spice")
RECORD = Path("doc/symmetry.md")
PSRR = ["signoff", "sim", "signoff/tisal.toml", "psrr", "--corner", "tt", "--samples", "0",
        "--out", "build/symmetry/psrr"]

# matched nets as Magic names them, the p member drawn left of the axis
PAIRS = [("inp", "inn"), ("outp", "outn"), ("o1p", "o1n"), ("o2p", "o2n"),
         ("x1_g3", "x1_g4"), ("x1_s3", "x1_s4"), ("x2_s5", "x2_s6"), ("x2_g7", "x2_g8"),
         ("x3_gpp", "x3_gpn"), ("vsop", "vson")]

TOTAL_TOLERANCE = 0.02
COUPLING_TOLERANCE = 0.10
COUPLING_FLOOR = 0.5
LISTED = 0.5

# the landed layout before the halves were mirrored, commit 64567b2, same command
BEFORE = {"commit": "64567b2", "psrr_1m_db": 76.852, "psrr_48m_db": 63.484}

# reasons for a pair or coupling outside tolerance, keyed by (p net, other net on the p side);
# None as the other net stands for the totals
REASONS = {
    ("inp", "o1n"): "the input pins are topmetal1 bands over one row each, and each input climbs from its parts "
                    "in the other row over the drains of the other side, so the input pair's cross coupling "
                    "cannot mirror exactly; the difference is near 0.5 fF against some 355 fF on each input "
                    "(design note Wiring resistance of the drawn core)",
    ("o1p", "inn"): "the same cross coupling, seen from the stage 1 outputs",
}


# Magic names a net without a label after a corner of its first shape, so the mirror images of an
# unnamed net (a resistor's meander joint) carry unrelated names; their couplings are summed
UNNAMED = "unnamed nets"


def fail(message):
    sys.exit(f"symmetry: {message}")


def read_capacitance(path):
    if not path.exists():
        fail(f"{path} is missing; run make layout first")
    coupling = defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        if re.fullmatch(r"X\d+|Rfloat\d+", fields[0]):
            continue
        if re.fullmatch(r"Cw\d+", fields[0]) and len(fields) == 4:
            try:
                value = float(fields[3])
            except ValueError:
                fail(f"{path}:{number}: unparsed value in {line!r}")
            first, second = (UNNAMED if re.fullmatch(r"net_[n\d_]+", name) else name for name in fields[1:3])
            coupling[first, second] += value * 1e15
            coupling[second, first] += value * 1e15
            continue
        fail(f"{path}:{number}: unparsed line {line!r}")
    if not coupling:
        fail(f"{path} holds no wiring capacitance")
    total = defaultdict(float)
    for (net, _), value in coupling.items():
        total[net] += value
    return coupling, total


def supply_rejection():
    result = subprocess.run(PSRR, capture_output=True, text=True)
    figures = re.search(r"^psrr tt: .*psrr_1m_db=([-\d.]+), psrr_48m_db=([-\d.]+)", result.stdout, re.M)
    if result.returncode != 0 or not figures:
        fail(f"{' '.join(PSRR)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(figures.group(1)), float(figures.group(2))


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True).stdout.strip()


def main():
    coupling, total = read_capacitance(NETLIST)
    swap = {**dict(PAIRS), **{n: p for p, n in PAIRS}}
    for pair in PAIRS:
        missing = [net for net in pair if net not in total]
        if missing:
            fail(f"{', '.join(missing)} not in {NETLIST}")

    summary, sections, outside = [], [], []
    for p, n in PAIRS:
        difference = abs(total[p] - total[n]) / max(total[p], total[n])
        met = difference <= TOTAL_TOLERANCE
        if not met:
            outside.append((p, n, None, f"totals {total[p]:.2f} and {total[n]:.2f} fF"))
        summary.append(f"| {p} | {total[p]:.2f} | {n} | {total[n]:.2f} | {100 * difference:.2f} | "
                       f"{'yes' if met else 'no'} |")

        rows = []
        others = sorted({other for (net, other) in coupling if net == p} |
                        {swap.get(other, other) for (net, other) in coupling if net == n})
        for other in others:
            mirror = swap.get(other, other)
            if other == n:
                mirror = p
            left, right = coupling.get((p, other), 0.0), coupling.get((n, mirror), 0.0)
            if max(left, right) <= LISTED:
                continue
            gap = abs(left - right)
            met = gap <= max(COUPLING_FLOOR, COUPLING_TOLERANCE * max(left, right))
            if not met:
                outside.append((p, n, other, f"{other} {left:.2f} against {mirror} {right:.2f} fF"))
            rows.append(f"| {other} | {left:.2f} | {mirror} | {right:.2f} | {gap:.2f} | {'yes' if met else 'no'} |")
        sections += [f"### {p} and {n}", "",
                     f"| Net beside {p} | fF | Net beside {n} | fF | Difference, fF | Within tolerance |",
                     "|---|---|---|---|---|---|", *rows, ""]

    unexplained = [entry for entry in outside if (entry[0], entry[2]) not in REASONS]
    after = supply_rejection()
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "layout", "circuits")
    if dirty:
        commit += " with uncommitted changes in layout/ or circuits/"

    lines = [
        "# Symmetry of the drawn core", "",
        "Generated by `make symmetry` (records/symmetry.py) at commit " + commit + ". Do not edit.", "",
        "The two halves of the drawn core mirror about a vertical axis, the p half left and the n half right, "
        "and every net that is not a pair runs alike beside both members of each pair. The figures below are "
        "the wiring capacitances (the Cw lines) of Magic's extraction of the core, "
        "`signoff extract signoff/tisal.toml -D core_netlist= tisal_core` in `make layout`, read from build/extracted/tisal_core.spice. "
        f"Each pair's totals must agree within {100 * TOTAL_TOLERANCE:g} %, and each coupling above "
        f"{LISTED:g} fF must agree within {100 * COUPLING_TOLERANCE:g} % or {COUPLING_FLOOR:g} fF. A coupling "
        "to a net of a pair is compared with the partner's coupling to the other member.", "",
        "## Supply rejection", "",
        "Nominal devices at tt, the core as extracted (the merged netlist that make layout writes from Magic's) and the feedback network and the bias as schematics, from "
        "`" + " ".join(PSRR[:8]) + "`.", "",
        "| Layout | Commit | 1 MHz, dB | 48 MHz, dB |",
        "|---|---|---|---|",
        f"| before, halves not mirrored | {BEFORE['commit']} | {BEFORE['psrr_1m_db']:.1f} | {BEFORE['psrr_48m_db']:.1f} |",
        f"| after, halves mirrored | {commit} | {after[0]:.1f} | {after[1]:.1f} |", "",
        "## Totals", "",
        "| p net | Total, fF | n net | Total, fF | Difference, % | Within 2 % |",
        "|---|---|---|---|---|---|",
        *summary, "",
        "## Outside tolerance", "",
    ]
    if outside:
        lines += ["| Pair | Entry | Reason |", "|---|---|---|"]
        lines += [f"| {p} and {n} | {text} | {REASONS.get((p, other), 'no reason recorded')} |"
                  for p, n, other, text in outside]
    else:
        lines.append("Every pair and every coupling is within tolerance.")
    lines += ["", "## Couplings", "", *sections]
    RECORD.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {RECORD}: {len(PAIRS)} pairs, {len(outside)} entries outside tolerance, "
          f"supply rejection {after[0]:.1f} and {after[1]:.1f} dB")
    if unexplained:
        fail("outside tolerance with no reason recorded: " + "; ".join(text for *_, text in unexplained))


if __name__ == "__main__":
    main()
