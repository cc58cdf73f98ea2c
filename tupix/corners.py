"""Process corners of the kit for the project's own runs (make bench, make convert, make readout).

The passives and the HBT follow the MOS process side, as in the locked corners: ss -> wcs, ff -> bcs.
"""
from __future__ import annotations

import os
from pathlib import Path

SIDE = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
NAMED = {  # the locked corners by name
    "tt": ("tt", 1.2, 27.0),
    "slow_cold": ("ss", 1.08, -40.0),
    "fast_hot": ("ff", 1.32, 125.0),
}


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
