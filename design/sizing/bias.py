"""Sizing of tisal_bias from the gm/ID tables.

Sizes that later runs of the whole TIA set are read from circuits/tisal_bias.sp:
Rs (trimmed for ibn), the cascode of the vcm replica sink, the vcm replica and
the tail allowance. Everything else is computed here.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gmid  # noqa: E402
import netlists  # noqa: E402

CELL = "tisal_bias"
VDD = 1.2
FINGER_UM = 10.0
UNIT_A = 5e-6
BETA_RATIO = 4
IBN_A = 50e-6
VGS_BIAS_A = 10e-6
IBP_FLOOR_A = 50e-6
# ibp at ss_hot over tt is 0.95 in a simulation of the bias alone, less 1.5 % for the vgs error of the table
IBP_SS_HOT_RATIO = 0.935
PV_FINGERS = 2
IBP_FINGERS = 11
REPLICA_A = 10e-6
FILTER_HZ = 100e3
FILTER_CAP_F = 5e-12
DECOUPLING_SIDE_UM = 20.0
GATE_FILTER_OHMS = 100e3
GATE_FILTER_SIDE_UM = 30.0

# rppd, 260 Ohm/sq, width bias and head resistance fitted to the kit model
RPPD_SHEET = 260.0
RPPD_DW_UM = 0.012
RPPD_HEAD = 70.0
RPPD_BEND_UM = 2 / 1.85 * 0.506 + 0.18
CMIM_F_PER_UM2 = 1.5e-15

# vgs rise of the wide device over its source voltage, from a simulated operating point at tt
BODY_FACTOR = 1.12


def at_density(table, density, values):
    order = np.argsort(table.density)
    return float(np.interp(density, table.density[order], values[order]))


def rppd_length_um(ohms, width_um, bends=0):
    leff = (ohms - RPPD_HEAD / width_um) * (width_um + RPPD_DW_UM) / RPPD_SHEET
    return (leff - RPPD_BEND_UM * bends) / (bends + 1)


def rppd_ohms(width_um, length_um, bends=0):
    leff = length_um * (bends + 1) + RPPD_BEND_UM * bends
    return leff * RPPD_SHEET / (width_um + RPPD_DW_UM) + RPPD_HEAD / width_um


def beta_multiplier(nmos, nmos_cascode, pmos, ohms):
    """Unit current and voltages of the beta multiplier with ohms in its source.

    Every NMOS unit runs at vds = vgs of the unit diode, the wide side too,
    since the cascode gates sit one diode above the unit's gate. The tables
    hold vds at 0.4 V, so the densities are corrected by the gain of each
    device, and the PMOS mirror by its drain voltage against its diode's.
    """
    current = UNIT_A
    for _ in range(30):
        density = current / FINGER_UM
        lam_n = at_density(nmos, density, nmos.gmid) / at_density(nmos, density, nmos.gain)
        lam_p = at_density(pmos, density, pmos.gmid) / at_density(pmos, density, pmos.gain)
        vsg = at_density(pmos, density, pmos.vgs)
        vgs_small = at_density(nmos, density / (1 + lam_n * (at_density(nmos, density, nmos.vgs) - 0.4)), nmos.vgs)
        vgs_cascode = at_density(nmos_cascode, density, nmos_cascode.vgs) + (BODY_FACTOR - 1) * vgs_small
        mirror_error = 1 + lam_p * ((VDD - vgs_small - vgs_cascode) - vsg)
        density_wide = density / BETA_RATIO / mirror_error / (1 + lam_n * (vgs_small - 0.4))
        v_res = (vgs_small - at_density(nmos, density_wide, nmos.vgs)) / BODY_FACTOR
        current = v_res / ohms
    return {"current": current, "vgs": vgs_small, "vgs_cascode": vgs_cascode, "v_res": v_res}


def size(folder):
    tables = gmid.tables(folder)
    n2, n1, p2, p03 = tables[("n", 2.0)], tables[("n", 1.0)], tables[("p", 2.0)], tables[("p", 0.3)]
    out = netlists.Sizes()
    unit_density = UNIT_A / FINGER_UM

    def gm_id(kind, length, fingers, current):
        table = {("nmos", 2.0): n2, ("nmos", 1.0): n1, ("pmos", 2.0): p2}[(kind, length)]
        return at_density(table, current / (fingers * FINGER_UM), table.gmid)

    def unit_devices(names, kind, length, fingers, current, note=""):
        text = f"{current * 1e6:.2f} uA, gm/ID {gm_id(kind, length, fingers, current):.1f}"
        out.mos(CELL, names, fingers * FINGER_UM, length, fingers, f"{text}, {note}" if note else text)

    # beta multiplier; Rs was trimmed in simulation to hold ibn at 51 uA at tt
    # (design note Beta multiplier cascodes out of saturation)
    out.say(f"unit finger 10 um at 5 uA: nmos L=2 gm/ID {at_density(n2, unit_density, n2.gmid):.1f} "
            f"vgs {at_density(n2, unit_density, n2.vgs):.3f} V, pmos L=2 gm/ID "
            f"{at_density(p2, unit_density, p2.gmid):.1f} vsg {at_density(p2, unit_density, p2.vgs):.3f} V")
    rs = out.drawn_rppd(CELL, "xrs", rppd_ohms, "trimmed in simulation for ibn 51 uA at tt")
    core = beta_multiplier(n2, n1, p2, rs.value)
    out.say(f"with xrs as drawn the tables give {core['v_res'] * 1e3:.1f} mV across it and "
            f"{core['current'] * 1e6:.2f} uA a unit, every nmos unit at vds = vgs = {core['vgs']:.3f} V, "
            f"and the cascode gate rail at {core['vgs'] + core['vgs_cascode']:.3f} V")
    unit_devices("xmp1 xmp2", "pmos", 2.0, 1, UNIT_A)
    unit_devices("xmnd", "nmos", 2.0, 1, UNIT_A)
    unit_devices("xmcd", "nmos", 1.0, 1, UNIT_A, "cascode unit as a diode")
    unit_devices("xmn2", "nmos", 2.0, BETA_RATIO, UNIT_A)
    unit_devices("xmc2", "nmos", 1.0, BETA_RATIO, UNIT_A)
    ibn_fingers = round(IBN_A / UNIT_A)
    unit_devices("xmno", "nmos", 2.0, ibn_fingers, IBN_A)
    unit_devices("xmco", "nmos", 1.0, ibn_fingers, IBN_A)
    out.say()

    # vgs over r: the pmos output is scaled so that ss_hot, its lowest corner, stays at 50 uA
    ibp_target = IBP_FLOOR_A / IBP_SS_HOT_RATIO
    vgs_ref_current = ibp_target * PV_FINGERS / IBP_FINGERS
    vgs_ref = at_density(n2, VGS_BIAS_A / FINGER_UM, n2.vgs)
    vgs_ohms = vgs_ref / vgs_ref_current
    out.say(f"vgs/r: vgs {vgs_ref:.3f} V at {VGS_BIAS_A * 1e6:.0f} uA, {vgs_ohms / 1e3:.2f} kOhm for "
            f"{vgs_ref_current * 1e6:.2f} uA, ibp {ibp_target * 1e6:.1f} uA at tt")
    unit_devices("xmpb", "pmos", 2.0, 2, VGS_BIAS_A)
    unit_devices("xm1v", "nmos", 2.0, 1, VGS_BIAS_A)
    unit_devices("xm2v", "nmos", 1.0, 2, vgs_ref_current)
    unit_devices("xmpv", "pmos", 2.0, PV_FINGERS, vgs_ref_current)
    unit_devices("xmpo", "pmos", 2.0, IBP_FINGERS, ibp_target)
    out.rppd(CELL, "xrv", 1.0, round(rppd_length_um(vgs_ohms, 1.0), 1), 0, vgs_ohms)
    out.say()

    # vcm replica: its width and the tail allowance come from runs of the whole
    # TIA (design notes vcm replica and CMFB pair density, and Beta multiplier
    # cascodes out of saturation), its sink and cascode fingers from the unit
    replica_fingers = round(REPLICA_A / UNIT_A)
    unit_devices("xmnr", "nmos", 2.0, replica_fingers, REPLICA_A)
    cascode = out.drawn_mos(CELL, "xmcr", "cascode of the replica sink")
    cascode.note += f", {cascode.sizes['w'] / FINGER_UM:g} units"
    replica = out.drawn_mos(CELL, "xmrep", "at the input pair's density at the tt operating point")
    allowance = out.drawn_rppd(CELL, "xra", rppd_ohms, "tail allowance")
    replica_density = REPLICA_A / replica.sizes["w"]
    vsg_replica = at_density(p03, replica_density, p03.vgs)
    allowance_v = REPLICA_A * allowance.value
    out.say(f"replica: {REPLICA_A * 1e6:.1f} uA, {replica_density * 1e6:.3f} uA/um, gm/ID "
            f"{at_density(p03, replica_density, p03.gmid):.1f}, vsg {vsg_replica:.3f} V, allowance "
            f"{allowance_v:.3f} V, vcm {VDD - vsg_replica - allowance_v:.3f} V at tt")

    filter_ohms = 1 / (2 * math.pi * FILTER_HZ * FILTER_CAP_F)
    filter_side = round(math.sqrt(FILTER_CAP_F / CMIM_F_PER_UM2), 1)
    out.rppd(CELL, "xrf", 0.5, round(rppd_length_um(filter_ohms, 0.5, 11), 1), 11, filter_ohms, "vcm filter")
    out.cmim(CELL, "xcf", filter_side, filter_side ** 2 * CMIM_F_PER_UM2,
             f"vcm filter, {FILTER_HZ / 1e3:.0f} kHz")
    out.say()

    # rails and ibn gate filters
    decoupling = DECOUPLING_SIDE_UM ** 2 * CMIM_F_PER_UM2
    out.cmim(CELL, "xcpg xcng xcnc xcb xcpv", DECOUPLING_SIDE_UM, decoupling, "decoupling")
    out.rppd(CELL, "xrfn xrfc", 0.5, round(rppd_length_um(GATE_FILTER_OHMS, 0.5, 3), 1), 3, GATE_FILTER_OHMS,
             "ibn gate filters")
    gate_cap = GATE_FILTER_SIDE_UM ** 2 * CMIM_F_PER_UM2
    out.cmim(CELL, "xcfn xcfc", GATE_FILTER_SIDE_UM, gate_cap,
             f"ibn gate filters, {1 / (2 * math.pi * GATE_FILTER_OHMS * gate_cap) / 1e3:.0f} kHz without the gate load")
    out.say()

    # start-up
    out.mos(CELL, "xms1", 0.5, 100.0, 1, "pull-up, under 0.3 uA")
    out.mos(CELL, "xms2", 2.0, 1.0, 1, "running sense")
    out.mos(CELL, "xms3", 2.0, 0.5, 1, "kick into nc")
    return out


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gmid_tt"
    if not Path(folder, "n1.dat").exists():
        folder = gmid.sweep(folder)
    print(size(folder).text())


if __name__ == "__main__":
    main()
