"""(d) The loop filter's R, C1, C2 at every trim code and (e) the preset.

(d) The filter's R, C1, C2 at every trim code: an ac run of pll_lpf (PRE low) with the real
loads on VCTRL (the 10 fF wire of pll_core, the idle pll_pfdcp's output switches, the
oscillator's gates with EN high), one ac a code (the trim lines TN2..TN0 at the code's
complement, from sources, altered between the runs), each fitted to
Y = j w C2 + j w C1 / (1 + j w R C1) from 10 kHz to 100 MHz (fit_filter; the inner node's
parasitic pole lies above the fit's range, and the worst error of each fit is kept).

(e) The preset: a transient of pll_bias (EN rising at 10 ns) with pll_lpf (at TRIM_PRESET, the
logic's trim whenever the preset is on: every filter unit in) and its loads on VPRE and pll_outbuf on VBN: VPRE's own rise with
PRE low gives vpre and tau_vpre; PRE then rises and VCTRL's charging is fitted with an ideal
vpre behind r_pre into the measured R, C1, C2 of that code. Then, under the preset, PSTEP rises
(pll_bias's preset step, low until then), which takes VPRE down to about VDD / 3: VPRE's settled
level gives vpre_lo (step_level), and VCTRL's mean error against it over the sequencer's gain count
(GAIN_SETTLE to GAIN_SETTLE + GAIN_COUNT after the rise) gives vctrl_lo_lag (mean_error). PSTEP then
falls, VPRE returns to its level (step_level again, within BACK_TOL of vpre), and VCTRL's mean error
against vpre over the same window after the fall (the count at VPRE that follows the gain count)
gives vctrl_back_lag. Each is how far the filter, through pll_lpf's preset switch, is from the level
the count assumes; positive where VCTRL lies above it.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pllmeas  # noqa: E402
import spicerun  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401


# ---------------------------------------------------------------------------------------- (d), (e)

AC_FMIN, AC_FMAX = 1e4, 1e8
T_EN_BIAS = 10e-9
PRESET_SKIP = 0.5e-9        # the preset fit starts this long after PRE rises (its edge)
T_STEP_REC = 4e-6           # the record after PSTEP rises, and again after it falls (VPRE's level
                            # is read at the end of each)
GAIN_SETTLE = 24 * PERIOD   # the sequencer's cycles after a preset level change before a count
GAIN_COUNT = 128 * PERIOD   # and the count at VPRE_LO (pll_ctrl_seq's SETTLE_K and W_GAIN)
BACK_TOL = 1e-3             # VPRE back within this of vpre after PSTEP falls (V)


def filter_deck(env, vc, t_pre, t_stop, t_step=None, t_fall=None):
    """Two decks for (d) and (e), (ac, tran): an op + ac of the filter with its loads on VCTRL, and
    a transient of the bias block with the filter and its loads. They share no node, so each runs
    alone: the transient then carries none of the ac part's devices at each of its time steps (at
    ff, -40 C it took 55 of the one deck's 60 s).

    The pump's load on VCTRL is a whole pll_pfdcp, idle: EN low, REF and FB held low. EN low holds
    both flip-flops reset, so UP = DN = 0 and UPB = DNB = VDD, driven by the detector's output
    stages: S1 and S2 on (plates A at VDD, B at VSS), S3 and S4 off. VCTRL sees the two off
    transfer switches' drains (junctions, gate overlap to gates driven to a rail) and the wiring on
    their side: the switch states between pulses in the loop, where EN is high and both flops rest
    reset. (EN was high here until the flip-flops got their keeper, which holds either state at DC:
    the operating point of the extracted keeper's drawing at ss, 85 C then had the up flop set,
    S3 on and Cp on VCTRL, VCTRL at 0.55 V against the 0.9 V bias, and the fit of the filter failed
    with a worst error of 0.16: the acquire bench, since folded into the loop bench, `signoff sim
    signoff/metxpll.toml acquire --corner ss` on the merge of the redrawn pll_pfdcp.)

    The ac filter's trim lines come from sources VTA2..VTA0, altered between the ac runs (one
    a code of TRIMS, each written to lpf_ac_tK.txt); the transient's filter has its trim lines
    at TRIM_PRESET. pll_bias's PSTEP is low, rises at t_step when given (t_pre < t_step <
    t_stop), and falls again at t_fall when given (t_step + EDGE < t_fall < t_stop)."""
    if t_step is not None and not t_pre < t_step < t_stop:
        raise ValueError("filter_deck: PSTEP must rise after PRE and before the end")
    if t_fall is not None and (t_step is None or not t_step + EDGE < t_fall < t_stop):
        raise ValueError("filter_deck: PSTEP must fall after its rise and before the end")
    vdd = env["vdd"]
    acs = []
    for code in TRIMS:
        acs += [f"alter vta{2 - i} dc = {vdd * b:g}" for i, b in enumerate(trim_lines(code))]
        acs += [f"ac dec 10 {AC_FMIN:g} {AC_FMAX:g}", "let zr = real(v(vca))",
                "let zi = imag(v(vca))", f"wrdata lpf_ac_t{code}.txt zr zi"]
    tpre = "\n".join(f"VTB{2 - i} tb{2 - i} 0 {vdd * b:g}"
                     for i, b in enumerate(trim_lines(TRIM_PRESET)))
    control = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
{}
quit
.endc
.end
"""
    ac = f"""lpf: the loop filter's impedance at each trim code
{spicerun.includes(env)}
VDD vdd 0 {vdd}
* the idle pump's enable, low: both flops held reset (filter_deck's docstring)
VENP enp 0 0
* ---- (d) pll_lpf, PRE low, VCTRL biased at vc through 1 Gohm, ac current into VCTRL
VPRA prea 0 0
VVPA vprea 0 {vc:.6g}
VBIAS vcb 0 {vc:.6g}
RBIAS vcb vca 1e9
IAC 0 vca dc 0 ac 1
VTA2 ta2 0 0
VTA1 ta1 0 0
VTA0 ta0 0 0
Xlpfa vca prea vprea ta2 ta1 ta0 0 pll_lpf
Cwa vca 0 {C_VCTRL_WIRE}
Xpfdcpa 0 0 enp vca vdd 0 pll_pfdcp
* the oscillator's gates, EN high
VENA ena 0 {vdd}
Xvcoa vca 0 0 0 0 0 ena outa vdd 0 pll_vco
Cwoa outa 0 {C_OUT_WIRE}
""" + control.format("op\n" + "\n".join(acs))
    pstep = ("VPSB pstepb 0 0" if t_step is None else
             f"VPSB pstepb 0 pwl(0 0 {t_step:.6e} 0 {t_step + EDGE:.6e} {vdd}" +
             ("" if t_fall is None else f" {t_fall:.6e} {vdd} {t_fall + EDGE:.6e} 0") + ")")
    tran = f"""lpf_preset: the preset from pll_bias through the loop filter
{spicerun.includes(env)}
VDD vdd 0 {vdd}
* the idle pump's enable, low: both flops held reset (filter_deck's docstring)
VENP enp 0 0
* ---- (e) pll_bias with EN rising, pll_lpf with its loads on VPRE, pll_outbuf on VBN
VENB enb 0 pwl(0 0 {T_EN_BIAS:.6e} 0 {T_EN_BIAS + EDGE:.6e} {vdd})
VPRB preb 0 pwl(0 0 {t_pre:.6e} 0 {t_pre + EDGE:.6e} {vdd})
{pstep}
Xbias enb vpreb vbnb pstepb vdd 0 pll_bias
{tpre}
Xlpfb vcb2 preb vpreb tb2 tb1 tb0 0 pll_lpf
Cwb vcb2 0 {C_VCTRL_WIRE}
Xpfdcpb 0 0 enp vcb2 vdd 0 pll_pfdcp
VINB inbs 0 0
RINB inbs inb 1k
Xbufb inb enb vbnb outpb outnb vdd 0 pll_outbuf
Cspb outpb 0 {C_SER}
Csnb outnb 0 {C_SER}
""" + control.format(f"tran 1n {t_stop:.6e} 0 4n\nwrdata lpf_tran.txt v(vpreb) v(vcb2) v(xlpfb.nz)")
    return ac, tran


