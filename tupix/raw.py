"""Reader for ngspice raw files (binary or ASCII, real or complex, several plots a file) on spicelib's RawRead.

read_raw(path) returns a list of plots; each plot is a dict with 'title', 'plotname', 'flags' and
'vectors' (name -> numpy array, names lower-cased). A file that is missing, empty, truncated, has a
header that does not parse, holds fewer or more points than its header says, or holds a value that
is not finite raises RawError: a raw file that can't be read is never taken as empty.

spicelib's RawRead (pinned in requirements.txt) reads the values of every kind that the benches
write: binary and ASCII; real (.tran, .dc of temperature, .op, .noise) and complex (.ac); one plot
or several in one file. On the files that tests/cases/raw_kinds.cir writes it gave the same
numbers, bit for bit, as the hand parser that this module held before (compared once, before the
hand parser's reading of values was dropped); tests/test_raw.py checks each binary vector against
the bytes decoded in the test, and each ASCII file against its binary twin.

RawRead does not check a file's structure, and took these files without an error (tests/test_raw.py
holds each, all but the empty one made from a file that ngspice wrote):
  * an empty file, as no plots;
  * bytes after the last plot, or data for more points than No. Points: it reads the header's
    count and drops the rest. A header that breaks off ends its reading without an error, so a
    file of several plots cut inside a later plot's header reads as a file of fewer plots;
  * a variable list shorter or longer than No. Variables: it reads the data with the list as it
    stands, so with the wrong record length;
  * a header line that does not parse;
  * Flags: real over an .ac plot's complex values (it goes by the plot name);
  * NaN in the values.
A missing header key or a number that does not parse comes out of it as KeyError or ValueError
rather than its own exception.

So the project's own walk of the file stands around RawRead. It parses each plot's header
strictly and finds where the plot's data ends: in a binary plot after No. Points x No. Variables
doubles (two doubles a complex value); in an ASCII plot at the next Title: line, with exactly
No. Points x No. Variables values before it. The file must end with its last plot (blank lines
aside). RawRead's plots must then match the walk one to one (plot name, vector names in order,
points, real or complex), and every value must be finite. Any error that RawRead raises becomes
RawError. A plot of no points fails too (RawRead refuses it).
"""
from __future__ import annotations

import numpy as np
from spicelib.raw.raw_read import RawRead


class RawError(ValueError):
    """The raw file is missing, truncated or garbled."""


def _parse_header(data: bytes, pos: int):
    hdr = {}
    names = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError("header ends before Binary:/Values:")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            hdr["format"] = "binary" if line.startswith("Binary:") else "ascii"
            break
        if line.startswith("Variables:"):
            nvar = hdr.get("no. variables")
            if nvar is None:
                raise RawError("Variables: before No. Variables:")
            for _ in range(nvar):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError("variable list truncated")
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise RawError(f"bad variable line: {fields!r}")
                names.append(fields[1].lower())
            continue
        if ":" not in line:
            if line.strip() == "":
                continue
            raise RawError(f"unparsed header line: {line!r}")
        key, _, val = line.partition(":")
        key = key.strip().lower()
        val = val.strip()
        if key in ("no. variables", "no. points"):
            try:
                hdr[key] = int(val)
            except ValueError as exc:
                raise RawError(f"bad {key}: {val!r}") from exc
        else:
            hdr[key] = val
    for key in ("no. variables", "no. points", "flags"):
        if key not in hdr:
            raise RawError(f"header lacks {key}")
    if len(names) != hdr["no. variables"]:
        raise RawError("variable count does not match the list")
    if len(set(names)) != len(names):
        raise RawError(f"two vectors of one name in {names!r}")
    return hdr, names, pos


def _walk(data: bytes, path) -> list[dict]:
    """The plots' headers, each checked against the extent of its data; the file ends with the last."""
    layouts = []
    pos = 0
    while pos < len(data):
        if data[pos:].strip() == b"":
            break
        try:
            hdr, names, pos = _parse_header(data, pos)
        except RawError as exc:
            raise RawError(f"{path}: plot {len(layouts) + 1}: {exc}") from exc
        nvar, npts = hdr["no. variables"], hdr["no. points"]
        cplx = "complex" in hdr["flags"].lower()
        if hdr["format"] == "binary":
            size = nvar * npts * (16 if cplx else 8)
            if pos + size > len(data):
                raise RawError(f"{path}: truncated: {npts} points need {size} bytes, "
                               f"{len(data) - pos} left")
            pos += size
        else:
            end = data.find(b"\nTitle:", pos - 1)
            end = len(data) if end < 0 else end + 1
            nval = sum(1 for line in data[pos:end].splitlines() if line.strip())
            if nval != nvar * npts:
                raise RawError(f"{path}: plot {len(layouts) + 1}: {nval} ASCII values where the header "
                               f"says {npts} points of {nvar} vectors")
            pos = end
        layouts.append({"title": hdr.get("title", ""), "plotname": hdr.get("plotname", ""),
                        "flags": hdr["flags"], "names": names, "points": npts, "complex": cplx})
    if not layouts:
        raise RawError(f"{path}: no plot")
    return layouts


def read_raw(path) -> list[dict]:
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as exc:
        raise RawError(f"cannot read {path}: {exc}") from exc
    if not data:
        raise RawError(f"{path} is empty")
    layouts = _walk(data, path)
    try:
        rr = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
        read = []
        for pl in rr.plots:
            names = pl.get_trace_names()
            pl.read_trace_data(names)
            read.append((pl.get_plot_name(), names, [np.array(pl.get_trace(n).data) for n in names]))
    except Exception as exc:  # whatever RawRead raises, the file is not read
        raise RawError(f"{path}: RawRead: {type(exc).__name__}: {exc}") from exc
    if len(read) != len(layouts):
        raise RawError(f"{path}: RawRead read {len(read)} plots where the file holds {len(layouts)}")
    plots = []
    for k, (lay, (plotname, names, arrays)) in enumerate(zip(layouts, read), start=1):
        if plotname != lay["plotname"] or [n.lower() for n in names] != lay["names"]:
            raise RawError(f"{path}: plot {k}: RawRead read {plotname!r} {names!r} where the header "
                           f"says {lay['plotname']!r} {lay['names']!r}")
        for n, a in zip(names, arrays):
            if a.shape != (lay["points"],) or np.iscomplexobj(a) != lay["complex"]:
                raise RawError(f"{path}: plot {k}: {n} read as {a.shape} {a.dtype} where the header "
                               f"says {lay['points']} {'complex' if lay['complex'] else 'real'} points")
            if not np.all(np.isfinite(a)):
                raise RawError(f"{path}: plot {k}: non-finite values in {n}")
        plots.append({
            "title": lay["title"],
            "plotname": lay["plotname"],
            "flags": lay["flags"],
            "vectors": dict(zip(lay["names"], arrays)),
        })
    return plots


def vector(plot: dict, name: str) -> np.ndarray:
    """A vector by name (case-insensitive; v(x) or x); a missing one raises RawError."""
    vecs = plot["vectors"]
    key = name.lower()
    for cand in (key, f"v({key})", key[2:-1] if key.startswith("v(") and key.endswith(")") else None):
        if cand and cand in vecs:
            return vecs[cand]
    raise RawError(f"no vector {name!r} in plot {plot.get('plotname')!r}")
