"""Tests of the netlists' wiring: the sign-off configuration's cells exist, and pll_core and the
benches use pll_pfdcp (the phase detector and pump as one leaf) with its ports in order."""

import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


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
