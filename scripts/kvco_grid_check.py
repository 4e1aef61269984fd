"""How far the model bench's oscillator gain at a lock point is from the gain of the smooth curve.

    python3 scripts/kvco_grid_check.py RING MODEL [--corners tt,ss_cold,ff_hot]

The model bench (benches/model.py) measures each band that holds some N x 50 MHz on a grid of
0.1 V steps near its lock points (and 0.3 V steps elsewhere), and takes the lock point's Kvco from
a local least-squares quadratic through the four grid points nearest the target
(blocks.lock_point): a slope over some 0.2 to 0.3 V of the curve. The ring bench's fine grid
(benches/ring.py, kf.csv) measures every band at 0.05 V steps. For each lock point of the model
bench's run (lockpoints.csv: band, n, vlock), this takes that band's 0.05 V points from the ring
bench's run at the same corner and compares, on that one smooth curve:
  est  blocks.lock_point on the ring's points at the model bench's own grid voltages for the band
       (model_params.txt's vco_f record: the estimator as the model bench applies it), and
  ref  the ring bench's own Kvco / f at its 0.05 V steps (kf.csv's kf_pct_per_v: the least-squares
       slope of ln f over the five steps centred on each, one-sided at the ends of the range),
       interpolated at the lock voltage, times the frequency there; and, as a second reading,
  ref3 the slope of the parabola through the three 0.05 V points nearest the crossing,
with the target the ring's own frequency at the model bench's lock voltage (so both find the same
crossing on the ring's curve). Both read the same measured frequencies: their difference is the
error of the grid and its quadratic on this curve, not a difference of loads or runs; ref3
against ref shows what the references themselves leave (the frequencies' scatter, most at the
ends of the range, where both are one-sided).
Prints, per corner, the count of lock points, the rms and the largest |est / ref - 1| (%) and
where, for lock voltages inside 0.35..1.45 V and at the ends apart, and the largest
|ref3 / ref - 1|; exits 1 on a missing or garbled file, or a lock point whose band the ring run
lacks.
RING and MODEL are run folders (`signoff sim signoff/pll_vco.toml ring --corner C --out DIR` and
`signoff sim signoff/metxpll.toml model --corner C --out DIR`); each corner's files are read from
DIR/spec/BENCH/CORNER/ or DIR/CORNER/ or DIR itself. A corner is compared only where both
configurations name it with the same conditions: by default tt, ss_cold and ff_hot (CORNERS).
pll_vco's ss and ff (85 C with high passives, -40 C with low) are not metxpll's ss_rc_low and
ff_rc_high (the same process, supply and temperature with the other passive corner), and the
ring's frequency goes with its MIM bank and its poly resistors.
"""

import argparse
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")   # named alike in pll_vco.limits.toml and metxpll.limits.toml
REF_HALF = 0.1            # the reference's points lie within this of the crossing (V)


def run_file(folder, bench, corner, name):
    folder = pathlib.Path(folder)
    for path in (folder / "spec" / bench / corner / name, folder / corner / name, folder / name):
        if path.is_file():
            return path
    raise ValueError(f"no {name} for corner {corner} under {folder}")


