"""Waveform measurements for the metxpll benches.

The benches run ngspice decks, write the waveforms with ``wrdata`` and call
the functions below to turn them into figures. Every function checks its
input and raises ValueError on a missing, empty, non-finite, garbled or
too-short input: no function returns 0, nan or inf in place of a figure.

Units are SI throughout (seconds, hertz, volts). Python 3.11, numpy only.
"""

import math
import warnings

import numpy as np

__all__ = [
    "read_wrdata",
    "crossings",
    "frequency",
    "phase_errors",
    "lock_spread",
    "settle_time",
    "wrapped_phase_errors",
    "wrapped_difference",
    "pfd_resets",
    "largest_error",
    "spur_dbc",
    "duty_pct",
    "output_levels",
    "integrate",
    "bracket_zero",
    "coverage_margin_pct",
    "overlap_min_pct",
    "kvco",
    "window_frequencies",
    "kf_pct_per_v",
    "kf_spread",
]


# ---------------------------------------------------------------------------
# input checks shared by the functions
# ---------------------------------------------------------------------------

def _vector(x, name, min_len=1):
    """Return x as a finite 1-D float array of at least min_len points."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not a numeric vector ({exc})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D vector, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name}: {a.size} points, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains non-finite values")
    return a


def _scalar(x, name, positive=False):
    """Return x as a finite float (strictly positive if asked)."""
    if isinstance(x, bool):
        raise ValueError(f"{name}: a boolean is not a number")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not math.isfinite(v):
        raise ValueError(f"{name}: not finite ({v})")
    if positive and v <= 0.0:
        raise ValueError(f"{name}: must be > 0, got {v}")
    return v


def _count(x, name, minimum):
    """Return x as an int of at least minimum."""
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)):
        raise ValueError(f"{name}: must be an integer, got {x!r}")
    if x < minimum:
        raise ValueError(f"{name}: must be >= {minimum}, got {x}")
    return int(x)


def _increasing(a, name):
    """Raise unless a is strictly increasing."""
    if a.size > 1 and not np.all(np.diff(a) > 0.0):
        raise ValueError(f"{name}: not strictly increasing")


def _bands(bands, min_count):
    """Check a {code: (f_lo, f_hi)} dict; return its items sorted by code."""
    if not isinstance(bands, dict) or len(bands) < min_count:
        raise ValueError(f"bands: a dict of at least {min_count} band(s) is needed")
    items = []
    for code in sorted(bands):
        pair = bands[code]
        try:
            lo, hi = pair
        except (TypeError, ValueError):
            raise ValueError(f"band {code!r}: expected (f_lo, f_hi), got {pair!r}") from None
        lo = _scalar(lo, f"band {code!r} f_lo")
        hi = _scalar(hi, f"band {code!r} f_hi")
        if lo >= hi:
            raise ValueError(f"band {code!r}: f_lo {lo} is not below f_hi {hi}")
        items.append((code, lo, hi))
    return items


# ---------------------------------------------------------------------------
# reading waveforms
# ---------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice ``wrdata`` ASCII file.

    The file must be written with ``set wr_singlescale`` and
    ``set wr_vecnames``: the first line holds the vector names (the first one
    is ``time``), every further line holds one row of numbers. ``names`` is a
    list of vector names (a single string is taken as one name), matched
    case-insensitively against the header, e.g. ``['v(ref)', 'i(vdd)']``.

    Returns ``{'time': array, name: array, ...}`` with each requested name as
    given by the caller. No sign is changed: a source current keeps ngspice's
    convention (current into the source's + terminal is positive, so a supply
    that delivers power reads negative).

    Raises ValueError on a missing or unreadable file, a header whose first
    name is not ``time``, a requested name that is absent or appears twice, a
    ragged or non-numeric row, a non-finite value, fewer than 2 rows, or a
    time column that is not strictly increasing.
    """
    if isinstance(names, str):
        names = [names]
    try:
        names = list(names)
    except TypeError:
        raise ValueError(f"names: expected a list of vector names, got {names!r}") from None
    for n in names:
        if not isinstance(n, str) or not n.strip():
            raise ValueError(f"names: {n!r} is not a vector name")
    try:
        with open(path, "r", encoding="ascii") as fh:
            header = fh.readline()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(fh, dtype=float, comments=None, ndmin=2)
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path}: cannot read ({exc})") from None
    except ValueError as exc:
        raise ValueError(f"{path}: garbled data ({exc})") from None
    cols = [c.lower() for c in header.split()]
    if not cols or cols[0] != "time":
        raise ValueError(f"{path}: header does not start with 'time' "
                         "(write it with wr_singlescale and wr_vecnames)")
    if data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[0]} data rows, at least 2 needed")
    if data.shape[1] != len(cols):
        raise ValueError(f"{path}: {data.shape[1]} columns of numbers but "
                         f"{len(cols)} names in the header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: contains non-finite values")
    t = data[:, 0].copy()
    _increasing(t, f"{path}: time")
    out = {"time": t}
    for n in names:
        hits = [i for i, c in enumerate(cols) if c == n.strip().lower()]
        if not hits:
            raise ValueError(f"{path}: no vector named {n!r} (header: {' '.join(cols)})")
        if len(hits) > 1:
            raise ValueError(f"{path}: vector {n!r} appears {len(hits)} times")
        out[n] = data[:, hits[0]].copy()
    return out


