"""Operating-point table of every block (`make size`): VDS - VDSAT margin and gm/ID per MOS device.

The whole front end (tupix_afe) runs on transistors with the integrator held in reset (INT_RST high,
CLK running) for 3.75 us, which leaves it in phi2 of a reset cycle with the OTA's loop closed through
Cint and VINT at its reset level; the table is the last time point. The MOS devices are found by
reading the six cells' netlists. Margins are |VDS| - VDSAT; a switch in triode shows a negative margin
by design, and an off device (|ID| < 1 nA) is marked off.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners
from .sim import CELLS, subckts

ROOT = Path(__file__).resolve().parent.parent
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMS = ("ids", "vds", "vgs", "vth", "vdss", "gm")

DECK = """* Tupix operating points
.include header.spice
.include cells.spice
.include {afe}
.options method=gear reltol=1e-4
Vdd VDD 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src CLK 1k
Vrst INT_RST 0 {vdd}
Vhalf HALF 0 0
Vmir MIR 0 0
Xafe VDD 0 CLK CKC INT_RST HALF MIR BSE VBEA VBEB VINT tupix_afe
.control
set num_threads=1
tran 2n 3.75u 0 10n
{prints}
.endc
.end
"""


def devices(defs: dict, cell: str, path: str) -> list:
    found = []
    for inst, model in defs.get(cell, []):
        if model in MOS:
            found.append((f"n.{path}.{inst}.n{model}", model))
        elif model in defs:
            found += devices(defs, model, f"{path}.{inst}")
    return found


def main(argv=None) -> int:
    prog = "tupix.size"
    ap = argparse.ArgumentParser(prog=prog, description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt",
                    help="tt, ss, ff, slow_cold or fast_hot (ss names slow_cold, ff fast_hot)")
    ap.add_argument("--vdd", default=None, help="V, overrides the corner's")
    ap.add_argument("--temp", default=None, help="degC, overrides the corner's")
    ap.add_argument("--seed", default=None, help="one mismatch draw of the kit (a positive integer)")
    ap.add_argument("--allow-outside", default=None,
                    help="1: run a VDD or TEMP outside the specification, with a warning")
    args = ap.parse_args(argv)
    try:
        pt = corners.point(args.corner, args.vdd, args.temp, corners.check_allow(args.allow_outside))
        seed = corners.check_seed(args.seed)
    except corners.ArgError as exc:
        return corners.refuse(prog, exc)
    process, vdd, temp = pt.process, pt.vdd, pt.temp
    tag = f"_seed{seed}" if seed is not None else ""
    run = ROOT / "build" / "size" / f"{process}_{vdd}_{temp}{tag}"
    run.mkdir(parents=True, exist_ok=True)
    corners.spiceinit(run)
    (run / "header.spice").write_text(corners.header(process, vdd, temp, seed=seed or 1,
                                                     mismatch=seed is not None))
    cells = "\n".join((ROOT / "spice" / f"{c}.spice").read_text() for c in CELLS)
    (run / "cells.spice").write_text(cells)
    defs = subckts(cells + "\n" + (ROOT / "spice" / "tupix_afe.spice").read_text())
    devs = devices(defs, "tupix_afe", "xafe")
    if not devs:
        print("error: no MOS device found", file=sys.stderr)
        return 1
    prints = "\n".join("print " + " ".join(f"@{d}[{p}]" for p in PARAMS) for d, _ in devs)
    (run / "size.sp").write_text(DECK.format(afe=ROOT / "spice" / "tupix_afe.spice", vdd=vdd,
                                             prints=prints))
    with open(run / "size.log", "w") as f:
        p = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "size.sp"], cwd=run,
                           stdout=f, stderr=subprocess.STDOUT)
    vals = {}
    pat = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)")
    for line in (run / "size.log").read_text(errors="replace").splitlines():
        m = pat.match(line.strip())
        if m:
            vals[(m.group(1), m.group(2))] = float(m.group(3))
    if p.returncode != 0 or not vals:
        print(f"error: ngspice failed; see {run / 'size.log'}", file=sys.stderr)
        return 1
    draw = f", mismatch draw of seed {seed}" if seed is not None else ""
    print(f"# operating points at {pt.describe()}{draw} (integrator in reset, phi2)")
    print(f"{'device':44s} {'type':4s} {'ID/uA':>9s} {'|VDS|':>7s} {'VDSAT':>7s} {'margin':>7s} "
          f"{'|VGS|-VT':>8s} {'gm/ID':>6s}")
    missing = 0
    for d, model in devs:
        try:
            ids, vds, vgs, vth, vdss, gm = (vals[(d, k)] for k in PARAMS)
        except KeyError:
            missing += 1
            print(f"{d:44s} missing")
            continue
        name = d[2:].rsplit(".", 1)[0]
        kind = "n" if model.endswith("nmos") else "p"
        if abs(ids) < 1e-9:
            print(f"{name:44s} {kind:4s} {ids * 1e6:9.4f} {abs(vds):7.3f} {'':>7s} {'off':>7s}")
            continue
        print(f"{name:44s} {kind:4s} {ids * 1e6:9.4f} {abs(vds):7.3f} {vdss:7.3f} "
              f"{abs(vds) - vdss:7.3f} {abs(vgs) - abs(vth):8.3f} {abs(gm / ids):6.1f}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
