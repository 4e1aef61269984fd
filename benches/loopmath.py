"""The linear phase-domain model of the metxpll loop: open-loop gain, crossover and phase margin.

A charge-pump PLL near lock, phases in radians:
  detector and pump   i = Icp * theta_e / (2 pi)      Icp = dQ/dd, the slope of the pump's charge
                                                      per reference cycle against the offset d
                                                      (C per s = A), read at the lock point
  filter              Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
                      (pll_lpf: R in series with C1, C2 across them, VCTRL to VSS)
  oscillator          theta_vco = 2 pi Kvco V / s     Kvco in Hz/V at the lock point
  divider             1 / N
  sampling            exp(-s T / 2), T = 1 / fref: the detector samples the phase once a
                      reference cycle; the zero-order hold's delay of half a period (Gardner,
                      "Charge-pump phase-lock loops", IEEE Transactions on Communications, 1980)
so that G(s) = Icp Kvco Z(s) exp(-s T / 2) / (N s)   (the two 2 pi cancel).

The loop bandwidth here is the unity-gain (crossover) frequency of G, and the phase margin is
180 deg plus the phase of G there. |G| falls monotonically with frequency for this filter (the
zero only flattens the slope to -20 dB/decade), so the crossover is unique: it is found by
bisection on log f. Units are SI; every function raises ValueError on an input that is missing,
not finite, or not positive.
"""

import math

import numpy as np

F_LO, F_HI = 1e3, 1e10      # the crossover is searched for between these, Hz


def _positive(**kwargs):
    for name, value in kwargs.items():
        if isinstance(value, bool):
            raise ValueError(f"{name}: a boolean is not a number")
        try:
            v = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name}: not a number ({value!r})") from None
        if not math.isfinite(v) or v <= 0.0:
            raise ValueError(f"{name}: must be finite and > 0, got {value!r}")


def filter_z(f_hz, r, c1, c2):
    """Impedance of the R-C1 branch with C2 across it, at frequency f_hz (array or scalar)."""
    _positive(r=r, c1=c1, c2=c2)
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f_hz, icp, kvco, n, r, c1, c2, fref):
    """G(j 2 pi f) of the loop (see the module's docstring), complex, same shape as f_hz."""
    _positive(icp=icp, kvco=kvco, n=n, fref=fref)
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    return icp * kvco * filter_z(f_hz, r, c1, c2) * np.exp(-s / (2 * fref)) / (n * s)


def crossover_pm(icp, kvco, n, r, c1, c2, fref):
    """(crossover frequency in Hz, phase margin in degrees) of the loop.

    Raises ValueError when |G| is not above 1 at F_LO and below 1 at F_HI (no crossover in range).
    The phase is unwrapped from F_LO, where it lies near -180 deg (two integrators).
    """
    def mag(f):
        return float(abs(open_loop(f, icp, kvco, n, r, c1, c2, fref)))

    lo, hi = F_LO, F_HI
    if not (mag(lo) > 1.0 > mag(hi)):
        raise ValueError(f"no unity-gain crossover between {lo:g} and {hi:g} Hz")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if mag(mid) > 1.0:
            lo = mid
        else:
            hi = mid
        if hi / lo < 1 + 1e-12:
            break
    fc = math.sqrt(lo * hi)
    grid = np.geomspace(F_LO, fc, 2000)
    phase = np.unwrap(np.angle(open_loop(grid, icp, kvco, n, r, c1, c2, fref)))
    return fc, 180.0 + math.degrees(float(phase[-1]))


def closed_loop(f_hz, icp, kvco, n, r, c1, c2, fref):
    """(H, 1 - H) at f_hz, with H = G / (1 + G): the reference-to-output (times N) and the
    oscillator-to-output transfer functions of the loop, for the noise budget."""
    g = open_loop(f_hz, icp, kvco, n, r, c1, c2, fref)
    h = g / (1 + g)
    return h, 1 - h
