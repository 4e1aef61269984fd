"""divtiming bench (a design measurement, no row): pll_div's moduli and the window of its P inputs.

pll_div (analog/pll_div.spice: the hold cell, P's register clocked by X2's mod2, four 2/3 cells,
the extension gate on X3's MODIN and X4's clock gate) on transistors at the corner
($SIGNOFF_HEADER, the cells of $SIGNOFF_NETLIST): copies of the divider in one transient, each
clocked from one bench clock (F_OSC, a pulse source with CK_EDGE edges) through a two-inverter
driver of its own (kit devices, drive_subckt), FB into pll_pfdcp's input load (the detector's
devices whose gates are FB and EN, as the configuration gives the cell) and DEN with pll_core's
5 fF of wire. Every P line comes from a bench source through R_P (1 kohm) with P_EDGE ramps, as a
register's output; HOLD from a bench source through 1 kohm: high at HOLD_RISE (the divider stops
just after its next FB rising edge), low again after source edge REL_EDGE plus REL_PHASE of a
period (the release: the first FB rising edge comes M oscillator edges later), so that every
copy's FB edges are known from the clock (planned_fb: FB_j at the source's edge REL_EDGE + the
sum of the moduli, plus LATENCY). Every copy runs PRE_M (four cells) from the start; its release
cycle's word is set HOLD_SET periods before the release (P's register is open while HOLD is high).

Each copy follows a plan of moduli (cycle 0 the release's, cycle j from FB_j to FB_j+1); P changes
at planned times, all of its bits at once (as the logic's register changes them):
  sequence copies (sequences: every modulus of MODULI_ALL at CORNER_ALL, of MODULI elsewhere):
      the release cycle at RELEASE_M (not counted), cycle 1's word set RESTART_SET periods after
      the release, cycle j's word (j >= 2) LAUNCH periods after FB_(j-1)'s rise, the logic's own
      point (the divider's register takes it about a period before FB_j: LAG = 1); each cycle
      from FB_1 on counted;
  sweep copies: the change N-1 -> N+2 and back at N = SWEEP_N (15 <-> 18, across the three- and
      four-cell ranges: P4 changes, and P3, P2 and P0): cycles 0..2 at the old modulus, the step
      to the new at FB_2 + tau (cycle k = 2), tau of sweep_taus (periods after FB_k's rise: near
      its start and near its end, cycle k's modulus less a period or so: SWEEP_GRID, a few points
      at each corner, since a transient costs about a CPU-minute a copy).
Measured from the waveforms (analyse_copy): FB's rising crossings of VDD/2 after the release, the
P change's crossing of VDD/2 at pll_div's input (the first bit that changes), tau the change's
time less FB_2's rise in periods of the bench clock; the counts of the cycles k-1, k, k+1 (each FB
period in periods, a whole number within PERIOD_TOL or the run is void) and the outcome
(classify): the first cycle with the new modulus, "k-1", "k", "k+1" (the one after the cycle in
which the change came: the register's window, LAG = 1), "k+2" (none of the three), or "mixed"
(some other count: part of the word read).

Prints ("name = number"):
  mod_M             the count of every counted cycle at modulus M (each must equal M),
  modulus_errors    counted cycles whose count is not their modulus (sequence copies),
  fb_rise_ps        FB's 10-90 % rise, median over the sequence copies' edges,
  for each direction D (up, down): D_win_lo_T, D_win_hi_T (the least and greatest tau read whose
      change set cycle k+1), D_early_T (the greatest tau below the window read that did not),
      D_late_T (the least tau above it that did not: from there a change sets a later cycle),
      D_mixed (changes that gave some other count),
  win_lo_T, win_hi_T, late_T, early_T (both directions together: the window is their overlap),
  logic_margin_early_T = LOGIC_EARLY / T - win_lo_T and logic_margin_late_T = win_hi_T -
      LOGIC_LATE / T (periods: the logic's change, fb_clk's rise plus clk-to-q, 0.3 to 1 ns after
      FB's rise, against the window), logic_safe (1 when both margins are at least SAFE_MARGIN),
  t_osc_ps, latency_ps (the source clock's edge to FB's rise), cpu_s.
Writes divtiming.csv (copy, kind, tau, counts, outcome) in $SIGNOFF_DIR. A failed simulation, a
missing or garbled waveform, a count that is not a whole number, an FB edge away from its plan (a
release that did not count), or outcomes that do not make one window exits 1.
`make divtiming` runs it at the five corners of the sign-off, two at once.
"""

import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import pllmeas  # noqa: E402
import spicerun  # noqa: E402

