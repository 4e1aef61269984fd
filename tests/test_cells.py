"""Tests of the netlists' wiring: the sign-off configuration's cells exist, pll_core and the
benches use pll_pfdcp (the phase detector and pump as one leaf) with its ports in order, and a deck
includes a leaf's schematic only where the configuration's netlist lacks that leaf."""

import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402


def subckt_ports(text, cell):
    m = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert m, f"no .subckt {cell}"
    return m.group(1).split()


def test_configuration_lists_existing_leaf_cells():
    config = tomllib.loads((ROOT / "signoff" / "metxpll.toml").read_text())
    cells = config["library"]["cells"]
    assert "pll_pfdcp" in cells and "pll_pfd" not in cells and "pll_cp" not in cells
    for cell in cells:
        text = (ROOT / "analog" / f"{cell}.spice").read_text()
        subckt_ports(text, cell)
    for bench in config["bench"]:
        listed = bench.get("cell", [])
        assert not {"pll_pfd", "pll_cp"} & set(listed), bench["name"]
        assert set(listed) <= set(cells), bench["name"]
    benches = {b["name"]: b.get("cell", []) for b in config["bench"]}
    for name in ("loop", "model", "pfdcp", "pumpsweep"):
        assert "pll_pfdcp" in benches[name]
    assert not (ROOT / "analog" / "pll_pfd.spice").exists()
    assert not (ROOT / "analog" / "pll_cp.spice").exists()


def test_pll_core_instantiates_pll_pfdcp():
    core = (ROOT / "analog" / "pll_core.spice").read_text()
    body = [ln for ln in core.splitlines() if ln.strip() and not ln.startswith("*")]
    assert subckt_ports((ROOT / "analog" / "pll_pfdcp.spice").read_text(), "pll_pfdcp") == \
        ["REF", "FB", "EN", "VCTRL", "VDD", "VSS"]
    assert [ln for ln in body if ln.split()[-1].startswith(("pll_pfd", "pll_cp"))] == \
        ["Xpfdcp REF FB EN VCTRL VDD VSS pll_pfdcp"]
    caps = sorted(ln for ln in body if ln.startswith("C"))
    assert caps == ["Cw_vco VCO VSS 5f", "Cw_vctrl VCTRL VSS 10f"]


def test_includes_fill_in_only_the_schematics_the_netlist_lacks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* pll_pfdcp, extracted\n.SUBCKT pll_pfdcp REF FB EN VCTRL VDD VSS\n.ends\n")
    env = {"header": header, "netlist": netlist}
    lines = spicerun.includes(env, schematics=("pll_lpf", "pll_pfdcp")).splitlines()
    assert lines[:2] == [f'.include "{header}"', f'.include "{netlist}"']
    assert [ln for ln in lines[2:]] == [f'.include "{spicerun.ROOT / "analog" / "pll_lpf.spice"}"']
    netlist.write_text(netlist.read_text() + ".subckt pll_lpf VCTRL PRE VPRE VSS\n.ends\n")
    assert len(spicerun.includes(env, schematics=("pll_lpf",)).splitlines()) == 2
    # a name that only starts like a listed cell is not that cell
    netlist.write_text(".subckt pll_lpf2 A B\n.ends\n")
    assert spicerun.defines(netlist, "pll_lpf") is False
