"""Sizing of tisal_stage3 and tisal_cmfb from the gm/ID tables."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gmid  # noqa: E402

TABLES = sys.argv[1] if len(sys.argv) > 1 else "build/gmid_tt"
RPPD_OHM_PER_SQ = 260.0
CMIM_F_PER_UM2 = 1.5e-15


def fingers(width_um, finger_um, even=False):
    if even:
        return max(2, 2 * round(width_um / finger_um / 2))
    return max(1, round(width_um / finger_um))


def show(name, width_um, length_um, count, note):
    print(f"{name:6s} w={width_um:7.2f}u l={length_um}u ng={count:<3d} {note}")


def main():
    t = gmid.tables(TABLES)
    nout, pout, p02 = t[("n", 0.13)], t[("p", 0.13)], t[("p", 0.2)]

    print("tisal_stage3")

    # nmos output and replica
    i_quiescent = 1.5e-3
    gmid_out = 18.5  # vdsat about 0.12 v at ss_cold peak current
    finger_out = 6.5
    n_out = fingers(nout.width_um(i_quiescent, gmid_out), finger_out, even=True)
    w_out = n_out * finger_out
    n_rep = 2
    show("mnp/n", w_out, 0.13, n_out, f"{i_quiescent*1e3:.1f} mA, gm/id {gmid_out}")
    show("mr", n_rep * finger_out, 0.13, n_rep, f"replica, ratio {n_out // n_rep}")

    # pmos output through the crossed mirror
    i_pmos = 0.8 * i_quiescent
    mirror = 10
    finger_p = 6.3
    n_p = fingers(pout.width_um(i_pmos, 10), finger_p)
    show("mpp/n", n_p * finger_p, 0.13, n_p, f"{i_pmos*1e3:.2f} mA, gm/id 10")
    show("m11", n_p * finger_p / mirror, 0.13, n_p // mirror, f"diode, 1/{mirror}")
    # m9 sits about 0.17 v higher in vds than the outputs, 15 % more current per width
    dibl = 0.85
    n_9 = fingers(n_out * i_pmos / mirror / i_quiescent * dibl, 1)
    show("m9", n_9 * finger_out, 0.13, n_9, f"{n_9} output fingers")

    # common-mode correction, 20 % of the pmos side
    i_13 = 0.2 * i_quiescent
    n_13 = fingers(p02.width_um(i_13, 8), 8.0)
    show("m13", n_13 * 8.0, 0.2, n_13, f"{i_13*1e3:.2f} mA, gm/id 8")

    # supply tracking steal branch, sizes set in simulation over corners
    r_steal = 12e3
    print(f"rs     l={r_steal / RPPD_OHM_PER_SQ:.0f}u w=1u ({r_steal/1e3:.0f} kOhm)")

    # vq filter toward the stage 2 common-mode reference
    r_filter, c_filter = 10e3, 0.6e-12
    print(f"rq     l={r_filter / RPPD_OHM_PER_SQ:.0f}u w=1u, cq {math.sqrt(c_filter / CMIM_F_PER_UM2):.0f}u square")

    # output resistance per side, used by the common-mode loop below
    g_n = gmid_out * i_quiescent / nout.at(gmid_out)["gain"]
    g_p = 10 * i_pmos / pout.at(10)["gain"]
    g_13 = 8 * i_13 / p02.at(8)["gain"]
    r_sense = 30e3
    r_out = 1 / (g_n + g_p + g_13 + 1 / r_sense)
    print(f"rout   {r_out:.0f} Ohm per side")

    print("tisal_cmfb")
    nb, pt, pp, nl = t[("n", 1.0)], t[("p", 1.0)], t[("p", 0.5)], t[("n", 2.0)]
    i_ref, i_tail = 50e-6, 80e-6
    show("mb", nb.width_um(i_ref, 10), 1.0, 1, "ib diode, gm/id 10")
    finger_t = 22.0
    show("mpb", fingers(pt.width_um(i_ref, 15), finger_t) * finger_t, 1.0,
         fingers(pt.width_um(i_ref, 15), finger_t), "tail reference")
    show("mt", fingers(pt.width_um(i_tail, 15), finger_t) * finger_t, 1.0,
         fingers(pt.width_um(i_tail, 15), finger_t), f"{i_tail*1e6:.0f} uA, gm/id 15")
    show("m1/m2", pp.width_um(i_tail / 2, 15), 0.5, 4, "gm/id 15")
    show("m3/m4", nl.width_um(i_tail / 2, 6), 2.0, 1, "gm/id 6")

    print(f"rsense l={r_sense / RPPD_OHM_PER_SQ:.0f}u w=1u")
    c_bypass = 0.2e-12
    print(f"cs     {math.sqrt(c_bypass / CMIM_F_PER_UM2):.1f}u square")

    # the pole at cmo alone would put the crossover near 75 MHz; with the whole
    # tia the output loop must stay above the slower stage 2 common-mode loop,
    # and 1 pF was chosen in the closed-loop sweep
    gm_pair = 15 * i_tail / 2
    gm_13 = 8 * i_13
    c_comp = 1e-12
    print(f"cc     {c_comp*1e12:.2f} pF, {math.sqrt(c_comp / CMIM_F_PER_UM2):.2f}u square,"
          f" single-pole crossover {gm_pair * gm_13 * r_out / (2 * math.pi * c_comp) / 1e6:.0f} MHz")


if __name__ == "__main__":
    main()
