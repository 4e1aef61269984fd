"""Tests of the loop bench's own choices and measures (benches/loop.py): the N and its override, the
band found and the frequency error at the release for each N, the worst N in both orders and
signs, the reference source with its phase step and the release's sources, the deck and its
ammeters, the run's retries, and the measures of the run: the edges from the release, the first
pairing, the window of cycles 75..125, cycle slips, the step's response and its settling, the
model's output reader (the loop sweep's report: tests/test_loop_sweep.py)."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import loop  # noqa: E402
import spicerun  # noqa: E402

LIMITS = {"W": 64, "PULL_MAX": 14, "W_NEAR": 128}        # pll_ctrl_seq's
T = 20e-9


# ------------------------------------------------------------------ the case

def test_given_n(monkeypatch):
    monkeypatch.delenv("SIGNOFF_N", raising=False)
    assert loop.given_n() is None
    monkeypatch.setenv("SIGNOFF_N", "17")
    assert loop.given_n() == 17
    monkeypatch.setenv("SIGNOFF_N", "22.0")
    assert loop.given_n() == 22
    for bad in ("15", "23", "17.5", "x"):
        monkeypatch.setenv("SIGNOFF_N", bad)
        with pytest.raises(spicerun.BenchError):
            loop.given_n()


def ladder(f31=600e6, ratio=1.05):
    """Bands at VPRE: code 31 the slowest, each lower code 5 % faster."""
    return {c: f31 * ratio ** (31 - c) for c in range(32)}


def test_release_points_known_answer():
    f = ladder()
    pts = loop.release_points(f, LIMITS)
    assert sorted(pts) == list(range(16, 23))
    for n, p in pts.items():
        target = n * 50e6
        code = p["band"]
        # the nearer of the slowest code at or above the target and the next, slower one
        above = max(c for c in range(32) if f[c] >= target)
        want = above + 1 if f[above] + f[above + 1] > 2 * target else above
        assert code == want and not p["fails"]
        assert p["error"] == pytest.approx(f[code] / target - 1, rel=1e-12)
        assert abs(p["error"]) <= 0.025 + 1e-12
    # N = 20: 1 GHz; 600 MHz x 1.05^k passes it first at k = 11 (1.026 GHz, code 20), and code 21
    # (0.977 GHz) is nearer: 2.6 % over against 2.3 % under
    assert pts[20]["band"] == 21 and pts[20]["error"] == pytest.approx(600 * 1.05 ** 10 / 1000 - 1)
    assert pts[20]["error"] < 0


def test_release_points_calibration_failures():
    slow = {c: 700e6 for c in range(32)}           # code 0 still below 800 MHz: fails at every N
    assert all(p["fails"] for p in loop.release_points(slow, LIMITS).values())
    fast = ladder(f31=0.99e9)                       # code 31 23.75 % fast for N = 16, 16.5 % for 17
    pts = loop.release_points(fast, LIMITS)
    assert pts[16]["band"] == 31 and pts[16]["fails"] and pts[16]["error"] > 14 / 64
    assert pts[17]["band"] == 31 and not pts[17]["fails"]
    assert pts[22]["band"] == 29 and not pts[22]["fails"]        # 28 +4.1 %, 29 -0.8 %
    for bad in ({c: 1e9 for c in range(31)}, {**ladder(), 5: -1.0}, {**ladder(), 7: "x"}, [1e9] * 32):
        with pytest.raises(ValueError):
            loop.release_points(bad, LIMITS)


def points(errors, fails=()):
    return {n: {"band": 10, "error": e, "fails": n in fails} for n, e in errors.items()}


def test_worst_n_both_orders_and_signs():
    assert loop.worst_n(points({16: 0.013, 20: 0.075, 22: 0.017})) == 20
    assert loop.worst_n(points({22: 0.017, 20: 0.075, 16: 0.013})) == 20
    assert loop.worst_n(points({16: -0.06, 20: 0.05})) == 16          # the magnitude counts
    assert loop.worst_n(points({16: 0.05, 20: -0.06})) == 20
    # a failing N is no release: the largest error among the others
    assert loop.worst_n(points({16: 0.3, 20: 0.05, 21: 0.02}, fails=(16,))) == 20
    with pytest.raises(ValueError):
        loop.worst_n(points({16: 0.3}, fails=(16,)))
    with pytest.raises(ValueError):
        loop.worst_n(points({16: float("nan"), 17: 0.01}))


# ------------------------------------------------------------------ sources

def evaluate(expr, t):
    fns = {"sin": np.sin, "floor": np.floor, "max": np.maximum, "min": np.minimum, "time": t}
    return eval(expr, {"__builtins__": {}}, fns)


def test_step_expression_edge():
    t = np.arange(0, 20e-9, 1e-12)
    v = evaluate(loop.step_expression(1.8, 0.0, 10.15e-9), t)
    assert v[t < 10.075e-9 - 1e-12].min() == 1.8 and v[t > 10.225e-9 + 1e-12].max() == 0.0
    falls = loop.pllmeas.crossings(t, v, 0.9, "fall")
    assert falls == pytest.approx([10.15e-9], abs=1e-13) and loop.pllmeas.crossings(t, v, 0.9).size == 0
    moving = t[(v > 1e-9) & (v < 1.8 - 1e-9)]
    assert moving[-1] - moving[0] == pytest.approx(150e-12, abs=3e-12)   # on a 1 ps grid
    up = evaluate(loop.step_expression(0.0, 1.71, 3e-9), t)
    assert up[0] == 0.0 and up[-1] == pytest.approx(1.71)
    assert loop.pllmeas.crossings(t, up, 0.855, "rise") == pytest.approx([3e-9], abs=1e-13)


def test_pulse_expression():
    t = np.arange(0, 80e-9, 1e-12)
    v = evaluate(loop.pulse_expression(1.8, 20.15e-9, 60.15e-9), t)
    assert loop.pllmeas.crossings(t, v, 0.9, "rise") == pytest.approx([20.15e-9], abs=1e-13)
    assert loop.pllmeas.crossings(t, v, 0.9, "fall") == pytest.approx([60.15e-9], abs=1e-13)
    assert v[0] == 0.0 and v[-1] == 0.0 and v[(t > 21e-9) & (t < 59e-9)].min() == pytest.approx(1.8)
    with pytest.raises(ValueError):
        loop.pulse_expression(1.8, 20e-9, 20.1e-9)


def test_reference_source_edges_and_phase_step():
    t = np.arange(0, 190e-9, 1e-12)
    start, step_at = 20e-9, 20e-9 + 5 * T + 0.7 * T      # the step after the sixth edge
    v = evaluate(loop.ref_expression(1.8, start, step_at, 2e-9), t)
    assert v[t < start - 76e-12].max() == 0.0                   # silent before its first edge
    rises = loop.pllmeas.crossings(t, v, 0.9, "rise")
    falls = loop.pllmeas.crossings(t, v, 0.9, "fall")
    want = loop.ref_edges(start, 9, step_at, 2e-9)
    assert want == pytest.approx([20e-9, 40e-9, 60e-9, 80e-9, 100e-9, 120e-9, 138e-9, 158e-9, 178e-9])
    assert rises == pytest.approx(want, abs=1e-13)
    # high for half a period each; the period around the step 2 ns short: the reference leads
    assert falls == pytest.approx(want + 10e-9, abs=1e-13)
    assert np.diff(rises) == pytest.approx([T] * 5 + [T - 2e-9] + [T] * 2, abs=1e-13)
    edge = (t > 138e-9 - 0.2e-9) & (t < 138e-9 + 0.2e-9)
    moving = t[edge][(v[edge] > 1e-9) & (v[edge] < 1.8 - 1e-9)]
    assert moving[-1] - moving[0] == pytest.approx(150e-12, abs=2e-12)   # 150 ps rail to rail
    assert np.max(np.abs(np.diff(v))) < 1.8 * np.pi / 2 / 150 * 1.01    # no jump anywhere
    # no step: a plain clock
    plain = evaluate(loop.ref_expression(1.8, start), t)
    assert loop.pllmeas.crossings(t, plain, 0.9, "rise") == pytest.approx(start + T * np.arange(9),
                                                                          abs=1e-13)
    assert loop.ref_edges(start, 9) == pytest.approx(start + T * np.arange(9))
    # the step must fall where the clock is low, its ramp and shift included
    for bad in (start + 5 * T + 0.3 * T, start + 5 * T + 0.95 * T, start - T):
        with pytest.raises(ValueError):
            loop.ref_expression(1.8, start, bad, 2e-9)


def test_release_controls_switch_only_the_changed_trim_lines():
    lines = loop.release_controls(1.8, 6, 60.15e-9, 100.15e-9).splitlines()
    # code 0 has TN = 1 1 1; code 6 has TN = 0 0 1: TN2 and TN1 fall, TN0 stays tied high
    assert lines[0].startswith("BPRE pres 0 V=(1.8+(-1.8)*") and "1.001500000000e-07" in lines[0]
    assert lines[1] == "RPRE pres pre 1k"
    assert lines[3] == "RHOLD holds hold 1k"
    # the lines that fall take their 1 kohm from PRE's source, which falls at the release
    assert [ln.split()[0] for ln in lines] == ["BPRE", "RPRE", "BHOLD", "RHOLD", "RTN2", "RTN1",
                                               "VTN0"]
    assert "VTN0 tn0 0 1.8" in lines and "RTN1 pres tn1 1k" in lines and "RTN2 pres tn2 1k" in lines
    t = np.array([0.0, 59e-9, 61e-9, 99e-9, 101e-9])
    hold = lines[2].split("V=", 1)[1]
    assert evaluate(hold, t) == pytest.approx([0.0, 0.0, 1.8, 1.8, 0.0])
    pre = lines[0].split("V=", 1)[1]
    assert evaluate(pre, t) == pytest.approx([1.8, 1.8, 1.8, 1.8, 0.0])
    same = loop.release_controls(1.8, 0, 6e-8, 1e-7).splitlines()
    assert [ln.split()[0] for ln in same] == ["BPRE", "RPRE", "BHOLD", "RHOLD", "VTN2", "VTN1", "VTN0"]
    assert loop.release_controls(1.8, 7, 6e-8, 1e-7).count("RTN") == 3
    assert loop.release_controls(1.8, 7, 6e-8, 1e-7).count("pres tn") == 3
    with pytest.raises(ValueError):
        loop.release_controls(1.8, 8, 6e-8, 1e-7)


# ------------------------------------------------------------------ the deck

PORTS = ("REF EN PRE B4 B3 B2 B1 B0 P4 P3 P2 P1 P0 FB OUTP OUTN TN2 TN1 TN0 HOLD PSTEP "
         "D6 D5 D4 D3 D2 D1 D0 EARLY VDD VSS").split()


def test_core_line_from_the_ports():
    # the DTC's code tied low (integer mode, code 0), EARLY into its load
    assert loop.core_line(PORTS) == ("Xcore ref en pre b4 b3 b2 b1 b0 p4 p3 p2 p1 p0 fb outp outn tn2 "
                                     "tn1 tn0 hold pstep 0 0 0 0 0 0 0 early vdd 0 pll_core")
    # the cell's order is followed, whatever it is
    moved = PORTS[:19] + PORTS[21:29] + ["VDD", "PSTEP", "HOLD", "VSS"]
    assert loop.core_line(moved).endswith("tn0 0 0 0 0 0 0 0 early vdd pstep hold 0 pll_core")
    for bad in ([p for p in PORTS if p != "HOLD"], [p for p in PORTS if p != "PSTEP"],
                [p for p in PORTS if p != "EARLY"], [p for p in PORTS if p != "D3"],
                PORTS + ["XTRA"], PORTS + ["HOLD"]):
        with pytest.raises(spicerun.BenchError):
            loop.core_line(bad)


def test_core_deck_saves_what_it_writes(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "metered_core", lambda env: (tmp_path / "core.spice", PORTS))
    controls = loop.release_controls(1.8, 5, 60.15e-9, 100.15e-9)
    deck = loop.core_deck({"header": "h", "netlist": "n", "vdd": 1.8, "dir": tmp_path}, "t", 13, 19,
                          "0", controls, ".ic v(xcore.vctrl)=0.9", 1e-6, "s.txt", loop.MAX_STEPS[0])
    lines = deck.splitlines()
    saved = [line for line in lines if line.startswith("save ")]
    assert saved == ["save " + " ".join(loop.SAVED)]
    assert "tran 5p 1.000000e-06 0 20p\n" in deck and "uic" not in deck
    assert "VEN en 0 1.8\n" in deck and ".ic v(xcore.vctrl)=0.9" in lines
    assert deck.index("save ") < deck.index("tran 5p") < deck.index("rusage") < deck.index("wrdata s.txt")
    # band 13 = 01101 and N = 19 (P4..P0 = 10011)
    assert [ln for ln in lines if ln.startswith("VB")] == ["VB4 b4 0 0.0", "VB3 b3 0 1.8",
                                                           "VB2 b2 0 1.8", "VB1 b1 0 0.0",
                                                           "VB0 b0 0 1.8"]
    assert [ln for ln in lines if ln.startswith("VP")] == ["VP4 p4 0 1.8", "VP3 p3 0 0.0",
                                                           "VP2 p2 0 0.0", "VP1 p1 0 1.8",
                                                           "VP0 p0 0 1.8"]
    assert loop.core_line(PORTS) in lines and "RHOLD holds hold 1k" in lines
    # the preset step is tied low, by a source of its own, ahead of the instance
    assert "VSTEP pstep 0 0" in lines
    assert lines.index("VSTEP pstep 0 0") < lines.index(loop.core_line(PORTS))


def test_metered_core(tmp_path):
    """Each block's VDD pin on its own node behind a 0 V source; the rest of pll_core unchanged."""
    path, ports = loop.metered_core({"dir": tmp_path})
    text = path.read_text()
    src = (loop.spicerun.ROOT / "analog" / "pll_core.spice").read_text()
    head = next(l for l in src.splitlines() if l.lower().startswith(".subckt pll_core"))
    assert ports == head.split()[2:] and ports[0] == "REF" and ports[-2:] == ["VDD", "VSS"]
    for inst in loop.METERED:
        assert f"Vm_{inst} VDD VDD_{inst} 0" in text
        line = next(l for l in text.splitlines() if l.lower().startswith(inst + " "))
        assert "VDD" not in line.split()[1:-1] and f"VDD_{inst}" in line.split()
    # the lines that do not touch VDD are the source's
    keep = [l for l in src.splitlines() if " VDD " not in f" {l} "]
    assert all(l in text.splitlines() for l in keep)
    assert text.count("Vm_") == len(loop.METERED)


