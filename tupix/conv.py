"""A whole conversion on transistors: tupix_afe with tupix_ctrl in ngspice's d_cosim (Icarus).

Used by the command benches conv_fast and conv_precise (signoff sets SIGNOFF_HEADER, _NETLIST, _DIR,
_TEMP, _VDD) and by `make convert` (own header at a chosen corner, its arguments checked by
tupix/corners.py before anything runs). Prints figures as `name = value`: code, mu (the centre of the
one-count band), t_c (readout formula with the typical constants, no trim), err_c = |t_c - temp|, the
count of each half, VINT on both sides of the mirrored half boundary, power_uw (average supply power
of the analog front end from the first reset cycle to done, both ranges), and ngspice's own counts:
accepted and rejected time points and Newton iterations a microsecond of simulated time (one clock
cycle), mos (the MOS instances of the flattened circuit, counted from the netlist ngspice is given) and
iterations_x_mos, and the CPU seconds of the run. Then a summary in words (lines `label: value unit`,
none a figure). While ngspice runs, a progress line every 30 s: the conversion cycles that the
controller has counted (ctrl_progress.txt, written by benches/ctrl_log.sv). Exits non-zero when a
simulation, a reading or a count fails.

Timing of the bench: CLK rises at k + 0.5 us; the controller is clocked by CKC, which the clock
block raises as phi2 ends, just after each CLK rise. rst_n rises at 9.7 us (the bias and front end
have started by then); start is held high, so RESET takes the cycles from 12.5 us, the first
conversion cycle starts at 14.5 us, and done rises at 14.5 + N + 1 us (N/2 cycles, the mirror cycle,
N/2 cycles).
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import time
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners, model
from .readout import load_inc
from .sim import CELLS, ROOT, mu_of, subckts, tool_env

T_RSTN = 9.7e-6
T_RESET = 12.5e-6
T_CONV = 14.5e-6
# Step control of the whole-circuit transient: trap at reltol 5e-4 with xmu = 0.45 (a little damping of
# the trapezoidal rule's step-to-step ringing on stiff nodes, such as the controller's lines behind
# 1 kohm) and a 100 ns largest step, under ngspice's trtol of 1 with XSPICE present. On the netlist with
# the delay-line clock block, 20 cycles after the start-up (doc/failures.rst, "Cost of a whole
# conversion"): VINT at each cycle's end within 0.053 % of a step of gear 1e-4 / 20 ns at tt, 0.087 % at
# slow_cold and 0.048 % of gear 2e-5 / 10 ns at fast_hot (where gear 1e-4 itself is 0.12 % off); reltol
# 1e-3 with xmu 0.45, the earlier setting, drifted 0.26 % at tt
OPTIONS = "method=trap reltol=5e-4 xmu=0.45"
MAXSTEP = 100e-9
XTRTOL = 1
# The rerun when the trapezoidal run stops with 'timestep too small' (at -40 degC it does so often, 2-11 ns
# after a CLK edge, naming the QA HBTs; doc/failures.rst): gear, which damps the stiff nodes' ringing, at
# the reference's reltol with a 50 ns largest step, VINT within 3.6 uV (0.005 % of a step) of the
# reference at 3,948 iterations a microsecond
RETRY_OPTIONS = "method=gear reltol=1e-4"
RETRY_MAXSTEP = 50e-9


def rerun_said(options: str) -> str:
    """The progress line's words for the rerun. signoff reads ngspice's own 'Timestep too small' in a
    command's output as that run's failure (the CI run of commit 3ff59a8 took no value from a conv_fast
    run whose progress line quoted it), so the line says it in other words."""
    return f"rerun under {options}: the trapezoidal run stopped, its step at ngspice's floor"


def n_cycles(rng: str) -> int:
    return 256 if rng == "fast" else 2048


def t_done(rng: str) -> float:
    """done rises with CKC at the end of the last cycle: the first conversion cycle starts at
    T_CONV, then N/2 cycles, the mirror cycle, N/2 cycles."""
    return T_CONV + (n_cycles(rng) + 1) * 1e-6


def deck(rng: str, vdd: float, header_inc: str, netlist_inc: str, tstop: float, maxstep: float,
         options: str, full: bool = True, raw: bool = False, xtrtol: int = XTRTOL) -> str:
    vh = f"{vdd}"
    t_a = T_CONV + (n_cycles(rng) // 2) * 1e-6 - 0.05e-6   # end of the last first-half cycle
    t_b = t_a + 1e-6                                       # end of the mirror cycle
    measures = "\n".join([
        f"meas tran iavg avg i(Vdd) from={T_RESET} to={t_done(rng)}",
        f"meas tran vint_a find v(VINT) at={t_a}",
        f"meas tran vint_b find v(VINT) at={t_b}",
        f"meas tran vref1 find v(xafe.VREF1) at={t_a}",
        "print iavg vint_a vint_b vref1"]) if full else ""
    if raw:
        measures += "\nwrite conv.raw v(VINT) v(BSE) v(HALF) v(MIR) v(xafe.VREF1)"
    return f"""* Tupix whole-circuit conversion, range {rng}