# ---------------------------------------------------------------------------
# edges, frequency, duty
# ---------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation.

    edge='rise' gives the crossings going up, edge='fall' those going down.
    A sample is "high" when v >= level; a crossing lies between two samples
    of different state, so rises and falls always alternate, and a waveform
    that only touches the level from below gives one rise and one fall at the
    same time. Returns a (possibly empty) array of times in seconds.

    Raises ValueError on an edge not in ('rise', 'fall'), unequal lengths,
    fewer than 2 samples, non-finite values or a time that does not increase.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    _increasing(t, "t")
    level = _scalar(level, "level")
    high = v >= level
    if edge == "rise":
        idx = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        idx = np.nonzero(high[:-1] & ~high[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=1):
    """Mean frequency in Hz of v from its rising crossings of level.

    The first `skip` rising crossings are dropped (start-up); of the rest,
    frequency = (count - 1) / (last - first). Always positive.

    Raises ValueError with fewer than 3 crossings left, or on bad input
    (see crossings).
    """
    skip = _count(skip, "skip", 0)
    r = crossings(t, v, level, "rise")[skip:]
    if r.size < 3:
        raise ValueError(f"frequency: {r.size} rising crossings after skipping {skip}, "
                         "at least 3 needed")
    return float((r.size - 1) / (r[-1] - r[0]))


def duty_pct(t, v, level=0.0):
    """Duty cycle in percent of v about level, over whole cycles only.

    Each whole cycle runs from a rising crossing to the next rising
    crossing; its high time is from that rise to the fall between them.
    duty = mean high time / mean period * 100, i.e. the share of time with
    v above level (a signal high for 30 % of each cycle gives 30, not 70).
    level defaults to 0.0 for a differential signal (v = vp - vn).

    Raises ValueError with no whole cycle, or on bad input (see crossings).
    """
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    if r.size < 2 or f.size < 1:
        raise ValueError(f"duty_pct: {r.size} rising and {f.size} falling crossings, "
                         "a whole cycle needs 2 and 1")
    # rises and falls alternate: the fall of cycle k is the first fall after r[k]
    j = np.searchsorted(f, r[:-1], side="left")
    if np.any(j >= f.size) or np.any(f[np.minimum(j, f.size - 1)] > r[1:]):
        raise ValueError("duty_pct: a cycle has no falling crossing")
    high = f[j] - r[:-1]
    period = np.diff(r)
    return float(np.mean(high) / np.mean(period) * 100.0)


def output_levels(t, vp, vn, lo_frac=0.2, hi_frac=0.8):
    """Swing, common mode and edge times of a differential output (vp, vn), over whole cycles.

    The differential signal d = vp - vn; each whole cycle runs from a rising crossing of d
    through 0 to the next. Per cycle, d's maximum and minimum; over the cycles:
      swing_pp   mean of (max - min): the peak-to-peak differential swing, V
      high, low  mean maximum and mean minimum of d, V
      cm         the time average of (vp + vn) / 2 over the whole cycles, V
      rise, fall mean time for d to go from low + lo_frac (high - low) to low + hi_frac (high -
                 low) on its rising edges, and back on its falling ones (20 % to 80 % by
                 default), s; each edge's times by linear interpolation between samples
      cycles     whole cycles used
    Returns a dict. Raises ValueError with fewer than two whole cycles, an edge that does not
    pass both levels inside its cycle, lo_frac not below hi_frac (both inside 0..1), or on bad
    input (see crossings).
    """
    t = _vector(t, "t", 4)
    vp = _vector(vp, "vp", 4)
    vn = _vector(vn, "vn", 4)
    if not (t.size == vp.size == vn.size):
        raise ValueError(f"t, vp and vn differ in length ({t.size}, {vp.size}, {vn.size})")
    lo_frac = _scalar(lo_frac, "lo_frac")
    hi_frac = _scalar(hi_frac, "hi_frac")
    if not 0.0 < lo_frac < hi_frac < 1.0:
        raise ValueError(f"output_levels: need 0 < lo_frac < hi_frac < 1, got {lo_frac}, {hi_frac}")
    d = vp - vn
    r = crossings(t, d, 0.0, "rise")
    if r.size < 3:
        raise ValueError(f"output_levels: {r.size} rising crossings, 3 needed for two whole cycles")
    highs, lows = [], []
    for a, b in zip(r[:-1], r[1:]):
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) < 2:
            raise ValueError("output_levels: a cycle holds fewer than two samples")
        highs.append(float(np.max(d[sel])))
        lows.append(float(np.min(d[sel])))
    high, low = float(np.mean(highs)), float(np.mean(lows))
    if not high > low:
        raise ValueError("output_levels: no swing")
    v_lo, v_hi = low + lo_frac * (high - low), low + hi_frac * (high - low)
    rises, falls = [], []
    up_lo, up_hi = crossings(t, d, v_lo, "rise"), crossings(t, d, v_hi, "rise")
    dn_hi, dn_lo = crossings(t, d, v_hi, "fall"), crossings(t, d, v_lo, "fall")
    down = crossings(t, d, 0.0, "fall")
    for a, b in zip(r[:-1], r[1:]):
        # each edge is timed around its own zero crossing: the last crossing of the first level
        # before it and the first of the second level after it (ringing elsewhere is not counted)
        z = down[(down > a) & (down < b)]
        if z.size != 1:
            raise ValueError("output_levels: a cycle without exactly one falling zero crossing")
        z = z[0]
        lo_before, hi_after = up_lo[up_lo <= a], up_hi[(up_hi >= a) & (up_hi < z)]
        hi_before, lo_after = dn_hi[(dn_hi <= z) & (dn_hi > a)], dn_lo[(dn_lo >= z) & (dn_lo < b)]
        if lo_before.size == 0 or hi_after.size == 0 or hi_before.size == 0 or lo_after.size == 0:
            raise ValueError("output_levels: an edge does not pass both levels inside its cycle")
        rises.append(hi_after[0] - lo_before[-1])
        falls.append(lo_after[0] - hi_before[-1])
    cm = integrate(t, 0.5 * (vp + vn), r[0], r[-1]) / (r[-1] - r[0])
    return {"swing_pp": high - low, "high": high, "low": low, "cm": cm,
            "rise": float(np.mean(rises)), "fall": float(np.mean(falls)), "cycles": int(r.size - 1)}


