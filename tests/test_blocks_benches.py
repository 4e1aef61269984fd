"""Tests of the model bench's own choices (the loop bench's: tests/test_loop.py)."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import model  # noqa: E402


def test_nearest_n():
    targets = [(n, n * 50e6) for n in range(16, 23)]
    assert model.nearest_n(targets, 1.01e9) == 20
    assert model.nearest_n(targets, 700e6) == 16
    assert model.nearest_n(targets, 2e9) == 22


def test_parts_deal_every_run_once_in_balanced_parts_in_order():
    runs = [[0] * 3, [0] * 7, [0] * 2, [0] * 8, [0] * 5]
    for count in (1, 2, 3, 4, 9):
        cut = model.parts(runs, count)
        assert sorted(i for p in cut for i in p) == list(range(5))      # every run once
        assert all(p == sorted(p) and p for p in cut)
        assert len(cut) == min(count, 5)
    assert [sum(len(runs[i]) for i in p) for p in model.parts(runs, 2)] == [13, 12]
    assert model.parts(runs, 1) == [[0, 1, 2, 3, 4]]
    assert model.parts([[0]], 4) == [[0]]


def test_tuning_parts_puts_levels_and_waves_back_in_the_runs_order(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    runs = [[{"id": (r, k)} for k in range(n)] for r, n in enumerate((3, 1, 4, 2))]
    seen = []

    def fake(env, name, part, steps):
        seen.append(name)
        return [dict(lev, f=1.0) for run in part for lev in run], [("wave", run[0]["id"][0]) for run in part]
    monkeypatch.setattr(model.blocks, "run_tuning", fake)
    with ThreadPoolExecutor(3) as pool:
        levels, waves = model.tuning_parts({}, pool, "tune_x", runs)
    assert [lev["id"] for lev in levels] == [(r, k) for r, n in enumerate((3, 1, 4, 2)) for k in range(n)]
    assert waves == [("wave", r) for r in range(4)]
    assert sorted(seen) == [f"tune_x_p{k}" for k in range(len(seen))] and len(seen) == min(model.JOBS, 4)

    def short(env, name, part, steps):                 # a deck that lost a run's waveform
        levels, waves = fake(env, name, part, steps)
        return levels, waves[:-1]
    monkeypatch.setattr(model.blocks, "run_tuning", short)
    with ThreadPoolExecutor(3) as pool:
        with __import__("pytest").raises(ValueError, match="not its runs"):
            model.tuning_parts({}, pool, "tune_x", runs)


def test_gather_waits_for_every_job_and_raises_the_first_failure():
    import threading
    from concurrent.futures import ThreadPoolExecutor
    import pytest
    ended = []
    gate = threading.Event()

    def late():
        gate.wait(5)
        ended.append("late")
        return 2

    def fail(msg):
        raise ValueError(msg)
    with ThreadPoolExecutor(3) as pool:
        assert model.gather([pool.submit(lambda: 1), pool.submit(lambda: 3)]) == [1, 3]
        jobs = [pool.submit(fail, "first"), pool.submit(late), pool.submit(fail, "second")]
        gate.set()
        with pytest.raises(ValueError, match="first"):
            model.gather(jobs)
        assert ended == ["late"]


def test_budget_run_raises_the_error_that_kept_its_ring_analyses_from_starting():
    import pytest
    with pytest.raises(ValueError, match="calibration failure"):
        model.budget_run({}, {"rings": (None, ValueError("N = 16: the search at VPRE ends in a "
                                                         "calibration failure"))})


# ------------------------------------------------------------------ the fractional runs

def test_frac_words_as_the_interface_names_them():
    words = {tag: model.word_of(n, f) for tag, n, f, _ in model.FRAC_WORDS}
    assert words["n20f1"] == 20 + 2 ** -16
    assert words["n20f16384"] == 20.25 and words["n20f32768"] == 20.5
    assert abs(words["n21f58982"] - 21.9) < 2 ** -16
    assert [(n, s) for t, n, f, s in model.FRAC_WORDS if s] == [(16, 1), (22, 1)]
    assert model.FRAC_CYCLES - 2 ** 13 >= 2 * 1050        # a spectrum after a lock as late as 42 us


def test_nearest_n_random_in_both_orders():
    per_n = {20: 3.1, 21: 3.3, 22: 3.0, 16: 3.2}
    for p in (per_n, dict(reversed(list(per_n.items())))):
        assert model.nearest_n_random(p, 20 + 2 ** -16) == (20, 3.1)
        assert model.nearest_n_random(p, 21.9) == (22, 3.0)
        assert model.nearest_n_random(p, 20.5) == (21, 3.3)   # equally near: the larger figure
        assert model.nearest_n_random(p, 16.0) == (16, 3.2)
    assert model.nearest_n_random({20: 3.4, 21: 3.3}, 20.5) == (20, 3.4)
    import pytest
    with pytest.raises(ValueError):
        model.nearest_n_random({16: 3.0}, 20.25)


def test_frac_lock_loop_reads_the_band_and_trim_of_the_run():
    import numpy as np
    import pytest
    m = {"tune": {7: (np.array([0.3, 0.9, 1.5]), np.array([0.95e9, 1.05e9, 1.15e9]))},
         "gains": {0.3: 30e-6, 1.5: 50e-6},
         "pre": {"lpf": {t: (10e3 + 3e3 * t, 13e-12, 0.3e-12) for t in range(8)}}}
    fc, pm, vl, kv, icp, rc = model.frac_lock_loop(m, 7, 4, 21.0)
    assert vl == pytest.approx(0.9, abs=0.02) and kv == pytest.approx(166.7e6, rel=0.05)
    assert rc == (22e3, 13e-12, 0.3e-12)
    assert icp == pytest.approx(40e-6, rel=0.02)
    fc2, pm2, *_ = model.frac_lock_loop(m, 7, 0, 21.0)     # another trim, another loop
    assert (fc2, pm2) != (fc, pm)
    with pytest.raises(ValueError):
        model.frac_lock_loop(m, 7, 4, 23.5)                 # the band does not hold it
    with pytest.raises(ValueError):
        model.frac_lock_loop(m, 8, 4, 21.0)                 # a band without tuning points
