"""Measurements of the fractional-N and spread-spectrum runs of the model (model/tb_frac.sv).

The run's log (parse_frac) holds, for every rising reference edge k after the release of rst_n,
  E k t_ref phi word d locked g
  t_ref   the edge's time (s)
  phi     the oscillator's phase at that instant, in cycles: its rising edges counted (edge m at
          phase m), the fraction interpolated linearly in time between the two edges around it
          (0 while the ring stands still)
  word    the modulator's input of that reference cycle, N + F / 2^16 plus the spread-spectrum
          offset (<= 0), in oscillator periods a reference cycle
  d       the detector's offset of that cycle, DREF - FB (s): the delayed reference's rising edge
          at the detector and the feedback edge nearest it within half a reference period, or nan
          when there is none
  locked  the logic's locked output at the edge (0 or 1)
  g       the DTC gain in use (codes per oscillator period)
and "key value" lines: SUMMARY_KEYS.

Figures (each function raises ValueError on an input it can't measure; nothing returns a default):
  lock_point      the lock point of a fractional run: the earliest reference edge after which
                  locked stays high and every cycle's detector offset d is paired and lies inside
                  its steady envelope, the least and greatest d of the run's last LOCK_TAIL cycles
                  widened by LOCK_BAND_S / 2 on each side; the steady envelope must itself have
                  settled (each end within LOCK_BAND_S / 2 of the LOCK_TAIL cycles before's), else
                  there is no lock point. In the fractional mode d keeps the DTC's rounding, the
                  calibrated gain's residue of the modulator's error and the detector's static
                  offset, tens of ps wide: a band of fixed width (the integer mode's 20 ps) would
                  not hold it. The cold start's lock time is that edge's time less the release, so
                  the band search, the gain step and the DTC's calibration (until the offsets
                  settle) are all inside it.
  phase_error     the oscillator's phase against the ideal clock, whose phase at edge k is the
                  cumulative sum of the commanded words up to edge k - D, plus a linear phase
                  a + b k: the integer pipeline delay D (0..MAX_DELAY cycles) and a, b fitted by
                  least squares (the delay of least rms; on a tie the least delay). When the word
                  moves (spread spectrum on), the ideal clock is the loop's linear response to
                  the commanded profile, not the profile itself: a type-II loop follows a
                  frequency ramp with a constant phase lag (the ramp over its natural frequency
                  squared) that flips sign at each corner of the triangle, a square wave of the
                  triangle's period with the loop's own settling at each corner, which is neither
                  the modulator's quantization nor a block's nonlinearity (the rows' definitions).
                  It is fitted with the rest: its regressors are the word's first difference (the
                  commanded ramp) and that difference through one-pole smoothers of TRACK_TAUS
                  cycles (the corners' settling), functions of the commanded profile alone, so
                  that nothing uncorrelated with it (quantization, nonlinearity) is removed; the
                  rms of the removed part is returned as the tracking error (0 with a constant word)
  spectrum        the one-sided phase spectrum (rad^2/Hz) of the phase error, Hann window,
                  sampled at the reference (50 MS/s): S_k = 2 |X_k|^2 / (fs sum w^2)
  jitter_rms_s    the integrated rms jitter from F_LO to F_HI (10 kHz..25 MHz) at the output
                  frequency (the mean word x fref), s
  largest_spur    the largest line from F_LO to F_HI: a local peak of S whose LINE_BINS bins
                  either side hold LINE_DB more than the local floor (the median of S over
                  FLOOR_BINS bins on each side, the line's own bins left out, the higher of the
                  two: a noise slope, as the phase wander near the band's low end, is no line);
                  its power the sum of S df over those bins less the floor's, in dBc 10 log10(P /
                  2) (a sine phase modulation of A rad gives 20 log10(A / 2)). With no line, the
                  largest such excess over the floor of any peak, flagged as no line.
  ssc_profile     the output frequency averaged over successive windows of SSC_WINDOW cycles
                  (1 us), against the nominal N.F x fref in ppm
  ssc_figures     over the first SSC_PERIODS (three) periods of the triangle in the record: the
                  least (down) and greatest (up) window average, ppm, and the triangle's rate (Hz)
                  from its crossings of the mid level (hysteresis a quarter of the swing), rising
                  and falling crossings each a series t0 + i P fitted by least squares; a profile
                  that swings less than SSC_MIN_SWING has no triangle (an error)
"""