def fit_filter(f, z):
    """(R, C1, C2, worst relative error) of Z(f) = 1 / (j w C2 + j w C1 / (1 + j w R C1)),
    least squares on log Z. ValueError on fewer than 8 points, non-finite values, a fit that does
    not converge, or a worst error above 5 %."""
    from scipy.optimize import least_squares
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.size < 8 or f.size != z.size or not np.all(np.isfinite(f)) or not np.all(np.isfinite(z)):
        raise ValueError("fit_filter: need at least 8 finite points")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("fit_filter: frequencies must be positive and rise")
    w = 2 * math.pi * f
    y = 1 / z
    c_tot = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    if not (c_tot > 0 and c2 > 0 and c_tot > c2):
        raise ValueError("fit_filter: the impedance is not that of a filter with C1 and C2")
    c1 = c_tot - c2
    mid = f.size // 2
    r0 = abs((1 / (y[mid] - 1j * w[mid] * c2)).real)
    r0 = r0 if r0 > 0 else 1e4

    def model(p):
        r, a, b = np.exp(p)
        return 1 / (1j * w * b + 1j * w * a / (1 + 1j * w * r * a))

    def resid(p):
        e = np.log(model(p) / z)
        return np.concatenate([e.real, e.imag])

    sol = least_squares(resid, np.log([r0, c1, c2]), xtol=1e-12, ftol=1e-12)
    if not sol.success:
        raise ValueError(f"fit_filter: {sol.message}")
    r, a, b = np.exp(sol.x)
    worst = float(np.max(np.abs(model(sol.x) / z - 1)))
    if worst > 0.05:
        raise ValueError(f"fit_filter: worst error {worst:.3g} of the fitted R, C1, C2")
    return float(r), float(a), float(b), worst


