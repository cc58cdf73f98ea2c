"""Fit the readout formula at typical and write model/readout.inc (`make readout`).

Runs the front end (tupix_bias and tupix_core) at the typical corner and 1.20 V over -40..125 degC in
both SWAP states, forms mu as the precise range averages it (tupix.readout.mu_chopped, alpha of the
integrator's capacitor ratio), fits A, B, C with mu0 = mu(27 degC), and writes model/readout.inc.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import corners
from .raw import read_raw, vector
from .readout import INC_PATH, fit, inc_text, mu_chopped

ROOT = Path(__file__).resolve().parent.parent
ALPHA = 10  # alpha*Cu is 10 repeated Cu units in spice/tupix_sc.spice

DECK = """* Tupix front-end temperature sweep for the readout fit (typical, 1.20 V)
.include header.spice
.include {bias}
.include {core}
.options method=gear reltol=1e-4
Vdd VDD 0 {vdd}
Vsw SWAP 0 0
Vswb SWAPB 0 {vdd}
Xbias VDD 0 VBP VBN VBPC VBNC VREF1 VREF2 tupix_bias
Xcore VDD 0 VBP SWAP SWAPB VBEA VBEB tupix_core
.control
set num_threads=1
dc temp -40 125 5
write fe0.raw v(VBEA) v(VBEB)
alter Vsw dc = {vdd}
alter Vswb dc = 0
dc temp -40 125 5
write fe1.raw v(VBEA) v(VBEB)
.endc
.end
"""


def sweep(run: Path, process: str = "tt", vdd: float = 1.2):
    """Front-end sweep -40..125 degC at one process and supply: temp, VBEA, VBEB (SWAP 0), VBEA, VBEB (SWAP 1)."""
    run.mkdir(parents=True, exist_ok=True)
    corners.spiceinit(run)
    (run / "header.spice").write_text(corners.header(process, vdd, 27.0))
    (run / "fe.sp").write_text(DECK.format(bias=ROOT / "spice" / "tupix_bias.spice",
                                           core=ROOT / "spice" / "tupix_core.spice", vdd=vdd))
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SystemExit("error: ngspice not on PATH")
    with open(run / "fe.log", "w") as f:
        subprocess.run([ngspice, "-b", "fe.sp"], cwd=run, stdout=f, stderr=subprocess.STDOUT, check=True)
    p0 = read_raw(run / "fe0.raw")[0]
    p1 = read_raw(run / "fe1.raw")[0]
    t0 = vector(p0, "temp-sweep")
    t1 = vector(p1, "temp-sweep")
    if t0.shape != t1.shape or np.any(np.abs(t0 - t1) > 1e-9):
        raise SystemExit("error: the two sweeps differ in temperature")
    return t0, vector(p0, "vbea"), vector(p0, "vbeb"), vector(p1, "vbea"), vector(p1, "vbeb")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=str(ROOT / "build" / "readout"))
    ap.add_argument("--out", default=str(INC_PATH))
    args = ap.parse_args(argv)
    temp, a0, b0, a1, b1 = sweep(Path(args.dir))
    mu = mu_chopped(a0, b0, a1, b1, ALPHA)
    r = fit(temp, mu, ALPHA)
    resid = r.temperature(mu) - temp
    Path(args.out).write_text(inc_text(
        r, f"front-end sweep at typical, 1.20 V, -40..125 degC in 5 degC steps, both SWAP states; "
           f"fit residual {np.max(np.abs(resid)):.3f} degC"))
    print(f"alpha = {r.alpha:g}  A = {r.a:.3f}  B = {r.b:.3f}  C = {r.c:.3f}  mu0 = {r.mu0:.6f}")
    print(f"fit residual max = {np.max(np.abs(resid)):.4f} degC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
