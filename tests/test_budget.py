"""Tests of budget/jitter.py: known answers (a flat spectrum integrated in closed form, an ISF of
known rms from synthetic kicks, the loop's shaping at the band's edges, Hajimiri's formula, the
stage and pump formulas) tight enough to catch a factor of 2 or a swapped sign; bad inputs raise."""

import math
import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "budget"))

import jitter  # noqa: E402

K_B = 1.380649e-23
CASE = dict(n=20, band=10, vlock=0.9, kvco_hz_per_v=400e6, icp_a=32e-6, lpf_r=26.7e3,
            lpf_c1=11.79e-12, lpf_c2=1.0e-12, fref=50e6, vdd=1.8)


# ---------------------------------------------------------------- integration

def test_flat_spectrum_closed_form():
    f = np.geomspace(1e3, 1e8, 50)
    l_dbc = -100.0
    s_phi = np.full_like(f, 2 * 10 ** (l_dbc / 10))
    f0 = 1e9
    expected = math.sqrt(2 * 10 ** (l_dbc / 10) * (25e6 - 1e4)) / (2 * math.pi * f0)
    got = jitter.integrated_jitter_s(f, s_phi, f0)
    assert got == pytest.approx(expected, rel=1e-3)            # 2.52 ps
    # four times the spectrum is twice the jitter; twice the carrier, half the jitter
    assert jitter.integrated_jitter_s(f, 4 * s_phi, f0) == pytest.approx(2 * got, rel=1e-6)
    assert jitter.integrated_jitter_s(f, s_phi, 2 * f0) == pytest.approx(got / 2, rel=1e-6)


