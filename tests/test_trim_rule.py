"""Tests of the trim rule's derivation (scripts/trim_rule.py) and of the benches' run of the logic's
rule in Icarus (benches/blocks/modelfile.py, rule_trims)."""

import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import trim_rule  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")


# ------------------------------------------------------------------ K0

def tuning(k0, scale=2e10, vcs=(0.3, 0.6, 0.9, 1.2, 1.5), bands=range(4, 12)):
    """Bands whose frequency is exactly scale x v / (k0 + b): 1 / f linear in b."""
    return {b: (np.array(vcs), np.array([scale * v / (k0 + b) for v in vcs])) for b in bands}


def test_k0_from_tuning_points():
    vals = trim_rule.k0_values(tuning(17.0))
    assert [v for v, _ in vals] == [0.3, 0.6, 0.9, 1.2, 1.5]
    assert all(k == pytest.approx(17.0, rel=1e-9) for _, k in vals)
    # a band's curve that spans only part of the range does not count where it has no points
    vco = tuning(9.0)
    vco[30] = (np.array([0.9, 1.5]), np.array([1e9, 1.2e9]))
    assert [v for v, _ in trim_rule.k0_values(vco)] == [0.3, 0.6, 0.9, 1.2, 1.5]


def test_k0_median_and_bounds():
    runs = [{"name": "a", "vco": tuning(12.0)}, {"name": "b", "vco": tuning(20.0)},
            {"name": "c", "vco": tuning(21.0)}]
    k0, vals = trim_rule.derive_k0(runs)
    assert k0 == 20 and len(vals) == 15                    # the median, not the mean (17.7)
    with pytest.raises(ValueError):                        # too few bands anywhere
        trim_rule.derive_k0([{"name": "a", "vco": tuning(12.0, bands=range(2))}])
    with pytest.raises(ValueError):                        # outside 0..60
        trim_rule.derive_k0([{"name": "a", "vco": tuning(75.0)}])
    with pytest.raises(ValueError):                        # 1 / f falls with the band
        trim_rule.k0_values({b: (np.array([0.9]), np.array([1e9 + 1e8 * b])) for b in range(5)})


# ------------------------------------------------------------------ codes and thresholds

def test_assign_codes_minimax_then_least_squares():
    # each group a list of its points' ideal code (as a float): the error is |code - ideal|
    groups = [[6.6], [6.0], [4.9, 5.2], [2.1], [1.0]]
    codes, worst = trim_rule.assign_codes(groups, lambda p, k: abs(k - p))
    assert codes == [7, 6, 5, 2, 1]
    assert worst == pytest.approx(0.4)                    # 6.6 -> 7 (and 4.9, 5.2 -> 5: 0.2)
    # the codes may not rise with X: an ideal that rises must share a code with its neighbour
    codes, worst = trim_rule.assign_codes([[2.0], [4.0]], lambda p, k: abs(k - p))
    assert codes == [3, 3] and worst == pytest.approx(1.0)
    # and in the other order the same groups need no compromise
    codes, worst = trim_rule.assign_codes([[4.0], [2.0]], lambda p, k: abs(k - p))
    assert codes == [4, 2] and worst == 0.0
    with pytest.raises(ValueError):
        trim_rule.assign_codes([], lambda p, k: 0.0)


def point(fc, pm, search=False):
    """A lock point with the crossovers fc (Hz) and phase margins pm (deg) of its eight codes."""
    return {"fc": list(fc), "pm": list(pm), "search": search}


def test_stage_errors_known_answers():
    # code 0: on target; 1: 2.7 MHz (inside every-point's 1.4..2.9, over the search's 2.5);
    # 2: 4.2 MHz (over the row's 3.8 guard and the aims); 3: 1.2 MHz (under both aims, inside the
    # row's 1.05); 4: 50 deg (5 under the aim); 5: 45.5 deg (0.5 under the row's 46 guard)
    fc = [2e6, 2.7e6, 4.2e6, 1.2e6, 2e6, 2e6, 2e6, 2e6]
    pm = [60.0, 60.0, 60.0, 60.0, 50.0, 45.5, 60.0, 60.0]
    s, o = point(fc, pm, True), point(fc, pm, False)
    ln = math.log
    assert [trim_rule.row_error(s, k) for k in range(6)] == pytest.approx(
        [0, 0, ln(4.2 / 3.8), 0, 0, 0.5])
    assert [trim_rule.search_error(s, k) for k in range(6)] == pytest.approx(
        [0, ln(2.7 / 2.5), ln(4.2 / 2.5), ln(1.6 / 1.2), 0, 0])
    assert [trim_rule.search_error(o, k) for k in range(6)] == [0.0] * 6   # not a search point
    w = math.log(1.4) / 10
    assert trim_rule.W_PM == pytest.approx(w)
    assert [trim_rule.aim_error(o, k) for k in range(6)] == pytest.approx(
        [0, 0, ln(4.2 / 2.9), ln(1.4 / 1.2), 5 * w, 9.5 * w])
    # the final error: 100 x rows + 10 x aims + the target's ln, 16 times that at a search's item
    assert trim_rule.W_SEARCH == 16.0
    assert trim_rule.error(s, 2) == pytest.approx(
        16 * (100 * ln(4.2 / 3.8) + 10 * (ln(4.2 / 2.5) + ln(4.2 / 2.9)) + ln(2.1)))
    assert trim_rule.error(o, 2) == pytest.approx(
        100 * ln(4.2 / 3.8) + 10 * ln(4.2 / 2.9) + ln(2.1))
    assert trim_rule.error(s, 0) == 0.0 and trim_rule.error(o, 0) == 0.0
    assert trim_rule.error(s, 1) == pytest.approx(16 * (10 * ln(2.7 / 2.5) + ln(1.35)))
    assert trim_rule.error(o, 1) == pytest.approx(ln(1.35))
    # a factor 2 either way is caught (under 1.05 and over 3.8 MHz): both sides count
    assert trim_rule.row_error(point([1e6] * 8, [60] * 8), 0) == pytest.approx(ln(1.05))
    assert trim_rule.row_error(point([4e6] * 8, [60] * 8), 0) == pytest.approx(ln(4 / 3.8))


