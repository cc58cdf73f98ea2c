"""Datasheet generator of Tupix: doc/datasheet.rst and its plots from one sign-off run (make datasheet).

Reads, for each configuration signoff/NAME.toml (limits files aside), the run's folder
SIGNOFF_DIR/NAME/: spec/values.csv (every figure judged), spec/table.md (signoff's worst value and
status of each row), report.json (each row's outcome and the layout checks) and the benches' run
folders under spec/ (cells.spice says which cells ran extracted; command.log and conv.log hold what
the command benches printed; curve.csv, the model's error at each temperature and supply, of each
nominal model_precise run). The limits, units and corners come from the configurations and their
included limits files; the pins and the conversion's sequence from spice/tupix_afe.spice and
rtl/tupix_ctrl.sv; the readout constants from model/readout.inc. The noise estimate comes from own
.noise runs of benches/noise.sp at the three locked corners (tupix/noise.py), made here.

Every figure in the datasheet comes from those files and names the run that made it: the sign-off
run by the name given with --run (for example "CI run of commit d9da66b"), or the own noise runs.
A file, a column or a line that is missing or does not parse stops the generator with a non-zero exit
before anything is written; a missing input is never an empty table.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import corners as kit_corners
from .readout import load_inc

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
CURVE_COLUMNS = ("range", "vdd", "temp_c", "reading_c", "error_c")
CURVE_RANGES = ("precise", "fast")
# tupix/model.py's offset trim: the precise range's reading at 1.20 V and 27 degC is set to 27 degC
TRIM_VDD, TRIM_TEMP = 1.2, 27.0
# a command bench that runs the real-number model with parameters from its own block runs
MODEL_COMMAND = "-m tupix.model"
SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DatasheetError(Exception):
    """An input of the datasheet is missing or does not parse."""


# ---------------------------------------------------------------- readers


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc}") from exc


def number(text: str, where: str) -> float:
    t = text.strip()
    if not NUMBER.match(t):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    v = float(t)
    if not math.isfinite(v):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return v


def spice_number(text: str, where: str) -> float:
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", text.strip(), re.I)
    if not m:
        raise DatasheetError(f"{where}: {text!r} is not a SPICE number")
    return float(m.group(1)) * SPICE_SUFFIX.get((m.group(2) or "").lower(), 1.0)


def read_values(path) -> list[dict]:
    """spec/values.csv: one judged figure a line; every column present, every value a number."""
    text = _read(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows:
        raise DatasheetError(f"{path}: empty")
    head = [h.strip() for h in rows[0]]
    missing = [c for c in VALUES_COLUMNS if c not in head]
    if missing:
        raise DatasheetError(f"{path}: missing column(s) {', '.join(missing)}")
    idx = {c: head.index(c) for c in VALUES_COLUMNS}
    out = []
    for k, r in enumerate(rows[1:], start=2):
        if not r or all(not x.strip() for x in r):
            continue
        if len(r) != len(head):
            raise DatasheetError(f"{path}:{k}: {len(r)} fields, the header has {len(head)}")
        item = {c: r[idx[c]].strip() for c in VALUES_COLUMNS}
        if not item["row"] or not item["where"]:
            raise DatasheetError(f"{path}:{k}: empty row or where")
        item["value"] = number(item["value"], f"{path}:{k}")
        out.append(item)
    if not out:
        raise DatasheetError(f"{path}: no figures")
    return out


def _md_cells(line: str) -> list[str]:
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    cells, cur, i = [], "", 1
    while i < len(s) - 1:
        if s[i] == "\\" and s[i + 1] == "|":
            cur += "|"
            i += 2
            continue
        if s[i] == "|":
            cells.append(cur.strip())
            cur = ""
        else:
            cur += s[i]
        i += 1
    cells.append(cur.strip())
    return cells


def read_table(path) -> dict[str, dict]:
    """spec/table.md: signoff's table, keyed by the row's words (its `about`)."""
    lines = [l for l in _read(path).splitlines() if l.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    head = _md_cells(lines[0])
    if tuple(head) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: header {head} is not {list(TABLE_COLUMNS)}")
    if not re.match(r"^\|(\s*-+\s*\|)+$", lines[1].strip()):
        raise DatasheetError(f"{path}: second line is not the header rule")
    out = {}
    for k, line in enumerate(lines[2:], start=3):
        try:
            cells = _md_cells(line)
        except DatasheetError as exc:
            raise DatasheetError(f"{path}:{k}: {exc}") from exc
        if len(cells) != len(head):
            raise DatasheetError(f"{path}:{k}: {len(cells)} cells, the header has {len(head)}")
        row = dict(zip(head, cells))
        if not row["Status"]:
            raise DatasheetError(f"{path}:{k}: empty status")
        if row["Worst"]:
            row["worst"] = number(row["Worst"], f"{path}:{k}")
        out[row["Row"]] = row
    return out


def read_figures(path) -> dict[str, float]:
    """Lines `name = number` of a bench's log; a line of that form whose value is no number fails."""
    figs = {}
    for k, line in enumerate(_read(path).splitlines(), start=1):
        m = FIGURE_LINE.match(line)
        if not m:
            continue
        figs[m.group(1)] = number(m.group(2), f"{path}:{k}")
    return figs


def read_curve(path) -> dict:
    """curve.csv of a model_precise run: the model's reading and error at each range, supply and
    temperature. The precise range's error is after the offset trim, the fast range's without one:
    error = reading - temperature - offset, offset 0 (fast) or the precise reading at the trim point
    minus its temperature; every point of one range's supply-by-temperature grid is present in both."""
    text = _read(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(h.strip() for h in rows[0]) != CURVE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(CURVE_COLUMNS)}")
    pts = {}
    for k, r in enumerate(rows[1:], start=2):
        if not r or all(not x.strip() for x in r):
            continue
        if len(r) != len(CURVE_COLUMNS):
            raise DatasheetError(f"{path}:{k}: {len(r)} fields, not {len(CURVE_COLUMNS)}")
        rng = r[0].strip()
        if rng not in CURVE_RANGES:
            raise DatasheetError(f"{path}:{k}: range {rng!r} is not one of {', '.join(CURVE_RANGES)}")
        vdd, temp, reading, error = (number(x, f"{path}:{k}") for x in r[1:])
        if (rng, vdd, temp) in pts:
            raise DatasheetError(f"{path}:{k}: {rng} at {vdd} V, {temp} degC a second time")
        pts[(rng, vdd, temp)] = (reading, error)
    vdds = sorted({v for _, v, _ in pts})
    temps = sorted({t for _, _, t in pts})
    grid = {(rng, v, t) for rng in CURVE_RANGES for v in vdds for t in temps}
    if not pts or set(pts) != grid:
        raise DatasheetError(f"{path}: {len(pts)} points, not the {len(grid)} of both ranges at "
                             f"{len(vdds)} supplies and {len(temps)} temperatures")
    if ("precise", TRIM_VDD, TRIM_TEMP) not in pts:
        raise DatasheetError(f"{path}: no precise point at the trim point {TRIM_VDD} V, {TRIM_TEMP} degC")
    offset = {"fast": 0.0, "precise": pts[("precise", TRIM_VDD, TRIM_TEMP)][0] - TRIM_TEMP}
    for (rng, v, t), (reading, error) in pts.items():
        if abs(reading - t - offset[rng] - error) > 1e-3:
            raise DatasheetError(f"{path}: {rng} at {v} V, {t} degC: error {error} is not the reading "
                                 f"{reading} minus {t} degC" + (" and the trim offset" if offset[rng] else ""))
    return {"points": pts, "vdds": vdds, "temps": temps, "trim_offset": offset["precise"]}


def read_pending(path) -> dict[str, str]:
    out = {}
    for k, line in enumerate(_read(path).splitlines(), start=1):
        if not line.strip():
            continue
        m = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not m:
            raise DatasheetError(f"{path}:{k}: a pending row is a key and its reason")
        out[m.group(1)] = m.group(2).strip()
    return out


def read_report(path) -> dict:
    import json
    try:
        rep = json.loads(_read(path))
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from exc
    for key in ("verdict", "checks"):
        if key not in rep:
            raise DatasheetError(f"{path}: no {key!r}")
    return rep


def report_items(rep: dict, check: str, path) -> dict[str, dict]:
    if check not in rep["checks"]:
        raise DatasheetError(f"{path}: no check {check!r}")
    return {it["name"]: it for it in rep["checks"][check].get("items", [])}


def load_config(path: Path, root: Path = ROOT) -> dict:
    """A configuration with its included files merged (lists of tables add up)."""
    try:
        data = tomllib.loads(_read(path))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from exc
    inc = data.pop("include", [])
    for name in [inc] if isinstance(inc, str) else inc:
        sub = load_config(root / name, root)
        for k, v in sub.items():
            if isinstance(v, list) and isinstance(data.get(k), list):
                data[k] = v + data[k]
            elif k not in data:
                data[k] = v
    return data