# ---------------------------------------------------------------------------
# phase error, lock, settling
# ---------------------------------------------------------------------------

def _nearest_fb(t_ref, t_fb, period):
    """(reference edges, feedback edges, index of the feedback edge nearest each reference edge
    (the earlier one on a tie), period), the inputs checked: one finite, rising vector each and a
    positive period."""
    r = _vector(t_ref, "t_ref", 1)
    b = _vector(t_fb, "t_fb", 1)
    _increasing(r, "t_ref")
    _increasing(b, "t_fb")
    period = _scalar(period, "period", positive=True)
    j = np.searchsorted(b, r)
    left = np.clip(j - 1, 0, b.size - 1)
    right = np.clip(j, 0, b.size - 1)
    near = np.where(np.abs(b[right] - r) < np.abs(b[left] - r), right, left)
    return r, b, near, period


def phase_errors(t_ref, t_fb, period):
    """Phase error of the feedback clock against the reference, per edge.

    For each reference edge, the feedback edge nearest to it within
    +-period/2 is taken, and error = t_fb - t_ref in seconds (positive: the
    feedback lags the reference). Returns (times, errors): the reference
    edge times that were matched and their errors.

    Reference edges with no feedback edge in their window are dropped at the
    two ends of the record only. A cycle slip raises ValueError, since errors
    on either side of it are not comparable: a reference edge without a
    feedback edge between matched ones, or a feedback edge between the first
    and last matched ones that no reference edge claims (the feedback clock
    gained a cycle), or one feedback edge claimed twice.

    Raises ValueError also on empty, non-finite or unsorted edge lists, a
    period that is not positive, or no matched edge at all.
    """
    r, b, near, period = _nearest_fb(t_ref, t_fb, period)
    ok = np.abs(b[near] - r) <= period / 2.0
    hit = np.nonzero(ok)[0]
    if hit.size == 0:
        raise ValueError("phase_errors: no feedback edge within +-period/2 of any reference edge")
    first, last = hit[0], hit[-1]
    if not np.all(ok[first:last + 1]):
        gap = first + int(np.argmin(ok[first:last + 1]))
        raise ValueError(f"phase_errors: cycle slip, the reference edge at {r[gap]:.6e} s "
                         "has no feedback edge within +-period/2")
    idx = near[first:last + 1]
    steps = np.diff(idx)
    if np.any(steps == 0):
        raise ValueError("phase_errors: one feedback edge matches two reference edges")
    if np.any(steps > 1):
        k = int(np.argmax(steps > 1))
        raise ValueError(f"phase_errors: cycle slip, the feedback edge at {b[idx[k] + 1]:.6e} s "
                         "matches no reference edge")
    times = r[first:last + 1].copy()
    return times, b[idx] - times


