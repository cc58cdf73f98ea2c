"""Process corners of the kit for the project's own runs, and the arguments of every target.

make convert, make bench, make size and make model (tupix.conv, tupix.bench, tupix.size, tupix.model)
take one set of corner names, each a point of process, supply and temperature: the locked corners tt
(tt, 1.20 V, 27 degC), slow_cold (ss, 1.08 V, -40 degC) and fast_hot (ff, 1.32 V, 125 degC); ss and ff
name slow_cold and fast_hot. A VDD or TEMP given overrides the named point's. The passives and the
HBT follow the MOS process side, as in the locked corners: ss -> wcs, ff -> bcs. Every argument is
checked here before any simulation: a bad one is refused with one line on stderr and exit status 2.
"""
from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SIDE = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
NAMED = {  # the locked corners by name
    "tt": ("tt", 1.2, 27.0),
    "slow_cold": ("ss", 1.08, -40.0),
    "fast_hot": ("ff", 1.32, 125.0),
}
ALIAS = {"ss": "slow_cold", "ff": "fast_hot"}   # a process name stands for its locked corner's point
CORNERS = ("tt", "ss", "ff", "slow_cold", "fast_hot")
RANGES = ("fast", "precise")
PASSIVES = ("typ", "wcs", "bcs")
VDD_SPEC = (1.08, 1.32)       # V, the specification's supply
TEMP_SPEC = (-40.0, 125.0)    # degC, the specification's temperature


class ArgError(ValueError):
    """An argument refused before any simulation: its message is the one line printed."""


@dataclass(frozen=True)
class Point:
    corner: str          # the locked corner's name: tt, slow_cold or fast_hot
    process: str         # tt, ss or ff (MOS)
    vdd: float           # V
    temp: float          # degC
    vdd_given: bool
    temp_given: bool

    def describe(self) -> str:
        """The point in words, e.g. for a run's summary (no '=' in it)."""
        p0, v0, t0 = NAMED[self.corner]
        vdd = f"{self.vdd:g} V" + (f" (VDD given; the corner's is {v0:g} V)" if self.vdd_given and
                                    abs(self.vdd - v0) > 1e-12 else "")
        temp = f"{self.temp:g} degC" + (f" (TEMP given; the corner's is {t0:g} degC)"
                                         if self.temp_given and abs(self.temp - t0) > 1e-12 else "")
        return f"corner {self.corner} (MOS {self.process}, passives and HBT {SIDE[self.process]}), {vdd}, {temp}"


def check_range(text) -> str:
    if text not in RANGES:
        raise ArgError(f"RANGE (--range) {text!r} is not a range: fast or precise")
    return text


def check_corner(text) -> str:
    """The locked corner's name that a CORNER names (ss -> slow_cold, ff -> fast_hot)."""
    if text not in CORNERS:
        raise ArgError(f"CORNER (--corner) {text!r} is not a corner: tt, ss, ff, slow_cold, fast_hot "
                       f"(ss names slow_cold, ff names fast_hot)")
    return ALIAS.get(text, text)


def _number(name: str, option: str, text, unit: str, spec: tuple, allow_outside: bool):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise ArgError(f"{name} ({option}) {text!r} is not a number (in {unit}, {spec[0]:g} to {spec[1]:g})")
    if not spec[0] - 1e-9 <= value <= spec[1] + 1e-9:
        where = f"{name} {value:g} {unit} is outside the specification's {spec[0]:g} to {spec[1]:g} {unit}"
        if not allow_outside:
            raise ArgError(f"{where}: refused; ALLOW_OUTSIDE=1 (--allow-outside 1) runs it with a warning")
        print(f"warning: {where}; run as asked (ALLOW_OUTSIDE=1)", file=sys.stderr, flush=True)
    return value


def check_vdd(text, allow_outside: bool = False) -> float:
    return _number("VDD", "--vdd", text, "V", VDD_SPEC, allow_outside)