import math

import numpy as np

from pllmeas import _scalar as _finite  # a finite float, or ValueError naming the input

F_REF = 50e6
F_LO, F_HI = 1e4, 25e6          # the jitter's and the spurs' band
MIN_FFT = 2 ** 13               # cycles of a spectrum at least (6.1 kHz bins at 50 MS/s)
MAX_DELAY = 16                  # the pipeline delays phase_error tries, cycles
TRACK_TAUS = (2.0, 8.0, 32.0)   # cycles: the smoothers of the commanded ramp (phase_error) that
                                # span the loop's settling at a triangle's corner (a crossover of
                                # 1.5 to 3.6 MHz settles in some 5 to 40 reference cycles)
LOCK_BAND_S = 20e-12            # the integer mode's lock band (pll_lockmon's BAND_S): here the
                                # steady envelope's margin, half on each side
LOCK_TAIL = 2048                # cycles of the steady envelope at the run's end (more than a period of
                                # the spread spectrum's triangle, 1588 cycles, so that its corners are in it)
LINE_BINS = 3                   # a line's bins either side of its peak (Hann: > 99.9 % of it)
FLOOR_BINS = 40                 # the local floor's bins either side of a peak
LINE_DB = 10.0                  # a line stands this far above the local floor
SSC_WINDOW = 50                 # cycles of a frequency window (1 us at 50 MHz)
SSC_PERIODS = 3                 # periods of the triangle the figures take
SSC_MIN_SWING = 500.0           # ppm: a profile that swings less has no triangle to measure
PERIOD_TOL = 1e-3               # a reference period may differ this much (relative) from 1 / fref

SUMMARY_KEYS = ("release_s", "locked_rise_s", "locked_end", "band", "trim", "dcnt", "ecnt",
                "g_final", "dtc_step_s", "assertions", "n_reg", "f_reg", "ssc")


def parse_frac(text, fref=F_REF):
    """The run's log as a dict: every key of SUMMARY_KEYS (floats; locked_rise_s may be inf: no
    rise, or locked low at the end) and arrays k, t_ref, phi, word, d, locked, g. ValueError on a
    missing, repeated, unknown or garbled line, no E line, k not counting up from 0 by one (a
    missing or swapped edge), a reference period off 1 / fref by more than PERIOD_TOL, phi
    falling, or a word, gain or locked value that is not finite (or not 0 / 1)."""
    out, rows = {}, []
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if w[0] == "E":
            if len(w) != 8:
                raise ValueError(f"frac log line {no}: {s!r}: E k t_ref phi word d locked g expected")
            try:
                rows.append([float(x) for x in w[1:]])
            except ValueError:
                raise ValueError(f"frac log line {no}: {s!r}: a garbled number") from None
            continue
        if len(w) != 2 or w[0] not in SUMMARY_KEYS or w[0] in out:
            raise ValueError(f"frac log line {no}: {s!r}")
        if w[0] == "locked_rise_s" and w[1] == "inf":
            out[w[0]] = math.inf
        else:
            out[w[0]] = _finite(w[1], w[0])
    missing = [k for k in SUMMARY_KEYS if k not in out]
    if missing:
        raise ValueError(f"frac log: missing {missing}")
    if not rows:
        raise ValueError("frac log: no E line")
    a = np.array(rows)
    k = a[:, 0]
    if not np.array_equal(k, np.arange(len(rows))):
        raise ValueError("frac log: k does not count up from 0 by one (a missing or swapped edge)")
    for col, name in ((1, "t_ref"), (2, "phi"), (3, "word"), (5, "locked"), (6, "g")):
        if not np.all(np.isfinite(a[:, col])):
            raise ValueError(f"frac log: {name} not finite")
    per = np.diff(a[:, 1])
    if per.size and np.max(np.abs(per * fref - 1)) > PERIOD_TOL:
        raise ValueError("frac log: a reference period is not 1 / fref (a missing or swapped edge)")
    if np.any(np.diff(a[:, 2]) < 0):
        raise ValueError("frac log: the oscillator's phase falls")
    if not np.all(np.isin(a[:, 5], (0.0, 1.0))):
        raise ValueError("frac log: locked is not 0 or 1")
    out.update(k=k.astype(int), t_ref=a[:, 1], phi=a[:, 2], word=a[:, 3], d=a[:, 4],
               locked=a[:, 5].astype(int), g=a[:, 6])
    return out