def test_stage_errors_refuse_garbled_points():
    for fc, pm, search in ((math.nan, 60.0, False), (-2e6, 60.0, False), (0.0, 60.0, False),
                           (2e6, math.nan, False), (2e6, None, False), (2e6, 60.0, "yes")):
        p = point([fc] * 8, [pm] * 8, search)
        with pytest.raises((ValueError, TypeError)):
            trim_rule.error(p, 0)
    with pytest.raises(KeyError):                          # no search flag
        trim_rule.search_error({"fc": [2e6] * 8, "pm": [60.0] * 8}, 0)


def test_assign_staged_holds_the_stages_in_order():
    # two groups in X order; stage A wants code 3 at both (else 1 a step), stage B wants 5 at the
    # first and 2 at the second; the final least squares prefers high codes
    a = lambda p, k: abs(k - 3) / 1.0
    b = lambda p, k: abs(k - p)
    groups = [[5], [2]]
    codes, worsts = trim_rule.assign_staged(groups, [a, b], lambda p, k: 7 - k)
    assert codes == [3, 3] and worsts == pytest.approx([0.0, 2.0])
    codes, worsts = trim_rule.assign_staged(groups, [b, a], lambda p, k: 7 - k)
    assert codes == [5, 2] and worsts == pytest.approx([0.0, 2.0])
    # an ideal that rises with X (4 then 7) cannot be followed: the least largest error is 2
    # (both at 5 or both at 6, equal sums of squares; the higher code on a tie); in the other
    # order no compromise
    codes, worsts = trim_rule.assign_staged([[4], [7]], [b], b)
    assert codes == [6, 6] and worsts == pytest.approx([2.0])
    codes, worsts = trim_rule.assign_staged([[7], [4]], [b], b)
    assert codes == [7, 4] and worsts == [0.0]
    with pytest.raises(ValueError):
        trim_rule.assign_staged([], [a], a)


def test_rule_code_above_p_max_or_a_count_that_cannot_occur_is_safe():
    # S = 2 X + 30 dcnt - 4 ecnt + 10 |ecnt|
    c = {"K0": 17, "WX": 2, "WD": 30, "WE": -4, "WA": 10,
         "TH": [trim_rule.MIN_TH, 900, 1200, 1500, trim_rule.MAX_TH, trim_rule.MAX_TH,
                trim_rule.MAX_TH], "P_MAX": 6, "SAFE": 5}
    assert trim_rule.score(c, 272, 10, -3) == 544 + 300 + 12 + 30
    assert trim_rule.rule_code(0, 16, c, 10, -3) == 6              # S = 886 < 900
    assert trim_rule.rule_code(0, 16, c, 12, 0) == 5               # S = 544 + 360 = 904
    assert trim_rule.rule_code(31, 22, c, 10, 0) == 3              # S = 2112 + 300 >= 1500
    assert trim_rule.rule_code(12, 22, c, 1, 0) == 4               # S = 1276 + 30 = 1306
    assert trim_rule.rule_code(0, 23, c, 10, 0) == 5 and trim_rule.rule_code(31, 31, c, 10, 0) == 5
    assert trim_rule.rule_code(0, 16, c, 0, 0) == 5 and trim_rule.rule_code(0, 16, c, -4, 0) == 5
    c2 = dict(c, SAFE=2)
    assert trim_rule.rule_code(0, 23, c2, 10, 0) == 2 and trim_rule.rule_code(0, 22, c2, 10, 0) == 5


def test_thresholds_place_each_code_change_halfway():
    xs = [300, 340, 400, 401, 700, 900]
    codes = [7, 7, 5, 5, 1, 0]
    th = trim_rule.thresholds(xs, codes)
    assert th == sorted(th) and len(th) == 7
    assert [trim_rule.rule(x, th) for x in xs] == codes
    assert th == [370, 370, 551, 551, 551, 551, 800]
    assert trim_rule.rule(299, th) == 7 and trim_rule.rule(4000, th) == 0
    assert trim_rule.thresholds([10, 20], [3, 3]) == [trim_rule.MIN_TH] * 4 + [trim_rule.MAX_TH,
                                                        trim_rule.MAX_TH, trim_rule.MAX_TH]
    # negative scores: halfway, rounded up
    assert trim_rule.thresholds([-301, -100], [4, 2]) == [trim_rule.MIN_TH] * 3 + [
        -200, -200, trim_rule.MAX_TH, trim_rule.MAX_TH]
    with pytest.raises(ValueError):                        # codes that rise with X
        trim_rule.thresholds([10, 20], [2, 3])


