"""Icarus runs of the controller with the real-number model: the command bench logic_tb and `make model IDEAL=1`.

logic_tb (benches/logic_tb.sv): tupix_ctrl's self-checking bench around the model and its reset test;
prints `failures = N` and `reset_unknowns = N`. model_ideal (benches/model_ideal.sv, `--ideal`): the
model as an ideal converter with the halves' mu difference swept over one count; prints the band of
each range and temperature and `band_counts = X`.

The sources are compiled with `iverilog -g2012` and run with `vvp` in $SIGNOFF_DIR (signoff) or
build/<bench>/, with a clean temporary folder of the run's own. The bench's output is printed as it
is. Exits non-zero when Icarus fails to compile or run, or a figure is not printed exactly once as an
integer (logic_tb) or a number (model_ideal).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from .sim import tool_env

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "tupix_model.sv"
CTRL = ROOT / "rtl" / "tupix_ctrl.sv"

# bench name -> (source, top module, figures, figure pattern)
INT = r"[0-9]+"
NUM = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
BENCHES = {
    "logic_tb": (ROOT / "benches" / "logic_tb.sv", "logic_tb", ("failures", "reset_unknowns"), INT),
    "model_ideal": (ROOT / "benches" / "model_ideal.sv", "model_ideal", ("band_counts",), NUM),
}


class FigureError(ValueError):
    pass


def parse_figures(text: str, names, pattern: str = INT) -> dict:
    """Each name must stand on exactly one line as `name = value`, the value matching pattern."""
    out = {}
    for name in names:
        lines = [ln for ln in text.splitlines() if re.match(rf"\s*{name}\s*=", ln)]
        if len(lines) != 1:
            raise FigureError(f"figure {name}: printed {len(lines)} times, not once")
        m = re.fullmatch(rf"\s*{name}\s*=\s*({pattern})\s*", lines[0])
        if not m:
            raise FigureError(f"figure {name}: not a number of its kind: {lines[0].strip()!r}")
        out[name] = float(m.group(1)) if pattern == NUM else int(m.group(1))
    return out


def run_bench(bench: str, run: Path, ctrl: Path = CTRL, source: Path | None = None,
              top: str | None = None) -> tuple[int, str]:
    """Compile and run one bench; returns (exit code, the bench's output). Errors go to stderr."""
    src, default_top, names, pattern = BENCHES[bench]
    src = source or src
    top = top or default_top
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        print("error: iverilog or vvp not on PATH", file=sys.stderr)
        return 2, ""
    for f in (MODEL, ctrl, src):
        if not Path(f).is_file():
            print(f"error: missing source {f}", file=sys.stderr)
            return 2, ""
    run.mkdir(parents=True, exist_ok=True)
    env = tool_env(run)
    image = run / f"{bench}.vvp"
    image.unlink(missing_ok=True)
    comp = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(image), str(MODEL), str(ctrl), str(src)],
                          cwd=run, env=env, capture_output=True, text=True)
    (run / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not image.is_file():
        print(f"error: iverilog failed (exit {comp.returncode}):\n{comp.stderr.strip()}", file=sys.stderr)
        return 1, ""
    proc = subprocess.run([vvp, "-n", str(image)], cwd=run, env=env, capture_output=True, text=True)
    text = proc.stdout
    (run / f"{bench}.log").write_text(text + proc.stderr)
    print(text, end="" if text.endswith("\n") else "\n")
    if proc.returncode != 0:
        print(f"error: vvp failed (exit {proc.returncode}):\n{proc.stderr.strip()}", file=sys.stderr)
        return 1, text
    try:
        parse_figures(text, names, pattern)
    except FigureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1, text
    return 0, text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ideal", action="store_true", help="the model's ideal-converter run (model_ideal)")
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR, else build/<bench>)")
    ap.add_argument("--ctrl", help="the controller's source (default rtl/tupix_ctrl.sv)")
    ap.add_argument("--bench", help="the bench's source, in place of the default (tests)")
    args = ap.parse_args(argv)
    bench = "model_ideal" if args.ideal else "logic_tb"
    if args.dir:
        run = Path(args.dir)
    elif os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
    else:
        run = ROOT / "build" / bench
    rc, _ = run_bench(bench, run.resolve(), ctrl=Path(args.ctrl).resolve() if args.ctrl else CTRL,
                      source=Path(args.bench).resolve() if args.bench else None)
    return rc


if __name__ == "__main__":
    sys.exit(main())
