"""Tests of make size's device kinds (tupix/size.py): which negative margins are by design, read from the
netlist (switch, diode, stack, clocked), and which are findings."""
from pathlib import Path

import pytest

from tupix import size
from tupix.conv import CELLS

ROOT = Path(__file__).resolve().parent.parent

# a small front end: a clock block that drives PH, a cell whose switch sees PH through its port G, a
# diode, two units in series on one gate, a clocked pair under a tail switch, and a plain current source
SMALL = """* a test netlist
.subckt tupix_clk VDD VSS CLK PH
XI PH CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends tupix_clk
.subckt blk VDD VSS G A B
XSW A G B VSS sg13_lv_nmos w=1u l=0.13u
XD B B VSS VSS sg13_lv_nmos w=1u l=1u
XUA A B M VSS sg13_lv_nmos w=1u l=1u
XUB M B VSS VSS sg13_lv_nmos w=1u l=1u
XT T G VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1 O1 A T VDD sg13_lv_pmos w=1u l=1u
XL1 O1 O2 VSS VSS sg13_lv_nmos w=1u l=1u
XCS A B VDD VDD sg13_lv_pmos w=1u l=1u
.ends blk
.subckt tupix_afe VDD VSS CLK
Xclk VDD VSS CLK PH tupix_clk
Xb VDD VSS PH NA NB blk
.ends tupix_afe
"""


def test_kinds_of_a_small_netlist():
    k = size.kinds(SMALL)
    assert k == {"xafe.xclk.xi": "switch", "xafe.xb.xsw": "switch", "xafe.xb.xd": "diode",
                 "xafe.xb.xua": "", "xafe.xb.xub": "stack", "xafe.xb.xt": "switch", "xafe.xb.xp1": "clocked",
                 "xafe.xb.xl1": "clocked", "xafe.xb.xcs": ""}


def test_a_gate_off_the_clock_lines_is_no_switch():
    # the same switch with its gate on a net that the clock block does not drive
    k = size.kinds(SMALL.replace("Xb VDD VSS PH NA NB blk", "Xb VDD VSS NG NA NB blk"))
    assert k["xafe.xb.xsw"] == "" and k["xafe.xb.xt"] == "" and k["xafe.xb.xp1"] == ""


def test_no_clock_block_fails():
    with pytest.raises(ValueError, match="tupix_clk instances"):
        size.kinds(SMALL.replace("Xclk VDD VSS CLK PH tupix_clk\n", ""))


def test_kinds_of_the_front_end():
    text = "\n".join((ROOT / "spice" / f"{c}.spice").read_text() for c in CELLS)
    k = size.kinds(text + "\n" + (ROOT / "spice" / "tupix_afe.spice").read_text())
    assert k["xafe.xcore.xsia"] == "switch" and k["xafe.xsc.xmrs"] == "switch" and k["xafe.xcmp.xmt"] == "switch"
    assert k["xafe.xbias.xmn1"] == "diode" and k["xafe.xbias.xmn4b"] == "stack" and k["xafe.xbias.xmn4a"] == ""
    assert k["xafe.xcmp.xm2"] == "clocked" and k["xafe.xcmp.xm5"] == "clocked"
    # the comparator's output inverters: a logic pair (at 125 degC the off one leaks past 1 nA)
    assert k["xafe.xcmp.xi1n"] == "logic" and k["xafe.xcmp.xi2p"] == "logic"
    # the analog devices whose margins the design holds stay unmarked, so a negative one is a finding
    assert k["xafe.xota.xmc1"] == "" and k["xafe.xcore.xmu0"] == "" and k["xafe.xota.xmo1"] == ""
    assert all(v == "switch" for n, v in k.items() if n.startswith("xafe.xclk."))