def test_sv_block_reads_back():
    runs = [{"corner": "ss", "name": "build/x/ss"}, {"corner": "ff", "name": "build/x/ff"}]
    th = [-8000, 320, 340, 360, 500, 700, 900]
    c = {"K0": 17, "WX": 227, "WD": 9000, "WE": -94, "WA": -5500, "TH": th, "P_MAX": 6, "SAFE": 3}
    block = trim_rule.sv_block(c, runs, "schematic, commit abc1234")
    assert block.startswith(trim_rule.BEGIN) and block.endswith(trim_rule.END)
    assert "at ss, ff, schematic, commit abc1234:" in " ".join(block.split())
    assert all(len(line) <= 100 for line in block.splitlines())
    text = "module m;\n" + block + "\nendmodule\n"
    assert trim_rule.file_constants(text) == c
    with pytest.raises(ValueError):                        # no markers
        trim_rule.file_constants("module m; endmodule\n")
    with pytest.raises(ValueError):                        # a threshold missing
        trim_rule.file_constants(text.replace("TH4 = 360", "TH4 = x"))
    with pytest.raises(ValueError):                        # a weight missing
        trim_rule.file_constants(text.replace("WE = -94, ", ""))
    with pytest.raises(ValueError):                        # thresholds out of order
        trim_rule.file_constants(text.replace("TH4 = 360", "TH4 = 330"))
    with pytest.raises(ValueError):                        # no safe code
        trim_rule.file_constants(text.replace("SAFE = 3'd3", "SAFE = 3"))
    with pytest.raises(ValueError):                        # a safe code out of range
        trim_rule.file_constants(text.replace("SAFE = 3'd3", "SAFE = 3'd9"))


def test_the_module_holds_a_block_in_the_scripts_form():
    c = trim_rule.file_constants(trim_rule.RULE.read_text())
    assert 0 <= c["K0"] <= trim_rule.K0_MAX and c["TH"] == sorted(c["TH"]) and len(c["TH"]) == 7
    assert c["P_MAX"] == 6                                 # N = 22, the specification's largest
    assert trim_rule.score_reach(c, c["P_MAX"]) < trim_rule.S_LIMIT   # the score's width holds


# ------------------------------------------------------------------ the search's lock points

def test_search_points_replay_the_logics_search():
    # f = 2e10 x v / (15 + b) at VPRE = 0.9 V: 1.8e10 / (15 + b); N = 16 (800 MHz): band 7 runs
    # 818 MHz, band 8 783 MHz: the nearest is 8 (|+2.3 %| against |-2.2 %|: 783 is nearer)
    vco = tuning(15.0, bands=range(32))
    got = trim_rule.search_points(vco, 0.9, ns=(16, 22))
    f = {b: 1.8e10 / (15 + b) for b in range(32)}
    for n, b in got.items():
        t = n * 50e6
        assert f[b + 1] < t or abs(f[b] - t) <= abs(f[b + 1] - t) or f[b] < t
        assert min(abs(f[b] / t - 1), abs(f.get(b - 1, 1e99) / t - 1)) <= 0.03
    assert got[16] > got[22]                               # a higher N, a faster band
    with pytest.raises(ValueError):                        # a band the search tries is missing
        del vco[16]
        trim_rule.search_points(vco, 0.9, ns=(16,))
    with pytest.raises(ValueError):                        # every band too slow: it fails
        trim_rule.search_points(tuning(15.0, scale=2e9, bands=range(32)), 0.9, ns=(16,))


# ------------------------------------------------------------------ run folders
# ------------------------------------------------------------------ run folders

def write_run(folder, k0, icp, scale=2e10, bands=None, ns=blocks.N_ALL):
    """A model bench run folder: tuning f = scale x v / (k0 + b) for every band, VPRE 0.9 V, and
    synthetic lock points at each N of ns, every one at Kvco / f = 0.4 /V and pump gain icp: at
    the bands given, or (None) at the band the search ends on and its two neighbours."""
    folder.mkdir(parents=True)
    scal = {"fref": 5e7, "vdd": 1.8, "vpre": 0.9, "vpre_lo": 0.6, "r_pre": 2e3, "tau_vpre": 5e-9,
            "vco_start": 5e-10, "div_delay": 1.7e-10, "restart_setup": 3.5e-10}
    lpf = {k: (9.5e3 * (1 + 0.4 * k), 35e-12, 0.45e-12) for k in range(8)}
    cp = {0.9: ([-1e-9, 0.0, 1e-9], [-4e-14, 0.0, 4e-14])}
    blocks.write_params(folder / "model_params.txt", ["corner syn, 1.8 V, 25 C"], scal,
                        {b: tuple(x.tolist() for x in c)
                         for b, c in tuning(k0, scale=scale, bands=range(32)).items()}, cp, lpf)
    rows = ["band,n,vlock_v,kvco_hz_per_v,icp_a,trim,bw_hz,pm_deg"]
    vco = blocks.read_params((folder / "model_params.txt").read_text())[1]
    near = trim_rule.search_points(vco, 0.9, ns)
    for n in ns:
        for b in (bands if bands is not None else
                  [c for c in (near[n] - 1, near[n], near[n] + 1) if 0 <= c <= 31]):
            rows.append(f"{b},{n},0.9,{0.4 * n * 5e7:.6e},{icp:.6e},4,2e6,60")
    (folder / "lockpoints.csv").write_text("\n".join(rows) + "\n")