def lock_spread(errors, cycles=50):
    """Peak-to-peak spread (max - min, >= 0) of the last `cycles` errors.

    Same unit as errors (seconds for phase errors). Raises ValueError with
    fewer than `cycles` errors or non-finite errors.
    """
    cycles = _count(cycles, "cycles", 1)
    e = _vector(errors, "errors", 1)
    if e.size < cycles:
        raise ValueError(f"lock_spread: {e.size} errors, at least {cycles} needed")
    tail = e[-cycles:]
    return float(np.max(tail) - np.min(tail))


def settle_time(times, errors, band, t_step, cycles=50):
    """Settling time in seconds after a step applied at t_step.

    The final value is the mean of the last `cycles` errors. The result is
    (time of the last reference edge at or after t_step whose error lies
    outside final +- band/2) - t_step, or 0.0 if no edge after t_step lies
    outside. band is the full width of the window (same unit as errors).

    The result is a settling time only if the record ends settled. When one
    of the last `cycles` errors itself lies outside the band (always so when
    lock_spread(errors, cycles) > band), the figure only says how late the
    last excursion was: the caller checks lock before quoting it.

    Raises ValueError with fewer than `cycles` errors, unequal lengths,
    non-finite values, times not increasing or band not positive.
    """
    cycles = _count(cycles, "cycles", 1)
    t = _vector(times, "times", 1)
    e = _vector(errors, "errors", 1)
    if t.size != e.size:
        raise ValueError(f"times and errors differ in length ({t.size} and {e.size})")
    if e.size < cycles:
        raise ValueError(f"settle_time: {e.size} errors, at least {cycles} needed")
    _increasing(t, "times")
    band = _scalar(band, "band", positive=True)
    t_step = _scalar(t_step, "t_step")
    final = float(np.mean(e[-cycles:]))
    outside = np.abs(e - final) > band / 2.0
    late = np.nonzero(outside & (t >= t_step))[0]
    if late.size == 0:
        return 0.0
    return float(t[late[-1]] - t_step)


# ---------------------------------------------------------------------------
# acquisition: phase error while the frequencies still differ
# ---------------------------------------------------------------------------

def _wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, dtype=float) + period / 2.0) % period - period / 2.0