def lock_point(d, locked, band=LOCK_BAND_S, tail=LOCK_TAIL):
    """Index of the lock point (module docstring) in the arrays d (s, nan unpaired) and locked
    (0/1), or None when there is none: the last 2 tail cycles not all paired with locked high, the
    envelope of the last tail cycles moved from that of the tail before by more than band / 2 at
    either end (not settled by the end), or no edge from which every later d lies inside the last
    tail's envelope widened by band / 2 on each side with locked high."""
    d = np.asarray(d, dtype=float)
    locked = np.asarray(locked)
    if d.ndim != 1 or d.size != locked.size or d.size == 0:
        raise ValueError("lock_point: d and locked must be equal 1-D arrays")
    if d.size < 2 * tail:
        return None
    last, prev = d[-tail:], d[-2 * tail:-tail]
    if not (np.all(np.isfinite(d[-2 * tail:])) and np.all(locked[-2 * tail:] == 1)):
        return None
    lo, hi = float(np.min(last)), float(np.max(last))
    if abs(float(np.min(prev)) - lo) > band / 2 or abs(float(np.max(prev)) - hi) > band / 2:
        return None
    lo, hi = lo - band / 2, hi + band / 2
    found = None
    for k in range(d.size - 1, -1, -1):
        if locked[k] != 1 or not math.isfinite(d[k]) or not lo <= d[k] <= hi:
            break
        found = k
    return found


def track_regressors(word, taus=TRACK_TAUS):
    """The spread spectrum's tracking regressors of a record of words (phase_error): the word's
    first difference (0 at the first edge) and that difference through a one-pole smoother of
    each tau in taus (cycles), as the columns of an array (n, 1 + len(taus)); an array of no
    columns when the word is constant."""
    word = np.asarray(word, dtype=float)
    n = word.size
    dw = np.concatenate([[0.0], np.diff(word)])
    if not np.any(dw != 0.0):
        return np.zeros((n, 0))
    cols = [dw]
    for tau in taus:
        a = math.exp(-1.0 / tau)
        y = np.empty(n)
        acc = 0.0
        for i in range(n):
            acc = a * acc + (1.0 - a) * dw[i]
            y[i] = acc
        cols.append(y)
    return np.column_stack(cols)