def test_derive_gives_low_codes_to_the_strong_corner(tmp_path):
    # the fast corner's bands are higher for the same N (more capacitance for the same frequency:
    # its search ends on bands 17..30, the slow corner's on 1..8)
    write_run(tmp_path / "slow" / "spec" / "model" / "ss", 15.0, 22e-6)
    write_run(tmp_path / "fast", 15.0, 66e-6, scale=4e10)
    runs = [trim_rule.load_run(tmp_path / "slow"), trim_rule.load_run(tmp_path / "fast")]
    assert runs[0]["corner"] == "syn" and runs[0]["vpre_lo"] == 0.6
    assert max(runs[0]["search"].values()) <= 8 and min(runs[1]["search"].values()) >= 16
    d = trim_rule.derive(runs)
    assert d["K0"] == 15 and d["P_MAX"] == 6
    slow = [q for q in d["items"] if q["run"].endswith("slow")]
    fast = [q for q in d["items"] if q["run"].endswith("fast")]
    assert min(q["trim"] for q in slow) > max(q["trim"] for q in fast)   # strong pump, smaller R
    assert len(d["pts"]) == 42 and sum(p["search"] for p in d["pts"]) == 14
    # every lock point is read in hold band, a search's lock point in search mode too; f rises by
    # 0.6 / 0.9 from VPRE to VPRE_LO, so dcnt is about 128 / 3 x f / (N x 50 MHz)
    assert {q["mode"] for q in d["items"]} == {"hold", "search"}
    assert sum(q["search"] for q in d["items"]) >= 14
    assert all(35 <= q["dcnt"] <= 52 for q in d["items"])
    assert d["worst"] == [0.0, 0.0, 0.0, 0.0]             # every aim reachable here
    for q in d["items"]:                                   # within the search's aim everywhere
        assert 1.6e6 <= q["fc"][q["trim"]] <= 2.5e6
    assert d["WX"] > 0                                     # a larger X, a stronger pump here
    # the same runs with the gains swapped: the fitted score turns with them (WX < 0), and the
    # codes follow, the weak pump's corner now the higher X
    write_run(tmp_path / "slow2", 15.0, 66e-6)
    write_run(tmp_path / "fast2", 15.0, 22e-6, scale=4e10)
    runs2 = [trim_rule.load_run(tmp_path / "slow2"), trim_rule.load_run(tmp_path / "fast2")]
    d2 = trim_rule.derive(runs2)
    slow2 = [q for q in d2["items"] if q["run"].endswith("slow2")]
    fast2 = [q for q in d2["items"] if q["run"].endswith("fast2")]
    assert d2["WX"] < 0 and min(q["trim"] for q in fast2) > max(q["trim"] for q in slow2)
    assert d2["worst"] == [0.0, 0.0, 0.0, 0.0]
    # the report names both runs, each stage's worst item, and each N's search band and codes
    import io
    buf = io.StringIO()
    before = {"K0": 15, "WX": 1, "WD": 0, "WE": 0, "WA": 0, "TH": [trim_rule.MIN_TH] * 7,
              "P_MAX": 6, "SAFE": 0}
    trim_rule.report(runs2, d2, before=before, out=buf)
    text = buf.getvalue()
    assert text.count("# syn (module now): search") == 2 and text.count("# syn (derived): search") == 2
    assert "the search's aim's largest error" in text and "spread" in text
    # slow2's pump gain 66 uA, fast2's 22 uA, both at Kvco / f = 0.4 /V: not swapped in print
    assert "# syn: at the search's lock points Icp 66.0..66.0 uA, Kvco / f 0.400..0.400 /V" in text
    assert text.index("Icp 66.0") < text.index("Icp 22.0")


def test_gain_readings_floor_and_ceiling_of_each_window():
    # with no tolerance: the floor and the ceiling of each exact count
    lim = {"W": 32, "W_GAIN": 128, "W_NEAR": 128}
    # N = 20 (1 GHz): 1.10 GHz at VPRE counts 140.8, 1.03 GHz at VPRE_LO 131.84
    got = blocks.gain_readings(1.10e9, 1.03e9, 20, lim, tol=0)
    assert got == [(8, 12), (9, 12), (9, 13), (10, 13)]   # 140/141 less 131/132, ecnt 12/13
    assert blocks.gain_nominal(1.10e9, 1.03e9, 20, lim) == (9, 13)   # 141 - 132
    # whole counts give one reading
    assert blocks.gain_readings(1.0625e9, 1.0e9, 20, lim, tol=0) == [(8, 8)]
    # ecnt saturates at -128 (a band far too slow)
    assert min(e for _, e in blocks.gain_readings(1e6, 0.5e6, 20, lim)) == -128
    # swapping the levels turns dcnt's sign: a count that can't occur, which the rule flags
    assert all(d < 0 for d, _ in blocks.gain_readings(1.03e9, 1.10e9, 20, lim))
    # a search that ends on c, not on the band counted: ecnt is 4 count(c) - 128 with count(c)
    # over 32 cycles: c at 1.015 GHz counts 32.48, 32 or 33: ecnt 0 or 4 (not 12..13)
    got = blocks.gain_readings(1.10e9, 1.03e9, 20, lim, f_end=1.015e9, tol=0)
    assert got == [(8, 0), (8, 4), (9, 0), (9, 4), (10, 0), (10, 4)]
    assert blocks.gain_nominal(1.10e9, 1.03e9, 20, lim, f_end=1.015e9) == (9, 0)
    with pytest.raises(ValueError):
        blocks.gain_readings(1.10e9, 1.03e9, 20, lim, f_end=-1.0)
    for bad in ((0.0, 1e9, 20), (1e9, float("nan"), 20), (1e9, 1.1e9, 15)):
        with pytest.raises(ValueError):
            blocks.gain_readings(*bad, lim)



