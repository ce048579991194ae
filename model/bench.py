"""Model bench of the sign-off, one corner a run: python3 -m model.bench."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.post_im3 import TONE_AMPS, TONES_FILE, product_rejection, read_two_tone
from measure.table import MeasureError, column, print_figures, read_columns

from . import fit

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "tisal_ota.osdi"

# parameters of the im3 deck that a row may set, passed on as SIGNOFF_<NAME>
TONE_PARAMETERS = ("f1", "f2", "window")

# operating-point nodes of the transistor TIA (the core sits at xdut.xcore)
NODES = {
    "inp": "v(inp)", "inn": "v(inn)", "outp": "v(outp)", "outn": "v(outn)",
    "cm": "v(cm)", "cm2": "v(cm2)",
    "o1p": "v(xdut.xcore.o1p)", "o1n": "v(xdut.xcore.o1n)",
    "o2p": "v(xdut.xcore.o2p)", "o2n": "v(xdut.xcore.o2n)",
    "vq": "v(xdut.xcore.vq)", "ib1": "v(xdut.xcore.ib1)", "ib2": "v(xdut.xcore.ib2)",
    "ib4": "v(xdut.xcore.ib4)", "ibp": "v(xdut.ibp)", "vcm": "v(xdut.vcm)",
}


class ModelError(RuntimeError):
    """A simulation or a fit of the model bench failed."""


class Corner:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise ModelError(f"environment variable {missing} is not set; run under the sign-off") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = run_parameters(environment)
        self.nb = self.parameters["nb"]

    def includes(self, *extra):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / name}" for name in extra]
        return "\n".join(lines)


def run_parameters(environment):
    """nb (low unless SIGNOFF_NB is set) and any tone parameter that the sign-off sets for this run."""
    parameters = {}
    for name in ("nb", "gn") + TONE_PARAMETERS:
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            continue
        try:
            parameters[name] = float(text)
        except ValueError:
            raise ModelError(f"SIGNOFF_{name.upper()} is {text!r}, not a number") from None
    parameters.setdefault("nb", 0.0)
    if parameters.pop("gn", 0.0) != 0:
        raise ModelError("SIGNOFF_GN is set; the model has no negative-conductance cell, so it runs with gn low")
    if not 0 <= parameters["nb"] <= 1:
        raise ModelError(f"SIGNOFF_NB is {parameters['nb']:g}; nb is a logic level, 0 or 1")
    return parameters


def mode_pin(nb):
    """The nb pin driven as the decks of benches/ drive it, at nb times vdd."""
    return f"xnb nb 0 mode_pin level={{{nb:g} * vdd}}"


def simulate(corner, name, text, folder=None):
    """Run one deck in the corner's folder or one below it; any ngspice error stops the bench."""
    folder = folder or corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    failed = [line for line in output.splitlines()
              if re.search(r"\berror\b|simulation interrupted|no such vector|doAnalyses", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise ModelError(f"{deck}: ngspice failed ({result.returncode}): "
                         + "; ".join(failed[:3]) + f"; see {log}")
    return output


# transistor tia

def tia_hookup(nb):
    return f"""vsup vdd 0 {{vdd}}
xdut inp inn inp inn coutp coutn outp outn cm cm cm2 cm2 0 0 nb gn vdd 0 tisal_open
{mode_pin(nb)}
xgn gn 0 mode_pin level=0
xload outp outn 0 next_stage
vsop coutp outp 0
vson coutn outn 0
rsrc inp inn 400
"""


def operating_point(corner):
    prints = "\n".join(f"print {probe}" for probe in NODES.values())
    text = f"""tisal model: operating point of the transistor tia
{corner.includes("circuits/tisal.sp", "benches/parts.sp")}
{tia_hookup(corner.nb)}
.options method=gear
.control
op
{prints}
.endc
.end
"""
    output = simulate(corner, "tia_op", text)
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(v\([\w.]+\))\s*=\s*(\S+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    values = {}
    for name, probe in NODES.items():
        if probe not in found:
            raise ModelError(f"tia_op: no value printed for {probe}")
        values[name] = found[probe]
    return values


# stage nodes of the transistor tia, written after the im3 deck's own control block
STAGE_NODES = """.control
let o1d = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)
let o2d = v(xdut.xcore.o2p) - v(xdut.xcore.o2n)
let ind = v(inp) - v(inn)
let outd = v(outp) - v(outn)
let o1c = (v(xdut.xcore.o1p) + v(xdut.xcore.o1n)) / 2
let o2c = (v(xdut.xcore.o2p) + v(xdut.xcore.o2n)) / 2
let outc = (v(outp) + v(outn)) / 2
wrdata im3_nodes.dat o1d o2d ind outd o1c o2c outc
.endc"""


def two_tone_deck(corner, given):
    """benches/im3.sp on the corner's netlists, the stage nodes written too, at the given parameters."""
    source = (ROOT / "benches" / "im3.sp").read_text().splitlines()
    if source.count(".end") != 1 or source[-1] != ".end":
        raise ModelError("benches/im3.sp does not end in one .end line, ahead of which the parameters go")
    lines, hooked = [], False
    for line in source[:-1]:
        if line.startswith(".include"):
            if not hooked:
                lines.append(corner.includes("circuits/tisal.sp", "benches/parts.sp"))
                hooked = True
            continue
        lines.append(line)

    # as in the sign-off's own decks, the last .param of a name wins
    settings = " ".join(f"{key}={value:.10g}" for key, value in given.items())
    return "\n".join(lines + [STAGE_NODES, f".param {settings}", ".end"]) + "\n"


def transistor_two_tone(corner, parameters=None, name="im3"):
    """The im3 bench's deck on the transistors, in a folder of its own, at the corner's parameters and any given.

    Returns the tones and window that the deck used, its IM3 and the swings of the stage nodes.
    """
    given = dict(corner.parameters, **(parameters or {}))
    folder = corner.folder / name
    simulate(corner, f"tia_{name}", two_tone_deck(corner, given), folder)
    test = read_two_tone(folder / TONES_FILE)
    used = {"f1": test.f1, "f2": test.f2, "window": test.length}
    for key in TONE_PARAMETERS:
        if key in given and abs(used[key] - given[key]) > 1e-6 * abs(given[key]):
            raise ModelError(f"{folder / TONES_FILE}: the deck ran at {key} = {used[key]:g}, not at {given[key]:g}")
    im3 = two_tone(folder, "im3_ac.dat", "im3_tran.dat", test)
    return test, im3, node_swings(folder / "im3_nodes.dat", test)


def two_tone(folder, ac_name, tran_name, test):
    return product_rejection(folder / ac_name, folder / tran_name, test).im3_dbc


def node_swings(path, test):
    """Peak half-differential swing of each stage node over the FFT window."""
    data = read_columns(path)
    time = np.array(column(data, "time", path))
    inside = (time >= test.window[0]) & (time <= test.window[1])
    swings = {}
    for name in ("ind", "o1d", "o2d", "outd"):
        wave = np.array(column(data, name, path))[inside]
        swings[name] = float(np.max(np.abs(wave - wave.mean())) / 2)
    return swings


# stage fixtures

AC_SWEEP = "ac dec 20 100k 5g"
STAGE_PINS = {1: ("inp", "inn", "o1p", "o1n"), 2: ("o1p", "o1n", "o2p", "o2n"), 3: ("o2p", "o2n", "outp", "outn")}
COMMON_STEP = 5e-3
CHARGE_HZ = 20e6


def drive(source, node_p, node_n, level_p, level_n):
    """node_p at level_p + v(source) + v(sourcecp), node_n at level_n - v(source) + v(sourcecn)

    v(source) is the half-differential drive; the two c sources move the
    common mode and are altered together.
    """
    return f"""v{source} {source} 0 dc 0 ac 0
v{source}lp {source}lp 0 dc {level_p}
v{source}ln {source}ln 0 dc {level_n}
v{source}cp {source}cp {source}lp dc 0 ac 0
v{source}cn {source}cn {source}ln dc 0 ac 0
e{source}p {node_p} {source}cp {source} 0 1
e{source}n {node_n} {source}cn {source} 0 -1"""


def set_drive(source, differential=0, common=0):
    return "\n".join([f"alter @v{source}[acmag] = {differential}",
                      f"alter @v{source}cp[acmag] = {common}", f"alter @v{source}cn[acmag] = {common}"])


def stage_instance(stage, op, pin_p, pin_n):
    """The stage under test, its input pins at sip/sin and its output pins at pin_p/pin_n."""
    if stage == 1:
        return f"vib1 ib1 0 dc {op['ib1']}\nx1 sip sin {pin_p} {pin_n} ib1 vdd 0 tisal_stage1"
    if stage == 2:
        # the common-mode amplifier input is held, so that its integrator keeps
        # the operating point while the output common mode is moved
        return (f"vib2 ib2 0 dc {op['ib2']}\nvcma cma 0 dc {op['cm2']}\nvvq vq 0 dc {op['vq']}\n"
                f"x2 sip sin {pin_p} {pin_n} vq cms cma ib2 vdd 0 tisal_stage2")
    return (f"vib3 ib3 0 dc {op['ibp']}\nvcmi cmi 0 dc {op['cm']}\n"
            f"x3 sip sin {pin_p} {pin_n} cmi vq ib3 0 0 vdd 0 tisal_stage3")


def output_common_mode(op):
    return (f"vib4 ib4 0 dc {op['ib4']}\nvvcm vcm 0 dc {op['vcm']}\n"
            "x4 outp outn vcm cmi ib4 vdd 0 tisal_cmfb")


def next_stages(stage, op, nb):
    """The TIA from the given stage on, with its common-mode loops, down to the feedback network and the load."""
    lines = []
    if stage <= 2:
        lines.append(f"vib2 ib2 0 dc {op['ib2']}\nx2 o1p o1n o2p o2n vq cm2 cm2 ib2 vdd 0 tisal_stage2")
    if stage <= 3:
        lines.append(f"vib3 ib3 0 dc {op['ibp']}\nx3 o2p o2n outp outn cmi vq ib3 0 0 vdd 0 tisal_stage3\n"
                     + output_common_mode(op))
    lines.append(f"vvg vg 0 dc {(op['inp'] + op['inn']) / 2}\n"
                 f"xfb vg vg outp outn nb vdd 0 tisal_feedback\n{mode_pin(nb)}\nxload outp outn 0 next_stage")
    return "\n".join(lines)


def input_drive(stage, op):
    in_p, in_n, _, _ = STAGE_PINS[stage]
    return drive("x", in_p, in_n, op[in_p], op[in_n]) + f"\nvsip {in_p} sip 0\nvsin {in_n} sin 0"


def free_output_deck(corner, stage, op):
    """Gain, input admittance and output impedance, differential and common mode,
    the output loaded by the stages after it."""
    in_p, in_n, out_p, out_n = STAGE_PINS[stage]
    if stage == 1:
        instance = f"vib1 ib1 0 dc {op['ib1']}\nx1 sip sin {out_p} {out_n} ib1 vdd 0 tisal_stage1"
    else:
        instance = (f"vib2 ib2 0 dc {op['ib2']}\n"
                    f"x2 sip sin {out_p} {out_n} vq cm2 cm2 ib2 vdd 0 tisal_stage2")
    runs = []
    for mode, sign, half in (("", -1, "(v({p}) - v({n})) / 2"), ("c", 1, "(v({p}) + v({n})) / 2")):
        across = half.format(p=out_p, n=out_n)
        into = half.format(p=in_p, n=in_n)
        entry = f"(i(vsip) {'-' if sign < 0 else '+'} i(vsin)) / 2"
        runs.append(f"""{set_drive("x", differential=0 if mode else 1, common=1 if mode else 0)}
alter @izp[acmag] = 0
alter @izn[acmag] = 0
{AC_SWEEP}
let gain = {across} / ({into})
let entry = {entry} / ({into})
wrdata s{stage}_gain{mode}.dat gain entry
{set_drive("x")}
alter @izp[acmag] = 1
alter @izn[acmag] = {-1 if sign < 0 else 1}
{AC_SWEEP}
let impedance = {across}
wrdata s{stage}_impedance{mode}.dat impedance""")
    runs = "\n".join(runs)
    return f"""tisal model: stage {stage} alone, loaded by its next stage
{corner.includes("benches/parts.sp")}
vsup vdd 0 {{vdd}}
{input_drive(stage, op)}
{instance}
{next_stages(stage + 1, op, corner.nb)}
izp 0 {out_p} dc 0 ac 0
izn 0 {out_n} dc 0 ac 0
.options method=gear
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def held_output_deck(corner, stage, op, x_range, y_range, points=13):
    """Admittances at the stage's own pins and its static surfaces, both sides held."""
    in_p, in_n, out_p, out_n = STAGE_PINS[stage]
    x_step = 2 * x_range / (points - 1)
    y_step = 2 * y_range / (points - 1)
    sweep = (f"dc vx {-x_range:.6g} {x_range + x_step / 2:.6g} {x_step:.6g} "
             f"vy {-y_range:.6g} {y_range + y_step / 2:.6g} {y_step:.6g}")
    surfaces = []
    for name, source, step in (("", None, 0), ("xp", "x", COMMON_STEP), ("xm", "x", -COMMON_STEP),
                               ("yp", "y", COMMON_STEP), ("ym", "y", -COMMON_STEP)):
        shift = ""
        if source:
            shift = f"alter @v{source}cp[dc] = {step}\nalter @v{source}cn[dc] = {step}\n"
        reset = f"\nalter @v{source}cp[dc] = 0\nalter @v{source}cn[dc] = 0" if source else ""
        surfaces.append(f"""{shift}{sweep}
let xh = (v({in_p}) - v({in_n})) / 2
let yh = (v({out_p}) - v({out_n})) / 2
let current = (i(vsop) - i(vson)) / 2
let common = (i(vsop) + i(vson)) / 2
wrdata s{stage}_surface{name}.dat xh yh current common{reset}""")
    surfaces = "\n".join(surfaces)

    # common-mode charge against the differential bias: the slope of the
    # common-mode transcapacitance at offsets of x and y, one frequency
    charges = []
    for offset, level, drive_source in (("x", x_range / 3, "x"), ("y", y_range / 3, "y"), ("y", y_range / 3, "x")):
        for sign, tag in ((1, "p"), (-1, "m")):
            charges.append(f"""alter @v{offset}[dc] = {sign * level:.6g}
{set_drive(drive_source, differential=1)}
ac lin 1 {CHARGE_HZ:g} {CHARGE_HZ:g}
let drive = (v({in_p if drive_source == "x" else out_p}) - v({in_n if drive_source == "x" else out_n})) / 2
let outward = ((i(vsop) + i(vson)) / 2) / drive
let inward = ((i(vsip) + i(vsin)) / 2) / drive
wrdata s{stage}_charge_{offset}{tag}_{drive_source}.dat outward inward
{set_drive(drive_source)}
alter @v{offset}[dc] = 0""")
    charges = "\n".join(charges)
    return f"""tisal model: stage {stage} alone, output held
{corner.includes("benches/parts.sp")}
vsup vdd 0 {{vdd}}
{input_drive(stage, op)}
{stage_instance(stage, op, "sop", "son")}
vsop sop {out_p} 0
vson son {out_n} 0
{drive("y", out_p, out_n, op[out_p], op[out_n])}
.options method=gear
.control
set wr_singlescale
set wr_vecnames
{set_drive("x", differential=1)}
{AC_SWEEP}
let forward = (i(vsop) - i(vson)) / (v({in_p}) - v({in_n}))
wrdata s{stage}_forward.dat forward
{set_drive("x")}
{set_drive("y", differential=1)}
{AC_SWEEP}
let admittance = -(i(vsop) - i(vson)) / (v({out_p}) - v({out_n}))
wrdata s{stage}_admittance.dat admittance
{set_drive("y")}
{surfaces}
{charges}
.endc
.end
"""


def output_common_deck(corner, op):
    """Stage 3's common-mode admittances at its pins, with the output common-mode loop closed."""
    return f"""tisal model: stage 3 common mode with its loop
{corner.includes("benches/parts.sp")}
vsup vdd 0 {{vdd}}
{input_drive(3, op)}
vib3 ib3 0 dc {op['ibp']}
x3 sip sin sop son cmi vq ib3 0 0 vdd 0 tisal_stage3
{output_common_mode(op)}
vsop sop outp 0
vson son outn 0
{drive("y", "outp", "outn", op["outp"], op["outn"])}
.options method=gear
.control
set wr_singlescale
set wr_vecnames
{set_drive("x", common=1)}
{AC_SWEEP}
let forward = ((i(vsop) + i(vson)) / 2) / ((v(o2p) + v(o2n)) / 2)
wrdata s3_forwardc.dat forward
{set_drive("x")}
{set_drive("y", common=1)}
{AC_SWEEP}
let admittance = -((i(vsop) + i(vson)) / 2) / ((v(outp) + v(outn)) / 2)
wrdata s3_admittancec.dat admittance
.endc
.end
"""


def read_complex(path, name):
    """Frequency and one complex vector of an ngspice wrdata file (real, then imaginary column)."""
    data = read_columns(path)
    frequency = np.array(column(data, "frequency", path))
    return frequency, np.array(column(data, name, path)) + 1j * np.array(column(data, f"{name}_2", path))


def surface_columns(path):
    data = read_columns(path)
    return [np.array(column(data, name, path)) for name in ("xh", "yh", "current", "common")]


def admittances(folder, stage):
    """Forward, output and input admittances, differential then common mode, with their frequencies."""
    if stage == 3:
        frequency, forward = read_complex(folder / "s3_forward.dat", "forward")
        _, load = read_complex(folder / "s3_admittance.dat", "admittance")
        _, forwardc = read_complex(folder / "s3_forwardc.dat", "forward")
        _, loadc = read_complex(folder / "s3_admittancec.dat", "admittance")
        return frequency, {"f": forward, "o": load, "g": forwardc, "p": loadc}
    responses = {}
    for mode, (forward_key, load_key, entry_key) in (("", "foi"), ("c", "gpj")):
        frequency, gain = read_complex(folder / f"s{stage}_gain{mode}.dat", "gain")
        _, entry = read_complex(folder / f"s{stage}_gain{mode}.dat", "entry")
        _, impedance = read_complex(folder / f"s{stage}_impedance{mode}.dat", "impedance")
        responses[forward_key] = gain / impedance
        responses[load_key] = 1 / impedance
        if stage == 1:
            responses[entry_key] = entry
    return frequency, responses


# poles of every admittance fit, three second-order sections in the model
ORDER = 6
ADMITTANCES = {"f": "forward admittance", "o": "output admittance", "i": "input admittance",
               "g": "common-mode forward admittance", "p": "common-mode output admittance",
               "j": "common-mode input admittance"}


def stage_parameters(folder, stage):
    """Admittance fits and polynomial coefficients of one stage, as model parameters."""
    frequency, responses = admittances(folder, stage)
    parameters, record = {}, {}
    for prefix, response in responses.items():
        try:
            result = fit.pole_pairs(frequency, response, order=ORDER)
            packed = fit.sections(result)
        except fit.FitError as failure:
            raise fit.FitError(f"stage {stage}, {ADMITTANCES[prefix]}: {failure}") from None
        record[prefix] = result["error"]
        parameters[f"{prefix}d"] = result["d"]
        parameters[f"{prefix}e"] = result["e"]
        for n, section in enumerate(packed, start=1):
            for name, value in zip(("m11", "m12", "m21", "m22", "b", "c1", "c2", "k"), section):
                parameters[f"{prefix}{n}{name}"] = value

    x, y, current, common = surface_columns(folder / f"s{stage}_surface.dat")
    odd = fit.surface(x, y, current, fit.ODD_TERMS)
    even = fit.surface(x, y, common, fit.EVEN_TERMS)
    for (i, j), value in odd["coefficients"].items():
        if i + j > 1:
            parameters[f"k{i}{j}"] = value
    for (i, j) in ((2, 0), (1, 1), (0, 2)):
        parameters[f"n{i}{j}"] = even["coefficients"][(i, j)]
    record.update(odd=odd["error"], even=even["error"],
                  linear=[odd["coefficients"][(1, 0)], odd["coefficients"][(0, 1)]])

    # common-mode charges, q = qxx xd^2 + qxy xd yd + qyy yd^2 at the output (o) and the input (i)
    omega = 2 * np.pi * CHARGE_HZ
    for side, name in (("o", "outward"), ("i", "inward")):
        slopes = {}
        for key in ("x_x", "y_y", "y_x"):
            offset = key[0]
            level = (x[np.argmax(np.abs(x))] if offset == "x" else y[np.argmax(np.abs(y))])
            values = []
            for tag in "pm":
                _, response = read_complex(folder / f"s{stage}_charge_{offset}{tag}_{key[2]}.dat", name)
                values.append(response[0].imag / omega)
            slopes[key] = (values[0] - values[1]) / (2 * abs(level) / 3)
        parameters[f"q{side}xx"] = slopes["x_x"] / 2
        parameters[f"q{side}yy"] = slopes["y_y"] / 2
        parameters[f"q{side}xy"] = slopes["y_x"]

    # common mode times differential mode, from the surfaces at shifted common modes
    for side in "xy":
        _, _, high, _ = surface_columns(folder / f"s{stage}_surface{side}p.dat")
        _, _, low, _ = surface_columns(folder / f"s{stage}_surface{side}m.dat")
        slope = fit.surface(x, y, (high - low) / (2 * COMMON_STEP), fit.ODD_TERMS[:6])
        parameters[f"m{side}x"] = slope["coefficients"][(1, 0)]
        parameters[f"m{side}y"] = slope["coefficients"][(0, 1)]
        record[f"mixed_{side}"] = slope["error"]
    return parameters, record


def model_tia(corner, op, cards):
    """The model TIA: the three fitted stages, the schematic feedback network and the next-stage load."""
    return f""".control
pre_osdi {OSDI}
.endc
{corner.includes("benches/parts.sp")}
{model_cards(op, cards)}
vsup vdd 0 {{vdd}}
n1 inp inn o1p o1n stage1
n2 o1p o1n o2p o2n stage2
n3 o2p o2n outp outn stage3
xfb inp inn outp outn nb vdd 0 tisal_feedback
{mode_pin(corner.nb)}
xload outp outn 0 next_stage"""


def model_deck(corner, op, cards, test, name="model"):
    """The model TIA through the two-tone test of the im3 deck, at its tones and window."""
    step = 0.1e-9
    return f"""tisal model: two-tone test of the verilog-a model
{model_tia(corner, op, cards)}

iac inn inp dc 0 ac 1
itone1 inn inp dc 0 sin(0 {TONE_AMPS} {test.f1:.10g})
itone2 inn inp dc 0 sin(0 {TONE_AMPS} {test.f2:.10g})
rsrc inp inn 400

.options method=gear
.control
ac lin 1 {test.product:.10g} {test.product:.10g}
let zt = v(outp) - v(outn)
let zt_re = real(zt)
let zt_im = imag(zt)
set wr_singlescale
set wr_vecnames
wrdata {name}_ac.dat zt_re zt_im
tran {step} {test.window[1]:.10g} {test.window[0] - 20e-9:.10g} {step}
let vout = v(outp) - v(outn)
let o1d = v(o1p) - v(o1n)
let o2d = v(o2p) - v(o2n)
let o1c = (v(o1p) + v(o1n)) / 2
let o2c = (v(o2p) + v(o2n)) / 2
let outc = (v(outp) + v(outn)) / 2
wrdata {name}_tran.dat vout o1d o2d o1c o2c outc
.endc
.end
"""


def model_cards(op, cards):
    lines = []
    for stage in (1, 2, 3):
        in_p, in_n, out_p, out_n = STAGE_PINS[stage]
        values = dict(cards[stage], xcm=(op[in_p] + op[in_n]) / 2, ycm=(op[out_p] + op[out_n]) / 2)
        lines.append(f".model stage{stage} tisal_stage " + " ".join(f"{k}={v:.10g}" for k, v in values.items()))
    return "\n".join(lines)


def realisation_deck(corner, stage, op, cards):
    """The compiled stage model alone, measured as the held-output fixture measures the transistors."""
    in_p, in_n, out_p, out_n = STAGE_PINS[stage]
    runs = []
    for source, mode in (("x", "differential"), ("x", "common"), ("y", "differential"), ("y", "common")):
        sign = "-" if mode == "differential" else "+"
        tag = "" if mode == "differential" else "c"
        nodes = (in_p, in_n) if source == "x" else (out_p, out_n)
        across = f"(v({nodes[0]}) {sign} v({nodes[1]})) / 2"
        delivered = f"(i(vsop) {sign} i(vson)) / 2"
        if source == "x":
            measures = (f"let forward = {delivered} / ({across})\n"
                        f"let entry = ((i(vsip) {sign} i(vsin)) / 2) / ({across})\n"
                        f"wrdata m{stage}_x{tag}.dat forward entry")
        else:
            measures = f"let admittance = -{delivered} / ({across})\nwrdata m{stage}_y{tag}.dat admittance"
        runs.append(f"""{set_drive(source, **{mode: 1})}
{AC_SWEEP}
{measures}
{set_drive(source)}""")
    runs = "\n".join(runs)
    return f"""tisal model: stage {stage} model alone, output held
.control
pre_osdi {OSDI}
.endc
{model_cards(op, cards)}
{input_drive(stage, op)}
n{stage} sip sin sop son stage{stage}
vsop sop {out_p} 0
vson son {out_n} 0
{drive("y", out_p, out_n, op[out_p], op[out_n])}
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def realisation_error(folder, stage):
    """Worst relative error of the compiled model against the block simulations it was fitted to."""
    frequency, responses = admittances(folder, stage)
    found = {}
    for tag in ("", "c"):
        _, found["f" if not tag else "g"] = read_complex(folder / f"m{stage}_x{tag}.dat", "forward")
        _, found["i" if not tag else "j"] = read_complex(folder / f"m{stage}_x{tag}.dat", "entry")
        _, found["o" if not tag else "p"] = read_complex(folder / f"m{stage}_y{tag}.dat", "admittance")
    worst = 0.0
    for prefix, response in responses.items():
        worst = max(worst, float(np.max(np.abs(found[prefix] - response) / np.abs(response))))
    return worst


# the fit ranges reach past the largest swing of the two-tone test
SPAN = 1.5
# the compiled model against the block simulations, worst relative error
REALISATION_LIMIT = 0.05


def characterise(corner, op, swings):
    """Block simulations of the three stages and their fits, as model cards."""
    for stage in (1, 2):
        simulate(corner, f"s{stage}_free", free_output_deck(corner, stage, op))
    simulate(corner, "s3_common", output_common_deck(corner, op))
    ranges = {1: ("ind", "o1d"), 2: ("o1d", "o2d"), 3: ("o2d", "outd")}
    cards, record = {}, {}
    for stage, (x_node, y_node) in ranges.items():
        simulate(corner, f"s{stage}_held",
                 held_output_deck(corner, stage, op, SPAN * swings[x_node], SPAN * swings[y_node]))
        cards[stage], record[stage] = stage_parameters(corner.folder, stage)
    realised = {}
    for stage in (1, 2, 3):
        simulate(corner, f"m{stage}_alone", realisation_deck(corner, stage, op, cards))
        realised[stage] = realisation_error(corner.folder, stage)
    (corner.folder / "model_parameters.json").write_text(json.dumps(
        {"operating_point": op, "swings": swings, "cards": cards, "fit_errors": record,
         "realisation_errors": realised}, indent=1))
    worst = max(realised.values())
    if worst > REALISATION_LIMIT:
        raise ModelError(f"the compiled model misses its block simulations by {100 * worst:.1f} % "
                         f"(stage {max(realised, key=realised.get)}); see model_parameters.json")
    return cards, worst


def main():
    corner = Corner(os.environ)
    if not OSDI.is_file():
        raise ModelError(f"{OSDI}: no such file; make model compiles it")
    op = operating_point(corner)
    test, transistor, swings = transistor_two_tone(corner)
    cards, realised = characterise(corner, op, swings)
    simulate(corner, "model_tia", model_deck(corner, op, cards, test))
    model = two_tone(corner.folder, "model_ac.dat", "model_tran.dat", test)
    print_figures({"im3_model_dbc": (model, 2), "im3_transistor_dbc": (transistor, 2),
                   "im3_error_db": (abs(model - transistor), 2), "fit_error_pct": (100 * realised, 2)})


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasureError, fit.FitError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
