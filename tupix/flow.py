"""The controller through the kit's stock OpenROAD flow: tupix_ctrl on ihp-sg13g2, slow and fast corners.

python -m tupix.flow (make flow; the bench logic_flow) empties build/flow, runs the stock
OpenROAD-flow-scripts from synthesis to detailed route on flow/config.mk, times the routed design at
both corners with flow/sta.tcl (extracted parasitics, the SDC's 5 % derate) and prints

    setup_slack_ns = worst setup slack over both corners
    hold_slack_ns  = worst hold slack over both corners
    violations     = detailed-route DRC violations of the routed design

It exits non-zero when a step fails or a figure can't be read from its report: a missing or cut
report is never taken as zero.
"""
from __future__ import annotations

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
CORES = "2"                      # the project's share of the machine
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_CORNER_LINE = re.compile(rf"^tupix_sta corner (\S+) setup_ns ({_NUMBER}) hold_ns ({_NUMBER})$")


class FlowError(RuntimeError):
    """A step of the flow failed, or a report is missing, cut or garbled."""


def parse_sta(text: str) -> tuple[float, float]:
    """Worst setup and hold slack (ns) over the slow and fast corners, from flow/sta.tcl's log.

    The log must say that check_setup found nothing unconstrained, give each corner exactly once,
    and end with the end line (a session that stopped part way has none).
    """
    lines = [line.strip() for line in text.splitlines() if line.startswith("tupix_sta ")]
    if "tupix_sta end" not in lines:
        raise FlowError("the timing report has no end line: the session stopped before it finished")
    checks = [line for line in lines if line.startswith("tupix_sta check_setup ")]
    if checks != ["tupix_sta check_setup clean"]:
        raise FlowError(f"check_setup is not clean in the timing report: {checks or 'no check_setup line'}")
    found: dict[str, tuple[float, float]] = {}
    for line in lines:
        if not line.startswith("tupix_sta corner"):
            continue
        match = _CORNER_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable corner line in the timing report: {line!r}")
        corner, setup, hold = match[1], float(match[2]), float(match[3])
        if corner not in CORNERS or corner in found:
            raise FlowError(f"unexpected or repeated corner {corner!r} in the timing report")
        found[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"the timing report has no figures for corner(s) {', '.join(missing)}")
    return min(found[c][0] for c in CORNERS), min(found[c][1] for c in CORNERS)


def parse_violations(metrics_text: str, drc_report_text: str) -> int:
    """Detailed-route DRC violations: the router's final count, which its DRC report must repeat."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as err:
        raise FlowError(f"the detailed route's metrics are not JSON: {err}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"the detailed route's metrics give no violation count (found {count!r})")
    listed = sum(1 for line in drc_report_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the router counts {count} violations but its DRC report lists {listed}")
    return count


def _run(cmd: list[str], log: Path, env: dict[str, str]) -> None:
    with log.open("w") as out:
        done = subprocess.run(cmd, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{cmd[0]} failed (exit {done.returncode}); {log}:\n" + "\n".join(tail))


def run() -> dict[str, float]:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock OpenROAD-flow-scripts (flow/Makefile)")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    if WORK.exists():
        shutil.rmtree(WORK)
    (WORK / "sta").mkdir(parents=True)
    (WORK / "tmp").mkdir()
    # a clean temporary folder of the run's own: GNU make hands TEMP=27 and the like to every tool
    env = dict(os.environ)
    env.update(TMPDIR=str(WORK / "tmp"), TEMP=str(WORK / "tmp"), TMP=str(WORK / "tmp"), NUM_CORES=CORES)

    _run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
          f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "route"], WORK / "make.log", env)

    base = Path("ihp-sg13g2") / "tupix_ctrl" / "base"
    odb = WORK / "results" / base / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"the flow finished without the routed database {odb}")
    metrics = WORK / "logs" / base / "5_2_route.json"
    drc = WORK / "reports" / base / "5_route_drc.rpt"
    for report in (metrics, drc):
        if not report.is_file():
            raise FlowError(f"the detailed route left no {report.name}")
    violations = parse_violations(metrics.read_text(), drc.read_text())

    env.update(ROUTED_ODB=str(odb), SDC_FILE=str(FLOW / "tupix_ctrl.sdc"), STA_DIR=str(WORK / "sta"),
               RCX_RULES=str(platform / "rcx_patterns.rules"),
               SLOW_LIB_FILES=str(platform / "lib" / LIBS["slow"]),
               FAST_LIB_FILES=str(platform / "lib" / LIBS["fast"]))
    sta_log = WORK / "sta" / "sta.log"
    _run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit", str(FLOW / "sta.tcl")],
         sta_log, env)
    setup, hold = parse_sta(sta_log.read_text(errors="replace"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def main() -> int:
    try:
        figures = run()
    except FlowError as err:
        print(f"logic_flow: {err}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"flow_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
