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


def test_error_counts_the_goal_and_the_rows():
    # code 0: on target, margin met; 1: 1.8x high; 2: 4.2 MHz (over the row's 3.8 MHz guard);
    # 3: 0.9 MHz (under 1.05); 4: 50 deg (5 under the goal); 5: 45.5 deg (under the row's 46)
    p = {"fc": [2e6, 3.6e6, 4.2e6, 0.9e6, 2e6, 2e6, 2e6, 2e6],
         "pm": [60.0, 60.0, 60.0, 60.0, 50.0, 45.5, 60.0, 60.0]}
    e = [trim_rule.error(p, k) for k in range(8)]
    assert e[0] == 0.0
    assert e[1] == pytest.approx(math.log(1.8))                            # inside the rows
    assert e[2] == pytest.approx(math.log(2.1) + 100 * math.log(4.2 / 3.8))
    assert e[3] == pytest.approx(math.log(2 / 0.9) + 100 * math.log(1.05 / 0.9))
    assert e[4] == pytest.approx(5.0)
    assert e[5] == pytest.approx(9.5 + 100 * 0.5)
    # a crossover just outside the row costs more than the largest in-row miss of the goal
    assert e[2] > e[4] and e[3] > e[1]
    # the rows pick the code inside them, both orders of the codes
    for fcs in ([4.2e6, 3.5e6], [3.5e6, 4.2e6]):
        q = {"fc": fcs + [2e6] * 6, "pm": [56.0] * 8}
        good = fcs.index(3.5e6)
        assert min(range(2), key=lambda k: trim_rule.error(q, k)) == good


def test_thresholds_place_each_code_change_halfway():
    xs = [300, 340, 400, 401, 700, 900]
    codes = [7, 7, 5, 5, 1, 0]
    th = trim_rule.thresholds(xs, codes)
    assert th == sorted(th) and len(th) == 7
    assert [trim_rule.rule(x, th) for x in xs] == codes
    assert th == [370, 370, 551, 551, 551, 551, 800]
    assert trim_rule.rule(299, th) == 7 and trim_rule.rule(4000, th) == 0
    assert trim_rule.thresholds([10, 20], [3, 3]) == [0, 0, 0, 0, trim_rule.MAX_TH,
                                                      trim_rule.MAX_TH, trim_rule.MAX_TH]
    with pytest.raises(ValueError):                        # codes that rise with X
        trim_rule.thresholds([10, 20], [2, 3])


def test_sv_block_reads_back():
    runs = [{"corner": "ss", "name": "build/x/ss"}, {"corner": "ff", "name": "build/x/ff"}]
    th = [300, 320, 340, 360, 500, 700, 900]
    block = trim_rule.sv_block(17, th, runs, "schematic, commit abc1234")
    assert block.startswith(trim_rule.BEGIN) and block.endswith(trim_rule.END)
    assert "at ss, ff, schematic, commit abc1234;" in " ".join(block.split())
    assert all(len(line) <= 100 for line in block.splitlines())
    text = "module m;\n" + block + "\nendmodule\n"
    assert trim_rule.file_constants(text) == (17, th)
    with pytest.raises(ValueError):                        # no markers
        trim_rule.file_constants("module m; endmodule\n")
    with pytest.raises(ValueError):                        # a threshold missing
        trim_rule.file_constants(text.replace("TH4 = 12'd360", "TH4 = 360"))


def test_the_module_holds_a_block_in_the_scripts_form():
    k0, th = trim_rule.file_constants(trim_rule.RULE.read_text())
    assert 0 <= k0 <= trim_rule.K0_MAX and th == sorted(th) and len(th) == 7


# ------------------------------------------------------------------ run folders

def write_run(folder, k0, icp, bands=range(4, 12)):
    """A model bench run folder of synthetic lock points (the bands given, N 16, 19, 22), every
    lock point at Kvco / f = 0.4 /V and pump gain icp."""
    folder.mkdir(parents=True)
    scal = {"fref": 5e7, "vdd": 1.8, "vpre": 0.9, "r_pre": 2e3, "tau_vpre": 5e-9,
            "vco_start": 5e-10, "div_delay": 1.7e-10, "restart_setup": 3.5e-10}
    lpf = {k: (9.5e3 * (1 + 0.4 * k), 35e-12, 0.45e-12) for k in range(8)}
    cp = {0.9: ([-1e-9, 0.0, 1e-9], [-4e-14, 0.0, 4e-14])}
    blocks.write_params(folder / "model_params.txt", ["corner syn, 1.8 V, 25 C"], scal,
                        {b: tuple(x.tolist() for x in c) for b, c in tuning(k0, bands=bands).items()},
                        cp, lpf)
    rows = ["band,n,vlock_v,kvco_hz_per_v,icp_a,trim,bw_hz,pm_deg"]
    for b in bands:
        for n in (16, 19, 22):
            rows.append(f"{b},{n},0.9,{0.4 * n * 5e7:.6e},{icp:.6e},4,2e6,60")
    (folder / "lockpoints.csv").write_text("\n".join(rows) + "\n")


