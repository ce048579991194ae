"""gm/ID look-up on the tables written by gmid_sweep.sp."""

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
WIDTH_UM = 10.0


def sweep(out_dir=None):
    """Run the sweep deck and return the folder holding its tables."""
    out_dir = Path(out_dir or tempfile.mkdtemp(prefix="gmid_"))
    out_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, ROOT_OUT=str(out_dir))
    run = subprocess.run(["ngspice", "-b", "gmid_sweep.sp"], cwd=HERE, env=env,
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not (out_dir / "n1.dat").exists():
        raise RuntimeError("gm/ID sweep failed:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return out_dir


class Table:
    """One device type at one length, 10 um wide, vds 0.4 V."""

    def __init__(self, folder, kind, index):
        data = np.loadtxt(Path(folder) / f"{kind}{index}.dat", skiprows=1)
        if data.ndim != 2 or data.shape[1] != 5:
            raise ValueError(f"garbled sweep table {kind}{index}.dat")
        self.kind = kind
        self.length_um = LENGTHS_UM[index - 1]
        self.vgs, self.id, self.gm, self.gds, self.cgg = data.T
        self.gmid = self.gm / self.id
        self.density = self.id / WIDTH_UM
        self.gain = self.gm / self.gds
        self.ft = self.gm / (2 * np.pi * self.cgg)

    def at(self, gmid):
        """Values at one gm/ID, interpolated on the strong-inversion side."""
        order = np.argsort(self.gmid)
        gm_id = self.gmid[order]
        pick = lambda values: float(np.interp(gmid, gm_id, values[order]))
        return {"vgs": pick(self.vgs), "density_a_per_um": pick(self.density),
                "gain": pick(self.gain), "ft_hz": pick(self.ft)}

    def width_um(self, current_a, gmid):
        return current_a / self.at(gmid)["density_a_per_um"]


def tables(folder):
    return {(kind, LENGTHS_UM[i - 1]): Table(folder, kind, i)
            for kind in "np" for i in range(1, len(LENGTHS_UM) + 1)}