def wrapped_phase_errors(t_ref, t_fb, period):
    """Phase error of the feedback clock at every reference edge, as a phase.

    For each reference edge the nearest feedback edge is taken (either
    side, at any distance up to one period) and error = t_fb - t_ref, folded
    into [-period/2, period/2) (positive: the feedback lags). Unlike
    phase_errors, a cycle slip is no error: while the loop acquires, the
    feedback runs at another frequency and gains or loses whole cycles, and
    the error wraps from one end of the range to the other. Returns one
    error for every reference edge, in order.

    Raises ValueError on empty, non-finite or unsorted edge lists, a period
    that is not positive, or a reference edge whose nearest feedback edge
    lies more than one period away (the feedback stopped or has not begun:
    no phase to give).
    """
    r, b, near, period = _nearest_fb(t_ref, t_fb, period)
    d = b[near] - r
    far = np.nonzero(np.abs(d) > period)[0]
    if far.size:
        raise ValueError(f"wrapped_phase_errors: the reference edge at {r[far[0]]:.6e} s has no "
                         "feedback edge within one period")
    return _wrap(d, period)


def wrapped_difference(a, b, period):
    """Largest |a - b| over the common leading entries of two phase-error
    records, the difference folded into [-period/2, period/2) (two records
    that slip the same cycle a step apart still differ by that step only).

    Raises ValueError on an empty or non-finite record or a period that is
    not positive.
    """
    a = _vector(a, "a", 1)
    b = _vector(b, "b", 1)
    period = _scalar(period, "period", positive=True)
    n = min(a.size, b.size)
    return float(np.max(np.abs(_wrap(a[:n] - b[:n], period))))


def pfd_resets(t_ref, t_fb):
    """Times at which an ideal tri-state phase-frequency detector, at rest
    before the first edge and fed these edges, comes back to rest.

    A reference edge sets UP, a feedback edge sets DN, and the edge that
    finds the other one set resets both (that edge's time is returned); an
    edge that finds its own side already set does nothing. Edges at the same
    instant count reference first. After a reference edge preceded by two
    feedback edges since the reference edge before it, the detector is at
    rest whatever its state before them.

    Raises ValueError on empty, non-finite or unsorted edge lists.
    """
    r = _vector(t_ref, "t_ref", 1)
    b = _vector(t_fb, "t_fb", 1)
    _increasing(r, "t_ref")
    _increasing(b, "t_fb")
    events = sorted([(float(t), 0) for t in r] + [(float(t), 1) for t in b])
    up = dn = False
    out = []
    for t, kind in events:
        if kind == 0:
            if dn:
                dn = False
                out.append(t)
            else:
                up = True
        else:
            if up:
                up = False
                out.append(t)
            else:
                dn = True
    return np.array(out)


def largest_error(errors):
    """The key of {key: signed error} whose |error| is largest, and that
    error. Two keys of equal |error| go to the smaller key.

    Raises ValueError on an empty or non-dict input or a non-finite value.
    """
    if not isinstance(errors, dict) or not errors:
        raise ValueError("largest_error: a dict of at least one error is needed")
    best = None
    for key in sorted(errors):
        e = _scalar(errors[key], f"error of {key!r}")
        if best is None or abs(e) > abs(best[1]):
            best = (key, e)
    return best


# ---------------------------------------------------------------------------
# reference spur
# ---------------------------------------------------------------------------

