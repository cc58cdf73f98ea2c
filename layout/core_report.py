"""The drawn core's figures at the end of make core: DRC errors, LVS result and area.

Reads only what the target's tools wrote in this run of it, each file newer than the GDS that layout/core.py
wrote: the kit's DRC report (DRC/*_full.lyrdb, whose items are the errors, and drc.log's verdict line, which
must agree with that count), signoff extract's words and exit status (lvs.log, lvs.status) and the GDS
itself (its one top cell's bounding box, the area that signoff's lvs check reports as area_um2). A file that
is missing, older than the GDS or does not parse fails the target (exit 1), never reads as zero. A DRC error
fails it too; an LVS mismatch is printed and exits 0, so that a planted layout fault builds and
`signoff run signoff/core.toml` judges it.
Usage: python layout/core_report.py BUILD_DIR   (build/core)
"""
from __future__ import annotations

import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

TOP = "tupix_core"


class ReportError(Exception):
    """A report of make core is missing, stale or does not parse."""


def fresh(path: Path, gds: Path) -> str:
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    if path.stat().st_mtime < gds.stat().st_mtime:
        raise ReportError(f"{path}: older than {gds}, not of this run")
    return path.read_text(errors="replace")


def drc_errors(build: Path, gds: Path) -> int:
    dbs = sorted((build / "drc").glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise ReportError(f"{build / 'drc'}: {len(dbs)} files *_full.lyrdb, not one")
    try:
        root = ET.fromstring(fresh(dbs[0], gds))
    except ET.ParseError as exc:
        raise ReportError(f"{dbs[0]}: {exc}") from exc
    if root.tag != "report-database" or root.findtext("top-cell") != TOP or root.find("items") is None:
        raise ReportError(f"{dbs[0]}: not the kit's DRC report of {TOP}")
    count = len(root.find("items").findall("item"))
    said = re.findall(r"KLayout DRC Check (Passed|Failed)", fresh(build / "drc.log", gds))
    if len(said) != 1:
        raise ReportError(f"{build / 'drc.log'}: {len(said)} lines 'KLayout DRC Check Passed/Failed', not one")
    if (said[0] == "Passed") != (count == 0):
        raise ReportError(f"{build / 'drc.log'} says {said[0]}, {dbs[0].name} holds {count} errors")
    return count


def lvs_result(build: Path, gds: Path) -> tuple[bool, str]:
    status = fresh(build / "lvs.status", gds).strip()
    log = fresh(build / "lvs.log", gds)
    if not re.fullmatch(r"\d+", status):
        raise ReportError(f"{build / 'lvs.status'}: {status!r} is not an exit status")
    if status == "0" and re.search(rf"^wrote build/extracted/{TOP}\.spice$", log, re.M):
        return True, "match"
    m = re.search(rf"^FAIL\s+{TOP}: the layout does not match the schematic: (.+)$", log, re.M)
    if status != "0" and m:
        return False, f"mismatch ({m.group(1)})"
    raise ReportError(f"{build / 'lvs.log'}: signoff extract exited {status} without its match or mismatch line")


def area(gds: Path) -> tuple[float, float]:
    import gdstk
    try:
        tops = gdstk.read_gds(str(gds)).top_level()
    except Exception as exc:   # gdstk raises its own errors for an unreadable file
        raise ReportError(f"{gds}: {exc}") from exc
    if len(tops) != 1 or tops[0].name != TOP or tops[0].bounding_box() is None:
        raise ReportError(f"{gds}: not one top cell {TOP} with a shape")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return x1 - x0, y1 - y0


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: core_report.py BUILD_DIR", file=sys.stderr)
        return 2
    build = Path(argv[0])
    gds = build / f"{TOP}.gds"
    try:
        if not gds.is_file():
            raise ReportError(f"{gds}: missing")
        errors = drc_errors(build, gds)
        match, lvs = lvs_result(build, gds)
        w, h = area(gds)
    except ReportError as exc:
        print(f"make core: {exc}", file=sys.stderr)
        return 1
    print(f"make core: DRC {errors} errors (the kit's deck); LVS {lvs}; "
          f"area {w:.2f} um x {h:.2f} um = {w * h:.0f} um2 (bounding box of {gds})")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
