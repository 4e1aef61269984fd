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
    # the detector's enable is the divider's hold cell's DEN retimed to DREF's falling edge after
    # HOLD's fall (pll_pden: PDEN)
    assert [ln for ln in body if ln.split()[-1].startswith(("pll_pfd", "pll_cp"))] == \
        ["Xpfdcp DREF FB PDEN VCTRL VDD VSS pll_pfdcp"]
    assert [ln for ln in body if ln.split()[-1] == "pll_pden"] == \
        ["Xpden DEN DREF HOLD PDEN VDD VSS pll_pden"]
    caps = sorted(ln for ln in body if ln.startswith("C"))
    assert caps == ["Cw_den DEN VSS 5f", "Cw_dref DREF VSS 5f", "Cw_vco VCO VSS 5f",
                    "Cw_vctrl VCTRL VSS 10f"]


def test_pll_core_puts_the_dtc_on_the_reference_path():
    """pll_dtc between the reference pin and the detector's REF (DREF), its code and EARLY as
    pll_core's ports just before the supplies, FB (the port) pll_div's output before any delay."""
    core = (ROOT / "analog" / "pll_core.spice").read_text()
    dtc = (ROOT / "analog" / "pll_dtc.spice").read_text()
    assert subckt_ports(dtc, "pll_dtc") == ["REF", "D6", "D5", "D4", "D3", "D2", "D1", "D0", "EN",
                                            "FB", "DREF", "EARLY", "VDD", "VSS"]
    assert subckt_ports(core, "pll_core")[-10:] == ["D6", "D5", "D4", "D3", "D2", "D1", "D0",
                                                    "EARLY", "VDD", "VSS"]
    body = [ln for ln in core.splitlines() if ln.strip() and not ln.startswith("*")]
    assert [ln for ln in body if ln.split()[-1] == "pll_dtc"] == \
        ["Xdtc REF D6 D5 D4 D3 D2 D1 D0 EN FB DREF EARLY VDD VSS pll_dtc"]
    # REF reaches nothing but the DTC; FB leaves pll_div and reaches the detector and the sampler
    assert [ln.split()[0] for ln in body[1:-1] if "REF" in ln.split()[1:-1]] == ["Xdtc"]
    config = tomllib.loads((ROOT / "signoff" / "metxpll.toml").read_text())
    assert "pll_dtc" in config["library"]["cells"]
    for bench in config["bench"]:
        if bench["name"] in ("loop", "model", "dtc"):
            assert "pll_dtc" in bench["cell"], bench["name"]


def test_pll_core_and_pll_div_carry_the_hold():
    """pll_core's HOLD just before PSTEP and the supplies, into pll_div, whose hold cell sits
    between CKIN and X1 and gives the detector's enable."""
    core = (ROOT / "analog" / "pll_core.spice").read_text()
    div = (ROOT / "analog" / "pll_div.spice").read_text()
    assert subckt_ports(core, "pll_core") == ["REF", "EN", "PRE", "B4", "B3", "B2", "B1", "B0", "P4",
                                              "P3", "P2", "P1", "P0", "FB", "OUTP", "OUTN", "TN2", "TN1",
                                              "TN0", "HOLD", "PSTEP", "D6", "D5", "D4", "D3", "D2",
                                              "D1", "D0", "EARLY", "VDD", "VSS"]
    assert subckt_ports(div, "pll_div") == ["CKIN", "P4", "P3", "P2", "P1", "P0", "FB", "HOLD", "EN", "DEN",
                                            "VDD", "VSS"]
    assert subckt_ports((ROOT / "analog" / "pll_divhold.spice").read_text(), "pll_divhold") == \
        ["CKIN", "FB", "HOLD", "EN", "CKOUT", "DEN", "VDD", "VSS"]
    assert re.search(r"(?m)^Xdiv VCO P4 P3 P2 P1 P0 FB HOLD EN DEN VDD VSS pll_div$", core)
    assert re.search(r"(?m)^Xhold CKIN FB HOLD EN ck0 DEN VDD VSS pll_divhold$", div)
    assert re.search(r"(?m)^X1 ck0 mod2 q0 ck1 mod1 VDD VSS pll_div23$", div)
    # the cells take P's register outputs q4..q0, the register P4..P0 (its masters' gates)
    for b in range(5):
        assert re.search(rf"(?m)^XRNt{b}a rm{b} rcmb P{b} VSS ", div)
    config = tomllib.loads((ROOT / "signoff" / "metxpll.toml").read_text())
    assert "pll_divhold" in config["library"]["cells"]
    for bench in config["bench"]:
        if "pll_div23" in bench.get("cell", []):
            assert "pll_divhold" in bench["cell"], bench["name"]