def test_gain_readings_take_in_a_frequency_tolerance():
    lim = {"W": 32, "W_GAIN": 128, "W_NEAR": 128}
    # 0.5 % (the default, blocks.F_TOL), the same factor at both levels: 140.8 and 131.84 move to
    # 140.1..141.5 and 131.2..132.5 together, so dcnt spreads by one count, not by the sum of both
    assert blocks.F_TOL == 0.005
    got = blocks.gain_readings(1.10e9, 1.03e9, 20, lim)
    assert got == [(7, 12), (8, 12), (8, 13), (9, 12), (9, 13), (9, 14), (10, 13), (10, 14)]
    assert set(blocks.gain_readings(1.10e9, 1.03e9, 20, lim, tol=0)) < set(got)
    # the windows' counts 105.54 and 96.19 (N = 16): 0.3 % slower they read 106 and 95
    assert (11, -22) in blocks.gain_readings(659.63e6, 601.19e6, 16, lim)
    assert all(d <= 10 for d, e in blocks.gain_readings(659.63e6, 601.19e6, 16, lim, tol=0.001))
    # a search that ends on c: its count takes the same factor
    got = blocks.gain_readings(1.10e9, 1.03e9, 20, lim, f_end=1.015e9)
    assert got == [(7, 0), (7, 4), (8, 0), (8, 4), (9, 0), (9, 4), (10, 0), (10, 4)]
    for bad in (-0.01, 0.1, float("nan")):
        with pytest.raises(ValueError):
            blocks.gain_readings(1.10e9, 1.03e9, 20, lim, tol=bad)

def test_gain_band_is_the_binary_code_plus_one():
    # steps (code, f, kept): 16 kept, 24 not, 20 kept, 22 not, 21 kept -> c = 21, m = 22
    trials = [(16, 1.1e9, True), (24, 0.9e9, False), (20, 1.02e9, True), (22, 0.98e9, False),
              (21, 1.0e9, True), (22, 0.98e9, True)]
    assert blocks.binary_code(trials) == 21 and blocks.gain_band(trials) == 22
    # no bit kept: c = 0 (code 0's step follows), m = 1
    assert blocks.gain_band([(16, 1, False), (8, 1, False), (4, 1, False), (2, 1, False),
                             (1, 1, False), (0, 2, True)]) == 1
    # every bit kept: c = 31, no slower band, m = 31
    assert blocks.gain_band([(16, 1, True), (24, 1, True), (28, 1, True), (30, 1, True),
                             (31, 1, True)]) == 31
    with pytest.raises(ValueError):
        blocks.binary_code(trials[:4])


def test_fit_weights_recovers_a_known_gain_law():
    # ln(Icp Kvco / f) = -12 + 0.002 X + 0.05 dcnt - 0.01 ecnt + 0 |ecnt| exactly
    items = []
    for x in (300, 500, 700):
        for dc in (6, 10, 14):
            for ec in (-20, 0, 15):
                g = math.exp(-12 + 0.002 * x + 0.05 * dc - 0.01 * ec)
                items.append({"x": x, "dcnt": dc, "ecnt": ec, "icp": g, "kvco_f": 1.0,
                              "search": False})
    w = trim_rule.fit_weights(items, 1, 17, 6)
    scale = w[0] / 0.002
    assert w[1] / scale == pytest.approx(0.05, rel=1e-3) and w[2] / scale == pytest.approx(-0.01, rel=1e-3)
    assert abs(w[3]) / scale < 1e-5
    c = dict(zip(("WX", "WD", "WE", "WA"), w), K0=17)
    assert trim_rule.S_LIMIT / 2 <= trim_rule.score_reach(c, 6) < trim_rule.S_LIMIT
    # the gain law's sign turned: so are the weights
    for q in items:
        q["icp"] = 1 / q["icp"]
    assert all(a == -b or abs(a + b) <= 1 for a, b in zip(trim_rule.fit_weights(items, 1, 17, 6), w))


def lp_code(w, t, f):
    """The code that lp_separable's weights w and thresholds t (t_1 >= ... >= t_7) give features
    f: the number of thresholds that S = w . f lies below."""
    s = float(np.dot(w, f))
    return sum(1 for tj in t if s < tj)


def test_lp_separable_places_every_item_in_its_span():
    # a score of dcnt alone: dcnt 4, 8, 12, 16 need codes 6..7, 4, 2..3, 0 (a stronger loop a lower
    # code); X and ecnt vary at random and must be left out of the score
    rng = np.random.default_rng(7)
    want = {4: (6, 7), 8: (4, 4), 12: (2, 3), 16: (0, 0)}
    feats, spans = [], []
    for dc, span in want.items():
        for _ in range(5):
            e = int(rng.integers(-20, 20))
            feats.append((int(rng.integers(300, 900)), dc, e, abs(e)))
            spans.append(span)
    for order in (1, -1):                        # the same items in both orders
        w, t = trim_rule.lp_separable(feats[::order], spans[::order])
        for f, (lo, hi) in zip(feats[::order], spans[::order]):
            assert lo <= lp_code(w, t, f) <= hi
        assert w[1] > 0                          # the code falls as dcnt rises
        assert list(t) == sorted(t, reverse=True)
    # the weights follow the sign of the law: with the spans turned round, dcnt's weight turns
    turned = [(7 - hi, 7 - lo) for lo, hi in spans]
    w, t = trim_rule.lp_separable(feats, turned)
    assert w[1] < 0
    assert all(lo <= lp_code(w, t, f) <= hi for f, (lo, hi) in zip(feats, turned))
    # two items with the same features and spans apart cannot be served: None
    assert trim_rule.lp_separable([(500, 8, 0, 0), (500, 8, 0, 0)], [(2, 3), (5, 7)]) is None
    # so are three in a line whose middle one wants the lowest code (no one threshold order)
    assert trim_rule.lp_separable([(500, 4, 0, 0), (500, 8, 0, 0), (500, 12, 0, 0)],
                                  [(6, 6), (1, 1), (6, 6)]) is None


