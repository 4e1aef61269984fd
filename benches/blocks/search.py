"""(b) The band search at VPRE, as the logic runs it.

(b) The band search: as the logic's binary search, five steps from B4 down, keeping a bit while
the oscillator at VPRE still runs at or above N x 50 MHz (search_band on measured values, or
search_deck, which runs the same steps in one ngspice process with the conditionals in its
.control block).
"""

import os
import sys


sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import spicerun  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401
from .tuning import _collect, _level_lines, _measure_lines, tuning_deck  # noqa: E402,F401


# ---------------------------------------------------------------------------------------- (b) search

def search_band(freq_at_vpre, target):
    """The logic's binary search: code = 0; for bit 4..0 try code | bit and keep it while the
    oscillator still runs at or above target. freq_at_vpre(code) -> Hz. Returns (code, trials)
    with trials the list of (trial code, f, kept)."""
    target = _finite(target, "target")
    code, trials = 0, []
    for bit in (4, 3, 2, 1, 0):
        trial = code | (1 << bit)
        f = _finite(freq_at_vpre(trial), f"f(band {trial})")
        kept = f >= target
        trials.append((trial, f, kept))
        if kept:
            code = trial
    return code, trials


def search_deck_run(env, name, vpre, n, grid=None):
    """The search at VPRE in one ngspice process: five transients, each one level (trial band at
    vpre), with the keep-or-drop decision in the .control block; then, if grid is given (rising
    VCTRL values), one transient a value on the band found, each guessed from the one before.
    Returns (code, trials, levels, waves): levels the grid's measured levels."""
    target = n * F_REF
    # The first trial (band 16) is guessed within 0.55..1.8 of the target. A later trial is
    # slower than the one before if that was kept, faster if not (a higher code is slower): its
    # window from 0.6 or 0.98 of the one before, its step limit from 1.02 or 1.7 of it (eight codes
    # apart, the bands differ by 0.80 and 1.37 at VPRE: ring bench's tuning table, tt).
    trials_runs = [[{"code": "scode + 16", "vc": vpre, "n": n,
                     "lo": f"{0.55 * target:.6e}", "hi": f"{1.8 * target:.6e}"}]]
    for r, bit in enumerate((3, 2, 1, 0), 1):
        kept = f"(fm{r - 1} >= {target:.6e})"
        trials_runs.append([{"code": f"scode + {1 << bit}", "vc": vpre, "n": n,
                             "lo": f"fm{r - 1}*(0.6*{kept} + 0.98*(1 - {kept}))",
                             "hi": f"fm{r - 1}*(1.02*{kept} + 1.7*(1 - {kept}))"}])
    grid = list(grid or [])
    if grid != sorted(grid):
        raise ValueError("search_deck_run: grid must rise")
    grid_runs = []
    for k, v in enumerate(grid):
        if k == 0:
            lo, hi = f"{0.5 * target:.6e}", f"{1.3 * target:.6e}"
        else:
            lo, hi = f"0.97*fm{5 + k - 1}", f"1.15*fm{5 + k - 1}"
        grid_runs.append([{"code": "scode", "vc": v, "n": n, "lo": lo, "hi": hi}])
    runs = trials_runs + grid_runs

    def body(runs):
        lines, first = ["let scode = 0"], 0
        for r, levels in enumerate(runs):
            lines += _level_lines(levels, first, env["vdd"])
            lines += _measure_lines(first, 1, f"{name}_r{r}.txt")
            if r < 5:
                bit = 4 - r
                lines += [f"if fm{first} >= {target:.6e}", f"let scode = scode + {1 << bit}", "end"]
            first += 1
        lines.append('echo "BAND $&scode"')
        return lines

    text = spicerun.run(env, name, tuning_deck(env, f"{name}: band search at VPRE", runs, body))
    band = spicerun.values(text, "BAND")
    if len(band) != 1:
        raise BenchError("search: no BAND line")
    levels, waves = _collect(env, text, runs, [f"{name}_r{r}.txt" for r in range(len(runs))])
    trial_f = {lev["code"]: lev["f"] for lev in levels[:5]}
    code, trials = search_band(lambda c: trial_f[c], target)
    if code != int(round(band[0][0])):
        raise BenchError(f"search: the deck chose band {band[0][0]:g}, its waveforms say {code}")
    return code, trials, levels[5:], waves