def test_metered_core_refuses_an_unmetered_block(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "METERED", ("xdtc", "xpden", "xpfdcp", "xvco", "xdiv", "xbias"))
    with pytest.raises(loop.spicerun.BenchError):
        loop.metered_core({"dir": tmp_path})
    monkeypatch.setattr(loop, "METERED", ("xdtc", "xpden", "xpfdcp", "xvco", "xdiv", "xbias", "xbuf", "xnone"))
    with pytest.raises(loop.spicerun.BenchError):
        loop.metered_core({"dir": tmp_path})


def test_rusage_lines():
    text = ("Transient timepoints = 178012\nRejected timepoints = 3\nTransient iterations = 730000\n"
            "Transient analysis time = 812.5\nTransient load time = 640.25\n")
    assert loop.rusage(text) == {"tranpoints": 178012, "rejected": 3, "traniter": 730000,
                                 "trantime_s": 812.5, "loadtime_s": 640.25}
    assert loop.rusage("no figures\n") == {}


# ------------------------------------------------------------------ measures of the run

def clock(t0, count, period=T):
    return t0 + period * np.arange(count)


def test_release_edges():
    ref = clock(20e-9, 200)
    edges = loop.release_edges(ref, 60.01e-9, 176)
    assert edges[0] == pytest.approx(60e-9) and edges.size == 176
    with pytest.raises(spicerun.BenchError):               # no edge within 150 ps of the release
        loop.release_edges(ref, 60.2e-9, 176)
    with pytest.raises(spicerun.BenchError):               # the run ends early
        loop.release_edges(ref[:150], 60e-9, 176)
    with pytest.raises(spicerun.BenchError):
        loop.release_edges([], 60e-9, 176)