def run_cells(folder: Path, root: Path = ROOT) -> tuple[list[str], set[str]]:
    """The project's cells that a bench's run simulated (subcircuits of its cells.spice and deck that
    are blocks under spice/) and those of them that ran extracted (the header lines
    `* NAME, extracted by the project` of its cells.spice)."""
    cells_file = folder / "cells.spice"
    text = _read(cells_file)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{cells_file}: does not open with '* The cells of bench'")
    extracted = set()
    for line in lines[1:]:
        m = re.match(r"^\* (\w+), extracted by the project$", line)
        if m:
            extracted.add(m.group(1).lower())
    found = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    deck = folder / "run.sp"
    if deck.is_file():
        found += re.findall(r"^\.subckt\s+(\S+)", deck.read_text(), re.M | re.I)
    blocks = {p.stem.lower() for p in (root / "spice").glob("*.spice")}
    cells = [c for c in dict.fromkeys(c.lower() for c in found) if c in blocks]
    if not cells:
        raise DatasheetError(f"{cells_file}: no subcircuit of the project's blocks")
    if not extracted <= set(cells):
        raise DatasheetError(f"{cells_file}: extracted {sorted(extracted - set(cells))} but not defined")
    return cells, extracted


def point_of(folder: Path) -> tuple[float, float]:
    """Temperature and supply of a run folder, from its header (.temp, .param vdd)."""
    for name in ("header.spice", "run.sp"):
        p = folder / name
        if p.is_file():
            text = p.read_text()
            t = re.search(r"^\.temp\s+(\S+)", text, re.M)
            v = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
            if t and v:
                return number(t.group(1), str(p)), number(v.group(1), str(p))
    raise DatasheetError(f"{folder}: no .temp and .param vdd in its header")


# ---------------------------------------------------------------- the project's own sources


def afe_ports(root: Path = ROOT) -> list[str]:
    text = _read(root / "spice" / "tupix_afe.spice")
    m = re.search(r"^\.subckt\s+tupix_afe\s+(.+)$", text, re.M)
    if not m:
        raise DatasheetError("spice/tupix_afe.spice: no .subckt tupix_afe line")
    return m.group(1).split()


def core_counts(root: Path = ROOT) -> dict:
    """Units of the front end as spice/tupix_core.spice instantiates them: npn13G2 on VBEA and VBEB,
    mirror PMOS on VBP feeding NI (the I side) and N8 (the 8I side)."""
    path = root / "spice" / "tupix_core.spice"
    text = _read(path)
    qa = len(re.findall(r"^X\S+\s+VBEA\s+VBEA\s+VSS\s+VSS\s+npn13G2\b", text, re.M | re.I))
    qb = len(re.findall(r"^X\S+\s+VBEB\s+VBEB\s+VSS\s+VSS\s+npn13G2\b", text, re.M | re.I))
    ni = len(re.findall(r"^X\S+\s+NI\s+VBP\s+VDD\s+VDD\s+sg13_lv_pmos\b", text, re.M))
    n8 = len(re.findall(r"^X\S+\s+N8\s+VBP\s+VDD\s+VDD\s+sg13_lv_pmos\b", text, re.M))
    if not (qa and qb and ni and n8):
        raise DatasheetError(f"{path}: QA {qa}, QB {qb}, mirror units {ni} and {n8}: a group is missing")
    return {"qa": qa, "qb": qb, "ni": ni, "n8": n8}


def ctrl_rtl(root: Path = ROOT) -> dict:
    path = root / "rtl" / "tupix_ctrl.sv"
    text = _read(path)
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)\s*,?\s*$", text, re.M)
    if not ports:
        raise DatasheetError(f"{path}: no port list")

    def param(name):
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not m:
            raise DatasheetError(f"{path}: no localparam {name}")
        return int(m.group(1))

    m = re.search(r"RESET:\s*begin.*?if\s*\(cyc\s*==\s*10'd(\d+)\)", text, re.S)
    if not m:
        raise DatasheetError(f"{path}: no RESET length")
    shift = re.search(r":\s*\(\(n1\s*\+\s*12'\(bse\)\)\s*<<\s*(\d+)\)", text)
    if not shift:
        raise DatasheetError(f"{path}: no code scaling of the fast range")
    return {"ports": [(d, w or "", n) for d, w, n in ports], "n_half_fast": param("N_HALF_FAST"),
            "n_half_precise": param("N_HALF_PRECISE"), "reset_cycles": int(m.group(1)) + 1,
            "fast_scale": 1 << int(shift.group(1))}


def clock_of(conv_deck: Path) -> dict:
    """The bench clock of a conversion run: period and edges of its Vclk pulse."""
    text = _read(conv_deck)
    m = re.search(r"^Vclk\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text, re.M | re.I)
    if not m:
        raise DatasheetError(f"{conv_deck}: no Vclk pulse")
    f = m.group(1).split()
    if len(f) != 7:
        raise DatasheetError(f"{conv_deck}: Vclk pulse has {len(f)} fields, not 7")
    return {"period": spice_number(f[6], str(conv_deck)), "rise": spice_number(f[3], str(conv_deck)),
            "high": spice_number(f[1], str(conv_deck))}


# ---------------------------------------------------------------- words for the pins

AFE_PINS = {
    "VDD": ("supply", "{supply} supply of every analog block"),
    "VSS": ("supply", "ground; the OTA's non-inverting input and the top-plate reference"),
    "CLK": ("in", "conversion clock from the bench (one cycle a conversion step); phi1 while high"),
    "CKC": ("out", "clock of tupix_ctrl: rises as the late phi2 ends each cycle"),
    "INT_RST": ("in", "from tupix_ctrl: integrator reset (VINT to VREF1), flopped by the clock block"),
    "HALF": ("in", "from tupix_ctrl: second half (HBT currents swapped, Cu order reversed, comparator sense inverted)"),
    "MIR": ("in", "from tupix_ctrl: the mirror cycle between the halves (VINT -> 2 VREF1 - VINT)"),
    "BSE": ("out", "the bit used, BS xor HALF: counted by tupix_ctrl"),
    "VBEA": ("bench", "HBT node QA, brought out for benches"),
    "VBEB": ("bench", "HBT node QB, brought out for benches"),
    "VINT": ("bench", "integrator output, brought out for benches"),
}
CTRL_PINS = {
    "clk": "the clock block's CKC",
    "rst_n": "asynchronous reset, active low: aborts to IDLE at once",
    "start": "start a conversion (two-flop synchroniser); held high, conversions follow each other",
    "range": "0: fast range, 1: precise range; latched when RESET begins",
    "bse": "the bit used from tupix_afe",
    "int_rst": "integrator reset, to tupix_afe",
    "half": "second half, to tupix_afe",
    "mir": "mirror cycle, to tupix_afe",
    "done": "high for one cycle when code is valid",
    "code": "N1 scaled to the precise range's count in both ranges",
}


# ---------------------------------------------------------------- rst helpers


def fmt(v: float, digits: int = 4) -> str:
    if v == 0:
        return "0"
    return f"{v:.{digits}g}"


def esc(text: str) -> str:
    """Text from the project's files in reStructuredText: a bar would open a substitution."""
    return str(text).replace("\\", "\\\\").replace("|", "\\|")


def list_table(header: list[str], rows: list[list[str]], widths: list[int] | None = None) -> str:
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(w) for w in widths))
    out.append("")
    for r in [header] + rows:
        if len(r) != len(header):
            raise DatasheetError(f"table row {r} has {len(r)} cells, not {len(header)}")
        for k, cell in enumerate(r):
            cell = esc(str(cell).replace("\n", " ")) or " "
            out.append(("   * - " if k == 0 else "     - ") + cell)
    return "\n".join(out) + "\n"


def title(text: str, ch: str) -> str:
    return f"{text}\n{ch * len(text)}\n"


def limit_text(spec: dict) -> str:
    lo, hi, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if lo is not None and hi is not None:
        s = f"{fmt(lo)} to {fmt(hi)} {unit}"
    elif hi is not None:
        s = f"<= {fmt(hi)} {unit}"
    elif lo is not None:
        s = f">= {fmt(lo)} {unit}"
    else:
        raise DatasheetError(f"row {spec.get('name')}: no min or max")
    return s + (" (stretch)" if spec.get("stretch") else "")


def short_cell(c: str) -> str:
    return c[len("tupix_"):] if c.startswith("tupix_") else c


# ---------------------------------------------------------------- one configuration's run


