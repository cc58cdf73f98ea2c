"""Operating-point table of every block (`make size`): VDS - VDSAT margin and gm/ID per MOS device.

The whole front end (tupix_afe) runs on transistors with the integrator held in reset (INT_RST high,
CLK running) for 3.75 us, which leaves it in phi2 of a reset cycle with the OTA's loop closed through
Cint and VINT at its reset level; the table is the last time point. The MOS devices are found by
reading the six cells' netlists. Margins are |VDS| - VDSAT; an off device (|ID| < 1 nA) is marked off.

Each device's kind is read from the flattened netlist of tupix_afe, and says where a negative margin is
by design:
- switch: its gate is on a clock line, that is CLK or a net that tupix_afe wires to its tupix_clk
  instance (the phases, SWAP and SWAPB, CKC, BSE, and the logic lines BS, BSB, HALF, MIR, INT_RST), as
  it reaches the cells through their ports, or any net inside tupix_clk (its logic gates switch too). A
  closed switch runs in triode with |VDS| near zero.
- diode: its drain is on its gate's net (diode-connected): its |VDS| is its |VGS|.
- stack: its drain is the source of a device of the same type and cell on the same gate net, the lower
  of two units in series that make one longer device (tupix_bias's MN4a/b); its |VDS| is a slice of the pair's.
- clocked: its channel hangs from a head or tail switch (a switch with its source or drain on VDD or
  VSS) through devices that are not switches (the comparator's input pair and latch under its clocked
  tail, its SR latch): a clocked branch, which draws current only while it decides and rests with |VDS|
  near zero.
- logic: not of the kinds above, its source on its rail (VSS for NMOS, VDD for PMOS) and a device of the
  other type on the other rail sharing its gate and its drain (a CMOS inverter, as the comparator's
  output inverters): the output rests at a rail, with the device that holds it in triode
  at |VDS| near zero and the other off, though at 125 degC its leak can pass the 1 nA of "off".
A negative margin on a device of none of these kinds is marked FINDING, and the last line counts both.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners
from .sim import CELLS, joined_lines, subckts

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
* the summing node has no DC path, so its operating point is undefined: held at the OTA's input
* level for the operating point only (without it the operating point failed at ss, 1.32 V, -40 degC)
.ic v(xafe.SUM)=0
.control
set num_threads=1
tran 2n 3.75u 0 10n
{prints}
.endc
.end
"""


def parse(text: str) -> dict:
    """name -> (ports, [(instance, nodes, model)]) of each .subckt (lower case): continuation lines
    joined, comments dropped, the model the last word before the first parameter."""
    out, cell = {}, None
    for line in joined_lines(text):
        s = re.sub(r"\s*=\s*", "=", re.split(r"\s[$;]", line.strip(), maxsplit=1)[0]).lower()
        if not s or s.startswith("*"):
            continue
        words = []
        for w in s.split():
            if "=" in w or w == "params:":
                break
            words.append(w)
        if words[0] == ".subckt" and len(words) > 1:
            cell = words[1]
            out[cell] = (words[2:], [])
        elif words[0] == ".ends":
            cell = None
        elif cell and words[0][0] == "x" and len(words) >= 3:
            out[cell][1].append((words[0], words[1:-1], words[-1]))
    return out


def flatten(cells: dict, cell: str, path: str, nets: dict) -> list[dict]:
    """The MOS devices under one instance: path name, model, cell and the flattened nets of drain, gate,
    source (a cell's own net is named by its path, a port by the net it is wired to)."""
    found = []
    for inst, nodes, model in cells[cell][1]:
        net = [nets.get(n, f"{path}.{n}") for n in nodes]
        if model in MOS and len(net) == 4:
            found.append({"name": f"{path}.{inst}", "model": model, "d": net[0], "g": net[1], "s": net[2]})
        elif model in cells:
            found += flatten(cells, model, f"{path}.{inst}", dict(zip(cells[model][0], net)))
    return found