def test_derive_gives_low_codes_to_the_strong_corner(tmp_path):
    # the fast corner's bands are higher for the same N (more capacitance for the same frequency)
    write_run(tmp_path / "slow" / "spec" / "model" / "ss", 15.0, 22e-6, bands=range(0, 6))
    write_run(tmp_path / "fast", 15.0, 66e-6, bands=range(20, 26))
    runs = [trim_rule.load_run(tmp_path / "slow"), trim_rule.load_run(tmp_path / "fast")]
    assert runs[0]["corner"] == "syn"
    k0, th, _, worst, pts = trim_rule.derive(runs)
    assert k0 == 15
    slow = [p["trim"] for p in pts if p["run"].endswith("slow")]
    fast = [p["trim"] for p in pts if p["run"].endswith("fast")]
    assert min(slow) > max(fast)                          # the strong pump gets the smaller R
    for p in pts:                                         # every code within a step of 2 MHz
        assert abs(math.log(p["fc"][p["trim"]] / trim_rule.FC_TARGET)) <= worst + 1e-12
    assert math.exp(worst) < 1.25
    # the same runs with the gains swapped: the codes swap sides
    write_run(tmp_path / "slow2", 15.0, 66e-6, bands=range(0, 6))
    write_run(tmp_path / "fast2", 15.0, 22e-6, bands=range(20, 26))
    runs = [trim_rule.load_run(tmp_path / "slow2"), trim_rule.load_run(tmp_path / "fast2")]
    _, _, _, worst2, pts2 = trim_rule.derive(runs)
    # codes may not rise with X: the two sides now share one code, far from both targets
    assert len({p["trim"] for p in pts2}) == 1 and math.exp(worst2) > 1.6


def test_load_run_rejects_garbled_input(tmp_path):
    write_run(tmp_path / "r", 15.0, 30e-6)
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
    # a stand-in module with a known answer: trim = band's low three bits, N's bit 0 on top of it
    fake = tmp_path / "fake_trim.sv"
    fake.write_text("module pll_ctrl_trim (input logic [4:0] band, input logic [3:0] p,\n"
                    "  output logic [2:0] trim);\n  assign trim = band[2:0] ^ {2'b00, p[0]};\n"
                    "endmodule\n")
    monkeypatch.setattr(blocks.modelfile, "RULE", fake)
    pairs = [(5, 16), (5, 17), (0, 22), (31, 20), (6, 19)]
    got = blocks.rule_trims({"dir": tmp_path}, pairs)
    assert got == {(5, 16): 5, (5, 17): 4, (0, 22): 0, (31, 20): 7, (6, 19): 7}


@needs_icarus
def test_rule_trims_fails_on_a_broken_module_or_input(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        blocks.rule_trims({"dir": tmp_path}, [])
    with pytest.raises(ValueError):
        blocks.rule_trims({"dir": tmp_path}, [(32, 16)])
    with pytest.raises(ValueError):
        blocks.rule_trims({"dir": tmp_path}, [(3, 15)])
    broken = tmp_path / "broken.sv"
    broken.write_text("module pll_ctrl_trim (input logic [4:0] band; endmodule\n")
    monkeypatch.setattr(blocks.modelfile, "RULE", broken)
    with pytest.raises(blocks.BenchError):
        blocks.rule_trims({"dir": tmp_path}, [(3, 16)])


@needs_icarus
def test_the_logic_rule_falls_with_x(tmp_path):
    # the committed module: a faster corner (higher band for the same N) never gets a higher code
    pairs = [(b, n) for n in (16, 19, 22) for b in range(32)]
    got = blocks.rule_trims({"dir": tmp_path}, pairs)
    k0, th = trim_rule.file_constants(trim_rule.RULE.read_text())
    for (b, n), t in got.items():
        assert t == trim_rule.rule(n * (k0 + b), th)
    for n in (16, 19, 22):
        codes = [got[(b, n)] for b in range(32)]
        assert codes == sorted(codes, reverse=True)