class ConfigRun:
    """One configuration and its folder in the sign-off run."""

    def __init__(self, cfg_path: Path, signoff_dir: Path, root: Path = ROOT):
        self.path = cfg_path
        self.root = root
        self.rel = cfg_path.relative_to(root).as_posix()
        self.cfg = load_config(cfg_path, root)
        self.name = self.cfg.get("name", cfg_path.stem)
        self.dir = signoff_dir / self.name
        if not self.dir.is_dir():
            raise DatasheetError(f"no run folder {self.dir} for {self.rel}")
        self.values = read_values(self.dir / "spec" / "values.csv")
        self.table = read_table(self.dir / "spec" / "table.md")
        self.report = read_report(self.dir / "report.json")
        self.items = report_items(self.report, "spec", self.dir / "report.json")
        self.specs = {s["name"]: s for s in self.cfg.get("spec", [])}
        if not self.specs:
            raise DatasheetError(f"{self.rel}: no [[spec]] rows")
        self.corners = {c["name"]: c for c in self.cfg.get("corner", [])}
        if not self.corners:
            raise DatasheetError(f"{self.rel}: no [[corner]]")
        self.benches = {b["name"]: b for b in self.cfg.get("bench", [])}
        lib = self.cfg.get("library", {})
        self.extracted_cells = set()
        if "extracted" in lib:
            self.extracted_cells |= set(lib.get("cells", []))
        for c in self.cfg.get("cell", []):
            if "extracted" in c:
                self.extracted_cells.add(c["name"])
        known = set(self.specs)
        for v in self.values:
            if v["row"] not in known:
                raise DatasheetError(f"{self.dir}/spec/values.csv: row {v['row']!r} is not in {self.rel}")
        self._tags = {}

    def row_values(self, name: str) -> list[dict]:
        return [v for v in self.values if v["row"] == name]

    def table_row(self, name: str) -> dict:
        about = self.specs[name].get("about", "")
        if about not in self.table:
            raise DatasheetError(f"{self.dir}/spec/table.md: no line for row {name} ({about[:50]}...)")
        return self.table[about]

    def bench_folders(self, bench: str) -> list[Path]:
        d = self.dir / "spec" / bench
        return sorted(p for p in d.iterdir() if p.is_dir()) if d.is_dir() else []

    def tag(self, bench: str) -> str:
        """model, schematic or extracted, from what the bench's runs simulated."""
        if bench in self._tags:
            return self._tags[bench]
        b = self.benches.get(bench, {})
        if "no_corners" in b and "cell" not in b:
            # a command bench that names no SPICE cell: the controller's RTL (logic_tb, logic_flow)
            self._tags[bench] = "RTL"
            return "RTL"
        folders = self.bench_folders(bench)
        if not folders:
            raise DatasheetError(f"{self.dir}/spec/{bench}: no run folder")
        cells, extracted = [], set()
        for f in folders:
            c, e = run_cells(f, self.root)
            cells += [x for x in c if x not in cells]
            extracted |= e
            want = self.extracted_cells & set(c)
            if e != want:
                raise DatasheetError(
                    f"{f}: cells run extracted {sorted(e)} differ from {self.rel}'s extracted "
                    f"cells {sorted(want)}: the run does not match the configuration")
        sch = [x for x in cells if x not in extracted]
        if extracted and sch:
            t = ("extracted: " + ", ".join(short_cell(x) for x in sorted(extracted))
                 + "; schematic: " + ", ".join(short_cell(x) for x in sch))
        elif extracted:
            t = "extracted"
        else:
            t = "schematic"
        if self.is_model(bench):
            # the figures come from the real-number model; the cells are those of its block runs
            t = f"model (block runs: {t})"
        self._tags[bench] = t
        return t

    def is_model(self, bench: str) -> bool:
        return MODEL_COMMAND in self.benches.get(bench, {}).get("command", "")

    def samples(self, name: str) -> dict[str, dict[int, float]]:
        """A mismatch row's figures per corner and sample, from values.csv ('CORNER sample K'). A
        corner with fewer samples than the row asks must be the run's own finding (report.json:
        the row not passed, runs that gave no value), never a silent gap."""
        spec = self.specs[name]
        want = spec.get("samples")
        if not want:
            raise DatasheetError(f"{self.rel}: row {name} draws no samples")
        corners = spec.get("corners") or list(self.corners)
        out = {c: {} for c in corners}
        for v in self.row_values(name):
            m = re.match(r"^(\S+) sample (\d+)$", v["where"])
            if not m or m.group(1) not in out:
                raise DatasheetError(f"{self.dir}/spec/values.csv: {name} at {v['where']!r} is no sample "
                                     f"of the row's corners {', '.join(corners)}")
            k = int(m.group(2))
            if k < 1 or k > want or k in out[m.group(1)]:
                raise DatasheetError(f"{self.dir}/spec/values.csv: {name} at {v['where']!r}: sample {k} "
                                     f"out of 1..{want} or given twice")
            out[m.group(1)][k] = v["value"]
        short = [c for c, s in out.items() if len(s) != want]
        gone = sum(want - len(out[c]) for c in short)
        if gone and self.gave_no_value(name) != gone:
            raise DatasheetError(
                f"{self.dir}/spec/values.csv: {name} has "
                + ", ".join(f"{len(out[c])} samples at {c}" for c in short)
                + f", the row asks {want}, and report.json does not say that {gone} runs gave no value")
        return out

    def gave_no_value(self, name: str) -> int | None:
        """How many of a row's runs gave no value, as report.json says ('N of M runs gave no value'),
        when the row did not pass; None when it says nothing of the kind."""
        item = self.items.get(name, {})
        m = re.search(r"\b(\d+) of (\d+) runs? gave no value", item.get("text", ""))
        if item.get("status") == "pass" or not m:
            return None
        return int(m.group(1))


# ---------------------------------------------------------------- plots


PNG_NOTE = {"Description": "generated by make datasheet (tupix/datasheet.py); do not edit by hand"}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_fast_error(points: list[dict], limit: float, run: str, out: Path) -> None:
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    marks = {"tt": "o", "slow_cold": "v", "fast_hot": "^"}
    for corner in dict.fromkeys(p["corner"] for p in points):
        pts = sorted((p for p in points if p["corner"] == corner and p["t_c"] is not None),
                     key=lambda p: p["temp"])
        if pts:
            ax.plot([p["temp"] for p in pts], [p["t_c"] - p["temp"] for p in pts],
                    marker=marks.get(corner, "s"), label=corner)
    ax.axhline(limit, color="0.5", ls="--", lw=1)
    ax.axhline(-limit, color="0.5", ls="--", lw=1, label=f"+-{fmt(limit)} degC (fast_error)")
    ax.axhline(0, color="0.8", lw=0.8)
    gone = [p for p in points if p["t_c"] is None]
    if gone:
        ax.text(0.02, 0.86, "no value: " + ", ".join(f"{p['corner']} {fmt(p['temp'])} degC" for p in gone),
                transform=ax.transAxes, fontsize=8, color="0.3")
    ax.set_xlabel("bench temperature (degC)")
    ax.set_ylabel("reading - temperature (degC)")
    ax.set_title(f"Fast range on transistors, no trim ({run})", fontsize=9)
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, metadata=PNG_NOTE)
    plt.close(fig)


