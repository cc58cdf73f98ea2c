"""Tests of the drawn core's signed-off netlist (layout/signed_netlist.py)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("signed_netlist", ROOT / "layout" / "signed_netlist.py")
signed_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(signed_netlist)
CASE = (Path(__file__).parent / "cases" / "extraction_small.spice").read_text()


def test_dummies_out_and_self_heating_off():
    out = signed_netlist.signed(CASE)
    inst = [l for l in out.splitlines() if l.startswith("X")]
    assert [l.split()[0] for l in inst] == ["X0", "X3", "X4"]      # X1, X2 are dummies
    assert all(l.endswith("selft=0") for l in inst if "npn13g2" in l)
    assert "selft" not in inst[0]                                  # only the HBTs
    assert "Cw0 SWAP SWAPB 1.1699e-15" in out                      # capacitances kept
    assert "2 npn13G2, 2 dummies" in out.splitlines()[1]


def test_truncated_extraction_fails():
    with pytest.raises(ValueError):
        signed_netlist.signed(CASE.replace(".ends tupix_core", ""))


def test_hbt_with_a_missing_terminal_fails():
    with pytest.raises(ValueError):
        signed_netlist.signed(CASE.replace("X3 VBEA VBEA VSS VSS", "X3 VBEA VSS VSS"))


def test_selft_given_twice_fails():
    with pytest.raises(ValueError):
        signed_netlist.signed(CASE.replace("X4 VBEB VBEB VSS VSS npn13g2 nx=1", "X4 VBEB VBEB VSS VSS npn13g2 nx=1 selft=1"))