def test_one_over_f_squared_closed_form():
    f = np.geomspace(1e3, 1e8, 80)
    s_phi = 1e-2 / f ** 2                                      # int = 1e-2 (1/f_lo - 1/f_hi)
    expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert jitter.integrated_jitter_s(f, s_phi, 1e9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("f, s", [
    (np.geomspace(1e3, 1e8, 10), -np.ones(10)),                # negative density
    (np.geomspace(1e3, 1e8, 10), np.ones(9)),                  # unequal lengths
    (np.geomspace(1e5, 1e8, 10), np.ones(10)),                 # band not covered
    (np.geomspace(1e3, 1e8, 10)[::-1], np.ones(10)),           # decreasing frequency
    (np.geomspace(1e3, 1e8, 10), np.full(10, np.nan)),         # not finite
])
def test_integration_rejects_bad_spectra(f, s):
    with pytest.raises(ValueError):
        jitter.integrated_jitter_s(f, s, 1e9)


# ---------------------------------------------------------------- ISF from kicks

def synthetic_ring(g_of_x, q=1e-15, period=1e-9, kicks_per_node=12, glitch=True):
    """Crossing times of a ring whose phase jumps by g(x) q at each kick of phase x."""
    t0 = 5e-9
    perk = 2 * period + period / kicks_per_node
    kicks = t0 + 0.3e-12 + np.arange(kicks_per_node) * perk
    offsets = {"A_rise": 0.0, "A_fall": 0.52e-9, "B_rise": 0.35e-9, "B_fall": 0.84e-9}
    edges = {k: [] for k in offsets}
    shifts = []
    cum = 0.0
    phase_x = []
    for kt in kicks:
        x = np.mod(kt - cum, period) / period
        phase_x.append(x)
        shifts.append(-g_of_x(x) * q * period / (2 * math.pi))
        cum += shifts[-1]
    shifts = np.array(shifts)
    for m in range(int((kicks[-1] + 3 * period) / period)):
        for kind, o in offsets.items():
            t = o + m * period
            t += shifts[kicks < t].sum() if np.any(kicks < t) else 0.0
            edges[kind].append(t)
    if glitch:   # a kick right on a crossing makes extra crossings: inside the settling window
        edges["A_fall"].append(kicks[3] + 0.05e-9)
    edges = {k: np.sort(v) for k, v in edges.items()}
    return edges, kicks, shifts, np.array(phase_x), period, None


def test_isf_recovered_from_synthetic_kicks():
    g0, gdc = 3.0e13, -0.6e13                                   # rad/C

    def g(x):
        return g0 * np.sin(2 * math.pi * x) + gdc

    edges, kicks, shifts, xs, period, _ = synthetic_ring(g)
    t_fit, sh, off = jitter.fit_kicks(edges, kicks, period * 1.003)
    assert t_fit == pytest.approx(period, rel=1e-9)
    assert np.allclose(sh, shifts, atol=1e-16)
    ph = jitter.kick_phases(kicks, sh, t_fit, off["A_rise"])
    assert np.allclose(ph, xs, atol=1e-6)
    gk = -2 * math.pi * sh / t_fit / 1e-15
    assert np.allclose(gk, g(xs), rtol=1e-6)                    # the sign: +g advances the edge
    grid = np.arange(48) / 48
    spl = jitter.periodic_spline(ph, gk, grid)
    q_max = 50e-15
    rms, dc = jitter.isf_stats(spl, q_max)
    assert rms == pytest.approx(math.sqrt(g0 ** 2 / 2 + gdc ** 2) * q_max, rel=0.01)
    assert dc == pytest.approx(gdc * q_max, rel=0.02)


def test_fit_kicks_needs_settled_crossings():
    edges, kicks, _, _, period, _ = synthetic_ring(lambda x: 1e13 + 0 * x, glitch=False)
    crowded = np.concatenate([kicks, [kicks[-1] + 0.5 * period]])   # no settled crossing after
    with pytest.raises(ValueError):
        jitter.fit_kicks(edges, crowded, period)
    with pytest.raises(ValueError):
        jitter.fit_kicks({}, kicks, period)
    with pytest.raises(ValueError):
        jitter.fit_kicks(edges, kicks[::-1], period)


def test_isf_stats_sign_and_factor():
    g = np.full(24, 2e13)
    assert jitter.isf_stats(g, 1e-14) == pytest.approx((0.2, 0.2))
    assert jitter.isf_stats(-g, 1e-14)[1] == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        jitter.isf_stats(g, 0.0)


# ---------------------------------------------------------------- Hajimiri's formula

def test_hajimiri_white_and_flicker():
    p = 36
    x = np.arange(p) / p
    df = np.array([1e5, 1e6])
    g0 = 4e13
    g = g0 * np.sin(2 * math.pi * x)                            # Gamma_dc = 0
    i_n = 1e-11                                                 # A/rtHz, constant
    l = jitter.hajimiri_l(df, g, np.full((p, 2), i_n), np.full(p, i_n))
    expected = (g0 ** 2 / 2) * i_n ** 2 / (8 * math.pi ** 2 * df ** 2)
    assert np.allclose(l, expected, rtol=1e-9)
    # a constant g: only the dc term, with the low-frequency (flicker) density
    l_dc = jitter.hajimiri_l(df, np.full(p, g0), np.full((p, 2), 10 * i_n), np.full(p, i_n))
    assert np.allclose(l_dc, g0 ** 2 * (10 * i_n) ** 2 / (8 * math.pi ** 2 * df ** 2), rtol=1e-9)
    # noise only where g > 0 and where g < 0 give the same L (power), not cancelling
    half = np.where(g > 0, i_n, 0.0)
    assert jitter.hajimiri_l(df, g, np.tile(half[:, None], 2), half)[0] > 0


# ---------------------------------------------------------------- loop shaping

def test_loop_shaping_at_the_band_edges():
    h_lo, omh_lo = jitter.shaped(np.array([1e4]), CASE)
    h_hi, omh_hi = jitter.shaped(np.array([25e6]), CASE)
    assert abs(h_lo[0]) == pytest.approx(1.0, abs=0.01)         # reference noise passes in band
    assert abs(omh_lo[0]) < 1e-3                                # oscillator noise suppressed
    assert abs(h_hi[0]) < 0.15                                  # reference noise filtered
    assert abs(omh_hi[0]) == pytest.approx(1.0, abs=0.1)        # oscillator noise passes
    # a timing noise at the detector reaches the output as (2 pi N fref)^2 s_t in band
    s = jitter.detector_input_sphi(np.array([1e4]), CASE, 1e-30)
    assert s[0] == pytest.approx((2 * math.pi * 20 * 50e6) ** 2 * 1e-30, rel=0.02)
    # the oscillator's L becomes 2 L out of band
    assert jitter.vco_sphi(np.array([25e6]), CASE, 1e-12)[0] == \
        pytest.approx(2e-12 * abs(omh_hi[0]) ** 2, rel=1e-9)


def test_filter_resistor_out_of_band():
    f = np.array([25e6])
    t_k = 300.0
    r, c1, c2 = CASE["lpf_r"], CASE["lpf_c1"], CASE["lpf_c2"]
    s = 2j * math.pi * f
    direct = 4 * K_B * t_k * r * abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2 * \
        (CASE["kvco_hz_per_v"] / f) ** 2 * abs(jitter.shaped(f, CASE)[1]) ** 2
    assert jitter.filter_resistor_sphi(f, CASE, t_k)[0] == pytest.approx(direct[0], rel=1e-9)
    assert jitter.filter_resistor_sphi(f, CASE, 2 * t_k)[0] == pytest.approx(2 * direct[0])


# ---------------------------------------------------------------- pump, stages, reference

def test_pump_charge_noise():
    assert jitter.pump_sigma_q(100e-15, 300.0) == pytest.approx(
        math.sqrt(2 * K_B * 300 * 100e-15), rel=1e-12)          # 28.8 aC
    assert jitter.white_timing_psd(1e-12, 50e6) == pytest.approx(2e-24 / 50e6)
    with pytest.raises(ValueError):
        jitter.pump_sigma_q(-1e-15, 300.0)


def test_stage_jitter_known_answer():
    freq = np.geomspace(1e4, 3e9, 20)
    white = 1e-22                                               # A^2/Hz
    amp = np.sqrt(white + 1e-16 / freq)                         # flicker 1e-16/f
    df = np.array([1e4, 1e6])
    w, fl = jitter.stage_jitter(freq, amp, 100e-6, -1e10, 1.8, df)
    tau = 1.8 / (2 * 1e10)
    assert w == pytest.approx(white * tau / (2 * 1e-8), rel=0.01)   # (0.67 ps)^2
    assert fl == pytest.approx(1e-16 / df * tau ** 2 / 1e-8, rel=0.02)
    with pytest.raises(ValueError):
        jitter.stage_jitter(freq, amp, 0.0, 1e10, 1.8, df)


def test_reference_assumption():
    assert 10 * math.log10(jitter.reference_l(1e4)) == pytest.approx(-139.6, abs=0.1)
    assert 10 * math.log10(jitter.reference_l(25e6)) == pytest.approx(-150.0, abs=0.1)


# ---------------------------------------------------------------- inputs

def test_check_case_rejects_missing_and_garbled():
    assert jitter.check_case(CASE)["n"] == 20
    for key in jitter.CASE_KEYS:
        bad = dict(CASE)
        del bad[key]
        with pytest.raises(ValueError):
            jitter.check_case(bad)
    for key, value in (("icp_a", "abc"), ("n", 20.5), ("n", 15), ("band", 32), ("lpf_r", -1),
                       ("kvco_hz_per_v", float("nan")), ("vlock", 2.0), ("fref", True)):
        with pytest.raises(ValueError):
            jitter.check_case(dict(CASE, **{key: value}))
    with pytest.raises(ValueError):
        jitter.check_case([CASE])


def test_estimate_rejects_before_running(tmp_path):
    env = {"header": "h", "netlist": "n", "dir": tmp_path, "vdd": 1.8, "temp": 25.0,
           "corner": "tt"}
    with pytest.raises(ValueError):
        jitter.estimate(env, [])
    with pytest.raises(ValueError):
        jitter.estimate(env, [CASE, CASE])                      # N twice
    with pytest.raises(ValueError):
        jitter.estimate(env, [dict(CASE, vdd=1.71)])            # not the corner's supply
    with pytest.raises(ValueError):
        jitter.estimate({k: v for k, v in env.items() if k != "header"}, [CASE])



def test_rings_made_for_other_cases_are_refused_before_running(tmp_path):
    env = {"header": "h", "netlist": "n", "dir": tmp_path, "vdd": 1.8, "temp": 25.0,
           "corner": "tt"}
    other = dict(CASE, n=22)
    sig = jitter.ring_signature([jitter.check_case(other)])
    rings = [{"signature": tuple(x)} for x in sig]
    with pytest.raises(ValueError, match="other cases"):
        jitter.estimate(env, [CASE], rings=rings)               # made for N = 22, asked for 20
    moved = [{"signature": (20, 10, 0.95, [20])}]
    with pytest.raises(ValueError, match="other cases"):
        jitter.estimate(env, [CASE], rings=moved)               # another lock voltage
    with pytest.raises(ValueError, match="other cases"):
        jitter.estimate(env, [CASE], rings=[])


def test_analyse_rings_reads_only_the_ring_keys_and_refuses_a_missing_one(tmp_path):
    env = {"header": "h", "netlist": "n", "dir": tmp_path, "vdd": 1.8, "temp": 25.0,
           "corner": "tt"}
    ring_case = {k: CASE[k] for k in jitter.RING_KEYS}
    assert jitter._checked(env, [ring_case], jitter.RING_KEYS)[1] == [ring_case]
    with pytest.raises(ValueError, match="missing vlock"):
        jitter.analyse_rings(env, [{k: v for k, v in ring_case.items() if k != "vlock"}])
    with pytest.raises(ValueError):
        jitter.analyse_rings(env, [dict(ring_case, band=40)])
    assert jitter.ring_signature([jitter.check_case(CASE)]) == [(20, 10, 0.9, [20])]

def test_ring_groups():
    a = [dict(CASE, n=16, band=3, vlock=0.8), dict(CASE, n=17, band=3, vlock=0.85),
         dict(CASE, n=22, band=1, vlock=1.2)]
    groups = jitter.ring_groups([jitter.check_case(c) for c in a])
    assert [len(m) for _, m in groups] == [2, 1]
    b = a + [dict(CASE, n=19, band=2, vlock=0.7)]
    groups = jitter.ring_groups([jitter.check_case(c) for c in b])
    assert [rep["n"] for rep, _ in groups] == [16, 22] and all(len(m) == 4 for _, m in groups)


def test_tapped_subckt():
    text = ".subckt cell a b\nM1 a x b b nfet\nM2 x a b b nfet\n.ends cell\n"
    out = jitter.tapped(text, "cell", "cell_taps", ["x"])
    assert out.startswith(".subckt cell_taps a b x\n") and out.rstrip().endswith(".ends cell_taps")
    with pytest.raises(jitter.spicerun.BenchError):
        jitter.tapped(text, "cell", "cell_taps", ["y"])
    with pytest.raises(jitter.spicerun.BenchError):
        jitter.tapped(text, "other", "other_taps", ["x"])


def test_budget_csv_round_trip_and_garbled(tmp_path):
    f = jitter.grid(points=20)
    spectra = {"vco x": np.full_like(f, 1e-12), "ref": np.full_like(f, 1e-14)}
    parts = {k: jitter.integrated_jitter_s(f, v, 1e9) * 1e12 for k, v in spectra.items()}
    env = {"dir": tmp_path, "corner": "tt"}
    csv_path, png_path = jitter.write_outputs(env, 20, 1.0, f, spectra, parts)
    ff, cols, ps, _ = jitter.read_budget_csv(csv_path)
    assert np.allclose(ff, f, rtol=1e-6)
    assert cols["vco x"][0] == pytest.approx(10 * math.log10(0.5e-12), abs=1e-3)
    assert ps["vco x"] == pytest.approx(parts["vco x"], rel=1e-3)
    assert pathlib.Path(png_path).stat().st_size > 1000
    bad = tmp_path / "bad.csv"
    bad.write_text("f_hz,total\n1,x\n")
    with pytest.raises(ValueError):
        jitter.read_budget_csv(bad)


def test_tapped_joins_continued_ports():
    text = ".subckt cell a\n+ b\nM1 a x b b nfet\n+ w=1\n.ends cell\n"
    assert jitter.subckt_text(text, "cell") == ("a b", "M1 a x b b nfet\n+ w=1\n")
    out = jitter.tapped(text, "cell", "cell_taps", ["x"])
    assert out == ".subckt cell_taps a b x\nM1 a x b b nfet\n+ w=1\n.ends cell_taps\n"
    assert jitter.element_lines("* c\nM1 a x\n+ b b nfet\n\nC1 a 0 1f\n") == ["M1 a x b b nfet", "C1 a 0 1f"]
    with pytest.raises(jitter.spicerun.BenchError):
        jitter.element_lines("+ w=1\n")


PFDCP = (pathlib.Path(jitter.ROOT) / "analog" / "pll_pfdcp.spice").read_text()


def extracted(text):
    """pll_pfdcp as a flat extraction would give it: the schematic's ports and nets, devices
    renumbered (the MIM among them, its parameters reordered and continued on a second line),
    parasitic capacitors on the plates, the gate lines and between the plates."""
    _, body = jitter.subckt_text(text, "pll_pfdcp")
    lines = []
    for k, line in enumerate(jitter.element_lines(body)):
        w = line.split()
        if w[3] == "sky130_fd_pr__cap_mim_m3_1":
            lines += [f"X{k} {w[1]} {w[2]} sky130_fd_pr__cap_mim_m3_1", "+ l=7 w=7"]
        else:
            lines.append(f"X{k} " + " ".join(w[1:]))
    lines += ["C0 A VSS 1.2f", "C1 B VSS 0.9f", "C2 A B 0.4f", "C3 UPB VSS 0.7f", "C4 qbU rst 0.1f"]
    return ("* flat extraction\n.subckt pll_pfdcp REF FB EN VCTRL VDD VSS\n" + "\n".join(lines)
            + "\n.ends\n")


def test_pfdcp_mim_found_by_model_name():
    assert jitter.cp_mim_line(PFDCP) == "sky130_fd_pr__cap_mim_m3_1 w=7 l=7"
    ext = extracted(PFDCP)
    assert "XCP" not in ext and "C2 A B 0.4f" in ext
    assert jitter.cp_mim_line(ext) == "sky130_fd_pr__cap_mim_m3_1 l=7 w=7"
    cell = ".subckt pll_pfdcp REF FB EN VCTRL VDD VSS\n{}\n.ends pll_pfdcp\n"
    for body in ("C1 A B 100f",                                                # no MIM at all
                 "X1 A B sky130_fd_pr__cap_mim_m3_1 w=7 l=7\nX2 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
                 "X1 A B C sky130_fd_pr__cap_mim_m3_1 w=7 l=7",                   # three nodes
                 "X1 A B sky130_fd_pr__cap_mim_m3_1 7 7"):                        # not parameters
        with pytest.raises(jitter.spicerun.BenchError):
            jitter.cp_mim_line(cell.format(body))
    with pytest.raises(jitter.spicerun.BenchError):
        jitter.cp_mim_line(PFDCP.replace("pll_pfdcp", "other"))


def test_pfdcp_tapped_on_schematic_and_extraction():
    ports = "REF FB EN VCTRL VDD VSS " + " ".join(jitter.PFDCP_TAPS)
    assert jitter.PFDCP_TAPS[:4] == ("UP", "UPB", "DN", "DNB") and jitter.PFDCP_TAPS[-2:] == ("A", "B")
    for text in (PFDCP, extracted(PFDCP)):
        out = jitter.tapped(text, "pll_pfdcp", "pll_pfdcp_taps", jitter.PFDCP_TAPS)
        assert out.startswith(f".subckt pll_pfdcp_taps {ports}\n")
        assert out.rstrip().endswith(".ends pll_pfdcp_taps")
        assert sum(1 for ln in out.splitlines() if ln.startswith("X")) == 48     # 43 + 4 switches + Cp
    # every node of the detector's edge chains is brought out
    chained = {node for chain in jitter.PFD_CHAINS.values() for node, _ in chain}
    assert chained <= set(jitter.PFDCP_TAPS)
    with pytest.raises(jitter.spicerun.BenchError):
        jitter.tapped(PFDCP.replace(" tD ", " tD2 "), "pll_pfdcp", "pll_pfdcp_taps",
                      jitter.PFDCP_TAPS)


# ---- the native nfet's channel-noise model (the budget's header, item 2)

TAPPED = """* tapped cells
.subckt pll_vco_taps VCTRL OUT VDD VSS ra
XMIN1 A C sn1 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15
XMNV1 sn1 VCTRL se1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.58 l=0.5
XMNV2 sn2 VCTRL VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.58 l=0.5
XRN2 sn2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2.65
.ends pll_vco_taps
.subckt other A B
XMNV9 A B A A sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
.ends other
"""


def test_native_devices_only_the_oscillators_natives():
    assert jitter.native_devices(TAPPED) == [
        "m.xvco.xmnv1.msky130_fd_pr__nfet_03v3_nvt", "m.xvco.xmnv2.msky130_fd_pr__nfet_03v3_nvt"]
    with pytest.raises(jitter.spicerun.BenchError):
        jitter.native_devices(TAPPED.replace("pll_vco_taps", "pll_vco_other"))


SHOWMOD = """
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xvco.xmnv1:ntvnative_

    tnoimod                     1
      model xvco.xmnv2:ntvnative_

    tnoimod                     0
"""


def test_parse_showmod_pairs_in_order():
    assert jitter.parse_showmod(SHOWMOD, 2) == [("xvco.xmnv1:ntvnative_", 1),
                                                ("xvco.xmnv2:ntvnative_", 0)]


@pytest.mark.parametrize("text, count", [
    (SHOWMOD, 3),                                                  # one missing
    (SHOWMOD.replace("tnoimod                     0", ""), 2),     # a model without its value
    (SHOWMOD.replace("      model xvco.xmnv1:ntvnative_\n", ""), 2),   # a value without its model
    (SHOWMOD.replace("tnoimod                     1", "tnoimod  one"), 2),   # garbled
    ("", 1),
])
def test_parse_showmod_rejects_missing_and_garbled(text, count):
    with pytest.raises(jitter.spicerun.BenchError):
        jitter.parse_showmod(text, count)


# ---------------------------------------------------------------- the tapped divider front

def test_write_taps_brings_the_hold_cell_out_and_matches_the_decks_instance(tmp_path):
    """The tapped front holds pll_divhold between OUT and X1 with its nodes out as h_*, and its
    ports match the decks' divider instance (HOLD tied low, EN, DEN, every tap)."""
    root = pathlib.Path(__file__).resolve().parent.parent / "analog"
    cells = "\n".join((root / f"{c}.spice").read_text()
                      for c in ("pll_vco", "pll_div23", "pll_divhold", "pll_pfdcp"))
    net = tmp_path / "cells.spice"
    net.write_text(cells)
    line = jitter.write_taps({"netlist": str(net), "dir": tmp_path})
    text = (tmp_path / "budget_taps.spice").read_text()
    assert line == f'.include "{tmp_path / "budget_taps.spice"}"'
    ports, body = jitter.subckt_text(text, "pll_div_front")
    words = ports.split()
    assert words[:12] == ["CKIN", "P4", "P3", "P2", "P1", "P0", "FB", "HOLD", "EN", "DEN", "VDD", "VSS"]
    assert words[12:] == (list(jitter.DIV_TAPS) + [f"x1_{n}" for n in jitter.DIV23_TAPS] +
                          [f"h_{n}" for n in jitter.DIVHOLD_TAPS])
    hold = [l for l in body.splitlines() if l.endswith("pll_divhold_taps")]
    assert hold == ["Xhold CKIN FB HOLD EN ck0 DEN VDD VSS " +
                    " ".join(f"h_{n}" for n in jitter.DIVHOLD_TAPS) + " pll_divhold_taps"]
    assert not any(l.split()[0] in ("X2", "X3", "X4") for l in body.splitlines() if l.strip())
    inst = jitter.div_instance().split()
    assert inst[0] == "Xdiv" and inst[-1] == "pll_div_front" and len(inst) == len(words) + 2
    assert inst[1:13] == ["out", "p4", "p3", "p2", "p1", "p0", "fb", "0", "en", "den", "vddd", "0"]
    # the ring run writes every tapped node, and the divider's chain walks from the hold cell's
    # NAND to FB through nodes that the run writes
    vecs = jitter.div_vectors()
    assert len(vecs) == len(set(vecs)) == 2 + len(words) - 12
    assert jitter.DIV_CHAIN[0] == ("d_h_nb", "fall") and jitter.DIV_CHAIN[-1] == ("fb", "rise")
    assert all(f"v({node})" in vecs for node, _ in jitter.DIV_CHAIN)


def test_hold_cell_taps_are_its_signal_nodes():
    """Every inner node of pll_divhold that drives a gate is tapped (so the frozen decks hold it),
    and no stack node is: the taps follow the cell's netlist."""
    root = pathlib.Path(__file__).resolve().parent.parent / "analog"
    ports, body = jitter.subckt_text((root / "pll_divhold.spice").read_text(), "pll_divhold")
    gates, nodes = set(), set()
    for line in jitter.element_lines(body):
        w = line.split()
        if w[0][0] in "xX":
            gates.add(w[2])
            nodes.update(w[1:4])
    inner = nodes - set(ports.split())
    assert gates - set(ports.split()) == set(jitter.DIVHOLD_TAPS)
    assert set(jitter.DIVHOLD_TAPS) < inner          # the stack nodes stay inside
    assert len(jitter.DIVHOLD_TAPS) == len(set(jitter.DIVHOLD_TAPS))


def test_write_taps_refuses_a_divider_without_its_hold_cell(tmp_path, monkeypatch):
    root = pathlib.Path(__file__).resolve().parent.parent / "analog"
    cells = "\n".join((root / f"{c}.spice").read_text()
                      for c in ("pll_vco", "pll_div23", "pll_divhold", "pll_pfdcp"))
    net = tmp_path / "cells.spice"
    net.write_text(cells)
    fake = tmp_path / "root" / "analog"
    fake.mkdir(parents=True)
    text = (root / "pll_div.spice").read_text()
    (fake / "pll_div.spice").write_text("\n".join(l for l in text.splitlines()
                                                  if not l.endswith("pll_divhold")))
    monkeypatch.setattr(jitter, "ROOT", tmp_path / "root")
    with pytest.raises(jitter.spicerun.BenchError):
        jitter.write_taps({"netlist": str(net), "dir": tmp_path})


def test_ring_jobs_check_the_cases_before_any_job_is_made(tmp_path):
    env = {"header": "h", "netlist": "n", "dir": tmp_path, "vdd": 1.8, "temp": 25.0,
           "corner": "tt"}
    ring_case = {k: CASE[k] for k in jitter.RING_KEYS}
    with pytest.raises(ValueError, match="missing vlock"):
        jitter.ring_jobs(env, [{k: v for k, v in ring_case.items() if k != "vlock"}])
    with pytest.raises(ValueError):
        jitter.ring_jobs(env, [])


# ---------------------------------------------------------------- the ring's devices by name

VCO_SCHEMATIC = """.subckt pll_vco VCTRL B4 B3 B2 B1 B0 EN OUT VDD VSS
XMIP1 A C VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15
XMIN1 A C sn1 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15
XMIN2 B A sn2 VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15
XRN1 sn1 se1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.85
XCB0 A cb0 sky130_fd_pr__cap_mim_m3_1 w=1.725 l=1.725
.ends pll_vco
"""
VCO_EXTRACTED = (pathlib.Path(__file__).resolve().parent / "cases" /
                 "vco_extracted_small.spice").read_text()


def test_vco_names_of_an_extraction_and_its_fingers():
    names = jitter.vco_instance_names(VCO_EXTRACTED, VCO_SCHEMATIC)
    assert names == {"x0": "XMIN1", "x1": "XMIP1", "x2": "XRN1", "x3": "XCB0", "x4": "XMIP1"}
    # drain and source in the other order still match; the schematic maps to itself
    swapped = VCO_EXTRACTED.replace("X0 a c sn1 VSS", "X0 sn1 c a VSS")
    assert jitter.vco_instance_names(swapped, VCO_SCHEMATIC)["x0"] == "XMIN1"
    assert jitter.vco_instance_names(VCO_SCHEMATIC, VCO_SCHEMATIC) == {
        "xmip1": "XMIP1", "xmin1": "XMIN1", "xmin2": "XMIN2", "xrn1": "XRN1", "xcb0": "XCB0"}
    real = jitter.SCHEMATIC_VCO.read_text()
    assert all(k == v.lower() for k, v in jitter.vco_instance_names(real, real).items())


@pytest.mark.parametrize("old, new, name", [
    ("X0 a c sn1 VSS", "X0 c a sn1 VSS", "X0"),                       # gate and drain swapped
    ("X1 a c VDD VDD", "X1 a c VDD VSS", "X1"),                       # another bulk
    ("X2 sn1 se1 VSS", "X2 sn1 VSS se1", "X2"),                       # body and an end swapped
    ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m4_2", "X3"),   # unknown model
    ("X4 VDD c a VDD sky130_fd_pr__pfet_01v8", "X4 VDD c a VDD sky130_fd_pr__nfet_01v8", "X4"),
    ("Cw1 a sn1", "R1 a sn1", "R1"),                                  # not a device nor a C
])
def test_vco_names_refuse_a_device_without_its_schematic_instance(old, new, name):
    assert VCO_EXTRACTED.count(old) == 1
    with pytest.raises(jitter.spicerun.BenchError, match=rf"\b{name}\b"):
        jitter.vco_instance_names(VCO_EXTRACTED.replace(old, new), VCO_SCHEMATIC)


def test_vco_names_refuse_two_schematic_instances_of_one_device():
    twice = VCO_SCHEMATIC.replace(".ends", "XMIN9 sn1 C A VSS sky130_fd_pr__nfet_01v8\n.ends")
    with pytest.raises(jitter.spicerun.BenchError, match=r"X0 matches 2 .*XMIN1, XMIN9"):
        jitter.vco_instance_names(VCO_EXTRACTED, twice)


def test_ring_phase_noise_groups_the_fingers_by_schematic_name():
    freq = np.geomspace(1e4, 3e9, 10)
    df = np.array([1e5, 1e6])
    g, i_n = 2e13, 1e-11                                            # rad/C, A/rtHz
    devs = [f"onoise.m.xvco.x{k}.msky130_fd_pr__pfet_01v8" for k in (1, 4)]
    amp = {n: {d: np.full((jitter.FREEZE_PHASES, freq.size), i_n if n == "A" else 0.0)
               for d in devs} for n in jitter.RING_NODES}
    ring = {"noise": {"freq": freq, "devices": devs, "amp": amp, "transfer": {}},
            "f_ring": 1e9, "g_grid": {n: np.full(jitter.FREEZE_PHASES, g)
                                      for n in jitter.RING_NODES}}
    names = jitter.vco_instance_names(VCO_EXTRACTED, VCO_SCHEMATIC)
    out = jitter.ring_phase_noise(ring, df, names)
    assert list(out) == ["vco xmip"]                                # both fingers, one group
    one = g ** 2 * i_n ** 2 / (8 * math.pi ** 2 * df ** 2)          # a constant g: the dc term
    assert np.allclose(out["vco xmip"], 2 * one, rtol=1e-6)
    with pytest.raises(jitter.spicerun.BenchError, match="x4"):
        jitter.ring_phase_noise(ring, df, {"x1": "XMIP1"})