.include {header_inc}
.include {netlist_inc}
.include {ROOT / 'spice' / 'tupix_afe.spice'}
.options {options}

* supply straight from its source: a source resistance with only femtofarads behind it stopped the
* transient (doc/failures.rst); the supply's own sensitivity is fe_supply's
Vdd VDD 0 {vh}
* 1 MHz clock: 2 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vh} 0.5u 2n 2n 498n 1u)
Rclk clk_src CLK 1k

* the controller in Icarus, clocked by the clock block's CKC: one input vector, one output vector
.model tupix_vlog d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
.model to_dig adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
.model to_ana dac_bridge(out_low=0 out_high={vh} out_undef={vdd/2} t_rise=1n t_fall=1n)
Vrstn rstn_src 0 pwl(0 0 {T_RSTN} 0 {T_RSTN + 2e-9} {vh})
Vstart start_src 0 {vh}
Vrange range_src 0 {vh if rng == 'precise' else 0}
Ain [CKC rstn_src start_src range_src BSE] [d_clk d_rstn d_start d_range d_bse] to_dig
Actl [d_clk d_rstn d_start d_range d_bse] [d_rst d_half d_mir d_done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] tupix_vlog
Aout [d_rst d_half d_mir d_done] [rst_drv half_drv mir_drv done_a] to_ana
* the controller's output drivers reach the clock block's flip-flops through 1 kohm of wire
Rrst rst_drv INT_RST 1k
Rhalf half_drv HALF 1k
Rmir mir_drv MIR 1k
Rdone done_a 0 1meg

Xafe VDD 0 CLK CKC INT_RST HALF MIR BSE VBEA VBEB VINT tupix_afe
* the integrator's summing node has no DC path (capacitor plates and open switches only), so its
* operating point is undefined and the solver could not find one at slow_cold: held at the OTA's
* input level for the operating point only, released at the start of the transient
.ic v(xafe.SUM)=0

