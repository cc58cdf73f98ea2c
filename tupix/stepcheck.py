"""Step-control check of the whole-circuit transient: VINT at the end of every conversion cycle.

Compares two rate runs of tupix.conv made with --raw --stop-cycles (a candidate step control and
the reference, gear at reltol 1e-4 with a 20 ns largest step): VINT 50 ns before each CLK rise, the
end of a cycle, in both runs. Prints the largest difference in uV and as a share of the smallest
integration step of the reference (the change of VINT over one cycle), and exits non-zero when the
share passes the limit (0.1 % of a step unless --limit says otherwise) or a file can't be read.

    python -m tupix.stepcheck build/step/ref/conv.raw build/step/cand/conv.raw
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from .conv import T_CONV
from .raw import RawError, read_raw


def cycle_ends(path: str, n: int) -> np.ndarray:
    plots = read_raw(path)
    tran = [p for p in plots if "tran" in p["plotname"].lower()]
    if not tran:
        raise RawError(f"{path}: no transient plot")
    v = tran[-1]["vectors"]
    if "time" not in v or "v(vint)" not in v:
        raise RawError(f"{path}: time or v(vint) missing")
    t = np.abs(v["time"])
    ends = T_CONV + np.arange(1, n + 1) * 1e-6 - 0.05e-6
    if t[-1] < ends[-1]:
        raise RawError(f"{path}: ends at {t[-1]:.3e} s, before the {n}th cycle's end")
    return np.interp(ends, t, v["v(vint)"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("reference")
    ap.add_argument("candidate")
    ap.add_argument("--cycles", type=int, default=19,
                    help="cycle ends compared (a --stop-cycles 20 run holds 19)")
    ap.add_argument("--limit", type=float, default=0.1, help="percent of the smallest step")
    args = ap.parse_args(argv)
    try:
        ref = cycle_ends(args.reference, args.cycles)
        cand = cycle_ends(args.candidate, args.cycles)
    except (RawError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    steps = np.abs(np.diff(ref))
    step = steps[steps > 1e-3].min() if np.any(steps > 1e-3) else float("nan")
    dev = np.abs(cand - ref)
    share = 100 * dev.max() / step
    # a decision taken the other way (VINT within the error of the threshold) moves VINT by the two
    # steps' sum for a cycle: counted and shown, and each step compared where both took the same one
    d_ref, d_cand = np.diff(ref), np.diff(cand)
    same = np.sign(d_ref) == np.sign(d_cand)
    step_err = np.abs(d_cand - d_ref)[same]
    print(f"smallest_step_mv = {step * 1e3:.2f}")
    print(f"max_dev_uv = {dev.max() * 1e6:.1f}")
    print(f"max_dev_pct_step = {share:.3f}")
    print(f"decisions_differing = {int((~same).sum())}")
    if step_err.size:
        print(f"max_step_err_uv = {step_err.max() * 1e6:.1f}")
        print(f"mean_step_err_uv = {np.mean((d_cand - d_ref)[same]) * 1e6:.1f}")
    print("dev_uv_by_cycle = " + " ".join(f"{d * 1e6:.0f}" for d in dev))
    if not np.isfinite(share):
        print("error: the reference shows no integration step", file=sys.stderr)
        return 2
    return 0 if share <= args.limit else 1


if __name__ == "__main__":
    sys.exit(main())
