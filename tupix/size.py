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
from .conv import CELLS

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


def subckts(text: str) -> dict:
    """name -> list of (instance, model) of the X lines in each .subckt."""
    out = {}
    cur = None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        s = line.split("*")[0].strip() if not line.strip().startswith("*") else ""
        if not s:
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            cur = low.split()[1]
            out[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur and low[0] == "x":
            toks = [t for t in low.split() if "=" not in t]
            out[cur].append((toks[0], toks[-1]))
    return out


def devices(defs: dict, cell: str, path: str) -> list:
    found = []
    for inst, model in defs.get(cell, []):
        if model in MOS:
            found.append((f"n.{path}.{inst}.n{model}", model))
        elif model in defs:
            found += devices(defs, model, f"{path}.{inst}")
    return found


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--temp", type=float, default=None)
    args = ap.parse_args(argv)
    process = args.corner
    if process in corners.NAMED:
        process, vdd0, t0 = corners.NAMED[process]
    else:
        vdd0, t0 = {"tt": (1.2, 27.0), "ss": (1.08, -40.0), "ff": (1.32, 125.0)}[process]
    vdd = args.vdd if args.vdd is not None else vdd0
    temp = args.temp if args.temp is not None else t0
    run = ROOT / "build" / "size" / f"{process}_{vdd}_{temp}"
    run.mkdir(parents=True, exist_ok=True)
    corners.spiceinit(run)
    (run / "header.spice").write_text(corners.header(process, vdd, temp))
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
    print(f"# operating points at process {process}, {vdd} V, {temp} C (integrator in reset, phi2)")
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
