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
