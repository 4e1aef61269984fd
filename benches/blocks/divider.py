"""(f) The divider: its delay from the oscillator's edge to FB's, and FB's high time, from tuning
waveforms.

(f) The divider's delay from the oscillator's rising edge to FB's rising edge, FB's high time
(fb_high_time, for the pump tables), and vco_start (EN's mid-swing to the ring's first rising
crossing of VDD/2 at OUT), from tuning waveforms.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pllmeas  # noqa: E402
import pumpdeck  # noqa: E402
from .base import *  # noqa: E402,F401,F403
from .base import _finite  # noqa: E402,F401
from .tuning import EN_RISE  # noqa: E402


def divider_delays(t, v_out, v_fb, vth, t_from=0.0):
    """Delays from the oscillator's rising edge to each FB rising edge after t_from: FB's rise
    minus the last rising crossing of OUT before it (the edge that clocks the divider's output).
    A delay must be shorter than the oscillator period around it (else ValueError)."""
    r = pllmeas.crossings(t, v_out, vth, "rise")
    f = pllmeas.crossings(t, v_fb, vth, "rise")
    f = f[f > t_from]
    out = []
    for tf in f:
        k = np.searchsorted(r, tf) - 1
        if k < 1 or k + 1 >= r.size:
            continue                      # no whole oscillator period around this FB edge
        period = (r[k + 1] - r[k - 1]) / 2
        delay = tf - r[k]
        if not 0 < delay < period:
            raise ValueError(f"FB edge at {tf:.4e} s: delay {delay:.3e} s is not inside a period")
        out.append(float(delay))
    return out



def div_delay(env, waves):
    """Median divider delay over every FB rising edge of the runs (after the first two periods
    of the oscillator)."""
    vdd, d = env["vdd"], []
    for t, out, fb in waves:
        d += divider_delays(t, out, fb, vdd / 2, t_from=EN_RISE + 2e-9)
    if not d:
        raise ValueError("div_delay: no FB edge in the tuning runs")
    return float(np.median(d))



def fb_high_times(t, v_fb, vth, t_from=0.0):
    """FB's high times (s): each rising crossing of vth after t_from to the falling one after it
    (a rise with no fall after it in the record is left out)."""
    r = pllmeas.crossings(t, v_fb, vth, "rise")
    f = pllmeas.crossings(t, v_fb, vth, "fall")
    out = []
    for tr in r[r > t_from]:
        k = np.searchsorted(f, tr, side="right")
        if k < f.size:
            out.append(float(f[k] - tr))
    return out


def fb_high_time(env, waves):
    """Median FB high time over every FB pulse of the tuning runs (after the first two periods of
    the oscillator): pll_div's FB is a pulse of one oscillator period (its front in these runs, X1
    and the FB inverters; the whole divider gives the same within 10 ps: scratch, tt, 1.0 GHz).
    ValueError without a pulse, or a median outside pumpdeck's range for FB's high time."""
    vdd, h = env["vdd"], []
    for t, _, fb in waves:
        h += fb_high_times(t, fb, vdd / 2, t_from=EN_RISE + 2e-9)
    if not h:
        raise ValueError("fb_high_time: no FB pulse in the tuning runs")
    return pumpdeck.check_fb_high(float(np.median(h)))