def test_pll_core_hands_the_preset_step_to_pll_bias():
    """pll_bias's PSTEP comes just before its supplies; pll_core wires its own PSTEP to it."""
    bias = (ROOT / "analog" / "pll_bias.spice").read_text()
    core = (ROOT / "analog" / "pll_core.spice").read_text()
    assert subckt_ports(bias, "pll_bias") == ["EN", "VPRE", "VBN", "PSTEP", "VDD", "VSS"]
    body = [ln for ln in core.splitlines() if ln.strip() and not ln.startswith("*")]
    assert [ln for ln in body if ln.split()[-1] == "pll_bias"] == \
        ["Xbias EN VPRE VBN PSTEP VDD VSS pll_bias"]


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


def test_trim_bus_just_before_the_supplies():
    """pll_lpf's trim bus comes just before VSS, pll_core's before VDD VSS with only the ports
    added after it (HOLD, PSTEP, the DTC's D6..D0 and EARLY) between, and pll_core hands its trim
    lines to pll_lpf in order."""
    lpf = (ROOT / "analog" / "pll_lpf.spice").read_text()
    core = (ROOT / "analog" / "pll_core.spice").read_text()
    assert subckt_ports(lpf, "pll_lpf") == ["VCTRL", "PRE", "VPRE", "TN2", "TN1", "TN0", "VSS"]
    assert subckt_ports(core, "pll_core")[-15:] == ["TN2", "TN1", "TN0", "HOLD", "PSTEP", "D6", "D5",
                                                    "D4", "D3", "D2", "D1", "D0", "EARLY", "VDD",
                                                    "VSS"]
    body = [ln for ln in core.splitlines() if ln.strip() and not ln.startswith("*")]
    assert "Xlpf VCTRL PRE VPRE TN2 TN1 TN0 VSS pll_lpf" in body


def test_each_trim_line_switches_one_filter_unit_and_one_segment():
    """pll_lpf's series branch is parallel units over a series chain. Each unit is a MIM capacitor
    with its bottom plate on VCTRL, its top plate on the unit's inner node and a resistor from
    there down: the base unit's resistor (top plate NZ) ends at the chain's top NB; each of the
    three others ends at the drain of one nfet whose gate is one TN line and whose source is NB.
    The chain runs from NB to VSS through three resistors, each with an nfet across it whose gate
    is one TN line, every line gating one unit's switch and one segment's. Unit k's capacitance
    (plate count) and segment k's length rise with k, unit 2's plates exceed units 0 and 1
    together and segment 2's length segments 0 and 1 together, so that the codes' R rise in
    order."""
    lpf = (ROOT / "analog" / "pll_lpf.spice").read_text()
    lines = [ln.split() for ln in lpf.splitlines() if ln and ln[0] in "XC"]
    res = {w[0]: (w[1], w[2], w) for w in lines
           if len(w) > 4 and w[4] == "sky130_fd_pr__res_high_po"}
    caps = {w[1]: (w[2], w) for w in lines if len(w) > 3 and w[3] == "sky130_fd_pr__cap_mim_m3_1"}
    nfets = [w for w in lines if len(w) > 5 and w[5] == "sky130_fd_pr__nfet_01v8"]
    assert sorted(w[2] for w in nfets) == ["TN0", "TN0", "TN1", "TN1", "TN2", "TN2"]
    assert all(w[4] == "VSS" for w in nfets)
    def length(w):
        return float([f for f in w if f.startswith("l=")][0][2:])
    ends = {frozenset((a, b)): (name, w) for name, (a, b, w) in res.items()}
    top_of = {b: a for name, (a, b, w) in res.items() if a in caps}     # a unit's resistor
    assert top_of.get("NB") == "NZ" and caps["NZ"][0] == "VCTRL"        # the base unit, always in
    plates, seg = {}, {}
    for w in nfets:
        k = int(w[2][2])
        drain, source = w[1], w[3]
        unit = [a for name, (a, b, _) in res.items() if b == drain and a in caps and b != "NB"]
        if unit:                                                        # a unit's switch
            assert source == "NB" and k not in plates, w
            assert caps[unit[0]][0] == "VCTRL", unit                    # bottom plate on VCTRL
            m = [f for f in caps[unit[0]][1] if f.startswith("m=")]
            plates[k] = int(m[0][2:]) if m else 1
        else:                                                           # a segment's switch
            across = ends.get(frozenset((drain, source)))
            assert across is not None and k not in seg, w
            seg[k] = (drain, source, length(across[1]))
    assert sorted(plates) == sorted(seg) == [0, 1, 2]
    assert len(res) == 7
    assert plates[0] < plates[1] < plates[2] and plates[2] > plates[0] + plates[1]
    assert seg[0][2] < seg[1][2] < seg[2][2] and seg[2][2] > seg[0][2] + seg[1][2]
    # the chain: NB down to VSS through segment 2, 1 and 0 in turn
    node, order = "NB", []
    for _ in range(3):
        k = [k for k, (a, b, _) in seg.items() if node in (a, b) and k not in order]
        assert len(k) == 1, node
        order.append(k[0])
        a, b, _ = seg[k[0]]
        node = b if a == node else a
    assert node == "VSS" and order == [2, 1, 0]
