"""Sizing of tisal_stage1 and tisal_stage2 from the tt gm/ID tables."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gmid  # noqa: E402

TABLES = sys.argv[1] if len(sys.argv) > 1 else "build/gmid_tt"
RSH_RPPD = 260.0
CMIM_F_PER_UM2 = 1.5e-15


def rppd_length_um(ohms, width_um):
    """Body length for a target value, heads (35 Ohm um each end) included."""
    return (ohms - 70.0 / width_um) * (width_um + 0.006) / RSH_RPPD


def rppd_ohms(length_um, width_um):
    return RSH_RPPD * length_um / (width_um + 0.006) + 70.0 / width_um


def cmim_side_um(farads):
    return math.sqrt(farads / CMIM_F_PER_UM2)


def fingers(width_um, finger_um):
    count = max(1, round(width_um / finger_um))
    return count, count * finger_um


def show(name, text):
    print(f"{name:12s} {text}")


def main():
    t = gmid.tables(TABLES)

    # stage 1 input pair
    i_side = 0.8e-3
    # gm/ID 19 at L 0.3 um: 1200 um a side is the smallest pair whose 1/f noise
    # and thermal noise together fit the OTA share of the noise row
    pair = t[("p", 0.3)].at(19)
    w_pair = i_side / pair["density_a_per_um"]
    show("m1 m2", f"gm/ID 19 at L 0.3u, {pair['density_a_per_um'] * 1e6:.2f} uA/um, W {w_pair:.0f} um"
         f" -> 2 x 600u ng=120 per side, gm {19 * i_side * 1e3:.1f} mS")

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
    show("mt", f"gm/ID 18 at L 1u, W {w_tail:.0f} um, ratio {i_tail / i_ref:.0f}/{dibl_gain} -> "
         f"{ratio_set} x {w_diode:.0f}u = {ratio_set * w_diode:.0f}u ng={ratio_set * diode_fingers}")
    show("mpd", f"{w_diode:.0f}u ng={diode_fingers} at {i_ref * 1e6:.0f} uA")
    nmir = t[("n", 2.0)].at(9.5)
    show("mnb mnm", f"gm/ID 9.5 at L 2u, W {i_ref / nmir['density_a_per_um']:.1f} um -> 15u ng=3")

    # stage 1 loads
    load = t[("n", 0.5)].at(15)
    w_load = i_side / load["density_a_per_um"]
    n_load, w_load_set = fingers(w_load, 10.0)
    show("m3 m4", f"gm/ID 15 at L 0.5u, W {w_load:.0f} um -> {w_load_set:.0f}u ng={n_load},"
         f" vgs {load['vgs']:.3f} V")

    # degeneration drop kept near 0.12 V so the stage 2 replica keeps its vdsat under vq at ff_hot (0.33 V)
    drop = 0.12
    r_deg = drop / i_side
    l_deg = rppd_length_um(r_deg, 7.0)
    show("rdeg", f"{r_deg:.0f} Ohm -> w=7u l={l_deg:.1f}u ({rppd_ohms(round(l_deg, 1), 7.0):.0f} Ohm),"
         f" o1 about {load['vgs'] + 0.02 + drop:.2f} V")
    g_m3 = 15 * i_side
    gm_load = g_m3 / (1 + g_m3 * r_deg)
    show("GmL", f"{gm_load * 1e3:.2f} mS")

    r_b1 = 10e3
    show("rb1", f"{r_b1 / 1e3:.0f} kOhm -> w=1u l={rppd_length_um(r_b1, 1.0):.1f}u")

    # rc and cc come from the loop sweep: a small rc keeps the stage 1 gain low
    # at the crossover, a large cc keeps its zero near 180 MHz
    r_c = 150.0
    l_c = rppd_length_um(r_c, 4.0)
    c_c = 6e-12
    show("rc", f"{r_c:.0f} Ohm -> w=4u l={l_c:.2f}u")
    show("cc", f"{c_c * 1e12:.1f} pF, {cmim_side_um(c_c):.2f} um square, zero {1 / (2 * math.pi * r_c * c_c) / 1e6:.0f} MHz")

    # stage 2 transconductors, a 9/21 replica of m3 with 21/9 of rdeg
    i_2 = 0.3e-3
    n5 = round(n_load * i_2 / i_side)
    w_deg5 = math.floor(7.0 * n5 / n_load * 100) / 100
    show("m5 m6", f"{n5} of {n_load} fingers -> {n5 * 10}u ng={n5}, rdeg5 w={w_deg5}u l={round(l_deg, 1)}u"
         f" ({rppd_ohms(round(l_deg, 1), w_deg5):.0f} Ohm), i {i_side * n5 / n_load * 1e3:.3f} mA")
    gm5 = n5 / n_load * gm_load

    # stage 2 pmos loads
    pl = t[("p", 0.5)].at(8)
    w7 = i_2 / pl["density_a_per_um"]
    n7, w7_set = fingers(w7, 9.0)
    gm7 = 8 * i_2
    show("m7 m8", f"gm/ID 8 at L 0.5u, W {w7:.0f} um -> {w7_set:.0f}u ng={n7}, gm7 {gm7 * 1e3:.2f} mS,"
         f" gm5 {gm5 * 1e3:.2f} mS")

    # doublet from the loop sweep: pole near 530 MHz, zero at pole / (1 + gm7/gm5)
    c_z = 1.2e-12
    r_z = 250.0
    f_rzcz = 1 / (2 * math.pi * r_z * c_z)
    l_z = rppd_length_um(r_z, 2.0)
    show("cz", f"{c_z * 1e12:.1f} pF, {cmim_side_um(c_z):.2f} um square")
    show("rz", f"{r_z:.0f} Ohm -> w=2u l={l_z:.2f}u, pole {f_rzcz / 1e6:.0f} MHz,"
         f" zero {f_rzcz / (1 + gm7 / gm5) / 1e6:.0f} MHz")

    # differential load: flat stage to about 200 MHz at a gain near 3
    r_2 = 1.5e3
    show("r2", f"{r_2:.0f} Ohm -> w=2u l={rppd_length_um(r_2, 2.0):.2f}u, gain {(gm5 + gm7) * r_2 / 2:.1f} at high frequency")

    r_b2 = 60e3
    show("rb2", f"{r_b2 / 1e3:.0f} kOhm -> w=0.5u l={rppd_length_um(r_b2, 0.5):.0f}u")

    # common-mode amplifier, 1 uA tail from ib with 2 um fingers
    show("mnb2 mct", "100u ng=50 and 2u ng=1 at L 2u, tail 1 uA")
    show("mca mcb", "8u ng=2 at L 2u, 16 um2 each so the offset moves vq by about 1 mV")
    pm = t[("p", 2.0)].at(8)
    show("mpa mpb", f"gm/ID 8 at L 2u so vsg tracks m7, W {0.5e-6 / pm['density_a_per_um']:.2f} um -> 0.45u")
    c_comp = 8e-12
    show("ccm", f"{c_comp * 1e12:.0f} pF, {cmim_side_um(c_comp):.2f} um square, cm loop near 1 MHz, below the output loop")


if __name__ == "__main__":
    main()