def kinds(text: str) -> dict[str, str]:
    """Each MOS device's kind (switch, diode, stack, logic, clocked or none) by the rules of the docstring."""
    cells = parse(text)
    top = "tupix_afe"
    nets = {p: p for p in cells[top][0]}
    devs = flatten(cells, top, "xafe", nets)
    clk = [(inst, nodes) for inst, nodes, model in cells[top][1] if model == "tupix_clk"]
    if len(clk) != 1:
        raise ValueError(f"tupix_afe has {len(clk)} tupix_clk instances, not one")
    supplies = {"vdd", "vss"}
    lines = {nets.get(n, f"xafe.{n}") for n in clk[0][1]} - supplies | {"clk"}
    inside = f"xafe.{clk[0][0]}."
    kind = {}
    for d in devs:
        if d["g"] in lines or d["g"].startswith(inside) or d["name"].startswith(inside):
            kind[d["name"]] = "switch"
        elif d["d"] == d["g"]:
            kind[d["name"]] = "diode"
        elif any(o["s"] == d["d"] and o["g"] == d["g"] and o["model"] == d["model"]
                 and o["name"].rsplit(".", 1)[0] == d["name"].rsplit(".", 1)[0] for o in devs if o is not d):
            kind[d["name"]] = "stack"
    # clocked: from each head or tail switch's other channel net through devices that are not switches
    todo = [n for d in devs if kind.get(d["name"]) == "switch" and {d["d"], d["s"]} & supplies
            for n in {d["d"], d["s"]} - supplies]
    seen = set()
    while todo:
        net = todo.pop()
        if net in seen:
            continue
        seen.add(net)
        for d in devs:
            if net in (d["d"], d["s"]) and kind.get(d["name"]) != "switch":
                kind.setdefault(d["name"], "clocked")
                todo += [n for n in (d["d"], d["s"]) if n not in supplies]
    # logic: an inverter's pair, NMOS source on VSS and PMOS source on VDD, one gate and one drain
    rail = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vdd"}
    for d in devs:
        if d["name"] not in kind and d["s"] == rail.get(d["model"]) and any(
                o["g"] == d["g"] and o["d"] == d["d"] and o["model"] != d["model"]
                and o["s"] == rail.get(o["model"]) for o in devs):
            kind[d["name"]] = "logic"
    return {d["name"]: kind.get(d["name"], "") for d in devs}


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
    netlist = cells + "\n" + (ROOT / "spice" / "tupix_afe.spice").read_text()
    devs = devices(subckts(netlist), "tupix_afe", "xafe")
    if not devs:
        print("error: no MOS device found", file=sys.stderr)
        return 1
    try:
        kind = kinds(netlist)
    except ValueError as exc:
        print(f"error: {exc}", file=sys.stderr)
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
          f"{'|VGS|-VT':>8s} {'gm/ID':>6s}  kind (module docstring)")
    missing, by_design, findings = 0, {}, []
    for d, model in devs:
        name = d[2:].rsplit(".", 1)[0]
        if name not in kind:
            print(f"error: {name} is not in the flattened netlist", file=sys.stderr)
            return 1
        try:
            ids, vds, vgs, vth, vdss, gm = (vals[(d, k)] for k in PARAMS)
        except KeyError:
            missing += 1
            print(f"{name:44s} missing")
            continue
        typ = "n" if model.endswith("nmos") else "p"
        if abs(ids) < 1e-9:
            print(f"{name:44s} {typ:4s} {ids * 1e6:9.4f} {abs(vds):7.3f} {'':>7s} {'off':>7s} {'':>8s} {'':>6s}  "
                  f"{kind[name]}")
            continue
        margin = abs(vds) - vdss
        mark = kind[name]
        if margin < 0 and mark:
            by_design[mark] = by_design.get(mark, 0) + 1
        elif margin < 0:
            mark = "FINDING"
            findings.append(name)
        print(f"{name:44s} {typ:4s} {ids * 1e6:9.4f} {abs(vds):7.3f} {vdss:7.3f} "
              f"{margin:7.3f} {abs(vgs) - abs(vth):8.3f} {abs(gm / ids):6.1f}  {mark}")
    print(f"# negative margins: {sum(by_design.values())} by design ("
          + (", ".join(f"{k} {v}" for k, v in sorted(by_design.items())) or "none") + f"); FINDING: "
          + (", ".join(findings) if findings else "none"))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
