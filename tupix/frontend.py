"""The front end's share of the precise-range error at one corner (run outside CI, `make frontend`).

Sweeps tupix_bias and tupix_core over -40..125 degC in both SWAP states (tupix.fit.sweep), forms mu as
the precise range averages it, reads T with the typical constants of model/readout.inc, applies the
one offset trim at 27 degC, and prints the error left at each temperature. This is the process line of
the plan's error budget (an ideal converter on the real front end); the whole error is the model's.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from .fit import ALPHA, ROOT, sweep
from .readout import load_inc, mu_chopped, mu_from


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="process: tt, ss or ff")
    ap.add_argument("--vdd", type=float, default=1.2)
    args = ap.parse_args(argv)
    run = ROOT / "build" / "frontend" / f"{args.corner}_{args.vdd}"
    temp, a0, b0, a1, b1 = sweep(run, args.corner, args.vdd)
    r = load_inc()
    t_fast = r.temperature(mu_from(a0, b0 - a0, ALPHA))
    t_prec = r.temperature(mu_chopped(a0, b0, a1, b1, ALPHA))
    t27 = float(np.interp(27.0, temp, t_prec))
    trimmed = r.trimmed(t27)
    err = trimmed.temperature(mu_chopped(a0, b0, a1, b1, ALPHA)) - temp
    print(f"# process {args.corner}, {args.vdd} V; typical constants A={r.a:.2f} B={r.b:.2f} C={r.c:.2f}")
    print(f"# trim at 27 degC: B moves by {t27 - 27.0:+.3f} degC")
    print(f"{'temp':>6s} {'fast, no trim':>14s} {'precise, no trim':>17s} {'precise, trimmed':>17s}")
    for k in range(len(temp)):
        if temp[k] in (-40, -20, 0, 27, 50, 75, 100, 125) or abs(temp[k] - 27) < 1e-6:
            print(f"{temp[k]:6.0f} {t_fast[k] - temp[k]:14.3f} {t_prec[k] - temp[k]:17.3f} {err[k]:17.3f}")
    print(f"precise_trimmed_max_err_c = {np.max(np.abs(err)):.3f}")
    print(f"fast_untrimmed_max_err_c = {np.max(np.abs(t_fast - temp)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