def phase_error(phi, word, max_delay=MAX_DELAY, with_track=False):
    """(theta, delay): the phase error (cycles) of phi against the ideal clock of the words
    (module docstring), theta[k] for every k of the record (the first max_delay edges included,
    their ideal phase the sum of the words before them), and the fitted delay; with with_track,
    (theta, delay, track) where track is the rms (cycles) of the fitted tracking of a moving
    word (0 for a constant one). ValueError on unequal or short records, non-finite values, or a
    step of theta over half a cycle between two edges (an oscillator edge lost or doubled)."""
    phi = np.asarray(phi, dtype=float)
    word = np.asarray(word, dtype=float)
    if phi.ndim != 1 or phi.size != word.size or phi.size < max_delay + 16:
        raise ValueError(f"phase_error: phi and word must be equal records of at least "
                         f"{max_delay + 16} edges")
    if not (np.all(np.isfinite(phi)) and np.all(np.isfinite(word))):
        raise ValueError("phase_error: non-finite values")
    n = phi.size
    cum = np.concatenate([[0.0], np.cumsum(word)])       # cum[j] = sum of word[0..j-1]
    kk = np.arange(n, dtype=float)
    base = np.column_stack([np.ones(n), kk - kk.mean()])
    reg = track_regressors(word)
    design = np.column_stack([base, reg])
    best = None
    for delay in range(max_delay + 1):
        # ideal phase at edge k: the words of cycles before k - delay (the first edges take the
        # first word for the cycles before the record)
        idx = np.arange(n) - delay
        ideal = np.where(idx >= 0, cum[np.clip(idx, 0, n)], idx * word[0])
        r = phi - ideal
        coef, *_ = np.linalg.lstsq(design, r, rcond=None)
        theta = r - design @ coef
        track = reg @ coef[2:] if reg.shape[1] else np.zeros(n)
        rms = float(np.sqrt(np.mean(theta ** 2)))
        if best is None or rms < best[0] * (1 - 1e-6) - 1e-12:    # (a tie, to rounding: the least)
            best = (rms, theta, delay, float(np.sqrt(np.mean((track - track.mean()) ** 2))))
    theta = best[1]
    if np.max(np.abs(np.diff(theta))) > 0.5:
        raise ValueError("phase_error: the phase error steps by over half a cycle between two "
                         "edges (an oscillator edge lost or doubled)")
    if with_track:
        return theta, best[2], best[3]
    return theta, best[2]


def spectrum(theta_rad, fs=F_REF):
    """(f, S): the one-sided phase spectrum (rad^2/Hz) of theta_rad (module docstring), f > 0 up
    to fs / 2."""
    x = np.asarray(theta_rad, dtype=float)
    if x.ndim != 1 or x.size < 64 or not np.all(np.isfinite(x)):
        raise ValueError("spectrum: a finite record of at least 64 samples expected")
    fs = _finite(fs, "fs")
    w = np.hanning(x.size + 2)[1:-1]                    # no zero end points
    xw = (x - np.mean(x)) * w
    spec = np.fft.rfft(xw)
    s = 2 * np.abs(spec) ** 2 / (fs * np.sum(w ** 2))
    f = np.arange(s.size) * fs / x.size
    return f[1:], s[1:]


def _band(f, f_lo, f_hi):
    sel = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(sel) < 2:
        raise ValueError(f"the spectrum has fewer than two bins in {f_lo:g}..{f_hi:g} Hz")
    return sel


def jitter_rms_s(f, s, f_out, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) at f_out of the spectrum (f, S) from f_lo to f_hi: sqrt(sum S df) / (2 pi
    f_out), df the bin width."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    f_out = _finite(f_out, "f_out")
    if f_out <= 0 or f.size < 2 or f.size != s.size:
        raise ValueError("jitter_rms_s: bad spectrum or output frequency")
    df = f[1] - f[0]
    sel = _band(f, f_lo, f_hi)
    return math.sqrt(float(np.sum(s[sel])) * df) / (2 * math.pi * f_out)


