"""The files of one sign-off run, as the datasheet reads them (tupix/datasheet.py).

For each configuration signoff/NAME.toml (limits files aside) the run's folder SIGNOFF_DIR/NAME/ holds
spec/values.csv (every figure judged), spec/table.md (signoff's worst value and status of each row),
report.json (each row's outcome and the layout checks) and the benches' run folders under spec/
(cells.spice says which cells ran extracted; command.log and conv.log hold what the command benches
printed; curve.csv, the model's error at each temperature and supply, of each nominal model_precise
run). The limits, units and corners come from the configurations and their included limits files; the
pins and the conversion's sequence from spice/tupix_afe.spice and rtl/tupix_ctrl.sv.

A file, a column or a line that is missing or does not parse raises DatasheetError; a missing input is
never an empty table.
"""
from __future__ import annotations

import csv
import json
import math
import re
import tomllib
from pathlib import Path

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


# readers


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


# the project's own sources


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
            "width": spice_number(f[5], str(conv_deck)), "high": spice_number(f[1], str(conv_deck))}


def short_cell(c: str) -> str:
    return c[len("tupix_"):] if c.startswith("tupix_") else c


# one configuration's run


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


# the model's runs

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



def fast_points(cr: ConfigRun) -> list[dict]:
    """The fast conversions of conv_fast at each corner and temperature of row fast_error: command.log's
    figures (err_c must be |t_c - temp|) and the supply power from conv.log's average current. A point
    that printed no err_c must be the run's own finding in report.json, never a silent gap."""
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
                said = f"at {corner} temp={temp}"
                if item.get("status") == "pass" or said not in item.get("text", ""):
                    raise DatasheetError(f"{log}: no err_c, and report.json does not say that the "
                                         f"point {corner}, {temp} degC gave no value")
                first = _read(log).strip().splitlines()
                p["why"] = (first[0] if first else "empty command.log").split("; see")[0]
            points.append(p)
    return points