def plot_mismatch(sets: list[tuple[str, list[float], str]], run: str, out: Path) -> None:
    plt = _pyplot()
    fig, axes = plt.subplots(1, len(sets), figsize=(6, 4), dpi=100)
    for ax, (label, vals, unit) in zip(np.atleast_1d(axes), sets):
        ax.hist(vals, bins=10, color="0.45", edgecolor="white")
        ax.set_xlabel(f"{label} ({unit})", fontsize=8)
        ax.set_ylabel("samples", fontsize=8)
        ax.tick_params(labelsize=8)
        ax.set_title(f"{len(vals)} samples", fontsize=8)
    fig.suptitle(f"Mismatch runs at tt ({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, metadata=PNG_NOTE)
    plt.close(fig)


def plot_precise_error(points: list[dict], limit: float, stretch: float | None, run: str, out: Path) -> None:
    """The model's trimmed error against temperature, a panel per corner, a line per supply."""
    plt = _pyplot()
    shown = [p for p in points if "curve" in p]
    fig, axes = plt.subplots(1, max(1, len(shown)), figsize=(7.5, 3.6), dpi=100, sharey=True, squeeze=False)
    for ax, p in zip(axes[0], shown):
        c = p["curve"]
        for v in c["vdds"]:
            ax.plot(c["temps"], [c["points"][("precise", v, t)][1] for t in c["temps"]], lw=1.2,
                    label=f"{fmt(v)} V")
        ax.axhline(limit, color="0.4", ls="--", lw=1)
        ax.axhline(-limit, color="0.4", ls="--", lw=1, label=f"+-{fmt(limit)} degC")
        if stretch is not None:
            ax.axhline(stretch, color="0.6", ls=":", lw=1)
            ax.axhline(-stretch, color="0.6", ls=":", lw=1, label=f"+-{fmt(stretch)} degC (stretch)")
        ax.axhline(0, color="0.85", lw=0.8)
        ax.set_title(p["corner"], fontsize=9)
        ax.set_xlabel("temperature (degC)", fontsize=8)
        ax.tick_params(labelsize=8)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("error after the trim (degC)", fontsize=8)
    axes[0][0].legend(fontsize=7, loc="lower left")
    gone = [p["corner"] for p in points if "curve" not in p]
    fig.suptitle(f"Precise range on the model, one offset trim ({run})"
                 + (f"; no value at {', '.join(gone)}" if gone else ""), fontsize=9)
    fig.tight_layout()
    fig.savefig(out, metadata=PNG_NOTE)
    plt.close(fig)


def plot_model_mismatch(sets: list[tuple[str, str, dict, float]], run: str, out: Path) -> None:
    """Each mismatch sample's figure against its number, a marker per corner, the row's limit."""
    plt = _pyplot()
    fig, axes = plt.subplots(1, len(sets), figsize=(7.5, 3.6), dpi=100, squeeze=False)
    marks = {"tt": "o", "slow_cold": "v", "fast_hot": "^"}
    for ax, (label, unit, by, limit) in zip(axes[0], sets):
        for corner, vals in by.items():
            ks = sorted(vals)
            ax.plot(ks, [vals[k] for k in ks], ls="none", marker=marks.get(corner, "s"), ms=4,
                    label=f"{corner} ({len(ks)})")
        ax.axhline(limit, color="0.4", ls="--", lw=1, label=f"limit {fmt(limit)} {unit}")
        ax.set_ylim(0, 1.1 * max([limit] + [v for vals in by.values() for v in vals.values()]))
        ax.set_xlabel("sample", fontsize=8)
        ax.set_ylabel(unit, fontsize=8)
        ax.set_title(label, fontsize=8)
        ax.tick_params(labelsize=8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="best")
    fig.suptitle(f"Model under mismatch, every corner ({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, metadata=PNG_NOTE)
    plt.close(fig)


def plot_noise(spectra: dict[str, tuple], label: str, out: Path) -> None:
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for name, (f, s) in spectra.items():
        ax.loglog(f, s * 1e9, label=name)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density (nV/rtHz)")
    ax.set_title(f"Sampled front-end noise, an estimate from .noise ({label})", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out, metadata=PNG_NOTE)
    plt.close(fig)


# ---------------------------------------------------------------- the model's runs

# what a model_precise run prints (tupix/model.py) and the datasheet shows
MODEL_FIGURES = ("err_c", "err_at_temp", "err_at_vdd", "fast_err_c", "fast_err_at_temp", "fast_err_at_vdd",
                 "alpha_eff", "cu_cint", "q0_mv_h0", "q1_mv_h0", "q0_mv_h1", "q1_mv_h1", "lambda0_ppm",
                 "lambda1_ppm", "v_os_mv", "mirror_err_mv", "reset_err_mv")


def _worst_agrees(curve: dict, rng: str, figs: dict, key: str, log: Path) -> None:
    """The largest |error| that command.log prints, and where, is the curve's."""
    errs = {(v, t): e for (r, v, t), (_, e) in curve["points"].items() if r == rng}
    worst = max(abs(e) for e in errs.values())
    at = (figs[f"{key}_at_vdd"], figs[f"{key}_at_temp"])
    if abs(worst - figs[f"{key}_c"]) > 1e-3 or at not in errs or abs(abs(errs[at]) - worst) > 1e-3:
        raise DatasheetError(f"{log}: {key}_c {figs[f'{key}_c']} at {at[1]} degC, {at[0]} V is not the largest "
                             f"|error| of curve.csv's {rng} range ({worst:.4f})")


def model_nominal(cr: ConfigRun, name: str) -> list[dict]:
    """The nominal runs of a model row's bench at each of its corners: command.log's figures and
    curve.csv, which must agree with each other and with the figure that values.csv judged. A run
    that printed no err_c must be the run's own finding in report.json."""
    spec = cr.specs[name]
    bench = spec["figure"].split(".")[0]
    fig = spec["figure"].split(".", 1)[1]
    judged = {v["where"]: v["value"] for v in cr.row_values(name)}
    points = []
    for corner in spec.get("corners") or list(cr.corners):
        folder = cr.dir / "spec" / bench / corner
        log = folder / "command.log"
        figs = read_figures(log)
        p = {"corner": corner, "folder": folder}
        if fig not in figs:
            first = _read(log).strip().splitlines()
            p["why"] = (first[0] if first else "empty command.log").split("; see")[0]
            points.append(p)
            continue
        missing = [k for k in MODEL_FIGURES if k not in figs]
        if missing:
            raise DatasheetError(f"{log}: no {', '.join(missing)}")
        curve = read_curve(folder / "curve.csv")
        _worst_agrees(curve, "precise", figs, "err", log)
        _worst_agrees(curve, "fast", figs, "fast_err", log)
        if corner not in judged:
            raise DatasheetError(f"{cr.dir}/spec/values.csv: no {name} at {corner}, whose command.log "
                                 f"prints {fig} = {figs[fig]}")
        if abs(judged[corner] - figs[fig]) > 1e-6 * max(1.0, abs(figs[fig])):
            raise DatasheetError(f"{cr.dir}/spec/values.csv: {name} at {corner} is {judged[corner]}, "
                                 f"{log} prints {figs[fig]}")
        p.update(figs)
        p["curve"] = curve
        points.append(p)
    gone = [p["corner"] for p in points if "curve" not in p]
    if gone and cr.gave_no_value(name) != len(gone):
        raise DatasheetError(f"{cr.dir}/spec/{bench}: no {fig} at {', '.join(gone)}, and report.json does not "
                             f"say that {len(gone)} of {name}'s runs gave no value")
    return points


# ---------------------------------------------------------------- the noise runs

NOISE_SOURCES = ["spice", "benches/noise.sp", "tupix/noise.py", "tupix/bench.py", "tupix/corners.py",
                 "model/readout.inc"]


def own_run_name(root: Path) -> str:
    """The noise runs are made here: they name the commit of the netlists and code that they ran."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *NOISE_SOURCES], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"git: the commit of the own noise runs can't be named: {exc}") from exc
    if not head:
        raise DatasheetError("git: no commit")
    name = f"own runs of benches/noise.sp by make datasheet on commit {head}"
    if dirty:
        name += " with uncommitted changes to " + ", ".join(l[3:] for l in dirty.splitlines())
    return name



def noise_runs(work: Path, alpha: float, n_fast: int, n_precise: int, ts: float, readout) -> list[dict]:
    from . import bench, noise
    out = []
    for corner, (process, vdd, temp) in kit_corners.NAMED.items():
        folder = work / f"noise_{corner}"
        if folder.exists():
            shutil.rmtree(folder)
        try:
            figs = bench.run_bench("noise", process, vdd, temp, folder)
        except (RuntimeError, FileNotFoundError) as exc:
            raise DatasheetError(f"noise run at {corner}: {exc}") from exc
        for k in ("vbe_i_v", "vbe_8i_v", "ua_uv", "uu_uv", "ub_uv"):
            if k not in figs:
                raise DatasheetError(f"noise run at {corner}: no {k} printed")
        run = folder / "noise"
        try:
            spec = {k: noise.read_spectrum(run / f"noise_{k}.txt") for k in ("ua", "uu", "ub")}
            res = {rng: noise.conversion_sigma_c(spec["ua"], spec["uu"], spec["ub"], figs["vbe_i_v"],
                                                 figs["vbe_8i_v"], alpha, n, ts, readout)
                   for rng, n in (("fast", n_fast), ("precise", n_precise))}
        except (noise.NoiseError, ValueError) as exc:
            raise DatasheetError(f"noise run at {corner}: {exc}") from exc
        out.append({"corner": corner, "process": process, "vdd": vdd, "temp": temp, "figs": figs,
                    "spectra": spec, "res": res})
    return out


# ---------------------------------------------------------------- the datasheet


class Datasheet:
    def __init__(self, signoff_dir: Path, run: str, root: Path = ROOT, work: Path | None = None):
        if not run.strip():
            raise DatasheetError("the run's name is empty: every figure names its run (--run)")
        self.root = root
        self.run = run.strip()
        self.signoff_dir = signoff_dir
        self.work = work or root / "build" / "datasheet"
        cfgs = sorted(p for p in (root / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
        if not cfgs:
            raise DatasheetError(f"no configuration in {root / 'signoff'}")
        if not signoff_dir.is_dir():
            raise DatasheetError(f"no sign-off folder {signoff_dir}")
        self.configs = {c.stem: ConfigRun(c, signoff_dir, root) for c in cfgs}
        if "tupix" not in self.configs:
            raise DatasheetError("no signoff/tupix.toml")
        self.main = self.configs["tupix"]
        self.pending = read_pending(root / "signoff" / "pending")
        self.readout = load_inc(root / "model" / "readout.inc")
        self.rtl = ctrl_rtl(root)
        self.ports = afe_ports(root)
        self.core = core_counts(root)
        self.plots: dict[str, Path] = {}
        self.work.mkdir(parents=True, exist_ok=True)
        self.plot_dir = self.work / "plots"
        if self.plot_dir.exists():
            shutil.rmtree(self.plot_dir)
        self.plot_dir.mkdir()

    def run_of(self, cr: ConfigRun) -> str:
        return f"{self.run}, {cr.rel}"

    # -- pieces

    def spec_range(self):
        temps = [c["temp"] for c in self.main.corners.values()]
        vdds = [c["vdd"] for c in self.main.corners.values()]
        return min(temps), max(temps), min(vdds), max(vdds)

    def section_intro(self) -> str:
        tmin, tmax, vmin, vmax = self.spec_range()
        pe = self.main.specs.get("precise_error")
        if pe is None:
            raise DatasheetError("signoff/tupix.toml: no row precise_error")
        n_fast = 2 * self.rtl["n_half_fast"]
        n_prec = 2 * self.rtl["n_half_precise"]
        r = self.readout
        return "\n".join([
            title("What Tupix is", "-"),
            "Tupix is a die-temperature sensor IP for a CMOS image sensor on IHP SG13G2 (sg13_lv devices). "
            f"An npn13G2 front end (QA and QB, {self.core['qa']} and {self.core['qb']} units, fed I and "
            f"{self.core['n8'] // self.core['ni']}I by a {self.core['ni']}:{self.core['n8']} PMOS mirror) gives "
            "VBE and dVBE; a first-order incremental charge-balancing converter integrates -VBE and "
            f"+alpha*dVBE (alpha = {fmt(r.alpha)}) and counts the ones N1 of N cycles. The readout formula "
            "turns mu = (N1 - 1/2)/(N - 1), the centre of the one-count band of a conversion that "
            "starts at the comparator threshold, into degrees:",
            "",
            "::",
            "",
            "    T = A*mu - B + C*(mu - mu0)^2",
            f"    A = {r.a:.3f} K, B = {r.b:.3f} degC, C = {r.c:.3f} K, mu0 = {r.mu0:.6f}   (model/readout.inc)",
            "",
            f"The specification's headline is \\|error\\| <= {fmt(pe['max'])} {pe.get('unit', '')} in the precise "
            f"range from {fmt(tmin)} to {fmt(tmax)} degC and {fmt(vmin)} to {fmt(vmax)} V after one offset trim "
            f"(row precise_error: {esc(pe.get('about', ''))}). The RANGE pin selects {n_fast} cycles (fast range: frame-by-frame "
            f"tracking, one count = A/N = {r.a / n_fast:.2f} degC) or {n_prec} cycles (precise range, one count "
            f"= {r.a / n_prec:.3f} degC). Both ranges are one chopped conversion: two halves of N/2 cycles; in "
            "the second the HBT currents swap, the Cu path's sampling order reverses and the comparator's "
            "sense inverts, and one mirror cycle carries the integrator's state across the boundary "
            "(VINT -> 2*VREF1 - VINT). Every corner, mismatch and supply result below is carried through "
            "the same readout formula into degrees.",
            "",
            "Tags: **schematic** (transistors with junction areas and estimated wire loads), **extracted** "
            "(the drawn core, tupix_core: layout, the kit's DRC, LVS and capacitance extraction with selft = 0 "
            "added, as signoff/tupix.toml's [[cell]] entry names it), **model** ("
            + self.model_words() + "). Each figure's tag is read from the netlists that its "
            "bench's runs simulated.",
            "",
        ])

    def model_words(self) -> str:
        benches = [b for b in self.main.benches if self.main.is_model(b)]
        if not benches:
            return "the real-number model: no bench of the configuration runs it, so no figure carries this tag"
        return ("the real-number model, model/tupix_model.sv clocked by rtl/tupix_ctrl.sv in Icarus, with "
                "its parameters from block runs of the same corner and sample: the figures of "
                + ", ".join(benches) + "; the tag names the cells of those block runs, each as above")

    def section_corners(self) -> str:
        rows = []
        for c in self.main.corners.values():
            rows.append([c["name"], c["process"], fmt(c["vdd"]), fmt(c["temp"]), c.get("res", "typ"),
                         c.get("cap", "typ"), c.get("hbt", "typ")])
        return title("Corners", "-") + "\n" + (
            f"The locked corners ({self.main.rel} and its included limits file).\n\n"
            + list_table(["corner", "MOS", "VDD (V)", "temp (degC)", "res", "cap", "hbt"], rows)) + "\n"

    def section_pins(self) -> str:
        extra = set(AFE_PINS) - set(self.ports)
        missing = [p for p in self.ports if p not in AFE_PINS]
        if missing or extra:
            raise DatasheetError(f"tupix_afe pins without words {missing}, words without pins {sorted(extra)}")
        _, _, vmin, vmax = self.spec_range()
        rows = [[p, AFE_PINS[p][0], AFE_PINS[p][1].replace("{supply}", f"{fmt(vmin)}-{fmt(vmax)} V")]
                for p in self.ports]
        cports = self.rtl["ports"]
        cnames = [n for _, _, n in cports]
        if set(cnames) != set(CTRL_PINS):
            raise DatasheetError(f"tupix_ctrl pins {cnames} differ from the described {sorted(CTRL_PINS)}")
        crows = [[n, d + (f" {w}" if w else ""), CTRL_PINS[n]] for d, w, n in cports]
        return "\n".join([
            title("Pins", "-"),
            "The analog front end tupix_afe (spice/tupix_afe.spice, port order):",
            "",
            list_table(["pin", "kind", "function"], rows, [12, 10, 78]),
            "The conversion controller tupix_ctrl (rtl/tupix_ctrl.sv, synthesisable SystemVerilog):",
            "",
            list_table(["pin", "direction", "function"], crows, [12, 14, 74]),
        ])

    def section_timing(self) -> str:
        folders = self.main.bench_folders("conv_fast")
        if not folders:
            raise DatasheetError(f"{self.main.dir}/spec/conv_fast: no run folder (the bench clock)")
        clk = clock_of(folders[0] / "conv.sp")
        for f in folders[1:]:
            other = clock_of(f / "conv.sp")
            if (other["period"], other["rise"]) != (clk["period"], clk["rise"]):
                raise DatasheetError(f"{f}/conv.sp: another clock than {folders[0]}")
        ts = clk["period"]
        r = self.rtl
        nf, npr = 2 * r["n_half_fast"], 2 * r["n_half_precise"]
        cyc = lambda n: r["reset_cycles"] + n + 1
        rows = []
        for name in ("clk_gap", "clk_early", "clk_ctl_window", "cmp_delay"):
            spec = self.main.specs.get(name)
            if spec is None:
                raise DatasheetError(f"{self.main.rel}: no row {name}")
            t = self.main.table_row(name)
            if "worst" not in t:
                raise DatasheetError(f"{self.main.dir}/spec/table.md: row {name} has no worst value")
            rows.append([name, spec.get("about", ""), f"{fmt(t['worst'])} {spec.get('unit', '')} ({t['Where']})",
                         limit_text(spec), self.main.tag(spec["figure"].split(".")[0]), self.run_of(self.main)])
        self.ts = ts
        return "\n".join([
            title("Timing", "-"),
            f"One conversion step is one clock cycle; the conversion benches of the run clock at "
            f"{1e-6 / ts:.3g} MHz ({fmt(ts * 1e6)} us period, {fmt(clk['rise'] * 1e9)} ns edges through 1 kohm; "
            f"conv.sp of the run's conv_fast folders). In a cycle:",
            "",
            "- CLK high, phi1: both capacitors' bottom plates on the sampled HBT node, top plates on VSS; "
            "the comparator decides as the late phi1 begins, on VINT and VREF1 as it held them at the end "
            "of the previous phi2 (BS = 1 when VINT < VREF1), and holds BS for the rest of the cycle.",
            "- the non-overlap gaps: at a phase's end the early phase opens the top plates before the late "
            "one opens the bottom plates, and at a phase's start the top plates close before the bottom "
            "plates move.",
            "- CLK low, phi2: the capacitor that the bit selects moves its charge into Cint (BSE = 0: "
            "alpha*Cu with dVBE, VINT falls; BSE = 1: Cu with VBE, VINT rises).",
            "- CKC rises as the late phi2 ends: tupix_ctrl counts BSE and sets the next cycle's controls, "
            "which tupix_clk takes in the gap before phi1.",
            "",
            f"A conversion (tupix_ctrl): RESET ({r['reset_cycles']} cycles, int_rst high, RANGE latched), "
            f"N/2 cycles with HALF = 0, one MIRROR cycle (HALF = 1, the state mirrored about VREF1, no reset), "
            f"N/2 cycles with HALF = 1, then DONE (done high one cycle, code valid). "
            f"Fast range: N = {nf}, {cyc(nf)} cycles from RESET to done, {cyc(nf) * ts * 1e6:.0f} us; "
            f"precise range: N = {npr}, {cyc(npr)} cycles, {cyc(npr) * ts * 1e3:.3f} ms. "
            f"code = N1 * {r['fast_scale']} (fast) or N1 (precise), and the readout takes "
            f"mu = (N1 - 1/2)/(N - 1) (tupix/conv.py). With START held high the "
            "conversions follow each other; RANGE and START act at the next RESET, rst_n at once.",
            "",
            "Phase and comparator timing of the run:",
            "",
            list_table(["row", "what", "worst (where)", "limit", "tag", "run"], rows, [10, 36, 14, 10, 14, 16]),
        ])

    def results_rows(self, cr: ConfigRun) -> list[list[str]]:
        rows = []
        for name, spec in cr.specs.items():
            t = cr.table_row(name)
            vals = cr.row_values(name)
            bench = spec["figure"].split(".")[0]
            unit = spec.get("unit", "")
            if vals:
                tag = cr.tag(bench)
                if "worst" not in t:
                    raise DatasheetError(f"{cr.dir}/spec/table.md: row {name} has figures but no worst")
                worst = f"{fmt(t['worst'])} {unit} ({t['Where']})"
                if len(vals) <= 9:
                    each = ", ".join(f"{v['where']}: {fmt(v['value'])}" for v in vals)
                else:
                    vv = [v["value"] for v in vals]
                    each = f"{len(vals)} values, {fmt(min(vv))} to {fmt(max(vv))}"
            else:
                tag = cr.tag(bench) + " (runs without a judged figure)" if cr.bench_folders(bench) \
                    else "none (no run)"
                worst = "no figure"
                item = cr.items.get(name)
                if item is None and spec.get("stretch"):
                    # a stretch row gates nothing: signoff reports it as a note of the spec check
                    said = [n for n in cr.report["checks"]["spec"].get("notes", [])
                            if n.startswith(f"stretch row {name},")]
                    if len(said) != 1:
                        raise DatasheetError(f"{cr.dir}/report.json: no item or note for row {name}")
                    item = {"text": said[0].split(": ", 1)[-1]}
                if item is None:
                    raise DatasheetError(f"{cr.dir}/report.json: no item {name}")
                each = item.get("text", "").split("; see")[0]
                if name == "fast_error":
                    each += " (the points that ran: Error against temperature)"
                if item.get("pending"):
                    each += " (on signoff/pending)"
            rows.append([f"{name} ({spec['figure']})", worst, each, limit_text(spec), tag, t["Status"],
                         self.run_of(cr)])
        return rows

    def section_results(self) -> str:
        parts = [title("Results", "-"),
                 "Every row of each sign-off configuration with signoff's worst value and status (spec/table.md) "
                 "and the figures it judged (spec/values.csv). Corners: tt, slow_cold, fast_hot (above); "
                 "'sample k' is a fixed-seed mismatch draw, 'temp=T' a bench temperature. The status is signoff's "
                 "own words ('met on the schematic' where a bench also simulates cells that have no layout); "
                 "the tag says which cells each bench's runs simulated extracted and which as schematics.", ""]
        for cr in self.configs.values():
            parts += [f"Configuration {cr.rel} (sign-off verdict of the run: {cr.report['verdict']}):", "",
                      list_table(["row (figure)", "worst (where)", "figures", "limit", "tag", "status", "run"],
                                 self.results_rows(cr), [14, 12, 22, 10, 14, 12, 16])]
        return "\n".join(parts)

    def fast_points(self) -> list[dict]:
        cr = self.main
        spec = cr.specs.get("fast_error")
        if spec is None:
            raise DatasheetError(f"{cr.rel}: no row fast_error")
        temps = spec.get("at", {}).get("temp")
        if not temps:
            raise DatasheetError(f"{cr.rel}: fast_error has no temperatures (at)")
        item = cr.items.get("fast_error")
        if item is None:
            raise DatasheetError(f"{cr.dir}/report.json: no item fast_error")
        points = []
        for corner in cr.corners:
            for temp in temps:
                folder = cr.dir / "spec" / "conv_fast" / f"{corner}_temp_{temp}"
                log = folder / "command.log"
                figs = read_figures(log)
                t_run, vdd = point_of(folder)
                if t_run != temp:
                    raise DatasheetError(f"{folder}: runs at {t_run} degC, not {temp}")
                p = {"corner": corner, "temp": float(temp), "vdd": vdd, "folder": folder, "t_c": None}
                if "err_c" in figs:
                    for k in ("t_c", "code", "n1_first", "n1_second", "mirror_err_mv"):
                        if k not in figs:
                            raise DatasheetError(f"{log}: err_c without {k}")
                    if abs(abs(figs["t_c"] - temp) - figs["err_c"]) > 1e-3:
                        raise DatasheetError(f"{log}: err_c {figs['err_c']} is not |t_c - temp|")
                    p.update(figs)
                    conv_log = folder / "conv.log"
                    iavg = [number(m, str(conv_log)) for m in
                            re.findall(r"^iavg = (\S+)\s*$", _read(conv_log), re.M)]
                    if len(iavg) != 1:
                        raise DatasheetError(f"{conv_log}: {len(iavg)} lines 'iavg = number', not one")
                    p["power_uw"] = abs(iavg[0]) * vdd * 1e6
                else:
                    # a point that gave no value must be the run's own finding, never a silent gap
                    said = f"at {corner} temp={temp}"
                    if item.get("status") == "pass" or said not in item.get("text", ""):
                        raise DatasheetError(f"{log}: no err_c, and report.json does not say that the "
                                             f"point {corner}, {temp} degC gave no value")
                    first = _read(log).strip().splitlines()
                    p["why"] = (first[0] if first else "empty command.log").split("; see")[0]
                points.append(p)
        return points

    def model_code_cell(self, p: dict) -> str:
        """conv_fast's model on the same conversion (model_code, count_diff_signed = the model's N1
        minus the transistors' N1, count_diff its size), checked against each other and the code."""
        keys = ("model_code", "count_diff_signed", "count_diff")
        have = [k for k in keys if k in p]
        if not have:
            return "not printed"
        if len(have) != len(keys):
            raise DatasheetError(f"{p['folder']}/command.log: {', '.join(have)} without "
                                 f"{', '.join(k for k in keys if k not in have)}")
        scale = self.rtl["fast_scale"]
        m, d = int(p["model_code"]), int(p["count_diff_signed"])
        if d != m // scale - int(p["code"]) // scale or int(p["count_diff"]) != abs(d):
            raise DatasheetError(f"{p['folder']}/command.log: count_diff_signed {d} and count_diff "
                                 f"{p['count_diff']} are not the model's N1 ({m}/{scale}) minus the code's "
                                 f"({int(p['code'])}/{scale})")
        return f"{m} ({d:+d})"

    def model_keys(self) -> list[str]:
        """The pending keys of the model's rows (rows whose bench runs the model) and the model's own."""
        cr = self.main
        rows = [n for n, sp in cr.specs.items() if cr.is_model(sp["figure"].split(".")[0])]
        return [k for k in [f"{cr.name}:spec:{n}" for n in rows] + ["model", "fault_model"] if k in self.pending]

    def section_precise(self) -> str:
        cr = self.main
        name = "precise_error"
        spec = cr.specs.get(name)
        if spec is None:
            raise DatasheetError(f"{cr.rel}: no row {name}")
        bench = spec["figure"].split(".")[0]
        stretch = cr.specs.get("precise_error_stretch")
        tmin, tmax, vmin, vmax = self.spec_range()
        n_prec = 2 * self.rtl["n_half_precise"]
        head = [title("Precise range after the offset trim (model)", "-")]
        pend = [f"- {k}: {esc(self.pending[k])}" for k in self.model_keys()]
        if bench not in cr.benches or not cr.bench_folders(bench):
            # the bench is not in the configuration or made no run: signoff's finding and the pending rows
            item = cr.items.get(name, {})
            said = "" if f"{cr.name}:spec:{name}" in self.pending else f" ({esc(item.get('text', 'no item'))})"
            return "\n".join(head + [
                f"Precise range after the offset trim (row {name}, on the model at every corner over {fmt(tmin)} "
                f"to {fmt(tmax)} degC and the supply range, and under mismatch): **not measured yet**{said}. "
                "signoff/pending:", ""] + pend + [""])
        pts = model_nominal(cr, name)
        tag = cr.tag(bench)
        rows, prows = [], []
        for p in pts:
            if "curve" not in p:
                rows.append([p["corner"], "no value", p["why"], "", "", "", tag, self.run_of(cr)])
                continue
            rows.append([p["corner"], f"{p['err_c']:.2f}", f"{fmt(p['err_at_temp'])} degC, {fmt(p['err_at_vdd'])} V",
                         f"{p['curve']['trim_offset']:+.2f}", f"{p['fast_err_c']:.2f}",
                         f"{fmt(p['fast_err_at_temp'])} degC, {fmt(p['fast_err_at_vdd'])} V", tag, self.run_of(cr)])
            prows.append([p["corner"], f"{p['alpha_eff']:.4f}", f"{p['cu_cint']:.4f}",
                          f"{p['q0_mv_h0']:.3f} / {p['q0_mv_h1']:.3f}", f"{p['q1_mv_h0']:.3f} / {p['q1_mv_h1']:.3f}",
                          f"{p['lambda0_ppm']:.0f} / {p['lambda1_ppm']:.0f}", f"{p['v_os_mv']:.2f}",
                          f"{p['reset_err_mv']:.2f} / {p['mirror_err_mv']:.2f}", self.run_of(cr)])
        shown = [p for p in pts if "curve" in p]
        lines = head + [
            f"Precise range ({n_prec} cycles) on the real-number model: model/tupix_model.sv clocked by "
            "rtl/tupix_ctrl.sv in Icarus, its parameters from block runs of the same corner in one ngspice run "
            f"(bench {bench}, tupix/model.py): the front end's VBE and dVBE over temperature and supply for both "
            "HBT states, the integrator's steps and leak at -40, 27 and 125 degC interpolated over temperature, "
            "and the comparator's threshold offset. The model converts each temperature and supply; one offset "
            f"trim sets the reading at {fmt(TRIM_TEMP)} degC and {fmt(TRIM_VDD)} V to {fmt(TRIM_TEMP)} degC, and "
            "the same trim holds everywhere else (readout constants of model/readout.inc)."]
        if shown:
            c = shown[0]["curve"]
            lines[-1] += (f" Points: {len(c['temps'])} temperatures from {fmt(c['temps'][0])} to "
                          f"{fmt(c['temps'][-1])} degC at {', '.join(fmt(v) for v in c['vdds'])} V (the run's "
                          "curve.csv).")
        lines[-1] += (f" Limit: \\|error\\| {limit_text(spec)} ({name}, signoff's status: "
                      f"{cr.table_row(name)['Status']})")
        if stretch:
            lines[-1] += (f"; precise_error_stretch: {limit_text(stretch)}, signoff's status: "
                          f"{cr.table_row('precise_error_stretch')['Status']}")
        lines[-1] += ("). The trim offset is the untrimmed reading at the trim point minus its temperature. "
                      "The fast range on the same model, without a trim, is beside it. Nominal run of each corner:")
        lines += [
            "",
            list_table(["corner", "largest |error| after the trim (degC)", "at", "trim offset (degC)",
                        "fast range, no trim: largest |error| (degC)", "at", "tag", "run"], rows,
                       [9, 10, 12, 8, 10, 12, 21, 18]),
        ]
        if shown:
            plot = self.plot_dir / "precise_error.png"
            plot_precise_error(pts, spec["max"], stretch.get("max") if stretch else None, self.run, plot)
            self.plots["precise_error.png"] = plot
            lines += [
                ".. figure:: plots/precise_error.png",
                "   :width: 650",
                "",
                f"   Error after the offset trim against temperature, precise range on the model, one line a "
                f"supply, per corner ({self.run}, {cr.rel}, {bench}, the nominal runs' curve.csv).",
                "",
                f"The model's parameters at 27 degC and the corner's supply (command.log of the same runs): "
                "Cu/Cint, the gain of a Cu step from the sampled voltage to VINT; alpha_eff, that of an alpha*Cu "
                "step over it; q0 and q1, the offset steps of an alpha*Cu (BSE = 0) and a Cu (BSE = 1) cycle in "
                "each half; lambda0 and lambda1, the share of VINT - VREF1 that such a step loses toward VREF1; v_os, the "
                "comparator's threshold offset; the reset and mirror levels that the following cycles see, "
                "minus VREF1.",
                "",
                list_table(["corner", "alpha_eff", "Cu/Cint", "q0 half 0 / 1 (mV)", "q1 half 0 / 1 (mV)",
                            "lambda0 / lambda1 (ppm)", "v_os (mV)", "reset / mirror level (mV)", "run"], prows,
                           [9, 8, 8, 11, 11, 10, 7, 11, 18]),
            ]
        if pend:
            lines += ["signoff/pending, as committed with this datasheet, still lists:", ""] + pend + [""]
        return "\n".join(lines)

    def section_error(self) -> str:
        cr = self.main
        pts = self.fast_points()
        spec = cr.specs["fast_error"]
        plot = self.plot_dir / "fast_error.png"
        plot_fast_error(pts, spec["max"], self.run, plot)
        self.plots["fast_error.png"] = plot
        tag = cr.tag("conv_fast")
        rows = []
        for p in pts:
            if p["t_c"] is None:
                rows.append([p["corner"], fmt(p["temp"]), fmt(p["vdd"]), "no value", p["why"], "", "", "",
                             tag, self.run_of(cr)])
            else:
                rows.append([p["corner"], fmt(p["temp"]), fmt(p["vdd"]), f"{p['t_c']:.2f}",
                             f"{p['t_c'] - p['temp']:+.2f}", str(int(p["code"])),
                             f"{int(p['n1_first'])} + {int(p['n1_second'])}", self.model_code_cell(p), tag,
                             self.run_of(cr)])
        missing = [p for p in pts if p["t_c"] is None]
        pend = self.pending.get("tupix:spec:fast_error")
        agree = cr.specs.get("model_agreement")
        if agree is None:
            raise DatasheetError(f"{cr.rel}: no row model_agreement")
        lines = [
            title("Error against temperature", "-"),
            f"Fast range (conv_fast: {2 * self.rtl['n_half_fast']} cycles of the whole circuit on transistors "
            "with tupix_ctrl in d_cosim), typical readout constants, no trim; reading T = readout(mu) against "
            f"the bench temperature, at each corner's supply. Limit: \\|error\\| {limit_text(spec)} (fast_error). "
            "Figures as each run's command.log prints them. The model's code is the real-number model's on "
            "the same conversion (parameters from block runs of the same corner, tupix/model.py), with its "
            "N1 minus the transistors' N1 (row model_agreement: "
            f"\\|difference\\| {limit_text(agree)}).",
            "",
            list_table(["corner", "temp (degC)", "VDD (V)", "reading (degC)", "error (degC)", "code",
                        "N1 (halves)", "model's code (N1 difference)", "tag", "run"], rows,
                       [9, 7, 6, 8, 12, 6, 8, 9, 18, 17]),
            ".. figure:: plots/fast_error.png",
            "   :width: 600",
            "",
            f"   Reading minus bench temperature, fast range, per corner ({self.run}, {cr.rel}, conv_fast).",
            "",
        ]
        if missing:
            lines += ["Not measured: " + "; ".join(f"{p['corner']} at {fmt(p['temp'])} degC" for p in missing)
                      + (f" (signoff/pending: {esc(pend)})" if pend else " (not on signoff/pending)"), ""]
        pt = self.pending.get("tupix:spec:precise_tt")
        if pt:
            lines += [f"Precise range on transistors at typical (precise_tt): **not measured yet** "
                      f"(signoff/pending: {esc(pt)})", ""]
        self.fast = pts
        return "\n".join(lines)

    def section_mismatch(self) -> str:
        cr = self.main
        rows, hists, model_sets, absent = [], [], [], []
        for name in ("fast_fe_mismatch", "cmp_offset", "precise_error_mismatch", "fast_error_mismatch_model"):
            spec = cr.specs.get(name)
            if spec is None:
                raise DatasheetError(f"{cr.rel}: no row {name}")
            bench = spec["figure"].split(".")[0]
            model = cr.is_model(bench)
            if model and not cr.row_values(name):
                # the model's rows before its bench has run: signoff's finding or the pending reason
                absent.append(name)
                continue
            by = cr.samples(name)
            unit = spec.get("unit", "")
            tag = cr.tag(bench)
            for j, (corner, vals) in enumerate(by.items()):
                a = np.array([vals[k] for k in sorted(vals)])
                n = f"{len(a)}" if len(a) == spec["samples"] else f"{len(a)} of {spec['samples']}"
                stats = ["no value"] * 3 if len(a) == 0 else [
                    f"{a.mean():.3g}", f"{a.std(ddof=1):.3g}" if len(a) > 1 else "one sample",
                    f"{a.min():.3g} to {a.max():.3g}"]
                # the row's words once, on its first corner
                rows.append([f"{name} ({spec['figure']})", "" if j else spec.get("about", ""), corner, n] + stats
                            + [limit_text(spec), tag, self.run_of(cr)])
            if model:
                model_sets.append((name, unit, by, spec["max"]))
            else:
                vals = [v for s in by.values() for v in s.values()]
                if len(vals) < 2:
                    raise DatasheetError(f"{cr.dir}/spec/values.csv: {name} has {len(vals)} samples")
                hists.append((name, vals, unit))
        plot = self.plot_dir / "mismatch.png"
        plot_mismatch(hists, self.run, plot)
        self.plots["mismatch.png"] = plot
        lines = [
            title("Mismatch", "-"),
            "Fixed-seed mismatch draws of the kit: at the typical corner the front end alone through the "
            "readout formula and the comparator's threshold offset; at every corner the model with its "
            "parameters from block runs of the same sample (model_precise: the precise range after the "
            "offset trim, and the fast range without one). Each row's words are in the table; mean, standard "
            "deviation and range over each corner's samples.",
            "",
            list_table(["row (figure)", "what", "corner", "samples", "mean", "std", "range", "limit", "tag", "run"],
                       rows, [12, 22, 7, 6, 6, 6, 9, 7, 13, 12]),
            ".. figure:: plots/mismatch.png",
            "   :width: 600",
            "",
            f"   Histograms of the mismatch samples at tt ({self.run}, {cr.rel}).",
            "",
        ]
        if model_sets:
            plot = self.plot_dir / "model_mismatch.png"
            plot_model_mismatch([(f"{n} ({cr.specs[n]['figure']})", u, by, lim) for n, u, by, lim in model_sets],
                                self.run, plot)
            self.plots["model_mismatch.png"] = plot
            lines += [
                ".. figure:: plots/model_mismatch.png",
                "   :width: 650",
                "",
                f"   Each sample's figure on the model, every corner, with the row's limit ({self.run}, {cr.rel}, "
                "values.csv).",
                "",
            ]
        for name in absent:
            key = f"{cr.name}:spec:{name}"
            if key in self.pending:
                why = f"signoff/pending: {esc(self.pending[key])}"
            else:
                it = cr.items.get(name)
                if it is None and cr.specs[name].get("stretch"):
                    why = "a stretch row"
                elif it is None:
                    raise DatasheetError(f"{cr.dir}/report.json: no item {name}")
                else:
                    why = f"signoff: {esc(it.get('text', ''))}" + (
                        "; signoff/pending: the entry model, under Precise range after the offset trim"
                        if "model" in self.pending else "")
            lines += [f"{name} ({cr.specs[name]['figure']}): **not measured yet** ({why}).", ""]
        return "\n".join(lines)

    def section_supply(self) -> str:
        rows, about = [], ""
        for cr in self.configs.values():
            spec = cr.specs.get("supply_shift")
            if spec is None:
                continue
            about = about or spec.get("about", "")
            for v in cr.row_values("supply_shift"):
                rows.append([v["where"], f"{fmt(v['value'])} {v['unit']}", limit_text(spec),
                             cr.tag(spec["figure"].split(".")[0]), self.run_of(cr)])
        if not rows:
            raise DatasheetError("no supply_shift figure in any configuration")
        return "\n".join([
            title("Supply", "-"),
            "Front end (tupix_bias and the extracted tupix_core) through the readout formula, both SWAP "
            f"states averaged as the precise range averages them (fe_supply, row supply_shift: {esc(about)}), "
            "at each corner's process.",
            "",
            list_table(["corner", "shift", "limit", "tag", "run"], rows, [12, 14, 12, 32, 30]),
        ])

    def section_power(self) -> str:
        cr = self.main
        spec = cr.specs.get("power")
        if spec is None:
            raise DatasheetError(f"{cr.rel}: no row power")
        t = cr.table_row("power")
        pend = self.pending.get("tupix:spec:power", "")
        rows = [[p["corner"], fmt(p["temp"]), fmt(p["vdd"]), f"{p['power_uw']:.1f}", cr.tag("conv_fast"),
                 self.run_of(cr)] for p in self.fast if p["t_c"] is not None]
        lines = [
            title("Power", "-"),
            f"Row power (precise range, whole circuit on transistors at typical, {limit_text(spec)}): "
            f"**not measured yet** (signoff's status: {t['Status']}; signoff/pending: {esc(pend) or 'no row'}).",
            "",
            "For information, not the row: the fast conversions of the same run print the average supply "
            "current of tupix_afe from the first reset cycle to done (conv.log, iavg); times the supply:",
            "",
            list_table(["corner", "temp (degC)", "VDD (V)", "power (uW)", "tag", "run"], rows,
                       [12, 10, 8, 10, 30, 30]),
            "The controller's power is not in these figures (it is logic outside the transistor bench; "
            "the flow script, tupix/flow.py, prints no power figure yet).",
            "",
        ]
        return "\n".join(lines)

    def section_layout(self) -> str:
        cr = self.configs.get("core")
        if cr is None:
            raise DatasheetError("no signoff/core.toml: the drawn core's configuration")
        png = self.root / "doc" / "plots" / "core_layout.png"
        if not png.is_file():
            raise DatasheetError(f"{png}: missing (make core-plot)")
        try:
            made = subprocess.run(["git", "log", "-1", "--format=%h", "--", "doc/plots/core_layout.png"],
                                  cwd=self.root, capture_output=True, text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError) as exc:
            raise DatasheetError(f"git log of doc/plots/core_layout.png: {exc}") from exc
        if not made:
            raise DatasheetError("doc/plots/core_layout.png is not committed: its run can't be named")
        gds = cr.dir / "drc" / "checked.gds"
        if not gds.is_file():
            raise DatasheetError(f"{gds}: missing (the GDS that the run's DRC checked)")
        import gdstk
        try:
            lib = gdstk.read_gds(str(gds))
        except Exception as exc:   # gdstk raises its own errors for an unreadable file
            raise DatasheetError(f"{gds}: {exc}") from exc
        tops = lib.top_level()
        if len(tops) != 1 or tops[0].bounding_box() is None:
            raise DatasheetError(f"{gds}: not one top cell with a shape")
        (x0, y0), (x1, y1) = tops[0].bounding_box()
        rows = [["area", f"{x1 - x0:.2f} um x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2",
                 "bounding box of the GDS that the DRC checked", self.run_of(cr)]]
        for check in ("drc", "lvs", "pex"):
            for name, it in report_items(cr.report, check, cr.dir / "report.json").items():
                rows.append([f"{check.upper()} {name}", it["status"], it["text"], self.run_of(cr)])
        return "\n".join([
            title("Layout of the core", "-"),
            "The drawn core, tupix_core: QA and QB as a common-centroid array of unit npn13G2 inside a ring "
            f"of dummies, the {self.core['ni'] + self.core['n8']} units of the PMOS mirror as an array with the "
            "single unit at the centre, the steering switches beside it (layout/core.py, make core).",
            "",
            list_table(["figure", "value", "what", "run"], rows, [14, 26, 34, 26]),
            ".. figure:: plots/core_layout.png",
            "   :width: 450",
            "",
            f"   tupix_core as drawn, in the kit's layer colours (make core-plot; the picture of commit {made}).",
            "",
        ])

    def section_noise(self) -> str:
        runs = noise_runs(self.work, self.readout.alpha, 2 * self.rtl["n_half_fast"],
                          2 * self.rtl["n_half_precise"], self.ts, self.readout)
        label = own_run_name(self.root)
        f_lo = min(float(r["spectra"][k][0][0]) for r in runs for k in r["spectra"])
        f_hi = max(float(r["spectra"][k][0][-1]) for r in runs for k in r["spectra"])
        rows = []
        for r in runs:
            f = r["figs"]
            rows.append([r["corner"], f"{f['vbe_i_v']:.4f}", f"{(f['vbe_8i_v'] - f['vbe_i_v']) * 1e3:.2f}",
                         f"{f['ua_uv']:.1f} / {f['uu_uv']:.1f} / {f['ub_uv']:.1f}",
                         f"{r['res']['fast']['sigma_c'] * 1e3:.0f}", f"{r['res']['precise']['sigma_c'] * 1e3:.0f}",
                         "schematic", f"{label}, {r['process']} {fmt(r['vdd'])} V {fmt(r['temp'])} degC"])
        tt = next(r for r in runs if r["corner"] == "tt")
        plot = self.plot_dir / "noise.png"
        plot_noise({"alpha*Cu on the I node": tt["spectra"]["ua"], "Cu on the I node": tt["spectra"]["uu"],
                    "alpha*Cu on the 8I node": tt["spectra"]["ub"]}, "tt, own run", plot)
        self.plots["noise.png"] = plot
        n_fast, n_prec = 2 * self.rtl["n_half_fast"], 2 * self.rtl["n_half_precise"]
        return "\n".join([
            title("Noise (an estimate)", "-"),
            "ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of "
            "a conversion is an **estimate from .noise**, not a measurement. benches/noise.sp holds the front "
            "end (tupix_bias, tupix_core and tupix_sc on schematic netlists) in phi1 by static phase levels: "
            "alpha*Cu and Cu sampling the I node (first half), and alpha*Cu sampling the 8I node (second half), "
            f"and takes the noise density of the voltage that each capacitor holds, {fmt(f_lo)} Hz to "
            f"{fmt(f_hi)} Hz. "
            "tupix/noise.py reduces it to a conversion: the mean of the cycles' samples "
            f"(\\|H(f)\\|^2 of an n-sample mean, {fmt(self.ts * 1e6)} us apart) over the (1 - mu)*N cycles that "
            "integrate alpha*dVBE and the mu*N that integrate VBE, then the readout formula's slope.",
            "",
            f"Included: the HBTs' shot noise, the mirror's and the bias's thermal and 1/f noise (above {fmt(f_lo)} Hz), and "
            "the phi1 sampling switches' thermal noise on each capacitor. Not included: the OTA, the phi2 top "
            f"plates on the OTA's virtual ground, the comparator and VREF1 (inside the loop), noise below {fmt(f_lo)} Hz "
            "(a drift, which the trim does not follow either), and the chopping's effect on slow noise. The two "
            "samples of an alpha*Cu packet are counted independent, which overstates the share that the I "
            "and 8I nodes have in common through the bias line: the estimate errs high.",
            "",
            list_table(["corner", "VBE at I (V)", "dVBE (mV)",
                        f"rms a sample to {fmt(f_hi)} Hz, alpha*Cu at I / Cu at I / alpha*Cu at 8I (uV)",
                        f"sigma_T fast, N = {n_fast} (mdegC rms)",
                        f"sigma_T precise, N = {n_prec} (mdegC rms)", "tag", "run"],
                       rows, [9, 8, 7, 20, 10, 10, 9, 27]),
            ".. figure:: plots/noise.png",
            "   :width: 600",
            "",
            f"   Noise density of the sampled capacitor voltages at tt ({label}).",
            "",
        ])

    def section_pending(self) -> str:
        rows = [[k, v] for k, v in self.pending.items()]
        return "\n".join([
            title("Not measured yet", "-"),
            "Every row and part that is not met or not built stands in signoff/pending, which CI prints; "
            "as committed with this datasheet:",
            "",
            list_table(["item", "reason"], rows, [22, 78]),
        ])

    def build(self) -> str:
        head = "Tupix: die-temperature sensor IP, datasheet"
        parts = [
            "=" * len(head), head, "=" * len(head), "",
            f"Generated by ``make datasheet`` (tupix/datasheet.py) from the sign-off folder of the {self.run} "
            "and from own .noise runs made by the generator; do not edit by hand. Each figure names its run.",
            "",
            self.section_intro(),
            self.section_corners(),
            self.section_pins(),
            self.section_timing(),
            self.section_results(),
            self.section_error(),
            self.section_precise(),
            self.section_mismatch(),
            self.section_supply(),
            self.section_power(),
            self.section_layout(),
            self.section_noise(),
            self.section_pending(),
        ]
        return "\n".join(parts).rstrip() + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--signoff-dir", default="build/signoff", help="folder of a sign-off run")
    ap.add_argument("--run", required=True, help="name of that run, e.g. 'CI run of commit d9da66b'")
    ap.add_argument("--out", default=None, help="the datasheet (default doc/datasheet.rst)")
    args = ap.parse_args(argv)
    signoff_dir = Path(args.signoff_dir)
    if not signoff_dir.is_absolute():
        signoff_dir = ROOT / signoff_dir
    out = Path(args.out) if args.out else ROOT / "doc" / "datasheet.rst"
    try:
        ds = Datasheet(signoff_dir, args.run)
        text = ds.build()
    except DatasheetError as exc:
        print(f"make datasheet: {exc}", file=sys.stderr)
        return 1
    plots = out.parent / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    for name, p in ds.plots.items():
        shutil.copyfile(p, plots / name)
    out.write_text(text)
    print(f"wrote {out} and {', '.join(sorted(ds.plots))} in {plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
