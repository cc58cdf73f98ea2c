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
from .conv import CELLS

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["bias_start", "bias_dip", "fe_supply", "fe_mismatch", "ota_ac", "cmp_offset", "clk_gap", "int_step"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(name: str, process: str, vdd: float, temp: float, out: Path,
              passives: str | None = None) -> dict:
    deck = ROOT / "benches" / f"{name}.sp"
    if not deck.is_file():
        raise FileNotFoundError(deck)
    run = out / name
    run.mkdir(parents=True, exist_ok=True)
    corners.spiceinit(run)
    body = deck.read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    cells = "\n".join((ROOT / "spice" / f"{c}.spice").read_text() for c in CELLS)
    header = corners.header(process, vdd, temp, passives=passives)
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
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="process: tt, ss or ff")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--passives", choices=("typ", "wcs", "bcs"), default=None,
                    help="resistors, caps and HBT at this corner instead of the MOS side's (a crossing)")
    ap.add_argument("benches", nargs="*", default=BENCHES)
    args = ap.parse_args(argv)
    process = args.corner
    if process in corners.NAMED:
        process, vdd0, t0 = corners.NAMED[process]
    else:
        vdd0, t0 = {"tt": (1.2, 27.0), "ss": (1.08, -40.0), "ff": (1.32, 125.0)}[process]
    vdd = args.vdd if args.vdd is not None else vdd0
    temp = args.temp if args.temp is not None else t0
    side = "" if args.passives is None else f"_{args.passives}"
    out = ROOT / "build" / "bench" / f"{process}{side}_{vdd}_{temp}"
    failed = 0
    for b in args.benches:
        if b == "int_step" and args.passives is not None:
            print("int_step: FAILED: --passives is not passed to the int_step command bench")
            failed += 1
            continue
        if b == "int_step":   # a command bench: its own module
            from . import intstep
            print(f"int_step ({process}, {vdd} V, {temp} C):", flush=True)
            failed += intstep.main(["--corner", process, "--vdd", str(vdd), "--temp", str(temp)]) != 0
            continue
        try:
            figs = run_bench(b, process, vdd, temp, out, args.passives)
        except (RuntimeError, FileNotFoundError) as exc:
            print(f"{b}: FAILED: {exc}")
            failed += 1
            continue
        where = process if args.passives is None else f"{process} MOS, {args.passives} passives"
        print(f"{b} ({where}, {vdd} V, {temp} C): " + ", ".join(f"{k} = {v:g}" for k, v in figs.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
