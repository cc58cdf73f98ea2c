"""What the benches' commands share: the cells, the tools' environment, ngspice in batch, mu of a code.

tupix/conv.py (the whole conversion) and tupix/model.py (the model's block runs) both stand on this
module and on nothing of each other's at import, and so do tupix/intstep.py, tupix/bench.py,
tupix/size.py and tupix/logic.py.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the leaf cells of tupix_afe, one SPICE file each under spice/
CELLS = ["tupix_bias", "tupix_core", "tupix_sc", "tupix_ota", "tupix_cmp", "tupix_clk"]


def mu_of(code: int, rng: str) -> float:
    """mu of a conversion from the controller's code (N1 in the precise range, 8*N1 in the fast one).
    The integrator starts at the comparator threshold, so after N cycles N1 lies in
    [(N - 1)*mu, (N - 1)*mu + 1) whatever the two halves do across the mirrored boundary: the band's
    centre gives mu = (N1 - 1/2)/(N - 1). (N1 + 1/2)/N, the plan's centring for a start at the band's
    edge, read half a count high (make model IDEAL=1; doc/failures.rst)."""
    if not 0 <= code <= 2048:
        raise ValueError(f"code {code} outside 0..2048")
    step = 1 if rng == "precise" else 8
    if code % step:
        raise ValueError(f"a {rng} code is a multiple of {step}: {code}")
    n = 2048 // step
    return (code // step - 0.5) / (n - 1)


def tool_env(run: Path) -> dict:
    """The tools' environment with a clean temporary folder of the run's own: GNU make hands its
    command-line variables (TEMP=27) to every tool, and Icarus takes TEMP as its temporary folder."""
    tmp = run / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    for k in ("TMPDIR", "TEMP", "TMP"):
        env[k] = str(tmp)
    return env


def ngspice(run: Path, name: str) -> str:
    """ngspice in batch on the deck NAME in the run folder; its log NAME.log. A non-zero exit, or a
    stop that ngspice reports in words while exiting 0, is the run's failure."""
    exe = shutil.which("ngspice")
    if not exe:
        raise RuntimeError("ngspice not on PATH")
    log = run / (name + ".log")
    with open(log, "w") as f:
        p = subprocess.run([exe, "-b", name], cwd=run, stdout=f, stderr=subprocess.STDOUT,
                           env=tool_env(run))
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        raise RuntimeError(f"ngspice {name} failed (exit {p.returncode}); see {log}")
    for bad in ("Timestep too small", "simulation(s) aborted", "doAnalyses: "):
        if bad in text:
            raise RuntimeError(f"ngspice {name}: '{bad}' in {log}")
    return text


def joined_lines(text: str) -> list:
    """A netlist's lines with each continuation line ('+' first) joined to the line before it."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckts(text: str) -> dict:
    """name -> list of (instance, model) of the X lines in each .subckt (lower case): continuation
    lines joined, comments dropped, the model the last word before the first parameter."""
    out = {}
    stack = []
    for line in joined_lines(text):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s[$;]", s, maxsplit=1)[0]
        s = re.sub(r"\s*=\s*", "=", s).lower()
        toks = s.split()
        if toks[0] == ".subckt" and len(toks) > 1:
            stack.append(toks[1])
            out[toks[1]] = []
        elif toks[0] == ".ends":
            if stack:
                stack.pop()
        elif stack and toks[0][0] == "x":
            words = []
            for t in toks:
                if "=" in t or t == "params:":
                    break
                words.append(t)
            if len(words) >= 2:
                out[stack[-1]].append((words[0], words[-1]))
    return out