def largest_spur(f, s, f_lo=F_LO, f_hi=F_HI, line_db=LINE_DB, line_bins=LINE_BINS,
                 floor_bins=FLOOR_BINS):
    """(dbc, f_spur, is_line) of the largest spur from f_lo to f_hi (module docstring)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.size < 2 * (line_bins + floor_bins) or f.size != s.size or not np.all(np.isfinite(s)):
        raise ValueError("largest_spur: a finite spectrum of enough bins expected")
    df = f[1] - f[0]
    sel = np.flatnonzero(_band(f, f_lo, f_hi))
    best_line, best_any = None, None
    for k in sel:
        lo, hi = max(0, k - line_bins), min(s.size, k + line_bins + 1)
        if s[k] < np.max(s[lo:hi]) or (k > 0 and s[k] == s[k - 1]):
            continue                                       # not the peak of its bins
        power = float(np.sum(s[lo:hi])) * df
        left = s[max(0, k - line_bins - floor_bins):lo]
        right = s[hi:min(s.size, hi + floor_bins)]
        sides = [float(np.median(x)) for x in (left, right) if x.size]
        floor = max(sides) if sides else 0.0       # the higher side: a slope is no line
        excess = power - floor * df * (hi - lo)
        if excess > 0 and (best_any is None or excess > best_any[0]):
            best_any = (excess, f[k])
        if excess > 0 and power >= floor * df * (hi - lo) * 10 ** (line_db / 10):
            if best_line is None or excess > best_line[0]:
                best_line = (excess, f[k])
    if best_line is not None:
        return 10 * math.log10(best_line[0] / 2), float(best_line[1]), True
    if best_any is None:
        raise ValueError("largest_spur: no peak above its floor in the band")
    return 10 * math.log10(best_any[0] / 2), float(best_any[1]), False


def tail(n, count):
    """The last count indices of a record of n (count a power of two at least MIN_FFT, at most n):
    a slice. ValueError when n < MIN_FFT."""
    if n < MIN_FFT:
        raise ValueError(f"{n} cycles after the lock point: a spectrum needs {MIN_FFT}")
    size = 2 ** int(math.floor(math.log2(min(n, count))))
    return slice(n - size, n)


def word_figures(log, fref=F_REF, cycles=None):
    """The figures of one fractional run (parse_frac's dict): a dict with lock_k (None without a
    lock point), lock_time_s (inf without), start_k (the lock point, or without one, or with one
    fewer than MIN_FFT cycles before the record's end (early_start), the start of the record's last
    MIN_FFT cycles: the figures are then those of the run's end, and the caller says so), and from
    start_k on: delay (cycles), f_out (Hz), jitter_s, spur_dbc, spur_hz,
    spur_is_line, d_min_s, d_max_s (the detector's offsets), g_first_lock / g_end (the gain at
    start_k and at the end), and the spectrum (f, S) over the last power-of-two count of cycles
    of the record (at most cycles, default all). ValueError on too short a record after the lock
    point."""
    k_lock = lock_point(log["d"], log["locked"])
    res = {"lock_k": k_lock, "lock_time_s": math.inf if k_lock is None else
           float(log["t_ref"][k_lock] - log["release_s"])}
    if k_lock is None:                # the figures of the record's end all the same
        k_lock = max(0, log["k"].size - (MIN_FFT if cycles is None else cycles))
    # a lock point too late for a spectrum after it: the figures of the record's last MIN_FFT
    # cycles, which then begin before the lock point (flagged: early_start)
    res["early_start"] = log["k"].size - k_lock < MIN_FFT
    if res["early_start"]:
        k_lock = max(0, log["k"].size - MIN_FFT)
    res["start_k"] = k_lock
    n = log["k"].size - k_lock
    sl = tail(n, n if cycles is None else cycles)
    phi = log["phi"][k_lock:][sl]
    word = log["word"][k_lock:][sl]
    theta, delay, track = phase_error(phi, word, with_track=True)
    f_out = float(np.mean(word)) * fref
    f, s = spectrum(2 * math.pi * theta, fref)
    dbc, fsp, is_line = largest_spur(f, s)
    d = log["d"][k_lock:]
    res.update(delay=delay, f_out=f_out, track_s=track / f_out, jitter_s=jitter_rms_s(f, s, f_out), spur_dbc=dbc,
               spur_hz=fsp, spur_is_line=is_line, d_min_s=float(np.min(d)),
               d_max_s=float(np.max(d)), g_first_lock=float(log["g"][k_lock]),
               g_end=float(log["g"][-1]), f=f, s=s, theta=theta, cycles=int(phi.size))
    return res


def ssc_profile(phi, fref=F_REF, f_nom=None, window=SSC_WINDOW):
    """(t, ppm): the frequency averaged over successive windows of `window` cycles of the phases
    phi (cycles at successive reference edges), t each window's centre (s from the record's start),
    ppm against f_nom (Hz). ValueError on a record of fewer than two windows."""
    phi = np.asarray(phi, dtype=float)
    f_nom = _finite(f_nom, "f_nom")
    if phi.ndim != 1 or phi.size < 2 * window + 1 or not np.all(np.isfinite(phi)) or f_nom <= 0:
        raise ValueError("ssc_profile: a finite record of at least two windows expected")
    starts = np.arange(0, phi.size - window, window)
    freq = (phi[starts + window] - phi[starts]) * fref / window
    t = (starts + window / 2) / fref
    return t, (freq / f_nom - 1) * 1e6


def _crossings(t, y, level, hyst, rising):
    """Times where y crosses level (upwards when rising), armed after it was hyst beyond it."""
    out, armed = [], False
    for i in range(1, len(y)):
        if rising:
            if y[i - 1] < level - hyst:
                armed = True
            if armed and y[i - 1] < level <= y[i]:
                out.append(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))
                armed = False
        else:
            if y[i - 1] > level + hyst:
                armed = True
            if armed and y[i - 1] > level >= y[i]:
                out.append(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))
                armed = False
    return np.array(out)


def _rate(t, y):
    level = 0.5 * (np.max(y) + np.min(y))
    hyst = 0.25 * (np.max(y) - np.min(y))
    periods = []
    for rising in (True, False):
        c = _crossings(t, y, level, hyst, rising)
        if c.size >= 2:
            i = np.arange(c.size)
            periods.append((float(np.polyfit(i, c, 1)[0]), c.size - 1))
    if not periods:
        raise ValueError("ssc: fewer than two crossings of the mid level in either direction")
    per = sum(p * w for p, w in periods) / sum(w for _, w in periods)
    return 1.0 / per


def ssc_figures(phi, fref=F_REF, f_nom=None, periods=SSC_PERIODS, window=SSC_WINDOW):
    """{"rate_hz", "down_ppm", "up_ppm", "t", "ppm"} of a spread-spectrum record (module
    docstring): the rate from the whole profile, then down and up over the windows of the first
    `periods` periods. ValueError when the record holds fewer than `periods` periods."""
    t, ppm = ssc_profile(phi, fref, f_nom, window)
    swing = float(np.max(ppm) - np.min(ppm))
    if not swing >= SSC_MIN_SWING:
        raise ValueError(f"ssc: the frequency swings {swing:.3g} ppm, under {SSC_MIN_SWING:g}: no "
                         "triangle")
    rate = _rate(t, ppm)
    span = periods / rate
    if t[-1] - t[0] + window / fref < span * (1 - 1e-9):
        raise ValueError(f"ssc: the record holds {(t[-1] - t[0]) * rate:.2f} periods, "
                         f"{periods} needed")
    sel = t - t[0] + window / (2 * fref) <= span + 1e-12
    return {"rate_hz": rate, "down_ppm": float(np.min(ppm[sel])), "up_ppm": float(np.max(ppm[sel])),
            "t": t, "ppm": ppm}


def worst(values, limit_lo=None, limit_hi=None):
    """The item of values ({name: figure}) nearest its limit: with limit_hi only, the greatest;
    with limit_lo only, the least; with both, the one of least margin min(v - lo, hi - v).
    Returns (name, figure). ValueError on no value or no limit."""
    if not values:
        raise ValueError("worst: no value")
    if limit_lo is None and limit_hi is None:
        raise ValueError("worst: no limit")

    def margin(v):
        m = math.inf
        if limit_lo is not None:
            m = min(m, v - limit_lo)
        if limit_hi is not None:
            m = min(m, limit_hi - v)
        return m
    name = min(values, key=lambda n: (margin(values[n]), str(n)))
    return name, values[name]


def rss(*parts):
    """Root sum of squares of finite non-negative parts."""
    vals = [_finite(p, "rss part") for p in parts]
    if any(v < 0 for v in vals):
        raise ValueError("rss: a negative part")
    return math.sqrt(sum(v * v for v in vals))

