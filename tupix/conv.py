"""A whole conversion on transistors: tupix_afe with tupix_ctrl in ngspice's d_cosim (Icarus).

Used by the command benches conv_fast and conv_precise (signoff sets SIGNOFF_HEADER, _NETLIST, _DIR,
_TEMP, _VDD) and by `make convert` (own header at a chosen corner). Prints figures as `name = value`:
code, mu, t_c (readout formula with the typical constants, no trim), err_c = |t_c - temp|, the count
of each half, and for the precise range power_uw (average supply power of the analog front end from
the first reset cycle to done). Exits non-zero when a simulation or a reading fails.

Timing of the bench (CLK rises at k + 0.5 us, the controller acts at the falling edges k + 1.0 us):
rst_n rises at 9.7 us (the bias and front end have started by then); start is held high, so the
controller's synchroniser sees it at 11 us, RESET takes the cycles from 12.5 us, CONVERT from 14.5 us,
and done rises at 14 + N (+ 2 for the precise range's second reset) us.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners
from .readout import load_inc

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["tupix_bias", "tupix_core", "tupix_sc", "tupix_ota", "tupix_cmp", "tupix_clk"]
T_RSTN = 9.7e-6
T_RESET = 12.5e-6
T_CONV = 14.5e-6
# Step control of the whole-circuit transient (see doc/failures.rst, "CPU time of a conversion"):
OPTIONS = "method=gear reltol=1e-4"
MAXSTEP = 20e-9


def n_cycles(rng: str) -> int:
    return 256 if rng == "fast" else 2048


def t_done(rng: str) -> float:
    return 14.0e-6 + (256e-6 if rng == "fast" else 2050e-6)


def deck(rng: str, vdd: float, header_inc: str, netlist_inc: str, tstop: float, maxstep: float,
         options: str) -> str:
    vh = f"{vdd}"
    return f"""* Tupix whole-circuit conversion, range {rng}
.include {header_inc}
.include {netlist_inc}
.include {ROOT / 'spice' / 'tupix_afe.spice'}
.options {options}

* supply through a 1 ohm source resistance (bond wire and on-chip grid)
Vdd vdd_src 0 {vh}
Rvdd vdd_src VDD 1
* 1 MHz clock: 2 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vh} 0.5u 2n 2n 498n 1u)
Rclk clk_src CLK 1k

* the controller in Icarus: one input vector, one output vector
.model tupix_vlog d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
.model to_dig adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
.model to_ana dac_bridge(out_low=0 out_high={vh} out_undef={vdd/2} t_rise=1n t_fall=1n)
Vrstn rstn_src 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 2e-9} {vh})
Vstart start_src 0 {vh}
Vrange range_src 0 {vh if rng == 'precise' else 0}
Ain [clk_src rstn_src start_src range_src BSE] [d_clk d_rstn d_start d_range d_bse] to_dig
Actl [d_clk d_rstn d_start d_range d_bse] [d_rst d_half d_xch d_done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] tupix_vlog
Aout [d_rst d_half d_xch d_done] [rst_drv half_drv xch_drv done_a] to_ana
* the controller's output drivers reach the clock block's own inverters through 1 kohm of wire
Rrst rst_drv INT_RST 1k
Rhalf half_drv HALF 1k
Rxch xch_drv XCH 1k
Rdone done_a 0 1meg

Xafe VDD 0 CLK INT_RST HALF XCH BSE VBEA VBEB VINT tupix_afe