def check_temp(text, allow_outside: bool = False) -> float:
    return _number("TEMP", "--temp", text, "degC", TEMP_SPEC, allow_outside)


def check_seed(text) -> int | None:
    """A mismatch draw's seed: a positive integer, or None when none is given."""
    if text is None or text == "":
        return None
    if not re.fullmatch(r"\+?[0-9]+", str(text).strip()) or int(text) < 1:
        raise ArgError(f"SEED (--seed) {text!r} is not a positive integer (1, 2, 3, ...)")
    return int(text)


def check_flag(name: str, option: str, text) -> bool:
    """A make flag such as ALLOW_OUTSIDE or NO_MODEL: empty or 0 (off), or 1 (on)."""
    if text in (None, "", "0"):
        return False
    if text == "1":
        return True
    raise ArgError(f"{name} ({option}) {text!r} is not 0 or 1")


def check_allow(text) -> bool:
    """ALLOW_OUTSIDE: 0 or empty refuses a point outside the specification, 1 runs it with a warning."""
    return check_flag("ALLOW_OUTSIDE", "--allow-outside", text)


def check_passives(text) -> str | None:
    if text is None or text == "":
        return None
    if text not in PASSIVES:
        raise ArgError(f"PASSIVES (--passives) {text!r} is not typ, wcs or bcs")
    return text


def point(corner, vdd=None, temp=None, allow_outside: bool = False) -> Point:
    """The point that CORNER, VDD and TEMP name; VDD and TEMP (text, None or empty when not given)
    override the corner's."""
    name = check_corner(corner)
    process, v0, t0 = NAMED[name]
    vdd_given = vdd is not None and vdd != ""
    temp_given = temp is not None and temp != ""
    v = check_vdd(vdd, allow_outside) if vdd_given else v0
    t = check_temp(temp, allow_outside) if temp_given else t0
    return Point(name, process, v, t, vdd_given, temp_given)


def refuse(prog: str, exc: ArgError) -> int:
    """One line on stderr; the exit status of a refused argument."""
    print(f"{prog}: {exc}", file=sys.stderr, flush=True)
    return 2


def pdk_models() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not p.is_dir():
        raise FileNotFoundError(f"kit models not found at {p}")
    return p


def header(process: str, vdd: float, temp: float, seed: int = 1, passives: str | None = None,
           mismatch: bool = False) -> str:
    """Corner header; `passives` (typ, wcs, bcs) sets resistors, caps and HBT apart from the MOS;
    `mismatch` takes the kit's mismatch sections, one draw for the seed."""
    if process not in SIDE:
        raise ValueError(f"unknown process {process!r} (tt, ss, ff)")
    side = SIDE[process] if passives is None else passives
    if side not in SIDE.values():
        raise ValueError(f"unknown passives corner {side!r} (typ, wcs, bcs)")
    m = pdk_models()
    mm = "_mismatch" if mismatch else ""
    return "\n".join([
        f"* process {process}, {vdd} V, {temp} C, passives and HBT {side}"
        + (f", mismatch draw of seed {seed}" if mismatch else ""),
        f".lib {m}/cornerMOSlv.lib mos_{process}{mm}",
        f".lib {m}/cornerMOShv.lib mos_{process}{mm}",
        f".lib {m}/cornerRES.lib res_{side}{mm}",
        f".lib {m}/cornerCAP.lib cap_{side}{mm}",
        f".lib {m}/cornerHBT.lib hbt_{side}{mm}",
        f".lib {m}/cornerDIO.lib dio_{process}",
        f".include {m}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def spiceinit(folder: Path) -> None:
    """ngspice start-up file of a run folder: the kit's compiled device models, one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi {osdi / n}" for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for n in ("psp103.osdi", "r3_cmc.osdi"):
        if not (osdi / n).is_file():
            raise FileNotFoundError(f"missing {osdi / n}")
    lines += ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