def test_first_pairing_in_phase_and_late_and_early():
    edges = clock(60e-9, 10)
    # the divider held, then restarted: its first edge 1.1 ns before edge 1 (the oscillator fast)
    fb = np.concatenate([[41e-9], edges[1:] - 1.1e-9])
    t, k, e = loop.first_pairing(edges, fb)
    assert (t, k) == (pytest.approx(78.9e-9), 1) and e == pytest.approx(-1.1e-9)
    # FB after REF: positive
    t, k, e = loop.first_pairing(edges, np.concatenate([[41e-9], edges[1:] + 0.3e-9]))
    assert k == 1 and e == pytest.approx(0.3e-9)
    # a divider that was not held: its edge 4 ns after the release pairs with edge 0
    t, k, e = loop.first_pairing(edges, edges + 4e-9)
    assert (k, e) == (0, pytest.approx(4e-9))
    # 12 ns after: nearer edge 1 (8 ns before it)
    assert loop.first_pairing(edges, edges + 12e-9)[1:] == (1, pytest.approx(-8e-9))
    with pytest.raises(ValueError):                           # no FB edge after the release
        loop.first_pairing(edges, [41e-9, 50e-9])
    with pytest.raises(ValueError):                           # past the edges given
        loop.first_pairing(edges[:3], [edges[2] + 15e-9])
    with pytest.raises(ValueError):                           # garbled
        loop.first_pairing(edges, [np.nan])
    with pytest.raises(ValueError):
        loop.first_pairing(edges, [80e-9, 79e-9])