.control
set num_threads=1
save v(VINT) v(BSE) v(done_a) i(Vdd) v(INT_RST) v(HALF) v(XCH)
tran 2n {tstop} 0 {maxstep}
meas tran tdone when v(done_a)={vdd/2} rise=1
meas tran iavg avg i(Vdd) from={T_RESET} to=tdone
print tdone iavg
.endc
.end
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["fast", "precise"], required=True)
    ap.add_argument("--corner", default=None, help="tt, ss or ff for an own run (make convert)")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--maxstep", type=float, default=MAXSTEP)
    ap.add_argument("--options", default=OPTIONS)
    args = ap.parse_args(argv)

    env = os.environ
    if args.corner is None and "SIGNOFF_HEADER" in env:
        run = Path(env["SIGNOFF_DIR"])
        header_inc = env["SIGNOFF_HEADER"]
        netlist_inc = env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env["SIGNOFF_TEMP"])
    else:
        process = args.corner or "tt"
        vdd = args.vdd if args.vdd is not None else 1.2
        temp = args.temp if args.temp is not None else 27.0
        run = Path(args.dir or ROOT / "build" / "convert" / f"{args.range}_{process}_{vdd}_{temp}")
        run.mkdir(parents=True, exist_ok=True)
        (run / "header.spice").write_text(corners.header(process, vdd, temp))
        with open(run / "cells.spice", "w") as f:
            for c in CELLS:
                f.write((ROOT / "spice" / f"{c}.spice").read_text() + "\n")
        header_inc = str(run / "header.spice")
        netlist_inc = str(run / "cells.spice")
    if args.vdd is not None:
        vdd = args.vdd
    if args.temp is not None:
        temp = args.temp

    corners.spiceinit(run)
    iverilog = shutil.which("iverilog")
    ngspice = shutil.which("ngspice")
    if not iverilog or not ngspice:
        print("error: iverilog or ngspice not on PATH", file=sys.stderr)
        return 2
    subprocess.run([iverilog, "-g2012", "-s", "ctrl_log", "-o", str(run / "ctrl.vvp"),
                    str(ROOT / "benches" / "ctrl_log.sv"), str(ROOT / "rtl" / "tupix_ctrl.sv")],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    tstop = t_done(args.range) + 0.3e-6
    (run / "conv.sp").write_text(deck(args.range, vdd, header_inc, netlist_inc, tstop, args.maxstep, args.options))
    log = run / "conv.log"
    (run / "ctrl_log.txt").unlink(missing_ok=True)
    with open(log, "w") as f:
        proc = subprocess.run([ngspice, "-b", "conv.sp"], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if proc.returncode != 0 or "tdone" not in text:
        print(f"error: ngspice failed (exit {proc.returncode}); see {log}", file=sys.stderr)
        return 1
    vals = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("tdone", "iavg"):
            try:
                vals[parts[0].strip()] = float(parts[1].split()[0])
            except ValueError:
                pass
    if "tdone" not in vals or "iavg" not in vals:
        print(f"error: measures tdone/iavg missing; see {log}", file=sys.stderr)
        return 1
    ctl = (run / "ctrl_log.txt")
    if not ctl.is_file() or "done" not in ctl.read_text():
        print("error: the controller wrote no code", file=sys.stderr)
        return 1
    fields = dict(kv.split("=") for kv in ctl.read_text().splitlines()[0].split()[1:])
    code = int(fields["code"])
    expect = t_done(args.range)
    if abs(vals["tdone"] - expect) > 0.1e-6:
        print(f"error: done at {vals['tdone']:.4e} s, expected {expect:.4e} s", file=sys.stderr)
        return 1
    n_expect = n_cycles(args.range)
    cycles = int(fields["cycles_first"]) + int(fields["cycles_second"])
    if cycles != (256 if args.range == "fast" else 2048):
        print(f"error: {cycles} conversion cycles counted, {n_expect} expected", file=sys.stderr)
        return 1
    r = load_inc()
    mu = code / 2048.0
    t_c = float(r.temperature(mu))
    print(f"code = {code}")
    print(f"mu = {mu:.6f}")
    print(f"t_c = {t_c:.4f}")
    print(f"err_c = {abs(t_c - temp):.4f}")
    print(f"n1_first = {fields['n1_first']}")
    if args.range == "precise":
        print(f"n1_second = {fields['n1_second']}")
        print(f"power_uw = {abs(vals['iavg']) * vdd * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