def test_lp_weights_finds_the_least_largest_miss():
    # each item wants code round(ideal); its error is |code - ideal| (one stage). The ideal is
    # 7 - dcnt / 2 for most, but two items with the same features want 2 and 4: the least
    # largest error is 1 (both at 3), which no rule can better, and lp_weights' rule reaches it
    items = []
    for dc in (2, 4, 6, 8, 10, 12):
        items.append({"x": 400, "dcnt": dc, "ecnt": 0, "ideal": 7 - dc / 2})
    items += [{"x": 400, "dcnt": 9, "ecnt": 3, "ideal": 2.0},
              {"x": 400, "dcnt": 9, "ecnt": 3, "ideal": 4.0}]
    err = lambda q, k: abs(k - q["ideal"])
    for order in (items, items[::-1]):
        w = trim_rule.lp_weights(order, 17, 6, stages=(err,))
        c = dict(zip(("WX", "WD", "WE", "WA"), w), K0=17)
        assert trim_rule.score_reach(c, 6) < trim_rule.S_LIMIT
        s = {id(q): trim_rule.score(c, q["x"], q["dcnt"], q["ecnt"]) for q in order}
        ss = sorted(set(s.values()))
        groups = [[q for q in order if s[id(q)] == v] for v in ss]
        codes, (worst,) = trim_rule.assign_staged(groups, [err], err)
        assert worst == pytest.approx(1.0)
        by_dc = {g[0]["dcnt"]: k for g, k in zip(groups, codes)}
        assert by_dc[9] == 3 and by_dc[2] == 6 and by_dc[12] == 1
    # a stage no code can hold at one item leaves its least miss: still weights, not an error
    far = items + [{"x": 400, "dcnt": 1, "ecnt": 0, "ideal": 12.0}]
    assert len(trim_rule.lp_weights(far, 17, 6, stages=(err,))) == 4
    # garbled errors fail
    with pytest.raises((ValueError, TypeError)):
        trim_rule.lp_weights(items, 17, 6, stages=(lambda q, k: None,))
    with pytest.raises(ValueError):                        # no stage to hold
        trim_rule.lp_weights(items, 17, 6, stages=())


def test_drift_items_cross_the_temperatures_both_ways():
    def item(corner, band, n, fc, mode="hold"):
        pt = {"corner": corner, "band": band, "n": n, "fc": [fc] * 8, "pm": [60.0] * 8}
        return dict(pt, mode=mode, search=(mode == "search"), dcnt=9, ecnt=0, point=pt,
                    run=corner)
    items = [item("ss_cold", 3, 19, 3e6), item("ss_rc_low", 3, 19, 1.5e6),
             item("ss_rc_low", 4, 19, 1.7e6), item("ss_cold", 3, 19, 3e6, "search")]
    for order in (items, items[::-1]):
        out = trim_rule.drift_items(order, pairs=(("ss_cold", "ss_rc_low"),))
        assert len(out) == 3                               # band 4 has no cold partner
        cold = [q for q in out if q["corner"] == "ss_cold"]
        hot = [q for q in out if q["corner"] == "ss_rc_low"]
        assert len(cold) == 2 and all(q["fc"][0] == 1.5e6 and q["drift_to"] == "ss_rc_low"
                                      for q in cold)
        assert len(hot) == 1 and hot[0]["fc"][0] == 3e6
        assert all(q["drift"] and not q["search"] for q in out)
        # the aims do not apply to a drift item; the rows do, without the guard: 1.02 MHz and
        # 45.5 deg hold the rows (and would miss the guard's 1.05 MHz and 46 deg), 0.98 MHz or
        # 44.5 deg miss them, on either side
        assert trim_rule.aim_error(dict(cold[0], fc=[1e6] * 8), 0) == 0.0
        assert trim_rule.row_error(dict(cold[0], fc=[1.02e6] * 8, pm=[45.5] * 8), 0) == 0.0
        assert trim_rule.row_error(dict(cold[0], fc=[0.98e6] * 8), 0) == pytest.approx(math.log(1 / 0.98))
        assert trim_rule.row_error(dict(cold[0], fc=[4.1e6] * 8), 0) == pytest.approx(math.log(4.1 / 4.0))
        assert trim_rule.row_error(dict(cold[0], pm=[44.5] * 8), 0) == pytest.approx(0.5)
        plain = dict(cold[0], fc=[1.02e6] * 8, pm=[45.5] * 8, drift=False)
        assert trim_rule.row_error(plain, 0) > 0                   # the guard at a plain item
    assert trim_rule.drift_items(items, pairs=(("ff_rc_high", "ff_hot"),)) == []