def test_count_between():
    x = [1.0, 2.0, 3.0, 4.0]
    assert loop.count_between(x, 1.0, 3.0) == 2 and loop.count_between(x, 0.0, 0.5) == 0


def test_cycle_slips():
    e = np.array([9e-9, 9.6e-9, -9.8e-9, -9.0e-9, -8e-9])        # FB falls back through +-T/2
    assert loop.cycle_slips(e) == 1
    assert loop.cycle_slips(e[::-1]) == 1
    assert loop.cycle_slips(np.linspace(-5e-9, 5e-9, 20)) == 0
    assert loop.cycle_slips([9.9e-9, -9.9e-9, 9.9e-9]) == 2
    with pytest.raises(ValueError):
        loop.cycle_slips([1e-9])
    with pytest.raises(ValueError):
        loop.cycle_slips([1e-9, np.nan])


def window_case():
    """Errors at edges 1..125: a pull-in to cycle 60, then -30 ps flat with one 6 ps excursion."""
    times = clock(80e-9, 125)                                   # edges 1..125 of a release at 60 ns
    e = np.concatenate([np.linspace(5e-9, 0, 60), np.full(65, -30e-12)])
    e[99] = -36e-12                                             # edge 100
    return times, e


def test_window_errors_are_cycles_75_to_125():
    e = np.arange(1, 131) * 1e-12                               # edge k's error k ps
    w = loop.window_errors(e)
    assert w.size == 50 and w[0] == pytest.approx(76e-12) and w[-1] == pytest.approx(125e-12)
    assert loop.window_errors(e, (5, 15)) == pytest.approx(np.arange(6, 16) * 1e-12)
    with pytest.raises(ValueError):
        loop.window_errors(e[:124])


