"""Run the block benches at one point of process, supply and temperature (`make bench`).

Each deck under benches/ is a plain ngspice deck as signoff runs it: this puts the kit's corner
libraries, the temperature, {vdd} and the six leaf cells in front of it, runs ngspice in a folder of
its own under build/bench/, and prints the figure lines that the deck prints. Not a sign-off: the
project's sign-off is `signoff run signoff/tupix.toml`.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners
from .sim import CELLS

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["bias_start", "bias_dip", "fe_supply", "fe_mismatch", "ota_ac", "cmp_offset", "clk_gap", "int_step"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(name: str, process: str, vdd: float, temp: float, out: Path,
              passives: str | None = None, seed: int | None = None) -> dict:
    deck = ROOT / "benches" / f"{name}.sp"
    if not deck.is_file():
        raise FileNotFoundError(deck)
    run = out / name
    run.mkdir(parents=True, exist_ok=True)
    corners.spiceinit(run)
    body = deck.read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    cells = "\n".join((ROOT / "spice" / f"{c}.spice").read_text() for c in CELLS)
    header = corners.header(process, vdd, temp, seed=seed or 1, passives=passives, mismatch=seed is not None)
    (run / "run.sp").write_text(f"{title}\n{header}\n{cells}\n{rest}")
    with open(run / "run.log", "w") as f:
        proc = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=run,
                              stdout=f, stderr=subprocess.STDOUT)
    figs = {}
    for line in (run / "run.log").read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    if proc.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exit {proc.returncode}, see {run / 'run.log'}")
    if not figs:
        raise RuntimeError(f"{name}: no figure printed, see {run / 'run.log'}")
    return figs


def main(argv=None) -> int:
    prog = "tupix.bench"
    ap = argparse.ArgumentParser(prog=prog, description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt",
                    help="tt, ss, ff, slow_cold or fast_hot (ss names slow_cold, ff fast_hot)")
    ap.add_argument("--vdd", default=None, help="V, overrides the corner's")
    ap.add_argument("--temp", default=None, help="degC, overrides the corner's")
    ap.add_argument("--passives", default=None,
                    help="typ, wcs or bcs: resistors, caps and HBT at this corner instead of the MOS "
                         "side's (a crossing)")
    ap.add_argument("--seed", default=None, help="one mismatch draw of the kit (a positive integer)")
    ap.add_argument("--allow-outside", default=None,
                    help="1: run a VDD or TEMP outside the specification, with a warning")
    ap.add_argument("benches", nargs="*", default=BENCHES)
    args = ap.parse_args(argv)
    try:
        pt = corners.point(args.corner, args.vdd, args.temp, corners.check_allow(args.allow_outside))
        passives = corners.check_passives(args.passives)
        seed = corners.check_seed(args.seed)
        unknown = [b for b in args.benches if b not in BENCHES]
        if unknown:
            raise corners.ArgError(f"BENCHES: {' '.join(unknown)} not a bench ({' '.join(BENCHES)})")
        if "int_step" in args.benches and (passives is not None or seed is not None):
            raise corners.ArgError("the int_step command bench takes no PASSIVES or SEED; name the "
                                   "other benches, e.g. BENCHES=\"ota_ac cmp_offset\"")
    except corners.ArgError as exc:
        return corners.refuse(prog, exc)
    process, vdd, temp = pt.process, pt.vdd, pt.temp
    side = "" if passives is None else f"_{passives}"
    tag = "" if seed is None else f"_seed{seed}"
    out = ROOT / "build" / "bench" / f"{process}{side}_{vdd}_{temp}{tag}"
    print(f"# block benches at {pt.describe()}" + ("" if passives is None else f", passives and HBT {passives}")
          + ("" if seed is None else f", mismatch draw of seed {seed}"), flush=True)
    failed = 0
    for b in args.benches:
        if b == "int_step":   # a command bench: its own module
            from . import intstep
            print(f"int_step ({process}, {vdd} V, {temp} C):", flush=True)
            failed += intstep.main(["--corner", process, "--vdd", str(vdd), "--temp", str(temp)]) != 0
            continue
        try:
            figs = run_bench(b, process, vdd, temp, out, passives, seed)
        except (RuntimeError, FileNotFoundError) as exc:
            print(f"{b}: FAILED: {exc}")
            failed += 1
            continue
        where = process if passives is None else f"{process} MOS, {passives} passives"
        print(f"{b} ({where}, {vdd} V, {temp} C): " + ", ".join(f"{k} = {v:g}" for k, v in figs.items()),
              flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