def test_the_stages_split_the_rows_between_starts_and_drifts():
    # a loop started where it runs is held to the rows' guard in the first stage and not in the
    # second; a drift item to the rows themselves in the second and not in the first
    plain = {"fc": [1.02e6] * 8, "pm": [60.0] * 8, "search": False}
    drift = dict(plain, fc=[0.98e6] * 8, drift=True)
    assert trim_rule.own_row_error(plain, 0) == pytest.approx(math.log(1.05 / 1.02))
    assert trim_rule.drift_row_error(plain, 0) == 0.0
    assert trim_rule.own_row_error(drift, 0) == 0.0
    assert trim_rule.drift_row_error(drift, 0) == pytest.approx(math.log(1 / 0.98))
    assert trim_rule.STAGES[:2] == (trim_rule.own_row_error, trim_rule.drift_row_error)
    # every pair holds one partner and one corner that is not
    for a, b in trim_rule.HOLD_PAIRS:
        assert (a in trim_rule.PARTNERS) != (b in trim_rule.PARTNERS)


def test_derive_keeps_a_partners_items_to_its_drifts(tmp_path, monkeypatch):
    # two synthetic runs (both named syn by their parameter files); with syn a partner there is
    # no corner left to fit the rule on, which fails
    write_run(tmp_path / "a", 15.0, 22e-6)
    write_run(tmp_path / "b", 15.0, 66e-6, scale=4e10)
    runs = [trim_rule.load_run(tmp_path / "a"), trim_rule.load_run(tmp_path / "b")]
    monkeypatch.setattr(trim_rule, "PARTNERS", ("syn",))
    with pytest.raises(ValueError):
        trim_rule.derive(runs)


def test_load_run_needs_the_search_band_among_the_lock_points(tmp_path):
    write_run(tmp_path / "r", 15.0, 22e-6, bands=range(2, 9))            # band 1 (N = 22) missing
    with pytest.raises(ValueError):
        trim_rule.load_run(tmp_path / "r")


def test_load_run_rejects_garbled_input(tmp_path):
    write_run(tmp_path / "r", 15.0, 30e-6)
    trim_rule.load_run(tmp_path / "r")                     # the good one loads
    lp = (tmp_path / "r" / "lockpoints.csv")
    good = lp.read_text()
    header = good.split("\n")[0]
    for bad in (good.replace("icp_a", "icp"),                            # a column missing
                good + "4,16,0.9,abc,3e-5,4,2e6,60\n",                   # a garbled number
                header + "\n",                                           # no row
                good + "4,40,0.9,3e8,3e-5,4,2e6,60\n",                   # N out of range
                good + "4,16,0.9,3e8,-3e-5,4,2e6,60\n"):                 # a negative gain
        lp.write_text(bad)
        with pytest.raises(ValueError):
            trim_rule.load_run(tmp_path / "r")
    lp.write_text(good)
    params = tmp_path / "r" / "model_params.txt"
    params.write_text(params.read_text().replace("lpf_rc 3 ", "lpf_rx 3 "))
    with pytest.raises(ValueError):
        trim_rule.load_run(tmp_path / "r")
    with pytest.raises(ValueError):
        trim_rule.load_run(tmp_path / "nowhere")


# ------------------------------------------------------------------ the rule in Icarus

@needs_icarus
def test_rule_trims_runs_the_module_in_order(tmp_path, monkeypatch):
    # a stand-in module with a known answer: trim = band's low three bits xor N's bit 0, then
    # plus dcnt's bit 0 and ecnt's sign bit; bad = dcnt's bit 7
    fake = tmp_path / "fake_trim.sv"
    fake.write_text("module pll_ctrl_trim (input logic [4:0] band, input logic [3:0] p,\n"
                    "  input logic [7:0] dcnt, input logic [7:0] ecnt,\n"
                    "  output logic [2:0] trim, output logic bad);\n"
                    "  assign trim = (band[2:0] ^ {2'b00, p[0]}) + dcnt[0] + ecnt[7];\n"
                    "  assign bad = dcnt[7];\nendmodule\n")
    monkeypatch.setattr(blocks.modelfile, "RULE", fake)
    cases = [(5, 16, 0, 0), (5, 17, 1, 0), (0, 22, 0, -1), (31, 20, 0, 5), (6, 19, -2, 3),
             (5, 16, 0, 0)]                                # a repeat is answered once
    got = blocks.rule_trims({"dir": tmp_path}, cases)
    assert got == {(5, 16, 0, 0): (5, False), (5, 17, 1, 0): (5, False), (0, 22, 0, -1): (1, False),
                   (31, 20, 0, 5): (7, False), (6, 19, -2, 3): (7, True)}