def test_judge_over_the_window():
    times, e = window_case()
    locked, spread, mean, when = loop.judge(times, e, 60e-9)
    assert locked == 1 and spread == pytest.approx(6e-12, abs=1e-18)
    assert mean == pytest.approx(-30.12e-12, abs=1e-17)
    # the last edge outside the mean +- 10 ps is edge 60 (its error 0, 30 ps from the mean)
    assert when == pytest.approx(60 * T)
    e2 = e.copy()
    e2[110] = -60e-12                                           # a 30 ps excursion at edge 111
    locked, spread, _, when = loop.judge(times, e2, 60e-9)
    assert locked == 0 and spread == pytest.approx(30e-12, abs=1e-18)
    assert when == pytest.approx(111 * T)
    # excursions outside the window are not read: edge 75 (cycle 74..75) and after edge 125
    e3 = np.concatenate([e, np.full(50, 1e-9)])
    e3[74] = -60e-12
    t3 = clock(80e-9, 175)
    assert loop.judge(t3, e3, 60e-9)[:2] == (1, pytest.approx(6e-12, abs=1e-18))
    e3[75] = -60e-12                                            # edge 76: inside
    assert loop.judge(t3, e3, 60e-9)[0] == 0
    with pytest.raises(ValueError):
        loop.judge(times[:100], e[:100], 60e-9)
    with pytest.raises(ValueError):
        loop.judge(times, e[:-1], 60e-9)


