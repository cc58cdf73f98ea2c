"""Reader for ngspice raw files (binary or ASCII, real or complex), on numpy.

read_raw(path) returns a list of plots; each plot is a dict with 'title', 'plotname', 'flags' and
'vectors' (name -> numpy array, names lower-cased). A file that is truncated, has a header that
does not parse, or holds fewer points than its header says raises RawError: a raw file that can't
be read is never taken as empty.
"""
from __future__ import annotations

import numpy as np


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
    return hdr, names, pos


def read_raw(path) -> list[dict]:
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as exc:
        raise RawError(f"cannot read {path}: {exc}") from exc
    if not data:
        raise RawError(f"{path} is empty")
    plots = []
    pos = 0
    while pos < len(data):
        if data[pos:].strip() == b"":
            break
        hdr, names, pos = _parse_header(data, pos)
        nvar, npts = hdr["no. variables"], hdr["no. points"]
        cplx = "complex" in hdr["flags"].lower()
        if hdr["format"] == "binary":
            width = 16 if cplx else 8
            size = nvar * npts * width
            if pos + size > len(data):
                raise RawError(f"{path}: truncated: {npts} points need {size} bytes, "
                               f"{len(data) - pos} left")
            arr = np.frombuffer(data, dtype="<f8", count=size // 8, offset=pos)
            pos += size
            if cplx:
                arr = arr.reshape(npts, nvar, 2)
                arr = arr[..., 0] + 1j * arr[..., 1]
            else:
                arr = arr.reshape(npts, nvar)
        else:
            arr, pos = _read_ascii(data, pos, nvar, npts, cplx, path)
        if not np.all(np.isfinite(arr)):
            raise RawError(f"{path}: non-finite values")
        plots.append({
            "title": hdr.get("title", ""),
            "plotname": hdr.get("plotname", ""),
            "flags": hdr["flags"],
            "vectors": {n: arr[:, i].copy() for i, n in enumerate(names)},
        })
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _read_ascii(data, pos, nvar, npts, cplx, path):
    text = data[pos:].decode("latin-1")
    tokens = text.split()
    need = npts * (nvar + 1)
    if len(tokens) < need:
        raise RawError(f"{path}: truncated ASCII values")
    vals = np.empty((npts, nvar), dtype=complex if cplx else float)
    k = 0
    for p in range(npts):
        try:
            if int(tokens[k]) != p:
                raise RawError(f"{path}: point index {tokens[k]} where {p} expected")
        except ValueError as exc:
            raise RawError(f"{path}: bad point index {tokens[k]!r}") from exc
        k += 1
        for v in range(nvar):
            tok = tokens[k]
            k += 1
            try:
                if cplx:
                    re_, im_ = tok.split(",")
                    vals[p, v] = complex(float(re_), float(im_))
                else:
                    vals[p, v] = float(tok)
            except ValueError as exc:
                raise RawError(f"{path}: bad value {tok!r}") from exc
    # the rest (if any) is the next plot: find where we stopped in bytes
    consumed = _offset_after_tokens(text, k)
    return vals, pos + len(text[:consumed].encode("latin-1"))


def _offset_after_tokens(text: str, ntok: int) -> int:
    i = 0
    n = len(text)
    count = 0
    while count < ntok:
        while i < n and text[i].isspace():
            i += 1
        while i < n and not text[i].isspace():
            i += 1
        count += 1
    while i < n and text[i] in " \t\r\n":
        i += 1
    return i


def vector(plot: dict, name: str) -> np.ndarray:
    """A vector by name (case-insensitive; v(x) or x); a missing one raises RawError."""
    vecs = plot["vectors"]
    key = name.lower()
    for cand in (key, f"v({key})", key[2:-1] if key.startswith("v(") and key.endswith(")") else None):
        if cand and cand in vecs:
            return vecs[cand]
    raise RawError(f"no vector {name!r} in plot {plot.get('plotname')!r}")