@needs_icarus
def test_rule_trims_fails_on_a_broken_module_or_input(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        blocks.rule_trims({"dir": tmp_path}, [])
    for bad in ((32, 16, 5, 0), (3, 15, 5, 0), (3, 16, 128, 0), (3, 16, 5, -129)):
        with pytest.raises(ValueError):
            blocks.rule_trims({"dir": tmp_path}, [bad])
    broken = tmp_path / "broken.sv"
    broken.write_text("module pll_ctrl_trim (input logic [4:0] band; endmodule\n")
    monkeypatch.setattr(blocks.modelfile, "RULE", broken)
    with pytest.raises(blocks.BenchError):
        blocks.rule_trims({"dir": tmp_path}, [(3, 16, 5, 0)])


@needs_icarus
def test_the_logic_rule_is_the_scripts(tmp_path):
    # the committed module picks rule_code's code on the script's grid and flags dcnt <= 0 with
    # SAFE; every N above P_MAX gets SAFE; at a fixed reading the code never rises with the band
    # where WX > 0 (a faster corner, a higher band, a stronger pump)
    c = trim_rule.file_constants(trim_rule.RULE.read_text())
    cases = [(b, n, dc, ec) for n in range(16, 32) for b in range(0, 32, 3)
             for dc in (-1, 0, 1, 9, 127) for ec in (-128, 0, 40)]
    got = blocks.rule_trims({"dir": tmp_path}, cases)
    for (b, n, dc, ec), (t, bad) in got.items():
        assert t == trim_rule.rule_code(b, n, c, dc, ec) and bad == (dc <= 0)
        if n > 16 + c["P_MAX"] or dc <= 0:
            assert t == c["SAFE"]
    if c["WX"] > 0:
        for n in range(16, 17 + c["P_MAX"]):
            codes = [got[(b, n, 9, 0)][0] for b in range(0, 32, 3)]
            assert codes == sorted(codes, reverse=True)


# ------------------------------------------------------------------ hold band

def test_kvco_f_spread_known_answer():
    # f = 1e9 + 4e8 (v - 0.3): Kvco / f between adjacent points is 4e8 / the mean f
    v = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    vco = {3: (v, 1e9 + 4e8 * (v - 0.3)), 4: (np.array([0.3, 1.5]), np.array([1e9, 2e9]))}
    (b, lo, hi), = trim_rule.kvco_f_spread(vco)             # band 4 has two points only
    assert b == 3
    assert lo == pytest.approx(4e8 / 1.42e9) and hi == pytest.approx(4e8 / 1.06e9)
    with pytest.raises(ValueError):                        # falling with the control voltage
        trim_rule.kvco_f_spread({1: (v, 2e9 - 4e8 * v)})


def hold_point(corner, band, n, fc, pm, trim):
    return {"corner": corner, "band": band, "n": n, "fc": [fc * (1 + 0.1 * k) for k in range(8)],
            "pm": [pm] * 8, "trim": trim, "search": False, "run": corner}


def test_temperature_pairs_and_one_code():
    pts = [hold_point("ss_cold", 3, 19, 3.5e6, 56, 6), hold_point("ss_rc_low", 3, 19, 1.7e6, 58, 6),
           hold_point("ss_rc_low", 4, 19, 1.7e6, 58, 6)]                   # no cold partner
    for order in (pts, pts[::-1]):
        pairs = trim_rule.temperature_pairs(order, "ss_cold", "ss_rc_low")
        assert [(b, n) for b, n, _, _ in pairs] == [(3, 19)]
        assert pairs[0][2]["corner"] == "ss_cold" and pairs[0][3]["corner"] == "ss_rc_low"
    p, q = pts[0], pts[1]
    # codes scale fc by 1 + 0.1 k: 1.7..2.89 and 3.5..5.95 MHz never share 1.4..2.9 MHz
    assert not trim_rule.one_code_serves(p, q, trim_rule.AIM_FC, 55)
    assert trim_rule.one_code_serves(p, q, (1.0e6, 4.0e6), 46)              # code 0: 3.5, 1.7
    assert not trim_rule.one_code_serves(p, q, (1.0e6, 4.0e6), 57)          # 56 deg at cold


def test_hold_report_names_the_widest_pair_in_both_orders(monkeypatch):
    # the report's form on two pairs of four synthetic runs (not the product's pairs)
    monkeypatch.setattr(trim_rule, "HOLD_PAIRS", (("ss_cold", "ss_rc_low"), ("ff_rc_high", "ff_hot")))
    def runs_and_d(order):
        v = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
        runs = [{"corner": c, "name": c, "vco": {3: (v, 1e9 + 4e8 * v), 4: (v, 9e8 + 3e8 * v)}}
                for c in ("ss_cold", "ss_rc_low", "ff_rc_high", "ff_hot")]
        pts = [hold_point("ss_cold", 3, 19, 3.4e6, 56, 6),
               hold_point("ss_rc_low", 3, 19, 1.7e6, 58, 6),
               hold_point("ss_cold", 4, 18, 2.0e6, 56, 6),
               hold_point("ss_rc_low", 4, 18, 1.9e6, 58, 6),
               hold_point("ff_rc_high", 20, 18, 2.9e6, 55, 5),
               hold_point("ff_hot", 20, 18, 1.45e6, 48, 5)]
        return runs, {"pts": pts if order else pts[::-1]}
    import io
    for order in (True, False):
        runs, d = runs_and_d(order)
        buf = io.StringIO()
        trim_rule.hold_report(runs, d, out=buf)
        text = buf.getvalue()
        assert "ss_cold -> ss_rc_low: 2 (band, N)" in text
        assert "up to 2.00x apart (band 3, N 19" in text
        assert "ff_rc_high -> ff_hot: 1 (band, N)" in text
        assert "up to 2.00x apart (band 20, N 18" in text
        # ff_hot's 48 deg misses the 55 deg aim at every code; the rows' guard (46 deg, 1.05..3.8
        # MHz) holds at the codes read (5 at both: 4.35 and 2.18 MHz, ff_rc_high over 3.8) for
        # none, and drifted (the same codes) for none, at code 0 for both
        assert "the codes read hold the rows' guard at both for 0 of 1, the every-point aim for " \
               "0; drifted while locked (each code kept at the other temperature) the guard for " \
               "0, the aim for 0; the best one code the guard for 1, the aim for 0" in text
    with pytest.raises(ValueError):                        # a corner of the pairs missing
        trim_rule.hold_report(runs[:3], d, out=io.StringIO())