def test_settle_to_the_locked_error():
    t = clock(0.0, 50)
    e = -30e-12 + 2e-9 * np.exp(-np.arange(50) / 5.0)
    # 2 ns e^-k/5 drops under 5 ps after k = 5 ln 400 = 29.96: the last edge outside is k = 29
    assert loop.settle_to(t, e, -30e-12, 10e-12, 0.0) == pytest.approx(29 * T)
    assert loop.settle_to(t, np.full(50, -30e-12), -30e-12, 10e-12, 0.0) == 0.0
    # a different final value: never inside
    assert loop.settle_to(t, e, 0.0, 10e-12, 0.0) == pytest.approx(49 * T)
    with pytest.raises(ValueError):
        loop.settle_to(t, e[:-1], 0.0, 10e-12, 0.0)
    with pytest.raises(ValueError):
        loop.settle_to(t, e, 0.0, 0.0, 0.0)


def test_step_response_needs_an_fb_edge_at_every_edge():
    ref = clock(2.5e-6, 50)
    fb = ref + 2e-9 * np.exp(-np.arange(50) / 8.0)
    times, e = loop.step_response(ref, fb)
    assert times == pytest.approx(ref) and e[0] == pytest.approx(2e-9) and e[-1] > 0
    # swapped edges (FB before REF) give the sign
    assert loop.step_response(ref, ref - 1e-9)[1] == pytest.approx(np.full(50, -1e-9))
    with pytest.raises(ValueError):                             # the last FB edge missing
        loop.step_response(ref, fb[:-1])
    with pytest.raises(ValueError):                             # a slip in the middle
        loop.step_response(ref, np.delete(fb, 20))
    with pytest.raises(ValueError):
        loop.step_response(ref, np.full(50, np.nan))


def test_same_edges():
    edges = clock(80e-9, 10)
    loop.same_edges(edges + 3e-12, edges, "step")
    for bad in (edges + 6e-12, edges[:-1]):
        with pytest.raises(ValueError):
            loop.same_edges(bad, edges, "step")


def test_parse_model_edges():
    out = ("0 1.000000000000000e-09 1.5e-09 5.0e-10\n1 2.1e-08 nan nan\n"
           "2 4.1e-08 4.15e-08 5.0e-10\n")
    r, b = loop.parse_model_edges(out, "1.5e-09\n2.2e-08\n4.15e-08\n")
    assert r == pytest.approx([1e-9, 21e-9, 41e-9]) and b == pytest.approx([1.5e-9, 22e-9, 41.5e-9])
    for o, f in ((out, ""), ("", "1e-9\n"), ("0 1e-9 x\n", "1e-9\n"), ("1 1e-9 1e-9 0\n", "1e-9\n"),
                 (out, "2e-9\n1e-9\n"), (out, "1e-9 nan\n"), ("0 1e-9 1e-9 0\n1 5e-10 nan nan\n", "1e-9\n")):
        with pytest.raises(ValueError):
            loop.parse_model_edges(o, f)


def test_release_model_start():
    # the divider's first FB edge from the operating point sets the model oscillator's phase
    assert loop.release_model_start([26.46e-9, 71.3e-9], 0.3e-9) == (loop.T_START, 26.46e-9)
    with pytest.raises(ValueError):                 # within the divider's delay of the start
        loop.release_model_start([0.25e-9, 20e-9], 0.3e-9)
    with pytest.raises(ValueError):                 # no FB edge
        loop.release_model_start([], 0.3e-9)
    with pytest.raises(ValueError):
        loop.release_model_start([np.nan], 0.3e-9)


