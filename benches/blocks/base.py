"""Figures and helpers that every block measurement shares: the reference, the bench's edges, the estimated loads, the
codes' bit patterns and the reader of ngspice's wrdata files.

Nothing here runs a simulation.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import spicerun  # noqa: E402


BenchError = spicerun.BenchError

F_REF = 50e6
PERIOD = 1 / F_REF
EDGE = 150e-12              # bench source edges
N_ALL = tuple(range(16, 23))
V_LO, V_HI = 0.3, 1.5       # the control range in which a band covers N
C_OUT_WIRE = "5f"           # OUT to the divider and the buffer (pll_core's estimate)
C_SER = "40f"               # the serializer on each of OUTP and OUTN
C_VCTRL_WIRE = "10f"        # VCTRL from the pump and filter to the oscillator (pll_core's estimate)
C_CK1 = "12f"               # X2's clock input (8 gates, 7.4 um x 0.15 um) on X1's output ck1

TRIMS = tuple(range(8))     # pll_lpf's loop-gain trim codes (3 bits, TN2..TN0 their complement)
TRIM_PRESET = 0             # the trim of every preset (pll_ctrl_seq's TRIM_RESET: all of pll_lpf's units in)

ROOT = spicerun.ROOT


# ---------------------------------------------------------------------------------------- helpers

def p_bits(n):
    """(P4, P3, P2, P1, P0) of pll_div for the integer N = 16..31: the modulus itself in binary
    (M = 16 P4 + 8 P3 + 4 P2 + 2 P1 + P0), so P4 = 1 and P3..P0 = N - 16."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 16 <= n <= 31:
        raise ValueError(f"N = {n!r} is outside 16..31")
    return tuple((int(n) >> bit) & 1 for bit in (4, 3, 2, 1, 0))


def trim_lines(code):
    """(TN2, TN1, TN0) logic levels of trim code 0..7: the complement of its bits (a TN line high
    switches its filter unit in, so a unit is out while its code bit is 1)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 7:
        raise ValueError(f"trim code {code!r} is outside 0..7")
    return tuple(1 - ((int(code) >> bit) & 1) for bit in (2, 1, 0))


def band_bits(code):
    """(B4, B3, B2, B1, B0) of band code 0..31."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise ValueError(f"band code {code!r} is outside 0..31")
    return tuple((int(code) >> bit) & 1 for bit in (4, 3, 2, 1, 0))


def _finite(x, name):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v):
        raise ValueError(f"{name}: not finite ({v})")
    return v


def read_columns(path, first):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames) whose scale is `first`: (names, array).
    A missing file, a different scale, a ragged or garbled row or non-finite values raise."""
    try:
        with open(path) as fh:
            header = fh.readline().split()
            data = np.loadtxt(fh, ndmin=2)
    except OSError as exc:
        raise ValueError(f"{path}: cannot read ({exc})") from None
    except ValueError as exc:
        raise ValueError(f"{path}: garbled data ({exc})") from None
    if not header or header[0].lower() != first:
        raise ValueError(f"{path}: header does not start with {first!r}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape} numbers for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return [h.lower() for h in header], data


