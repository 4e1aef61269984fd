"""Tests of the model's detector and pump over the whole period (model/tb_beat.sv around
pll_pfd_model and pll_params::cp_charge; blocks.model_beats runs it for the pumpsweep bench).

Known answers computed here by hand: the ideal tri-state detector's offsets at a steady frequency
error of +-10 % (REF and FB as pumpdeck.beat_deck gives them), looked up in synthetic tables whose
charge takes the wrong sign beyond a known FB lead (as the first drawing's detector did), and
tables of different spans at three control voltages (the model bench writes five over +-3 ns and
three over the whole period), so that the look-up must pick the tables that span each offset.
"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

NS, FC = 1e-9, 1e-15
# at 0.3 V: the charge is d x 1 fC/ns, but +10 fC (the wrong sign) with FB leading by 5 ns or more
WIDE_D = np.array([-19.5, -5, -4, 0, 19.5]) * NS
WIDE_Q = np.array([10, 10, -4, 0, 19.5]) * FC
# at 0.6 V only +-3 ns, and a charge no whole-period table has: a look-up that takes it beyond
# +-3 ns (clamped), or takes the 0.3 / 0.9 V tables inside it, is off
NARROW_D = np.array([-3, 3]) * NS
NARROW_Q = np.array([-30, 30]) * FC


def tables():
    return {0.3: (WIDE_D, WIDE_Q), 0.6: (NARROW_D, NARROW_Q), 0.9: (WIDE_D, 2 * WIDE_Q)}


def q_by_hand(vc, d):
    """cp_charge's rule written out: d clamped to the widest span, then the tables that span it
    interpolated in vc."""
    d = min(max(d, -19.5 * NS), 19.5 * NS)
    spans = {v: (dd, qq) for v, (dd, qq) in tables().items() if dd[0] <= d <= dd[-1]}
    vs = sorted(spans)
    vals = [np.interp(d, *spans[v]) for v in vs]
    return float(np.interp(vc, vs, vals))


def offsets_by_hand(e):
    """The ideal detector's offsets over one steady beat (10 reference cycles at +-10 %), as its
    pairs of edges end inside the beat's window: REF at k T, FB at s + j T / (1 + e)."""
    t = 20 * NS
    if e == 0.1:        # FB fast: FB leads, FB_k pairs with REF_k, d = -T/22 - k (T - T/1.1)
        return [-t / 22 - k * (t - t / 1.1) for k in range(1, 11)]
    if e == -0.1:       # FB slow: REF_k with FB_k, d = T/18 + k (T/0.9 - T), k = 1..8, then REF_9
        return [t / 18 + k * (t / 0.9 - t) for k in range(1, 9)] + [t / 18 + 9 * t / 0.9 - 9 * t]
    raise ValueError(e)


@pytest.fixture(scope="module")
def pump_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("beat") / "pump.txt"
    blocks.write_pump_params(path, ["synthetic tables of a detector that loses its down state"],
                             50e6, 1.8, tables())
    return path


def run_beats(tmp_path, pump_file, vc, errors, beats=2):
    env = {"dir": tmp_path}
    return blocks.model_beats(env, pump_file, vc, errors, beats)


def test_offsets_by_hand_are_those_of_a_beat():
    d = offsets_by_hand(0.1)
    assert d[0] == pytest.approx(-2.7273 * NS, abs=1e-13) and d[-1] == pytest.approx(-19.0909 * NS, abs=1e-13)
    d = offsets_by_hand(-0.1)
    assert d[0] == pytest.approx(3.3333 * NS, abs=1e-13) and d[-1] == pytest.approx(21.1111 * NS, abs=1e-13)


def test_beat_mean_known_answer_sign_flip(tmp_path, pump_file):
    out = run_beats(tmp_path, pump_file, 0.3, [0.1, -0.1])
    fast = sum(q_by_hand(0.3, d) for d in offsets_by_hand(0.1))
    slow = sum(q_by_hand(0.3, d) for d in offsets_by_hand(-0.1))
    # FB fast by 10 %: mostly the wrong sign (+10 fC a cycle beyond 5 ns of lead): 80.9 fC a beat
    assert fast == pytest.approx((-4 * 2.7273 / 4 + (-4 + 14 * 0.5455) + 8 * 10) * FC, rel=1e-3)
    assert fast > 0 and slow > 0
    for e, want in ((0.1, fast), (-0.1, slow)):
        assert len(out[e]) == 2
        assert out[e] == pytest.approx([want, want], rel=1e-6)


def test_look_up_takes_the_tables_that_span_the_offset(tmp_path, pump_file):
    # at 0.6 V: inside +-3 ns the 0.6 V table alone, outside it halfway between 0.3 and 0.9 V
    out = run_beats(tmp_path, pump_file, 0.6, [0.1, -0.1], beats=1)
    for e in (0.1, -0.1):
        want = sum(q_by_hand(0.6, d) for d in offsets_by_hand(e))
        assert out[e][0] == pytest.approx(want, rel=1e-6)
    # the first FB-lead offset, -2.73 ns, from the 0.6 V table (-27.3 fC), the rest at 1.5 x 0.3 V's
    assert q_by_hand(0.6, offsets_by_hand(0.1)[0]) == pytest.approx(-27.273 * FC, rel=1e-4)
    assert q_by_hand(0.6, offsets_by_hand(0.1)[5]) == pytest.approx(15 * FC, rel=1e-9)
    # at 0.75 V: between 0.6 and 0.9 inside +-3 ns, between 0.3 and 0.9 outside
    out = run_beats(tmp_path, pump_file, 0.75, [0.1], beats=1)
    want = sum(q_by_hand(0.75, d) for d in offsets_by_hand(0.1))
    assert out[0.1][0] == pytest.approx(want, rel=1e-6)


def test_pump_only_file_and_plusargs_are_checked(tmp_path, pump_file):
    sim = tmp_path / "b.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-s", "tb_beat", "-o", str(sim)] +
                       [str(ROOT / "model" / f) for f in blocks.BEAT_SOURCES],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    good = ["+vc=0.3", "+error=0.1", "+beats=1", f"+out={tmp_path / 'o.txt'}"]

    def run(params, args):
        return subprocess.run(["vvp", "-n", str(sim), f"+params={params}"] + args,
                              cwd=tmp_path, capture_output=True, text=True)

    assert run(pump_file, good).returncode == 0
    text = pathlib.Path(pump_file).read_text()
    for bad in (text + "vco_f 3 1 0.9 1e9\n",                       # not a pump-only record
                text.replace("fref 50000000\n", ""),                 # no reference frequency
                "\n".join(ln for ln in text.splitlines() if not ln.startswith("cp_q")) + "\n"):
        f = tmp_path / "bad.txt"
        f.write_text(bad)
        r = run(f, good)
        assert r.returncode != 0 and "MODEL_ERROR" in r.stdout
    for args in (good[1:], [a for a in good if not a.startswith("+error")], good[:1] + ["+error=0.03"] + good[2:],
                 good[:2] + ["+beats=0"] + good[3:]):
        r = run(pump_file, args)
        assert r.returncode != 0 and "MODEL_ERROR" in r.stdout