def read_fine(path):
    """{code: (vc, f, kf)} of a ring bench kf.csv (vc rising; kf in %/V)."""
    bands = {}
    with open(path, newline="") as fh:
        rows = csv.DictReader(fh)
        if not rows.fieldnames or not {"code", "vc", "f_hz", "kf_pct_per_v"} <= set(rows.fieldnames):
            raise ValueError(f"{path}: expected the columns code, vc, f_hz, kf_pct_per_v")
        for row in rows:
            try:
                code, vc, f = int(row["code"]), float(row["vc"]), float(row["f_hz"])
                kf = float(row["kf_pct_per_v"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: garbled row {row}") from None
            if not (np.isfinite(vc) and np.isfinite(f) and f > 0 and np.isfinite(kf) and kf > 0):
                raise ValueError(f"{path}: bad value in {row}")
            bands.setdefault(code, []).append((vc, f, kf))
    out = {}
    for code, pts in bands.items():
        pts.sort()
        v, f, kf = np.array(pts).T
        if v.size < 4 or np.any(np.diff(v) <= 0):
            raise ValueError(f"{path}: band {code} has too few or repeated points")
        out[code] = (v, f, kf)
    if not out:
        raise ValueError(f"{path}: no rows")
    return out


def read_lockpoints(path):
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    try:
        return [(int(r["band"]), int(r["n"]), float(r["vlock_v"])) for r in rows]
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: garbled lock points") from None


def reference_slope(v, f, target):
    """Slope (Hz/V) at the crossing of `target` of the parabola through the three points nearest
    the crossing (found first on the straight lines between points); each within REF_HALF."""
    k = int(np.searchsorted(f, target))
    if not 1 <= k < v.size:
        raise ValueError(f"target {target:.6g} Hz outside the band's points")
    vx = v[k - 1] + (target - f[k - 1]) * (v[k] - v[k - 1]) / (f[k] - f[k - 1])
    sel = np.argsort(np.abs(v - vx), kind="stable")[:3]       # the three nearest points
    if np.max(np.abs(v[sel] - vx)) > REF_HALF + 1e-9:
        raise ValueError(f"the points near {vx:.3f} V lie more than {REF_HALF} V from it")
    c2, c1, c0 = np.polyfit(v[sel] - vx, f[sel], 2)
    x = (target - c0) / c1                      # the fit's crossing, a Newton step from vx ...
    x -= (c2 * x * x + c1 * x + c0 - target) / (2 * c2 * x + c1)    # ... and one more
    return float(2 * c2 * x + c1)


def compare(fine, grids, points):
    """[(band, n, vlock, est, ref, ref3)] for each lock point (band, n, vlock): est from the
    ring's points at the model grid's voltages, ref and ref3 from its 0.05 V points (module
    docstring)."""
    out = []
    for band, n, vlock in points:
        if band not in fine or band not in grids:
            raise ValueError(f"band {band}: not in both runs")
        v, f, kf = fine[band]
        g = np.asarray(grids[band])
        idx = [int(np.argmin(np.abs(v - x))) for x in g]
        if any(abs(v[i] - x) > 1e-6 for i, x in zip(idx, g)):
            raise ValueError(f"band {band}: a grid voltage of the model bench is not a ring point")
        target = float(np.interp(vlock, v, f))
        _, est = blocks.lock_point(v[idx], f[idx], target)
        ref = float(np.interp(vlock, v, kf)) / 100 * target
        out.append((band, n, vlock, est, ref, reference_slope(v, f, target)))
    return out


INNER = (0.35, 1.45)      # lock voltages inside these are away from the ends of the range


def summary(rows):
    """(inner, ends, ref3): each (count, rms %, largest signed %, its row) of est / ref - 1 for
    the lock points inside INNER and at the ends, and ref3 / ref - 1 over all; None where empty."""
    def part(sel, num, den):
        if not sel:
            return None
        err = np.array([r[num] / r[den] - 1 for r in sel]) * 100
        w = int(np.argmax(np.abs(err)))
        return len(sel), float(np.sqrt(np.mean(err ** 2))), float(err[w]), sel[w]
    inner = [r for r in rows if INNER[0] <= r[2] <= INNER[1]]
    ends = [r for r in rows if not INNER[0] <= r[2] <= INNER[1]]
    return part(inner, 3, 4), part(ends, 3, 4), part(rows, 5, 4)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("ring")
    ap.add_argument("model")
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args(argv)
    try:
        for corner in a.corners.split(","):
            fine = read_fine(run_file(a.ring, "ring", corner, "kf.csv"))
            _, vco, _, _, _ = blocks.read_params(
                run_file(a.model, "model", corner, "model_params.txt").read_text())
            grids = {code: vc for code, (vc, _) in vco.items()}
            pts = read_lockpoints(run_file(a.model, "model", corner, "lockpoints.csv"))
            rows = compare(fine, grids, pts)
            words = []
            for tag, part in zip(("inside 0.35..1.45 V", "at the ends", "ref3 against ref"),
                                 summary(rows)):
                if part is None:
                    words.append(f"{tag}: none")
                    continue
                count, rms, big, (b, n, vl, est, ref, ref3) = part
                words.append(f"{tag}: {count} points, rms {rms:.2f} %, largest {big:+.2f} % "
                             f"(band {b}, N {n}, {vl:.3f} V)")
            print(f"{corner}: the model bench's Kvco on its grid against the 0.05 V curve; "
                  + "; ".join(words))
    except (ValueError, OSError) as exc:
        print(f"kvco_grid_check: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