def spur_dbc(edges, f_ref):
    """Reference spur of a clock in dBc, from its edge times.

    edges are the times of one edge a cycle (e.g. the rising crossings of
    the VCO output), f_ref the reference frequency in Hz. The last edges that
    span the longest whole number M of reference periods are kept
    (K edges with K*T closest to M/f_ref, so the transform is free of
    leakage). A straight line t_k = t0 + k*T is fitted by least squares; the
    residuals e_k give phases phi_k = 2*pi*e_k/T; the amplitude of the phase
    modulation at f_ref is A = (2/K)*|sum(phi_k*exp(-2j*pi*f_ref*t_k))| rad,
    and one sideband of it is 20*log10(A/2) dBc (negative for a small spur;
    A = 0.02 rad gives -40 dBc). The straight-line fit takes a little of the
    modulation with it on short records: on synthetic edges with A = 0.02
    rad the result came within 0.06 dB of -40 dBc over 10 or more reference
    periods and within 1.5 dB over 2 to 4. The floor of the measure is set
    by the timing noise of the edges (simulator time step), whose rms phase
    sigma gives about 2*sigma/sqrt(K) rad.

    Raises ValueError with fewer than 2 reference periods of edges, fewer
    than 2 edges a reference period, edges not increasing or non-finite, an
    edge interval off by more than half a period (a missed or extra edge), or
    no measurable modulation at all.
    """
    t = _vector(edges, "edges", 3)
    _increasing(t, "edges")
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    period = (t[-1] - t[0]) / (t.size - 1)
    dt = np.diff(t)
    if np.any(np.abs(dt - period) > 0.5 * period):
        raise ValueError("spur_dbc: an edge interval differs from the mean by more than "
                         "half a period (missed or extra edge)")
    per_ref = 1.0 / (f_ref * period)           # edges a reference period
    if per_ref < 2.0:
        raise ValueError(f"spur_dbc: {per_ref:.3g} edges a reference period, at least 2 needed")
    m = int(math.floor(t.size / per_ref + 1e-9))
    if m < 2:
        raise ValueError(f"spur_dbc: edges span {t.size / per_ref:.3g} reference periods, "
                         "at least 2 needed")
    k_keep = min(t.size, int(round(m * per_ref)))
    t = t[-k_keep:]
    k = np.arange(k_keep, dtype=float)
    slope, icpt = np.polyfit(k, t - t[0], 1)
    resid = (t - t[0]) - (icpt + slope * k)
    phi = 2.0 * math.pi * resid / slope
    amp = 2.0 / k_keep * abs(np.sum(phi * np.exp(-2j * math.pi * f_ref * (t - t[0]))))
    if not amp > 0.0:
        raise ValueError("spur_dbc: no measurable phase modulation at f_ref")
    return float(20.0 * math.log10(amp / 2.0))


# ---------------------------------------------------------------------------
# integral
# ---------------------------------------------------------------------------