def test_output_window_holds_the_first_rising_edge_whole():
    """A window whose start falls partway up a rising edge of the output: the record is taken from
    the fall before it, and the edges read as the full record's; an output with no fall in the
    3 ns before the window is an error."""
    period, per = 1e-9, 500
    t = np.arange(60 * per + 1) * period / per
    x = (t / period - 0.13) % 1.0 * period
    up = np.clip(x / 60e-12, 0, 1)
    down = np.clip((x - 30e-12 - 0.5 * period + 45e-12) / 90e-12, 0, 1)
    d = 0.6 * (up - down - 0.5)
    vp, vn = 1.2 + d / 2, 1.2 - d / 2
    whole = loop.pllmeas.output_levels(t, vp, vn)
    t_a = 10 * period + 0.13e-9 + 20e-12 + 3e-9       # 20 ps up a rising edge, 3 ns after it
    with pytest.raises(ValueError):                   # the plain record from 3 ns before: refused
        sel = t >= t_a - 3e-9
        loop.pllmeas.output_levels(t[sel], vp[sel], vn[sel])
    got = loop.output_window(t, vp, vn, t_a, 50 * period)
    assert got["rise"] == pytest.approx(whole["rise"], rel=1e-3)
    assert got["rise"] == pytest.approx(0.6 * 60e-12, rel=1e-2)
    assert got["fall"] == pytest.approx(0.6 * 90e-12, rel=1e-2)
    with pytest.raises(ValueError):
        loop.output_window(t, np.full(t.size, 1.5), np.full(t.size, 0.9), t_a, 50 * period)


def test_dtc_delay_from_the_waves():
    """The DTC's delay at a constant code: DREF's rise after each reference edge, its median and
    its spread (the caller judges the spread in lock); a missing DREF edge raises."""
    vdd, per = 1.8, loop.PERIOD
    edges = 5e-9 + np.arange(5) * per
    t = np.arange(0, edges[-1] + per, 2e-12)

    def wave(rises):
        v = np.zeros_like(t)
        for r in rises:
            v += vdd * (np.clip((t - r + 50e-12) / 100e-12, 0, 1)
                        - np.clip((t - r - per / 2 + 50e-12) / 100e-12, 0, 1))
        return v
    median, spread = loop.dtc_delay(t, wave(edges + 765e-12), vdd, edges)
    assert median == pytest.approx(765e-12, abs=0.05e-12) and spread == pytest.approx(0, abs=0.05e-12)
    with pytest.raises(ValueError):
        loop.dtc_delay(t, wave(edges[:-1] + 765e-12), vdd, edges)
    # delays 765, 767, ..., 773 ps: the median 769, the spread 8 (in either order of the edges)
    for ramp in (np.arange(5), np.arange(5)[::-1]):
        median, spread = loop.dtc_delay(t, wave(edges + 765e-12 + ramp * 2e-12), vdd, edges)
        assert median == pytest.approx(769e-12, abs=0.05e-12)
        assert spread == pytest.approx(8e-12, abs=0.05e-12)
    # DREF before REF (a swapped pair) is no delay: the next DREF edge is a period away
    with pytest.raises(ValueError):
        loop.dtc_delay(t, wave(edges - 765e-12), vdd, edges)


# ------------------------------------------------------------------ the divider's register at the start

def test_register_ic_puts_the_word():
    """The deck's .ic puts pll_div's P register at the word of N (q4..q0 = P4..P0, rs the
    complement), on the cell's own netlist, for every integer N."""
    for n in range(16, 23):
        terms = dict(t.split("=") for t in loop.register_ic(n, 1.8))
        bits = [(n >> b) & 1 for b in (4, 3, 2, 1, 0)]
        for i, bit in zip((4, 3, 2, 1, 0), bits):
            assert float(terms[f"v(xcore.xdiv.q{i})"]) == pytest.approx(1.8 * bit)
            assert float(terms[f"v(xcore.xdiv.rs{i})"]) == pytest.approx(1.8 * (1 - bit))


def test_register_ic_refuses_a_renamed_register():
    """A netlist without the slave latch's inverter rs4 -> q4 is refused, not initialised by name."""
    text = (loop.spicerun.ROOT / "analog" / "pll_div.spice").read_text()
    renamed = text.replace(" q4 rs4 ", " q4x rs4 ")
    assert renamed != text
    with pytest.raises(spicerun.BenchError):
        loop.register_ic(16, 1.8, renamed)
