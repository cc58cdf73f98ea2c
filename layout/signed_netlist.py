"""The drawn core's signed-off netlist, written by make core from Magic's extraction.

Two changes, both stated in the netlist's second line:
- selft=0 on every npn13G2, as in the schematic: the kit's default turns self-heating on, whose thermal
  network stalls cold transients (self-heating is about 8 mK here);
- the dummies left out: a transistor whose every terminal is on one net carries no current (LVS drops
  them as shorted dummies), and in a transient the 16 zero-biased dummy HBTs made ngspice stop with
  'timestep too small' where the same run without them ran on (doc/failures.rst).
Usage: python layout/signed_netlist.py EXTRACTED OUT
"""
from __future__ import annotations

import sys
from pathlib import Path

DEVICES = {"npn13g2": 4, "sg13_lv_pmos": 4, "sg13_lv_nmos": 4}   # model -> terminal count


def signed(text: str) -> str:
    lines = text.splitlines()
    if not lines or not any(l.lower().startswith(".subckt") for l in lines):
        raise ValueError("no .subckt in the extraction")
    if not any(l.lower().startswith(".ends") for l in lines):
        raise ValueError("the extraction ends without .ends (truncated?)")
    out, dropped, heated = [], 0, 0
    for line in lines:
        toks = line.split()
        if toks and toks[0][:1] in "Xx":
            names = [t for t in toks[1:] if "=" not in t]
            if not names:
                raise ValueError(f"instance without a model: {line!r}")
            model = names[-1].lower()
            if model in DEVICES:
                nodes = names[:-1]
                if len(nodes) != DEVICES[model]:
                    raise ValueError(f"{model} with {len(nodes)} terminals: {line!r}")
                if len({n.lower() for n in nodes}) == 1:
                    dropped += 1
                    continue
                if model == "npn13g2":
                    if any(t.lower().startswith("selft=") for t in toks):
                        raise ValueError(f"selft already set: {line!r}")
                    line += " selft=0"
                    heated += 1
        out.append(line)
    if heated == 0:
        raise ValueError("no npn13G2 in the extraction")
    note = (f"* made by make core (layout/signed_netlist.py) from Magic's extraction: selft=0 on the "
            f"{heated} npn13G2, {dropped} dummies (every terminal on one net) left out")
    return "\n".join(out[:1] + [note] + out[1:]) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    Path(argv[2]).write_text(signed(Path(argv[1]).read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