def integrate(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1] (e.g. charge from a current).

    y is interpolated linearly at t0 and t1; the sign is that of y (an
    ngspice supply current is negative when the supply delivers power, so
    the energy drawn is -vdd * integrate(t, i(vdd), t0, t1)).

    Raises ValueError if t1 <= t0, if [t0, t1] is not inside [t[0], t[-1]],
    on unequal lengths, fewer than 2 samples, non-finite values, or a time
    that does not increase.
    """
    t = _vector(t, "t", 2)
    y = _vector(y, "y", 2)
    if t.size != y.size:
        raise ValueError(f"t and y differ in length ({t.size} and {y.size})")
    _increasing(t, "t")
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if t1 <= t0:
        raise ValueError(f"integrate: t1 ({t1}) must be after t0 ({t0})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"integrate: [{t0}, {t1}] is not inside [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


# ---------------------------------------------------------------------------
# zero search
# ---------------------------------------------------------------------------

def bracket_zero(evaluate, lo, hi, points=9, rounds=3):
    """x where a monotonic function of x crosses zero, by grid refinement.

    evaluate(xs) takes a list of x values and returns a list of y values of
    the same length (one simulation evaluates a whole list). Each round
    evaluates `points` equally spaced x over the current [lo, hi] (both ends
    included), keeps the adjacent pair whose y differ in sign, and makes it
    the next [lo, hi]; after the last round the zero is linearly interpolated
    in the pair. An exact zero y = 0 is returned at once (the first one if
    there are several). Works for increasing and decreasing functions.

    Raises ValueError if a round has no sign change (in the first round: the
    zero lies outside [lo, hi]), more than one (not monotonic), if any y is
    non-finite, if evaluate returns the wrong count, or on lo >= hi,
    points < 2 or rounds < 1.
    """
    if not callable(evaluate):
        raise ValueError("bracket_zero: evaluate must be callable")
    points = _count(points, "points", 2)
    rounds = _count(rounds, "rounds", 1)
    lo = _scalar(lo, "lo")
    hi = _scalar(hi, "hi")
    if not lo < hi:
        raise ValueError(f"bracket_zero: lo ({lo}) must be below hi ({hi})")
    xa = ya = xb = yb = None
    for rnd in range(rounds):
        xs = np.linspace(lo, hi, points)
        ys = evaluate([float(x) for x in xs])
        try:
            ys = list(ys)
        except TypeError:
            raise ValueError("bracket_zero: evaluate must return a list") from None
        if len(ys) != points:
            raise ValueError(f"bracket_zero: evaluate returned {len(ys)} values "
                             f"for {points} points")
        ys = _vector(ys, "bracket_zero: y values", points)
        zeros = np.nonzero(ys == 0.0)[0]
        if zeros.size:
            return float(xs[zeros[0]])
        change = np.nonzero(np.sign(ys[:-1]) != np.sign(ys[1:]))[0]
        if change.size == 0:
            where = "zero outside [lo, hi]" if rnd == 0 else "evaluate is not repeatable"
            raise ValueError(f"bracket_zero: no sign change in round {rnd + 1} over "
                             f"[{lo}, {hi}] ({where})")
        if change.size > 1:
            raise ValueError(f"bracket_zero: {change.size} sign changes in round {rnd + 1} "
                             "(function not monotonic)")
        i = int(change[0])
        xa, ya, xb, yb = xs[i], ys[i], xs[i + 1], ys[i + 1]
        lo, hi = float(xa), float(xb)
    return float(xa - ya * (xb - xa) / (yb - ya))


# ---------------------------------------------------------------------------
# oscillator bands
# ---------------------------------------------------------------------------

def coverage_margin_pct(bands, targets):
    """Worst margin in percent by which the bands cover the target frequencies.

    bands is {code: (f_lo, f_hi)} with f_lo the frequency at the lowest
    control voltage and f_hi at the highest (Hz). For each target t:
    margin = max over bands of min(t - f_lo, f_hi - t) / t * 100, positive
    when some band holds t with room, negative when no band holds it.
    Returns (worst, details): worst = min over targets, details =
    {target: (margin, best_code)}.

    Raises ValueError on an empty bands dict or target list, f_lo >= f_hi,
    a non-finite value or a target that is not positive.
    """
    items = _bands(bands, 1)
    try:
        targets = list(targets)
    except TypeError:
        raise ValueError("targets: expected a list of frequencies") from None
    if not targets:
        raise ValueError("targets: empty")
    details = {}
    for tgt in targets:
        f = _scalar(tgt, "target", positive=True)
        best, best_code = None, None
        for code, lo, hi in items:
            m = min(f - lo, hi - f) / f * 100.0
            if best is None or m > best:
                best, best_code = m, code
        details[tgt] = (float(best), best_code)
    worst = min(m for m, _ in details.values())
    return float(worst), details


def overlap_min_pct(bands):
    """Smallest overlap in percent between bands of adjacent codes.

    bands is {code: (f_lo, f_hi)}. For each pair of adjacent codes (codes
    sorted, a and the next one b): overlap = min(hi_a, hi_b) - max(lo_a,
    lo_b), pct = overlap / min(hi_a - lo_a, hi_b - lo_b) * 100, negative when
    the two bands do not meet. Either band of a pair may be the faster one.
    Returns (worst, (a, b)) with worst the minimum over pairs.

    Raises ValueError with fewer than 2 bands, f_lo >= f_hi or a non-finite
    value.
    """
    items = _bands(bands, 2)
    worst, pair = None, None
    for (ca, la, ha), (cb, lb, hb) in zip(items[:-1], items[1:]):
        pct = (min(ha, hb) - max(la, lb)) / min(ha - la, hb - lb) * 100.0
        if worst is None or pct < worst:
            worst, pair = pct, (ca, cb)
    return float(worst), pair


def kvco(vc, f):
    """Oscillator gain df/dvc in Hz/V at each control voltage.

    numpy.gradient of f over vc (one-sided at the ends, centred inside);
    positive when the frequency rises with vc. vc must be strictly
    increasing, as swept.

    Raises ValueError on fewer than 2 points, unequal lengths, non-finite
    values or a vc that is not strictly increasing.
    """
    v = _vector(vc, "vc", 2)
    fr = _vector(f, "f", 2)
    if v.size != fr.size:
        raise ValueError(f"vc and f differ in length ({v.size} and {fr.size})")
    _increasing(v, "vc")
    return np.gradient(fr, v)


def window_frequencies(rises, bounds, min_cycles=1.0):
    """Mean frequency in Hz over each window between consecutive boundary times.

    rises are the rising crossing times of a clock (increasing); bounds are
    the window boundaries b_0 < b_1 < ... < b_M (M windows). The clock's
    cycle count phi(t) is k at the k-th rising crossing and linear between
    crossings; window j gives (phi(b_j+1) - phi(b_j)) / (b_j+1 - b_j), the
    mean frequency over the window whatever the frequency does inside it
    (a control ramp, a load pattern). Returns an array of M frequencies.

    Raises ValueError with fewer than 2 bounds or 2 crossings, bounds or
    crossings not strictly increasing or non-finite, a boundary before the
    first crossing or after the last (the count is not defined there), or a
    window that holds fewer than min_cycles cycles (too short to measure).
    """
    r = _vector(rises, "rises", 2)
    b = _vector(bounds, "bounds", 2)
    _increasing(r, "rises")
    _increasing(b, "bounds")
    min_cycles = _scalar(min_cycles, "min_cycles", positive=True)
    if b[0] < r[0] or b[-1] > r[-1]:
        raise ValueError(f"window_frequencies: bounds {b[0]:.6e}..{b[-1]:.6e} s are not inside "
                         f"the crossings {r[0]:.6e}..{r[-1]:.6e} s")
    phi = np.interp(b, r, np.arange(r.size, dtype=float))
    cycles = np.diff(phi)
    if np.any(cycles < min_cycles):
        j = int(np.argmin(cycles))
        raise ValueError(f"window_frequencies: window {j} holds {cycles[j]:.3g} cycles, "
                         f"at least {min_cycles:g} needed")
    return cycles / np.diff(b)


def kf_pct_per_v(vc, f, half=2):
    """Oscillator gain over frequency, (df/dvc) / f, in %/V, from a tuning curve's points.

    At each point with `half` points on either side, 100 x the least-squares slope of ln f over
    the 2 half + 1 points centred on it (on an even grid, the slope of a local quadratic at its
    centre too); the first and last `half` points get no value, so a curve measured `half` points
    beyond each end of a range gives Kvco / f over the whole range. Returns an array of
    len(vc) - 2 half values, for vc[half:len(vc) - half]. Positive when the frequency rises.

    Raises ValueError on fewer than 2 half + 1 points, unequal lengths, non-finite values, a
    frequency that is not positive, a vc that is not strictly increasing, or half < 1.
    """
    half = _count(half, "half", 1)
    v = _vector(vc, "vc", 2 * half + 1)
    fr = _vector(f, "f", 2 * half + 1)
    if v.size != fr.size:
        raise ValueError(f"vc and f differ in length ({v.size} and {fr.size})")
    _increasing(v, "vc")
    if np.any(fr <= 0.0):
        raise ValueError("kf_pct_per_v: a frequency is not positive")
    y = np.log(fr)
    out = np.empty(v.size - 2 * half)
    for j in range(half, v.size - half):
        x = v[j - half:j + half + 1]
        yy = y[j - half:j + half + 1]
        dx = x - x.mean()
        out[j - half] = 100.0 * float(np.sum(dx * (yy - yy.mean())) / np.sum(dx * dx))
    return out


def kf_spread(kf):
    """Spread of Kvco / f over bands: {code: array of Kvco / f} (any unit, all > 0).

    Returns a dict:
      band         the largest in-band ratio, max / min over one band's points
      band_code    the code of that band (the lowest such code on a tie)
      corner       max over every band and point / min over every band and point
      min, max     the least and greatest value; min_code, max_code their bands
    Raises ValueError on an empty dict, an empty or non-finite array, or a
    value that is not positive (a band that does not rise: the ratio has no
    meaning there).
    """
    if not isinstance(kf, dict) or not kf:
        raise ValueError("kf_spread: a dict of at least one band is needed")
    worst, worst_code = None, None
    lo = hi = None
    for code in sorted(kf):
        a = _vector(kf[code], f"band {code!r} Kvco/f", 1)
        if np.any(a <= 0.0):
            raise ValueError(f"kf_spread: band {code!r} has a Kvco/f that is not positive")
        ratio = float(a.max() / a.min())
        if worst is None or ratio > worst:
            worst, worst_code = ratio, code
        if lo is None or a.min() < lo[0]:
            lo = (float(a.min()), code)
        if hi is None or a.max() > hi[0]:
            hi = (float(a.max()), code)
    return {"band": worst, "band_code": worst_code, "corner": hi[0] / lo[0],
            "min": lo[0], "min_code": lo[1], "max": hi[0], "max_code": hi[1]}
