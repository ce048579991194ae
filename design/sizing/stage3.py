"""Sizing of tisal_stage3 and tisal_cmfb from the gm/ID tables.

The crossed PMOS mirror, the CMFB tail reference, its NMOS mirror and the cmo
capacitor were set in runs of the whole TIA, and are read from the netlists.
The rest is computed here.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gmid  # noqa: E402
import netlists  # noqa: E402

STAGE3 = "tisal_stage3"
CMFB = "tisal_cmfb"
RPPD_OHM_PER_SQ = 260.0
CMIM_F_PER_UM2 = 1.5e-15


def fingers(width_um, finger_um, even=False):
    if even:
        return max(2, 2 * round(width_um / finger_um / 2))
    return max(1, round(width_um / finger_um))


def gmid_at_density(table, density):
    order = np.argsort(table.density)
    return float(np.interp(density, table.density[order], table.gmid[order]))


def size(folder):
    t = gmid.tables(folder)
    nout, pout, p02 = t[("n", 0.13)], t[("p", 0.13)], t[("p", 0.2)]
    out = netlists.Sizes()

    out.say("tisal_stage3")
    # nmos output at the density that holds vq near 0.38 V at ff_hot, which
    # the stage 2 transconductors need under their drains (design notes Stage
    # 2 transconductors at ff_hot, and Stage 3 quiescent current over mismatch)
    i_quiescent = 1.7e-3
    density_out = 6.8e-6
    finger_out = 6.5
    n_out = fingers(i_quiescent / density_out, finger_out, even=True)
    w_out = n_out * finger_out
    gmid_out = gmid_at_density(nout, i_quiescent / w_out)
    out.mos(STAGE3, "xmnp xmnn", w_out, 0.13, n_out,
            f"{i_quiescent * 1e3:.1f} mA at {density_out * 1e6:.1f} uA/um, gm/ID {gmid_out:.1f}")

    # quiescent replica: single output fingers, fed at four times ib through
    # long mirrors; how many there are is the netlist's
    replica = netlists.devices(STAGE3, r"xmr\d+")
    out.mos(STAGE3, replica, finger_out, 0.13, 1,
            f"{len(replica)} single output fingers, ratio {n_out / len(replica):g}")

    # common-mode correction, the share of the quiescent current that the CMFB sets
    i_13 = 0.6e-3
    n_13 = fingers(p02.width_um(i_13, 6), 8.0)
    out.mos(STAGE3, "xm13p xm13n", n_13 * 8.0, 0.2, n_13, f"{i_13 * 1e3:.2f} mA, gm/ID 6, 8 um fingers")

    # pmos output through the crossed mirror, which carries the rest; the mirror
    # was set in runs of the whole TIA when the output devices went to 38 fingers
    i_pmos = i_quiescent - i_13
    pmos = out.drawn_mos(STAGE3, "xmpp xmpn", "pmos output")
    diode = out.drawn_mos(STAGE3, "xm11n xm11p", "mirror diode")
    mirror = pmos.sizes["ng"] / diode.sizes["ng"]
    out.say(f"pmos output: {i_pmos * 1e3:.2f} mA, gm/ID {gmid_at_density(pout, i_pmos / pmos.sizes['w']):.1f}, "
            f"mirror {mirror:g}x")
    # m9 sits about 0.17 v higher in vds than the outputs, 15 % more current per width
    dibl = 0.85
    n_9 = fingers(n_out * i_pmos / mirror / i_quiescent * dibl, 1)
    out.mos(STAGE3, "xm9n xm9p", n_9 * finger_out, 0.13, n_9, f"{n_9} output fingers")

    # supply tracking steal branch, set in simulation over corners
    r_steal = 12e3
    out.rppd(STAGE3, "xrs", 1.0, round(r_steal / RPPD_OHM_PER_SQ), 0, r_steal, "supply tracking")

    # vq filter toward the stage 2 common-mode reference
    r_filter, c_filter = 10e3, 0.6e-12
    side = round(math.sqrt(c_filter / CMIM_F_PER_UM2), 1)
    out.rppd(STAGE3, "xrq", 1.0, round(r_filter / RPPD_OHM_PER_SQ), 0, r_filter, "vq filter")
    out.cmim(STAGE3, "xcq", side, side ** 2 * CMIM_F_PER_UM2, "vq filter")

    out.say()
    out.say("tisal_cmfb")
    nb, pp, nl = t[("n", 1.0)], t[("p", 0.3)], t[("n", 2.0)]
    i_ref, i_tail = 50e-6, 80e-6
    out.mos(CMFB, "xmb xmbm", round(nb.width_um(i_ref, 10), 1), 1.0, 1, "ib diode and its copy, gm/ID 10")
    # the tail reference was widened for the tail's headroom (design note CMFB
    # tail headroom); the tail keeps the ratio in its fingers
    reference = out.drawn_mos(CMFB, "xmpb", "tail reference")
    finger_t = reference.sizes["w"] / reference.sizes["ng"]
    n_t = round(reference.sizes["ng"] * i_tail / i_ref)
    out.mos(CMFB, "xmt", n_t * finger_t, reference.sizes["l"], n_t, f"{i_tail * 1e6:.0f} uA")
    # the pair at half the input pair's density and at its length, so that its
    # source-gate voltage follows the vcm replica (design note vcm replica and
    # CMFB pair density), in the fingers drawn
    units = [netlists.device("tisal_stage1", name) for name in ("xm1a", "xm1b")]
    input_density = 0.8e-3 / sum(unit.size("w") for unit in units)
    w_pair = round(i_tail / 2 / (input_density / 2), 2)
    pair_finger = netlists.device(CMFB, "xm1").size("w") / netlists.device(CMFB, "xm1").size("ng")
    out.mos(CMFB, "xm1 xm2", w_pair, units[0].size("l"), round(w_pair / pair_finger),
            f"{input_density / 2 * 1e6:.3f} uA/um, gm/ID {gmid_at_density(pp, input_density / 2):.1f}, "
            f"{pair_finger:g} um fingers as drawn")
    # the mirror was doubled for the room under cmo at ss_hot (design note CMFB tail headroom)
    load = out.drawn_mos(CMFB, "xm3 xm4", "mirror")
    out.say(f"mirror: gm/ID {gmid_at_density(nl, i_tail / 2 / load.sizes['w']):.1f} at {i_tail / 2 * 1e6:.0f} uA")

    r_sense = 30e3
    out.rppd(CMFB, "xrsp xrsn", 1.0, round(r_sense / RPPD_OHM_PER_SQ), 0, r_sense, "output common-mode sense")
    c_bypass = 0.2e-12
    side = round(math.sqrt(c_bypass / CMIM_F_PER_UM2), 1)
    out.cmim(CMFB, "xcsp xcsn", side, side ** 2 * CMIM_F_PER_UM2, "sense bypass")

    # the cmo capacitor was set for the separation from the stage 2 common-mode
    # loop (design note Separation of the two common-mode loops)
    out.drawn_cmim(CMFB, "xcc", CMIM_F_PER_UM2, "cmo, dominant pole of the loop")
    return out


def main():
    print(size(sys.argv[1] if len(sys.argv) > 1 else "build/gmid_tt").text())


if __name__ == "__main__":
    main()