F_OSC = 1.0e9               # the bench clock, near 1 GHz at every corner
T = 1.0 / F_OSC
CK_FIRST = 1.0e-9           # the source clock's first rising edge starts here
CK_EDGE = 60e-12            # its edges (then two inverters: CKIN's edges are the driver's)
HOLD_RISE = 1.0e-9          # HOLD rises here (the divider stops at its next FB rising edge)
REL_EDGE = 32               # HOLD falls after this source edge ...
REL_PHASE = 0.3             # ... this part of a period later (0.7 T before the next rising edge:
                            # the hold cell's restart setup is 0.36 ns at tt, its header)
LATENCY = 0.35e-9           # the plan's guess of the source edge to FB's rise (measured: latency_ps)
P_EDGE = 150e-12            # P's ramps (0-100 %), through R_P
R_P = "1k"
C_DEN = "5f"                # DEN's wire (pll_core's estimate)
STEP = "40p"                # step limit (40 steps a period)
LAG = 1                     # pll_div's P register: a word launched after FB rising edge j sets the
                            # cycle that FB edge j + 1 begins (the register's clock is X2's mod2,
                            # which rises about a period before each FB edge)
LAUNCH = 0.5                # periods after FB's rise: a sequence's change (the logic's own point)
PRE_M = 18                  # every copy's word from the start to the hold (four cells: X4 takes
                            # its place in the chain before any three-cell cycle)
HOLD_SET = 5                # periods before the release: the release cycle's word is set (the
                            # register is open while HOLD is high)
PERIOD_TOL = 0.1            # a period within this many clock periods of a whole number
PLAN_TOL = 0.6              # an FB edge within this many periods of its plan
LOGIC_EARLY = 0.3e-9        # the logic changes P this long after FB's rise at the earliest ...
LOGIC_LATE = 1.0e-9         # ... and at the latest (fb_clk's rise plus the register's clk-to-q)
SAFE_MARGIN = 0.2           # periods: the logic's point inside the window by at least this much
SWEEP_N = 16
OLD_UP, NEW_UP = SWEEP_N - 1, SWEEP_N + 2       # 15 -> 18
# the sweep's tau at each corner: (near the window's start, periods after FB_k's rise; near its
# end, less cycle k's modulus); the CPU of one transient (about a CPU-minute a copy) sets how few
SWEEP_GRID = {"tt": ((-0.5, 0.3), (-1.0,)),
              "ss_rc_low": ((-1.0, -0.5, 0.3), (-1.5, -1.0, -0.5)),
              "ff_rc_high": ((-0.5,), (-1.0,)),
              "ss_cold": ((-0.5,), (-1.0,)),
              "ff_hot": ((-0.5,), (-1.0,))}
CORNER_ALL = "tt"           # every modulus 8..31 at this corner, 12..26 at the others
MODULI_ALL = tuple(range(8, 32))
MODULI = tuple(range(12, 27))
RELEASE_M = 8               # each sequence's release cycle (set during the hold; not counted)
SEQ_SPAN = 74               # periods a sequence may run after the release, release cycle included
RESTART_SET = 1.5           # periods after the release: a sequence's word for cycle 1


# ---------------------------------------------------------------------------------------- plans

def bits5(m):
    """(P4, P3, P2, P1, P0) of modulus m = 8..31: its binary code."""
    if isinstance(m, bool) or not isinstance(m, (int, np.integer)) or not 8 <= m <= 31:
        raise ValueError(f"modulus {m!r} is outside 8..31")
    return tuple((int(m) >> b) & 1 for b in (4, 3, 2, 1, 0))


def sequences(moduli, first=RELEASE_M, span=SEQ_SPAN):
    """The moduli in order split into plans [first, m1, m2, ...] (cycle 0, the release cycle, at
    first, not counted) whose total stays within span periods; a modulus longer than span - first
    raises."""
    plans, cur = [], [first]
    for m in moduli:
        bits5(m)
        if first + m > span:
            raise ValueError(f"modulus {m} does not fit a span of {span}")
        if sum(cur) + m > span:
            plans.append(cur)
            cur = [first]
        cur.append(m)
    if len(cur) > 1:
        plans.append(cur)
    return plans


def t_source(edge):
    """The source clock's rising mid-swing of edge number `edge` (0 the first)."""
    return CK_FIRST + CK_EDGE / 2 + edge * T


def release_time():
    """HOLD's falling mid-swing."""
    return t_source(REL_EDGE) + REL_PHASE * T