def rc_response(t, v0, v1_0, vs, r_pre, r, c1, c2):
    """VCTRL(t) of the filter (C2 at VCTRL, the series branch of C1 and R to VSS) charged from an
    ideal vs through r_pre, from VCTRL = v0 and C1's voltage v1_0 at t = 0 (pll_lpf puts C1 on
    VCTRL and R below it, so C1's voltage is VCTRL - NZ; the equations are those of R on top)."""
    a = np.array([[-(1 / r_pre + 1 / r) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    lam, vec = np.linalg.eig(a)
    x0 = np.array([v0 - vs, v1_0 - vs])
    coef = np.linalg.solve(vec, x0)
    t = np.asarray(t, dtype=float)
    x = (vec[0, :][None, :] * coef[None, :] * np.exp(np.outer(t, lam))).sum(axis=1)
    return vs + x.real


PRESET_MISFIT = 0.15        # the preset fit may leave this much of the swing (rms)


def fit_preset(t, vctrl, v_c1, vs, r, c1, c2):
    """(r_pre, misfit): r_pre (ohm) that best fits VCTRL(t) (t from PRE's rise) with rc_response
    from the measured start (VCTRL and C1's voltage v_c1), and the rms misfit as a fraction of the
    swing. The preset switch is a
    transistor whose resistance grows as VCTRL nears VPRE, so one resistor fits only so well
    (misfit 0.065 at ss, -40 C; run of the loop bench): ValueError past PRESET_MISFIT or at the
    fit's bounds."""
    from scipy.optimize import minimize_scalar
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if t.size < 10 or t.size != vctrl.size or not np.all(np.isfinite(vctrl)):
        raise ValueError("fit_preset: need at least 10 finite points")
    swing = abs(vs - vctrl[0])
    if swing < 0.05:
        raise ValueError("fit_preset: VCTRL starts too near vpre to fit")

    def cost(lg):
        return float(np.mean((rc_response(t, vctrl[0], v_c1, vs, math.exp(lg), r, c1, c2) - vctrl) ** 2))

    lo, hi = math.log(1e2), math.log(1e8)
    sol = minimize_scalar(cost, bounds=(lo, hi), method="bounded", options={"xatol": 1e-6})
    if not sol.success or min(sol.x - lo, hi - sol.x) < 0.01:
        raise ValueError("fit_preset: no r_pre inside 100 ohm .. 100 Mohm fits")
    misfit = math.sqrt(sol.fun) / swing
    if misfit > PRESET_MISFIT:
        raise ValueError(f"fit_preset: rms misfit {math.sqrt(sol.fun):.3g} V of a {swing:.3g} V swing")
    return float(math.exp(sol.x)), float(misfit)


def rise_tau(t, v, t_start):
    """(final, tau): the final value (last point) and the time from t_start to 1 - 1/e of the
    rise from v(t_start) to it. ValueError if v does not rise, or was not settled at the end
    (the last tenth of the record moves by more than 0.2 % of the rise)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 4 or t.size != v.size:
        raise ValueError("rise_tau: too few points")
    v0 = float(np.interp(t_start, t, v))
    final = float(v[-1])
    if not final - v0 > 0:
        raise ValueError("rise_tau: the voltage does not rise")
    tail = t >= t[-1] - (t[-1] - t_start) / 10
    if np.ptp(v[tail]) > 2e-3 * (final - v0):
        raise ValueError("rise_tau: not settled at the end of the record")
    level = v0 + (1 - math.exp(-1)) * (final - v0)
    x = pllmeas.crossings(t, v, level, "rise")
    x = x[x >= t_start]
    if x.size == 0:
        raise ValueError("rise_tau: never reaches 1 - 1/e of its rise")
    return final, float(x[0] - t_start)


def step_level(t, v, t_step, sign=-1, least=0.1):
    """The level that v (VPRE) settles at after a PSTEP edge at t_step: v's last point, where v has
    moved from its value at t_step by more than `least` (V) in the direction `sign` (-1: a fall,
    the step down to VPRE_LO as PSTEP rises; +1: a rise, back to VPRE as PSTEP falls). ValueError on
    too few points, a non-finite value, t_step outside the record, a sign other than -1 or +1, a
    smaller move or one the other way (the step did not act), or a record not settled at its end
    (its last tenth after t_step moves by more than 0.2 % of the step)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if sign not in (-1, 1):
        raise ValueError("step_level: sign must be -1 (a fall) or +1 (a rise)")
    if t.size < 4 or t.size != v.size or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("step_level: need at least 4 finite points")
    if not t[0] <= t_step < t[-1]:
        raise ValueError("step_level: the step lies outside the record")
    v0 = float(np.interp(t_step, t, v))
    final = float(v[-1])
    if not sign * (final - v0) > least:
        raise ValueError(f"step_level: VPRE moved {1e3 * (final - v0):+.1f} mV after the step, "
                         f"not {'+' if sign > 0 else '-'}{1e3 * least:g} mV or more")
    tail = t >= t[-1] - (t[-1] - t_step) / 10
    if np.ptp(v[tail]) > 2e-3 * abs(final - v0):
        raise ValueError("step_level: not settled at the end of the record")
    return final


def mean_error(t, v, level, t0, t1):
    """The time average of v(t) - level over t0..t1 (trapezoids on the record's points, the ends
    interpolated): positive where v lies above level. ValueError on a window that is empty, runs
    backwards or leaves the record, or a non-finite value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)) or not np.isfinite(level):
        raise ValueError("mean_error: need at least 2 finite points and a finite level")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("mean_error: the window must lie inside the record and rise")
    inside = (t > t0) & (t < t1)
    x = np.concatenate([[t0], t[inside], [t1]])
    y = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]]) - level
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (t1 - t0))


def filter_and_preset(env, name, vc=0.9, t_pre=1.5e-6, t_after=7e-6):
    """Measure (d) and (e). Returns dict lpf {code: (R, C1, C2)} for every code of TRIMS, fit_err
    {code: worst relative error of its fit}, vpre, tau_vpre, r_pre, preset_misfit, vpre_lo,
    vctrl_lo_lag and vctrl_back_lag (V).
    The ac runs' VCTRL sits at vc; VPRE must have settled before PRE rises at t_pre (rise_tau
    checks), and VCTRL must cover 1 - 1/e of its way to VPRE in the t_after that follow; PSTEP
    rises at their end, VPRE must have fallen and settled T_STEP_REC later (step_level), when PSTEP
    falls, and must be back within BACK_TOL of vpre and settled T_STEP_REC after that."""
    t_step = t_pre + t_after
    t_fall = t_step + T_STEP_REC
    ac, tran = filter_deck(env, vc, t_pre, t_fall + T_STEP_REC, t_step, t_fall)
    spicerun.run(env, name, ac)
    spicerun.run(env, f"{name}_preset", tran)
    lpf, errs = {}, {}
    for code in TRIMS:
        names, ac = read_columns(env["dir"] / f"lpf_ac_t{code}.txt", "frequency")
        if names != ["frequency", "zr", "zi"]:
            raise BenchError(f"lpf: unexpected columns {names} at trim code {code}")
        r, c1, c2, errs[code] = fit_filter(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
        lpf[code] = (r, c1, c2)
    rs = [lpf[c][0] for c in TRIMS]
    if any(b <= a for a, b in zip(rs, rs[1:])):
        raise ValueError(f"lpf: R does not rise with the trim code: "
                         f"{', '.join(f'{x / 1e3:.2f}' for x in rs)} kohm")
    r, c1, c2 = lpf[TRIM_PRESET]
    w = pllmeas.read_wrdata(env["dir"] / "lpf_tran.txt", ["v(vpreb)", "v(vcb2)", "v(xlpfb.nz)"])
    t = w["time"]
    before = t <= t_pre
    vpre, tau = rise_tau(t[before], w["v(vpreb)"][before], T_EN_BIAS + EDGE / 2)
    # The fit starts as PRE's edge ends, from the measured VCTRL and C1's voltage (VCTRL - NZ):
    # with the follower's few kohm, C2 charges within a few ns, and a later start (50 ns, with the
    # earlier resistive preset) left VCTRL too near VPRE to fit (ff)
    after = (t >= t_pre + PRESET_SKIP) & (t <= t_step)
    t1 = t[after] - t[after][0]
    v_c = w["v(vcb2)"][after]
    if abs(v_c[-1] - v_c[0]) < (1 - math.exp(-1)) * abs(vpre - v_c[0]):
        raise ValueError(f"preset: VCTRL covers less than 1 - 1/e of its way to VPRE in "
                         f"{t_after * 1e6:g} us: too slow to fit")
    v_c1 = float(v_c[0] - w["v(xlpfb.nz)"][after][0])
    r_pre, misfit = fit_preset(t1, v_c, v_c1, vpre, r, c1, c2)
    low = t <= t_fall
    vpre_lo = step_level(t[low], w["v(vpreb)"][low], t_step, sign=-1)
    lo_lag = mean_error(t, w["v(vcb2)"], vpre_lo, t_step + GAIN_SETTLE,
                        t_step + GAIN_SETTLE + GAIN_COUNT)
    back = step_level(t, w["v(vpreb)"], t_fall, sign=+1)
    if abs(back - vpre) > BACK_TOL:
        raise ValueError(f"preset: VPRE {back:.4f} V after PSTEP falls, not back within "
                         f"{BACK_TOL * 1e3:g} mV of vpre {vpre:.4f} V")
    back_lag = mean_error(t, w["v(vcb2)"], vpre, t_fall + GAIN_SETTLE,
                          t_fall + GAIN_SETTLE + GAIN_COUNT)
    return {"lpf": lpf, "fit_err": errs, "vpre": vpre, "tau_vpre": tau, "r_pre": r_pre,
            "preset_misfit": misfit, "vpre_lo": vpre_lo, "vctrl_lo_lag": lo_lag,
            "vctrl_back_lag": back_lag}


