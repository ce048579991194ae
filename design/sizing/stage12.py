"""Sizing of tisal_stage1 and tisal_stage2 from the tt gm/ID tables.

The loop zeros (Rc with Cc, Rz with Cz), the stage 2 load, the input pair and
parts of the stage 2 common-mode amplifier were set by sweeps of the closed
loop, and are read from the netlists. The rest is computed here.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gmid  # noqa: E402
import netlists  # noqa: E402

STAGE1 = "tisal_stage1"
STAGE2 = "tisal_stage2"
RSH_RPPD = 260.0
CMIM_F_PER_UM2 = 1.5e-15


def rppd_length_um(ohms, width_um):
    """Body length for a target value, heads (35 Ohm um each end) included."""
    return (ohms - 70.0 / width_um) * (width_um + 0.006) / RSH_RPPD


def rppd_ohms(width_um, length_um, bends=0):
    if bends:
        raise ValueError("the stage 1 and stage 2 resistors are straight")
    return RSH_RPPD * length_um / (width_um + 0.006) + 70.0 / width_um


def fingers(width_um, finger_um):
    count = max(1, round(width_um / finger_um))
    return count, count * finger_um


def size(folder):
    t = gmid.tables(folder)
    out = netlists.Sizes()

    # stage 1 input pair, four units set by the noise sweep (design note Input
    # noise at ss_hot) on a 0.8 mA side
    i_side = 0.8e-3
    pair = out.drawn_mos(STAGE1, "xm1a xm1b xm2a xm2b", "input pair units")
    units = len(pair.names) // 2
    pair_density = i_side / (units * pair.sizes["w"])
    gm_id_pair = gmid_at_density(t[("p", 0.3)], pair_density)
    out.say(f"input pair: {units} units a side, {pair_density * 1e6:.3f} uA/um, gm/ID {gm_id_pair:.1f} at L 0.3u, "
            f"gm {gm_id_pair * i_side * 1e3:.1f} mS a side")

    # stage 1 tail and its mirror
    i_tail = 1.6e-3
    i_ref = 50e-6
    tail = t[("p", 1.0)].at(18)
    w_tail = i_tail / tail["density_a_per_um"]
    diode_fingers = math.ceil(i_ref / tail["density_a_per_um"] / 20.0)
    w_diode = diode_fingers * 20.0
    # the nmos mirror output sits at vdd - vsg (0.77 V) against 0.41 V on its diode,
    # which the tt operating point shows as 4.4 % extra current
    dibl_gain = 1.044
    ratio_set = round(i_tail / i_ref / dibl_gain)
    out.mos(STAGE1, "xmt", ratio_set * w_diode, 1.0, ratio_set * diode_fingers,
            f"gm/ID 18 at L 1u wants {w_tail:.0f} um; ratio {i_tail / i_ref:.0f}/{dibl_gain} -> {ratio_set} diodes")
    out.mos(STAGE1, "xmpd", w_diode, 1.0, diode_fingers, f"{i_ref * 1e6:.0f} uA, same finger as the tail")
    nmir = t[("n", 2.0)].at(9.5)
    n_mir, w_mir = fingers(i_ref / nmir["density_a_per_um"], 5.0)
    out.mos(STAGE1, "xmnb xmnm", w_mir, 2.0, n_mir,
            f"gm/ID 9.5 at L 2u wants {i_ref / nmir['density_a_per_um']:.1f} um, 5 um fingers")

    # stage 1 loads
    load = t[("n", 0.5)].at(15)
    w_load = i_side / load["density_a_per_um"]
    n_load, w_load_set = fingers(w_load, 10.0)
    out.mos(STAGE1, "xm3 xm4", w_load_set, 0.5, n_load, f"gm/ID 15 wants {w_load:.0f} um, vgs {load['vgs']:.3f} V")

    # degeneration drop near 0.1 V, since the stage 2 transconductors repeat it
    # under their drains at vq (design note Stage 2 transconductors at ff_hot);
    # the width is as drawn and the length follows from the value
    drop = 0.1
    r_deg = drop / i_side
    w_deg = netlists.device(STAGE1, "xrd3").size("w")
    l_deg = round(rppd_length_um(r_deg, w_deg), 1)
    out.rppd(STAGE1, "xrd3 xrd4", w_deg, l_deg, 0, r_deg,
             f"{drop:.2f} V drop, o1 about {load['vgs'] + 0.02 + drop:.2f} V, width as drawn")
    g_m3 = 15 * i_side
    gm_load = g_m3 / (1 + g_m3 * r_deg)
    out.say(f"degenerated load: GmL {gm_load * 1e3:.2f} mS")

    r_b1 = 10e3
    out.rppd(STAGE1, "xrb1p xrb1n", 1.0, round(rppd_length_um(r_b1, 1.0), 1), 0, r_b1, "local common mode")

    # rc and cc from the loop sweep (design note Differential loop margin over
    # mismatch): a small rc keeps the stage 1 gain low at the crossover
    rc = out.drawn_rppd(STAGE1, "xrc3 xrc4", rppd_ohms, "rc")
    cc = out.drawn_cmim(STAGE1, "xcc3a xcc3b xcc4a xcc4b", CMIM_F_PER_UM2, "cc plates, two a side")
    c_c = 2 * cc.value
    out.say(f"rc cc: {rc.value:.0f} Ohm with {c_c * 1e12:.2f} pF a side, zero {1 / (2 * math.pi * rc.value * c_c) / 1e6:.0f} MHz")

    # stage 2 transconductors, a replica of the stage 1 load with the inverse
    # ratio of its degeneration, at the same length
    i_2 = 0.3e-3
    n5 = round(n_load * i_2 / i_side)
    w_deg5 = round(w_deg * n5 / n_load, 2)
    out.mos(STAGE2, "xm5 xm6", n5 * 10.0, 0.5, n5, f"{n5} of {n_load} load fingers, {i_side * n5 / n_load * 1e3:.3f} mA")
    out.rppd(STAGE2, "xrd5 xrd6", w_deg5, l_deg, 0, r_deg * n_load / n5,
             f"{n_load}/{n5} of the stage 1 degeneration, {rppd_ohms(w_deg5, l_deg):.0f} Ohm drawn")
    gm5 = n5 / n_load * gm_load

    # stage 2 pmos loads
    pl = t[("p", 0.5)].at(8)
    w7 = i_2 / pl["density_a_per_um"]
    n7, w7_set = fingers(w7, 9.0)
    gm7 = 8 * i_2
    out.mos(STAGE2, "xm7 xm8", w7_set, 0.5, n7, f"gm/ID 8 wants {w7:.0f} um, gm7 {gm7 * 1e3:.2f} mS, gm5 {gm5 * 1e3:.2f} mS")

    # doublet from the loop sweeps (design notes Differential loop margin at
    # first closure, and over mismatch): pole near 1 GHz
    cz = out.drawn_cmim(STAGE2, "xcz7 xcz8", CMIM_F_PER_UM2, "cz")
    rz = out.drawn_rppd(STAGE2, "xrz7 xrz8", rppd_ohms, "rz")
    f_rzcz = 1 / (2 * math.pi * rz.value * cz.value)
    out.say(f"rz cz: pole {f_rzcz / 1e6:.0f} MHz, zero {f_rzcz / (1 + gm7 / gm5) / 1e6:.0f} MHz")

    # differential load from the loop sweep (design note Differential loop
    # margin at first closure): flat stage to about 200 MHz
    r2 = out.drawn_rppd(STAGE2, "xr2", rppd_ohms, "differential load")
    out.say(f"stage 2 gain {(gm5 + gm7) * r2.value / 2:.1f} at high frequency")

    r_b2 = 60e3
    out.rppd(STAGE2, "xrb2p xrb2n", 0.5, round(rppd_length_um(r_b2, 0.5)), 0, r_b2, "common-mode sense")

    # common-mode amplifier (design notes Separation of the two common-mode
    # loops, and CMFB tail headroom): a 1.5 uA tail from ib in the drawn tail
    # finger, the pair and its mirror as drawn
    i_cm_tail = 1.5e-6
    tail_cm = out.drawn_mos(STAGE2, "xmct", f"{i_cm_tail * 1e6:.1f} uA tail")
    n_cm = round(i_ref / i_cm_tail)
    out.mos(STAGE2, "xmnb", n_cm * tail_cm.sizes["w"], tail_cm.sizes["l"], n_cm,
            f"{i_ref * 1e6:.0f} uA diode in tail fingers")
    pair_cm = out.drawn_mos(STAGE2, "xmca xmcb", "common-mode pair")
    mirror = out.drawn_mos(STAGE2, "xmpa xmpb", "mirror")
    pm = t[("p", 2.0)]
    half = i_cm_tail / 2
    out.say(f"common-mode amplifier: pair {pair_cm.sizes['w'] * pair_cm.sizes['l']:.0f} um2 a side, mirror at gm/ID "
            f"{gmid_at_density(pm, half / mirror.sizes['w']):.1f}")
    ccm = out.drawn_cmim(STAGE2, "xccm1 xccm2 xccm3", CMIM_F_PER_UM2, "ccm plates")
    out.say(f"ccm: {len(ccm.names) * ccm.value * 1e12:.1f} pF on vb2")
    return out


def gmid_at_density(table, density):
    order = np.argsort(table.density)
    return float(np.interp(density, table.density[order], table.gmid[order]))


def main():
    print(size(sys.argv[1] if len(sys.argv) > 1 else "build/gmid_tt").text())


if __name__ == "__main__":
    main()
