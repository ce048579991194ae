"""Sizing of tisal_bias from the gm/ID tables."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gmid  # noqa: E402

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
REPLICA_W_UM = 22.5
REPLICA_DENSITY = 0.8e-3 / 1800.0
ALLOWANCE_V = 0.165
CASCODE_HEADROOM_V = 0.16
WIDE_VDS_V = 0.2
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


def beta_multiplier(nmos, pmos):
    density = UNIT_A / FINGER_UM
    lam_n = at_density(nmos, density, nmos.gmid) / at_density(nmos, density, nmos.gain)
    lam_p = at_density(pmos, density, pmos.gmid) / at_density(pmos, density, pmos.gain)
    vsg = at_density(pmos, density, pmos.vgs)
    vgs_small = at_density(nmos, density, nmos.vgs)
    v_res = 0.06
    for _ in range(10):
        # the tables hold vds at 0.4 V, both sides sit lower behind their cascodes
        top = vgs_small + CASCODE_HEADROOM_V + WIDE_VDS_V
        mirror_error = 1 + lam_p * ((VDD - top) - vsg)
        density_small = density / (1 + lam_n * (CASCODE_HEADROOM_V - 0.4))
        density_wide = density / BETA_RATIO / mirror_error / (1 + lam_n * (WIDE_VDS_V - 0.4))
        vgs_small = at_density(nmos, density_small, nmos.vgs)
        vgs_wide = at_density(nmos, density_wide, nmos.vgs)
        v_res = (vgs_small - vgs_wide) / BODY_FACTOR
    return {"vgs": vgs_small, "vsg": vsg, "v_res": v_res,
            "gmid_n": at_density(nmos, density, nmos.gmid),
            "gmid_p": at_density(pmos, density, pmos.gmid),
            "ohms": v_res / UNIT_A}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gmid_tt"
    if not Path(folder, "n1.dat").exists():
        folder = gmid.sweep(folder)
    tables = gmid.tables(folder)
    n2, n1, p2, p03 = tables[("n", 2.0)], tables[("n", 1.0)], tables[("p", 2.0)], tables[("p", 0.3)]
    unit_density = UNIT_A / FINGER_UM
    devices = []

    core = beta_multiplier(n2, p2)
    print(f"unit finger 10 um at 5 uA: nmos L=2 gm/ID {core['gmid_n']:.1f} vgs {core['vgs']:.3f} V, "
          f"pmos L=2 gm/ID {core['gmid_p']:.1f} vsg {core['vsg']:.3f} V")
    print(f"core resistor: {core['v_res'] * 1e3:.1f} mV at 5 uA, {core['ohms'] / 1e3:.2f} kOhm")
    devices += [("xmp1 xmp2", "pmos", 2.0, 1, UNIT_A), ("xmnd", "nmos", 2.0, 1, UNIT_A),
                ("xmcd", "nmos", 1.0, 1, UNIT_A), ("xmn2", "nmos", 2.0, BETA_RATIO, UNIT_A),
                ("xmc2", "nmos", 1.0, BETA_RATIO, UNIT_A)]

    # the branch resistors set the drain voltages of the small and the wide side
    vgs_bottom = at_density(n2, unit_density, n2.vgs)
    vgs_cascode = at_density(n1, unit_density, n1.vgs) + (BODY_FACTOR - 1) * CASCODE_HEADROOM_V
    cascode_ohms = (CASCODE_HEADROOM_V + vgs_cascode - vgs_bottom) / UNIT_A
    wide_source = core["v_res"] + WIDE_VDS_V
    vgs_wide_cascode = at_density(n1, unit_density / BETA_RATIO, n1.vgs) + (BODY_FACTOR - 1) * wide_source
    wide_gate = wide_source + vgs_wide_cascode
    wide_ohms = (wide_gate - vgs_bottom - UNIT_A * cascode_ohms) / UNIT_A
    print(f"cascode resistors: {cascode_ohms / 1e3:.2f} kOhm for {CASCODE_HEADROOM_V:.2f} V on the mirrors, "
          f"{wide_ohms / 1e3:.2f} kOhm for {WIDE_VDS_V:.2f} V on the wide side")
    ibn_fingers = round(IBN_A / UNIT_A)
    devices += [("xmno", "nmos", 2.0, ibn_fingers, IBN_A), ("xmco", "nmos", 1.0, ibn_fingers, IBN_A)]

    # vgs over r: the pmos output is scaled so that ss_hot, its lowest corner, stays at 50 uA
    ibp_target = IBP_FLOOR_A / IBP_SS_HOT_RATIO
    vgs_ref_current = ibp_target * PV_FINGERS / IBP_FINGERS
    vgs_ref = at_density(n2, VGS_BIAS_A / FINGER_UM, n2.vgs)
    vgs_ohms = vgs_ref / vgs_ref_current
    print(f"vgs/r: vgs {vgs_ref:.3f} V at {VGS_BIAS_A * 1e6:.0f} uA, {vgs_ohms / 1e3:.2f} kOhm for "
          f"{vgs_ref_current * 1e6:.2f} uA, ibp {ibp_target * 1e6:.1f} uA at tt")
    devices += [("xmpb", "pmos", 2.0, 2, VGS_BIAS_A), ("xm1v", "nmos", 2.0, 1, VGS_BIAS_A),
                ("xm2v", "nmos", 1.0, 2, vgs_ref_current), ("xmpv", "pmos", 2.0, PV_FINGERS, vgs_ref_current),
                ("xmpo", "pmos", 2.0, IBP_FINGERS, ibp_target)]

    # vcm replica at the input pair's density
    replica_a = REPLICA_W_UM * REPLICA_DENSITY
    replica_fingers = round(replica_a / UNIT_A)
    vsg_replica = at_density(p03, REPLICA_DENSITY, p03.vgs)
    allowance_ohms = ALLOWANCE_V / replica_a
    print(f"replica: {replica_a * 1e6:.1f} uA, vsg {vsg_replica:.3f} V, allowance {allowance_ohms / 1e3:.2f} kOhm, "
          f"vcm {VDD - vsg_replica - ALLOWANCE_V:.3f} V at tt")
    devices += [("xmnr", "nmos", 2.0, replica_fingers, replica_a), ("xmcr", "nmos", 1.0, replica_fingers, replica_a)]

    filter_ohms = 1 / (2 * math.pi * FILTER_HZ * FILTER_CAP_F)
    filter_side = math.sqrt(FILTER_CAP_F / CMIM_F_PER_UM2)
    print(f"vcm filter: {filter_ohms / 1e3:.0f} kOhm, cap_cmim {filter_side:.1f} um square")

    print()
    print(f"{'device':12} {'type':5} {'L um':>5} {'ng':>3} {'w um':>6} {'I uA':>6} {'gm/ID':>6}")
    for name, kind, length, fingers, current in devices:
        table = {("nmos", 2.0): n2, ("nmos", 1.0): n1, ("pmos", 2.0): p2}[(kind, length)]
        gm_id = at_density(table, current / (fingers * FINGER_UM), table.gmid)
        print(f"{name:12} {kind:5} {length:5.1f} {fingers:3d} {fingers * FINGER_UM:6.0f} "
              f"{current * 1e6:6.2f} {gm_id:6.1f}")
    print(f"{'xmrep':12} {'pmos':5} {0.3:5.1f} {3:3d} {REPLICA_W_UM:6.1f} {replica_a * 1e6:6.2f} "
          f"{at_density(p03, REPLICA_DENSITY, p03.gmid):6.1f}")

    print()
    print(f"{'resistor':10} {'kOhm':>7} {'w um':>5} {'b':>3} {'l um':>7}")
    for name, ohms, width, bends in [("xrs", core["ohms"], 1.0, 0), ("xrc", cascode_ohms, 1.0, 0),
                                     ("xrcc", wide_ohms, 1.0, 0), ("xrfn xrfc", GATE_FILTER_OHMS, 0.5, 3),
                                     ("xrv", vgs_ohms, 1.0, 0), ("xra", allowance_ohms, 1.0, 0),
                                     ("xrf", filter_ohms, 0.5, 11)]:
        print(f"{name:10} {ohms / 1e3:7.2f} {width:5.1f} {bends:3d} {rppd_length_um(ohms, width, bends):7.1f}")
    decoupling = DECOUPLING_SIDE_UM ** 2 * CMIM_F_PER_UM2
    print(f"decoupling cap_cmim {DECOUPLING_SIDE_UM:.0f} um square, {decoupling * 1e12:.2f} pF")
    gate_cap = GATE_FILTER_SIDE_UM ** 2 * CMIM_F_PER_UM2
    print(f"ibn gate filters: cap_cmim {GATE_FILTER_SIDE_UM:.0f} um square, {gate_cap * 1e12:.2f} pF, "
          f"{1 / (2 * math.pi * GATE_FILTER_OHMS * gate_cap) / 1e3:.0f} kHz without the gate load")
    print("start-up: pull-up pmos 0.5/100 um (under 0.3 uA), sense nmos 2/1 um, kick nmos 2/0.5 um")


if __name__ == "__main__":
    main()