def planned_fb(moduli):
    """Planned FB rises FB1.. for a plan's moduli (the first the release cycle): FB1 comes M0
    source edges after the release (edge REL_EDGE + M0), each next one M later."""
    out, edge = [], REL_EDGE
    for m in moduli:
        edge += m
        out.append(t_source(edge) + LATENCY)
    return out


def sweep_taus(m_k, corner):
    """The sweep's tau (periods after FB_k's rise) for a cycle k of modulus m_k at the corner
    (SWEEP_GRID); a corner it lacks raises."""
    if corner not in SWEEP_GRID:
        raise ValueError(f"no sweep grid for corner {corner!r}")
    early, late = SWEEP_GRID[corner]
    return tuple(early) + tuple(round(m_k + d, 3) for d in late)


def copies(corner):
    """Every copy: dict(kind, moduli (one per cycle, cycle 0 the release's), changes [(time,
    modulus)], tau (planned, sweep copies)). PRE_M holds from the start to the hold. A sequence's
    word for cycle j >= 2 changes LAUNCH after FB_(j-1)'s rise (the logic's point, LAG = 1); the
    sweep's step comes at FB_2 + tau and sets cycle 3 (k + 1) inside the window."""
    out = []
    hold_set = release_time() - HOLD_SET * T
    for plan in sequences(MODULI_ALL if corner == CORNER_ALL else MODULI):
        fb = planned_fb(plan)
        changes = [(hold_set, plan[0]), (release_time() + RESTART_SET * T, plan[1])]
        changes += [(fb[j - 2] + LAUNCH * T, plan[j]) for j in range(2, len(plan))]
        out.append({"kind": "seq", "moduli": plan, "tau": None, "changes": changes})
    for kind, old, new in (("up", OLD_UP, NEW_UP), ("down", NEW_UP, OLD_UP)):
        moduli = [old, old, old, new]
        fb = planned_fb(moduli)
        for tau in sweep_taus(old, corner):
            changes = [(hold_set, old), (fb[1] + tau * T, new)]
            out.append({"kind": kind, "moduli": moduli, "tau": tau, "changes": changes,
                        "old": old, "new": new})
    return out


def t_end(plans):
    """The transient's end: one period after the last planned FB edge of any copy (and the
    planned edge after it for the sweep's, whose last cycle may be longer)."""
    last = 0.0
    for c in plans:
        fb = planned_fb(c["moduli"])
        extra = 6 if c["kind"] != "seq" else 0          # room for a mixed count
        last = max(last, fb[-1] + extra * T)
    return last + 1.5 * T


def pwl_bit(vdd, start, edges):
    """A P line's PWL: start level (0/1), then [(time, level)] ramps of P_EDGE centred on time;
    only changes are kept."""
    pts, level = [f"0 {vdd * start:g}"], start
    for t, b in edges:
        if b == level:
            continue
        pts.append(f"{t - P_EDGE / 2:.6e} {vdd * level:g}")
        pts.append(f"{t + P_EDGE / 2:.6e} {vdd * b:g}")
        level = b
    return "pwl(" + " ".join(pts) + ")"


# ---------------------------------------------------------------------------------------- deck

def drive_subckt():
    """The bench clock's driver: two inverters of kit devices (the second as strong as the ring's
    output stage drives OUT; CKIN's edges are its own, not the source's)."""
    return """.subckt divtiming_drive A Y VDD VSS
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends divtiming_drive"""


def saved(plans):
    out = ["v(ck0)"]
    for i in range(len(plans)):
        out += [f"v(fb{i})"] + [f"v(p{b}_{i})" for b in (4, 3, 2, 1, 0)]
    return out