.control
set num_threads=1
set xtrtol={xtrtol}
save v(VINT) v(BSE) v(done_a) i(Vdd) v(HALF) v(MIR) v(xafe.VREF1)
tran 2n {tstop} 0 {maxstep}
{measures}
rusage all
.endc
.end
"""


def stats(text: str) -> dict:
    """ngspice's own counts (rusage all): accepted and rejected time points and Newton iterations of
    the transient."""
    keys = {"accepted timepoints": "points", "rejected timepoints": "rejected",
            "transient iterations": "iterations"}
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        key = keys.get(name.strip().lower())
        if sep and key:
            try:
                out[key] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return out


MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def mos_count(defs: dict, cell: str) -> int:
    """MOS instances (the kit's sg13_lv/hv subcircuits, one compact-model device each) of the
    flattened cell. A tupix_ cell that is used but not defined is an error, never a zero."""
    if cell not in defs:
        raise ValueError(f"subcircuit {cell} is not defined in the netlist")
    n = 0
    for _, sub in defs[cell]:
        if sub in MOS:
            n += 1
        elif sub in defs:
            n += mos_count(defs, sub)
        elif sub.startswith("tupix_"):
            raise ValueError(f"subcircuit {sub} (used in {cell}) is not defined in the netlist")
    return n


def extracted_cells(netlist_text: str) -> list:
    """The cells that a sign-off netlist marks as extracted (`* NAME, extracted by the project`)."""
    return re.findall(r"^\* (\w+), extracted by the project\s*$", netlist_text, re.M)


PROGRESS_S = 30.0   # a progress line at most this many seconds apart while ngspice runs
POLL_S = 2.0


def cycles_done(run: Path) -> int:
    """Conversion cycles that the controller has counted so far (ctrl_progress.txt, written by
    benches/ctrl_log.sv at each cycle)."""
    f = run / "ctrl_progress.txt"
    try:
        with open(f, "rb") as fh:
            fh.seek(0, 2)
            fh.seek(max(0, fh.tell() - 200))
            lines = fh.read().decode(errors="replace").splitlines()
    except OSError:
        return 0
    for line in reversed(lines):
        parts = line.split()
        if len(parts) >= 2 and parts[0] == "cycle" and parts[1].isdigit():
            return int(parts[1])
    return 0


def run_ngspice(ngspice: str, run: Path, log: Path, env: dict, n_run: int, what: str):
    """ngspice on conv.sp in the run folder, with a progress line on stdout every PROGRESS_S
    seconds: conversion cycles done of n_run, wall time, the time left at the rate so far."""
    (run / "ctrl_progress.txt").unlink(missing_ok=True)
    t0 = time.monotonic()
    last = t0
    print(f"progress: ngspice started ({what}); a line every {PROGRESS_S:.0f} s", flush=True)
    with open(log, "w") as f:
        proc = subprocess.Popen([ngspice, "-b", "conv.sp"], cwd=run, stdout=f,
                                stderr=subprocess.STDOUT, env=env)
        try:
            while True:
                try:
                    proc.wait(timeout=POLL_S)
                    break
                except subprocess.TimeoutExpired:
                    pass
                now = time.monotonic()
                if now - last >= PROGRESS_S:
                    last = now
                    k = min(cycles_done(run), n_run)
                    wall = now - t0
                    left = (f", about {wall / k * (n_run - k) / 60:.0f} min left at this rate" if k else
                            ", start-up (bias, reset) before the first conversion cycle")
                    print(f"progress: {k} of {n_run} conversion cycles, {wall / 60:.1f} min of wall time"
                          f"{left}", flush=True)
        finally:
            if proc.poll() is None:
                proc.kill()
                proc.wait()
    return proc.returncode


def _own_cells(run: Path) -> None:
    with open(run / "cells.spice", "w") as f:
        for c in CELLS:
            f.write((ROOT / "spice" / f"{c}.spice").read_text() + "\n")


def main(argv=None) -> int:
    wall0 = time.monotonic()
    prog = "tupix.conv"
    ap = argparse.ArgumentParser(prog=prog, description=__doc__.splitlines()[0])
    ap.add_argument("--range", required=True, help="fast or precise")
    ap.add_argument("--corner", default=None,
                    help="own run: tt, ss, ff, slow_cold or fast_hot (ss names slow_cold, ff fast_hot)")
    ap.add_argument("--vdd", default=None, help="V, overrides the corner's")
    ap.add_argument("--temp", default=None, help="degC, overrides the corner's")
    ap.add_argument("--allow-outside", default=None,
                    help="1: run a VDD or TEMP outside the specification, with a warning")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--maxstep", type=float, default=MAXSTEP)
    ap.add_argument("--options", default=OPTIONS)
    ap.add_argument("--xtrtol", type=int, default=XTRTOL)
    ap.add_argument("--seed", default=None,
                    help="own run: one mismatch draw of the kit (a positive integer, fixed seed)")
    ap.add_argument("--raw", action="store_true",
                    help="also write conv.raw (VINT, BSE, HALF, MIR, VREF1) for a look at the waveforms")
    ap.add_argument("--no-model", nargs="?", const="1", default=None,
                    help="skip the model's run on the same conversion (count_diff, count_diff_precise); "
                         "alone or 1 skips it, 0 or empty runs it")
    ap.add_argument("--stop-cycles", default=None,
                    help="rate run: stop after this many conversion cycles (prints counts, no code)")
    args = ap.parse_args(argv)

    # every argument is checked before anything is written or simulated
    env = os.environ
    signoff = args.corner is None and "SIGNOFF_HEADER" in env
    try:
        rng = corners.check_range(args.range)
        allow = corners.check_allow(args.allow_outside)
        seed = corners.check_seed(args.seed)
        if signoff:
            pt = None
            vdd = corners.check_vdd(args.vdd, allow) if args.vdd not in (None, "") else float(env["SIGNOFF_VDD"])
            temp = (corners.check_temp(args.temp, allow) if args.temp not in (None, "")
                    else float(env["SIGNOFF_TEMP"]))
        else:
            pt = corners.point(args.corner or "tt", args.vdd, args.temp, allow)
            vdd, temp = pt.vdd, pt.temp
        stop = None
        if args.stop_cycles is not None:
            if not str(args.stop_cycles).isdigit() or not 1 <= int(args.stop_cycles) <= n_cycles(rng):
                raise corners.ArgError(f"--stop-cycles {args.stop_cycles!r} is not a whole number of "
                                       f"cycles from 1 to {n_cycles(rng)}")
            stop = int(args.stop_cycles)
        no_model = corners.check_flag("NO_MODEL", "--no-model", args.no_model)
        with_model = not no_model and stop is None
        if with_model:
            if not any(abs(vdd - v) < 1e-9 for v in model.VDDS):
                raise corners.ArgError(
                    f"VDD {vdd:g} V: the model's run on the same conversion (count_diff, count_diff_precise) "
                    f"takes {', '.join(f'{v:g}' for v in model.VDDS)} V only; give one of them, or NO_MODEL=1 "
                    f"(--no-model)")
    except corners.ArgError as exc:
        return corners.refuse(prog, exc)

    if signoff:
        run = Path(env["SIGNOFF_DIR"])
        header_inc = env["SIGNOFF_HEADER"]
        netlist_inc = env["SIGNOFF_NETLIST"]
        where = (f"signoff corner {env.get('SIGNOFF_CORNER', '(unnamed)')}, process "
                 f"{env.get('SIGNOFF_PROCESS', '(unnamed)')}, {vdd:g} V, {temp:g} degC"
                 + (f", sample seed {env['SIGNOFF_SEED']}" if env.get("SIGNOFF_SEED") else ""))
    else:
        tag = f"_seed{seed}" if seed is not None else ""
        run = Path(args.dir or ROOT / "build" / "convert" / f"{rng}_{pt.process}_{vdd}_{temp}{tag}")
        run.mkdir(parents=True, exist_ok=True)
        (run / "header.spice").write_text(corners.header(pt.process, vdd, temp, seed=seed or 1,
                                                         mismatch=seed is not None))
        _own_cells(run)
        header_inc = str(run / "header.spice")
        netlist_inc = str(run / "cells.spice")
        where = pt.describe() + (f", mismatch draw of seed {seed}" if seed is not None else ", no mismatch")

    iverilog = shutil.which("iverilog")
    ngspice = shutil.which("ngspice")
    if not iverilog or not ngspice:
        print("error: iverilog or ngspice not on PATH", file=sys.stderr)
        return 1
    try:
        net_text = Path(netlist_inc).read_text()
        defs = subckts(net_text + "\n" + (ROOT / "spice" / "tupix_afe.spice").read_text())
        mos = mos_count(defs, "tupix_afe")
    except (OSError, ValueError) as exc:
        print(f"error: MOS count of the netlist: {exc}", file=sys.stderr)
        return 1
    if mos < 1:
        print(f"error: no MOS instance found under tupix_afe in {netlist_inc}", file=sys.stderr)
        return 1
    if signoff:
        ext = extracted_cells(net_text)
        netlist_said = (f"{netlist_inc} (signoff's $SIGNOFF_NETLIST: "
                        + (f"extracted {', '.join(ext)}, the rest schematic" if ext else "schematic cells")
                        + ")")
    else:
        netlist_said = f"schematic cells from spice/ ({', '.join(CELLS)}), as {netlist_inc}"

    corners.spiceinit(run)
    tenv = tool_env(run)
    comp = subprocess.run([iverilog, "-g2012", "-s", "ctrl_log", "-o", str(run / "ctrl.vvp"),
                           str(ROOT / "benches" / "ctrl_log.sv"), str(ROOT / "rtl" / "tupix_ctrl.sv")],
                          env=tenv, capture_output=True, text=True)
    if comp.returncode != 0:
        print(f"error: iverilog failed (exit {comp.returncode}): {comp.stderr.strip()}", file=sys.stderr)
        return 1
    if stop is not None:
        tstop = T_CONV - 0.5e-6 + stop * 1e-6
    else:
        tstop = t_done(rng) + 0.3e-6
    n_run = round((tstop - T_CONV + 0.5e-6) / 1e-6)
    n_progress = min(n_run, n_cycles(rng))
    cycles_said = (f"{n_progress} conversion cycles (a rate run)" if stop is not None else
                   f"{n_progress} conversion cycles and the mirror cycle")
    print(f"{rng} range, {where}: {cycles_said} of the 1 MHz clock on transistors ({mos} MOS), "
          f"run folder {run}", flush=True)
    log = run / "conv.log"
    t0 = time.process_time()
    retries = 0
    tries = ((args.options, args.maxstep), (RETRY_OPTIONS, RETRY_MAXSTEP))
    for k, (options, maxstep) in enumerate(tries):
        (run / "conv.sp").write_text(deck(rng, vdd, header_inc, netlist_inc, tstop, maxstep,
                                          options, full=stop is None, raw=args.raw,
                                          xtrtol=args.xtrtol))
        (run / "ctrl_log.txt").unlink(missing_ok=True)
        said = options.replace("=", " ")   # no line but a figure's holds '='
        what = said if k == 0 else rerun_said(said)
        rc = run_ngspice(ngspice, run, log, tenv, n_progress, what)
        text = log.read_text(errors="replace")
        if "Timestep too small" not in text or k == len(tries) - 1:
            break
        (run / "conv_first_try.log").write_text(text)
        retries += 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - t0
    if rc != 0 or (stop is None and "iavg" not in text):
        print(f"error: ngspice failed (exit {rc}); see {log}", file=sys.stderr)
        return 1
    vals = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("iavg", "vint_a", "vint_b", "vref1"):
            try:
                vals[parts[0].strip()] = float(parts[1].split()[0])
            except ValueError:
                pass
    st = stats(text)
    missing = [k for k in ("points", "iterations", "rejected") if k not in st]
    if missing:
        print(f"error: ngspice printed no {', '.join(missing)} count (rusage all); see {log}",
              file=sys.stderr)
        return 1
    # the counts run from t = 0: the whole run is n_run conversion cycles plus 14 us of start-up
    cycles_sim = (tstop / 1e-6)
    it_cycle = st["iterations"] / cycles_sim
    print(f"points_per_cycle = {st['points'] / cycles_sim:.1f}")
    print(f"iterations_per_cycle = {it_cycle:.1f}")
    print(f"rejected_per_cycle = {st['rejected'] / cycles_sim:.1f}")
    print(f"mos = {mos}")
    print(f"iterations_x_mos = {it_cycle * mos:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"step_retries = {retries}")
    if retries:
        print("the first try stopped; rerun under gear at reltol 1e-4, largest step 50 ns")
    summ = {"rng": rng, "where": where, "netlist": netlist_said, "run": run, "st": st, "mos": mos,
            "cycles_sim": cycles_sim, "cpu": cpu, "wall0": wall0, "retries": retries, "temp": temp,
            "vdd": vdd}
    if stop is not None:
        print(f"rate run: {n_run} cycles from the first conversion cycle, stopped before done")
        summary(summ, stopped=n_run)
        return 0
    for k in ("iavg", "vint_a", "vint_b", "vref1"):
        if k not in vals:
            print(f"error: measure {k} missing; see {log}", file=sys.stderr)
            return 1
    ctl = run / "ctrl_log.txt"
    if not ctl.is_file() or "done" not in ctl.read_text():
        print("error: the controller wrote no code", file=sys.stderr)
        return 1
    fields = dict(kv.split("=") for kv in ctl.read_text().splitlines()[0].split()[1:])
    code = int(fields["code"])
    expect = t_done(rng)
    t_done_s = float(fields["t_ps"]) * 1e-12
    if abs(t_done_s - expect) > 0.1e-6:
        print(f"error: done at {t_done_s:.4e} s, expected {expect:.4e} s", file=sys.stderr)
        return 1
    n_expect = n_cycles(rng)
    cycles = int(fields["cycles_first"]) + int(fields["cycles_second"])
    if cycles != n_expect or int(fields["cycles_first"]) != n_expect // 2:
        print(f"error: {fields['cycles_first']} + {fields['cycles_second']} conversion cycles counted, "
              f"{n_expect // 2} + {n_expect // 2} expected", file=sys.stderr)
        return 1
    r = load_inc()
    mu = mu_of(code, rng)
    t_c = float(r.temperature(mu))
    power_uw = abs(vals["iavg"]) * vdd * 1e6
    print(f"code = {code}")
    print(f"mu = {mu:.6f}")
    print(f"t_c = {t_c:.4f}")
    print(f"err_c = {abs(t_c - temp):.4f}")
    print(f"n1_first = {fields['n1_first']}")
    print(f"n1_second = {fields['n1_second']}")
    # VINT at the end of the last first-half cycle and of the mirror cycle: 2*VREF1 - VINT expected
    print(f"vint_end_first_v = {vals['vint_a']:.5f}")
    print(f"vint_mirrored_v = {vals['vint_b']:.5f}")
    print(f"mirror_err_mv = {(vals['vint_b'] - (2 * vals['vref1'] - vals['vint_a'])) * 1e3:.3f}")
    # average supply power of the front end from the first reset cycle to done, both ranges (the row
    # power judges conv_precise's)
    print(f"power_uw = {power_uw:.4f}")
    summ.update(code=code, mu=mu, t_c=t_c, n1_first=int(fields["n1_first"]),
                n1_second=int(fields["n1_second"]), power_uw=power_uw, iavg=abs(vals["iavg"]))
    rc = 0
    if with_model:
        rc, model_figs = model_agreement(run, vdd, temp, header_inc, netlist_inc, code, rng)
        summ.update(model_figs)
    summary(summ)
    return rc


def summary(s: dict, stopped: int | None = None) -> None:
    """The run in words for the reader, after the figures: lines `label: value unit`, none of the
    form `name = number`, so that signoff reads none of them as a figure, and none that begins with
    `error:`, which signoff takes for the command's own report of a failure."""
    rng = s["rng"]
    n = n_cycles(rng)
    cyc = s["cycles_sim"]
    cpu = s["cpu"] + s.get("model_cpu_s", 0.0)
    lines = ["", "Summary"]
    if stopped is not None:
        lines.append(f"  rate run: stopped after {stopped} of the {n} conversion cycles; no code, "
                     f"no temperature read")
    lines.append(f"  point: {s['where']}")
    lines.append(f"  core netlist: {s['netlist']}")
    if stopped is None:
        lines += [
            f"  code: {s['code']} (N1 {s['n1_first'] + s['n1_second']} of {n}: {s['n1_first']} in the "
            f"first half, {s['n1_second']} in the second; mu {s['mu']:.5f})",
            f"  temperature read: {s['t_c']:.2f} degC (readout formula, model/readout.inc's typical "
            f"constants, no trim)",
            f"  bench temperature: {s['temp']:g} degC",
        ]
        err = s["t_c"] - s["temp"]
        if rng == "fast":
            verdict = "within" if abs(err) <= 6.0 else "OUTSIDE"
            lines.append(f"  read minus bench temperature: {err:+.2f} degC, {verdict} the fast range's row: "
                         f"+-6 degC of the bench "
                         f"temperature, untrimmed, typical constants")
        else:
            lines.append(f"  read minus bench temperature: {err:+.2f} degC untrimmed (typical constants, no trim)")
            lines.append("  the precise range's row (+-2.0 degC from -40 to 125 degC, 1.08 to 1.32 V) holds "
                         "after the one offset trim at 27 degC and 1.20 V, which is the user's step; "
                         "this run applies no trim")
            if abs(s["temp"] - 27.0) < 1e-9 and abs(s["vdd"] - 1.2) < 1e-9:
                lines.append(f"  this run is at the trim point: its offset, the trim, is {err:+.2f} degC")
        lines.append(f"  conversion time: {n + 1} us ({n} cycles of the 1 MHz clock, {n} us, plus the "
                     f"mirror cycle, 1 us)")
        lines.append(f"  supply power: {s['power_uw']:.1f} uW ({s['iavg'] * 1e6:.2f} uA average supply "
                     f"current from the first reset cycle to done, at {s['vdd']:g} V)")
        if "model_code" in s:
            row = ("row model_agreement: at most 2 counts" if rng == "fast"
                   else "count_diff_precise, information")
            lines.append(f"  the model on the same conversion: code {s['model_code']}, "
                         f"{s['count_diff_signed']:+d} counts from the transistors' ({row})")
    st = s["st"]
    lines.append(f"  ngspice: {st['points'] / cyc:.1f} accepted and {st['rejected'] / cyc:.1f} rejected "
                 f"time points, {st['iterations'] / cyc:.1f} Newton iterations a microsecond (one clock "
                 f"cycle), {s['mos']} MOS instances"
                 + (f"; rerun under gear after a stop" if s["retries"] else ""))
    model_cpu = (f" ({s['cpu']:.1f} s ngspice and Icarus, {s['model_cpu_s']:.1f} s the model's run)"
                 if "model_cpu_s" in s else " (ngspice and Icarus)")
    lines.append(f"  CPU time: {cpu:.1f} s{model_cpu}")
    lines.append(f"  wall time: {time.monotonic() - s['wall0']:.1f} s")
    lines.append(f"  run folder: {s['run']}")
    print("\n".join(lines), flush=True)


def model_agreement(run: Path, vdd: float, temp: float, header_inc: str, netlist_inc: str,
                    code: int, rng: str = "fast") -> tuple:
    """The model on the same conversion: its parameters from this corner's block runs, made here
    (tupix/model.py), the same range at this temperature and supply (at 1.20 V from the runs at 1.08
    and 1.32 V, as model_precise has them). Fast range: count_diff, the row
    model_agreement (counts of N1, the code being 8*N1); precise range: count_diff_precise, information
    (the model's precise-range fidelity, which the fast range's counts of 2.7 degC cannot see)."""
    mrun = run / "model"
    mrun.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if not any(abs(vdd - v) < 1e-9 for v in model.VDDS):
            raise RuntimeError(f"the model's front-end sweep holds {model.VDDS} V, not {vdd} V")
        vdd_m = min(model.VDDS, key=lambda v: abs(v - vdd))
        # the integrator and clock runs at this supply where model_precise makes one (its ends),
        # else at both ends with the parameters between them, as model_precise takes them
        on = [v for v in model.INT_VDDS if abs(v - vdd_m) < 1e-9]
        fe, par = model.block_runs(mrun, vdd_m, header_inc, netlist_inc, supplies=on or model.INT_VDDS)
        keys, rows = model.table_rows(fe, par, temps=[temp], vdds=[vdd_m],
                                      ranges=(0,) if rng == "fast" else (1,))
        m_code = model.run_model(mrun, rows)[0]
    except (RuntimeError, ValueError, OSError) as exc:
        print(f"error: the model's run: {exc}", file=sys.stderr)
        return 1, {}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    step = 8 if rng == "fast" else 1
    diff = m_code // step - code // step
    model_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    name = "count_diff" if rng == "fast" else "count_diff_precise"
    print(f"model_code = {m_code}")
    print(f"{name}_signed = {diff}")
    print(f"{name} = {abs(diff)}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    return 0, {"model_code": m_code, "count_diff_signed": diff, "model_cpu_s": model_cpu}


if __name__ == "__main__":
    sys.exit(main())