def deck(env, plans):
    vdd = env["vdd"]
    rel = release_time()
    lines = [f"VDD vdd 0 {vdd}",
             f"VCK cks 0 pulse(0 {vdd} {CK_FIRST:.6e} {CK_EDGE:.3e} {CK_EDGE:.3e} "
             f"{T / 2 - CK_EDGE:.6e} {T:.6e})",
             f"VHOLD holds 0 pwl(0 0 {HOLD_RISE:.6e} 0 {HOLD_RISE + P_EDGE:.6e} {vdd} "
             f"{rel - P_EDGE / 2:.6e} {vdd} {rel + P_EDGE / 2:.6e} 0)"]
    for i, c in enumerate(plans):
        start = bits5(PRE_M)
        lines += [f"Xd{i} cks ck{i} vdd 0 divtiming_drive", f"RH{i} holds hold{i} 1k"]
        for j, b in enumerate((4, 3, 2, 1, 0)):
            edges = [(t, bits5(m)[j]) for t, m in c["changes"]]
            lines += [f"VP{b}_{i} ps{b}_{i} 0 {pwl_bit(vdd, start[j], edges)}",
                      f"RP{b}_{i} ps{b}_{i} p{b}_{i} {R_P}"]
        lines += [f"Xdiv{i} ck{i} p4_{i} p3_{i} p2_{i} p1_{i} p0_{i} fb{i} hold{i} vdd den{i} vdd 0 "
                  "pll_div", f"Xpfd{i} fb{i} den{i} vdd 0 pll_pfdcp_inputs",
                  f"Cw_den{i} den{i} 0 {C_DEN}"]
    vecs = saved(plans)
    return f"""divtiming: pll_div's moduli and its P window, {len(plans)} copies on one bench clock
{spicerun.includes(env, parents=("pll_div",))}
.include "{blocks.detector_inputs(env)}"
{drive_subckt()}
{chr(10).join(lines)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save {' '.join(vecs)}
tran 5p {t_end(plans):.6e} 0 {STEP}
wrdata divtiming.txt {' '.join(vecs)}
quit
.endc
.end
"""


# ---------------------------------------------------------------------------------------- measures

def whole_periods(times, period, tol=PERIOD_TOL):
    """Each interval between successive times in periods, as ints; one off a whole number by more
    than tol raises."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise ValueError("whole_periods: fewer than two edges")
    x = np.diff(times) / period
    n = np.rint(x)
    bad = np.abs(x - n) > tol
    if np.any(bad):
        raise ValueError(f"an FB period of {x[bad][0]:.3f} clock periods is not a whole number")
    return [int(v) for v in n]


def classify(counts, old, new):
    """The first cycle that a change in cycle k set, from the counts of cycles (k-1, k, k+1):
    'k-1' (all three new), 'k' (k-1 old, k and k+1 new), 'k+1' (k-1 and k old, k+1 new), 'k+2'
    (all three old: a later cycle's), else 'mixed' (part of the word read)."""
    if len(counts) != 3:
        raise ValueError(f"classify: three counts needed, got {counts}")
    outcomes = {(new, new, new): "k-1", (old, new, new): "k", (old, old, new): "k+1",
                (old, old, old): "k+2"}
    return outcomes.get(tuple(counts), "mixed")


def change_time(t, p_waves, start_bits, new_bits, after):
    """The first VDD/2 crossing after `after` of the first bit that goes from start_bits to
    new_bits, in its direction; none raises. p_waves: [(v, vdd)] for P4..P0."""
    for (v, vdd), s, n in zip(p_waves, start_bits, new_bits):
        if s == n:
            continue
        edge = "rise" if n > s else "fall"
        x = pllmeas.crossings(t, v, vdd / 2, edge)
        x = x[x > after]
        if x.size == 0:
            raise ValueError(f"no {edge} of a changed P bit after {after:.4e} s")
        return float(x[0])
    raise ValueError("change_time: no bit changes")


def window(rows, target=f"k+{LAG}"):
    """rows [(tau, outcome)]: (win_lo, win_hi, early, late): the least and greatest tau of the
    outcome target, the greatest tau below win_lo and the least above win_hi of another outcome
    (nan where none was read). No target, or another outcome between two targets, raises."""
    rows = sorted((float(a), o) for a, o in rows)
    ks = [i for i, (_, o) in enumerate(rows) if o == target]
    if not ks:
        raise ValueError("window: no change set the cycle that had just begun")
    if ks != list(range(ks[0], ks[-1] + 1)):
        raise ValueError("window: the changes that set cycle k are not one interval of tau")
    lo, hi = rows[ks[0]][0], rows[ks[-1]][0]
    early = rows[ks[0] - 1][0] if ks[0] > 0 else float("nan")
    late = rows[ks[-1] + 1][0] if ks[-1] + 1 < len(rows) else float("nan")
    return lo, hi, early, late


def rise_times(t, v, vdd, edges):
    """10-90 % rise time of v at each rising mid-swing crossing in edges."""
    lo, hi = pllmeas.crossings(t, v, 0.1 * vdd, "rise"), pllmeas.crossings(t, v, 0.9 * vdd, "rise")
    out = []
    for e in edges:
        a, b = lo[lo <= e], hi[hi >= e]
        if a.size == 0 or b.size == 0:
            raise ValueError(f"no 10-90 % rise around {e:.4e} s")
        out.append(float(b[0] - a[-1]))
    return out


def analyse_copy(t, fb, p_waves, vdd, c, period=T):
    """One copy: its FB rises after the release, checked against the plan; for a sequence the
    counts [(modulus, count)], for a sweep copy dict(tau, counts, outcome). Returns (result, FB
    rises)."""
    plan = planned_fb(c["moduli"])
    rises = pllmeas.crossings(t, fb, vdd / 2, "rise")
    rises = rises[rises > release_time()]
    if rises.size < len(plan):
        raise ValueError(f"{c['kind']} copy: {rises.size} FB rises after the release, "
                         f"{len(plan)} planned")
    rises = rises[:len(plan)]
    if abs(rises[0] - plan[0]) > PLAN_TOL * period:
        raise ValueError(f"{c['kind']} copy: the first FB rise after the release at "
                         f"{rises[0]:.4e} s, planned {plan[0]:.4e} s (the release did not count)")
    counts = whole_periods(rises, period)
    if c["kind"] == "seq":
        return list(zip(c["moduli"][1:], counts)), rises
    # the step from the old word (set during the hold) to the new, after the release
    ts = change_time(t, p_waves, bits5(c["old"]), bits5(c["new"]), release_time())
    tau = (ts - rises[1]) / period
    return {"tau": tau, "counts": counts, "outcome": classify(counts, c["old"], c["new"])}, rises


def read_waves(path, plans):
    return pllmeas.read_wrdata(path, saved(plans))


def measure(env, plans, w):
    vdd = env["vdd"]
    t = w["time"]
    counted, sweep, fb_edges, lat = {}, {"up": [], "down": []}, [], []
    rows = []
    for i, c in enumerate(plans):
        p_waves = [(w[f"v(p{b}_{i})"], vdd) for b in (4, 3, 2, 1, 0)]
        res, rises = analyse_copy(t, w[f"v(fb{i})"], p_waves, vdd, c)
        lat.append(rises[0] - (planned_fb(c["moduli"])[0] - LATENCY))
        if c["kind"] == "seq":
            fb_edges += rise_times(t, w[f"v(fb{i})"], vdd, rises)
            for m, n in res:
                counted.setdefault(m, []).append(n)
                rows.append((i, "seq", "", m, n, "ok" if n == m else "wrong"))
        else:
            sweep[c["kind"]].append((res["tau"], res["outcome"]))
            rows.append((i, c["kind"], f"{res['tau']:.4f}", " ".join(map(str, res["counts"])), "",
                         res["outcome"]))
    figures = {}
    errors = 0
    for m in sorted(counted):
        ns = counted[m]
        figures[f"mod_{m}"] = ns[0] if all(n == ns[0] for n in ns) else -1
        errors += sum(1 for n in ns if n != m)
    figures["modulus_errors"] = errors
    figures["fb_rise_ps"] = float(np.median(fb_edges)) * 1e12
    lows, highs, earlies, lates = [], [], [], []
    for d in ("up", "down"):
        lo, hi, early, late = window(sweep[d])
        figures.update({f"{d}_win_lo_T": lo, f"{d}_win_hi_T": hi, f"{d}_early_T": early,
                        f"{d}_late_T": late,
                        f"{d}_mixed": sum(1 for _, o in sweep[d] if o == "mixed")})
        lows.append(lo), highs.append(hi), earlies.append(early), lates.append(late)
    figures["win_lo_T"], figures["win_hi_T"] = max(lows), min(highs)
    figures["early_T"], figures["late_T"] = float(np.nanmax(earlies)), float(np.nanmin(lates))
    figures["logic_margin_early_T"] = LOGIC_EARLY / T - figures["win_lo_T"]
    figures["logic_margin_late_T"] = figures["win_hi_T"] - LOGIC_LATE / T
    figures["logic_safe"] = int(min(figures["logic_margin_early_T"],
                                    figures["logic_margin_late_T"]) >= SAFE_MARGIN)
    figures["t_osc_ps"] = T * 1e12
    figures["latency_ps"] = float(np.median(lat)) * 1e12
    return figures, rows


def main():
    try:
        env = spicerun.environment()
        plans = copies(env["corner"])
        spicerun.run(env, "divtiming", deck(env, plans))
        w = read_waves(env["dir"] / "divtiming.txt", plans)
        figures, rows = measure(env, plans, w)
    except (spicerun.BenchError, ValueError) as error:
        print(f"divtiming: {error}", file=sys.stderr)
        return 1
    with open(env["dir"] / "divtiming.csv", "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["copy", "kind", "tau_T", "counts", "count", "outcome"])
        out.writerows(rows)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
