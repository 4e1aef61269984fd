"""Writes docs/loop-dynamics.md from the model bench's runs: Kvco and pump gain at the lock point of
each N at each corner, the crossover and phase margin that follow, the lock time's split and the
jitter budget's largest sources.

Usage: python3 scripts/loop_dynamics.py RUN_SPEC_DIR COMMAND [OUT]
  RUN_SPEC_DIR  the spec folder of a sign-off run (build/signoff/metxpll/spec), holding
                model/CORNER for every corner of the locked limits' [[corner]] list
                (signoff/metxpll.limits.toml: tt, ss_rc_low, ff_rc_high, ss_cold, ff_hot), each
                with the bench's command.log and lockpoints.csv
  COMMAND       the command that made the run, quoted into the page
  OUT           default docs/loop-dynamics.md
For each N the page gives the band the model's cold start chose (the real logic's search) and that
band's lock point with the loop gain's parts (pump gain Icp, Kvco / f at f = N x 50 MHz, the trim
code that pll_ctrl's rule chose there and the filter's R at that code, from the bench's
lpf_tK_r_kohm lines), then the lowest- and highest-crossover lock points over every band with the
same parts, and the extremes over every lock point. A missing corner, file or line is an
error: the page is never written from part of a run.
"""

import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "metxpll.limits.toml"
F_REF = 50e6                                     # the reference, Hz


def corners(limits_path=LIMITS):
    """[(name, 'process, vdd V, temp C')] of the limits' [[corner]] list, in its order; an error
    when it names none."""
    data = tomllib.loads(pathlib.Path(limits_path).read_text())
    out = [(c["name"], f"{c['process']} devices, {float(c['vdd']):g} V, {float(c['temp']):g} C")
           for c in data.get("corner", [])]
    if not out:
        raise SystemExit(f"{limits_path} names no [[corner]]")
    return out


def corner_figures(folder):
    log = (folder / "command.log").read_text()
    rows = list(csv.DictReader((folder / "lockpoints.csv").open()))
    if not rows:
        raise SystemExit(f"{folder}/lockpoints.csv has no lock points")
    cold = {int(n): (int(b), int(t), int(d), int(e)) for n, b, t, d, e in re.findall(
        r"model: cold start N (\d+): [\d.]+ us, band (\d+), trim (\d+), dcnt (-?\d+), ecnt (-?\d+)",
        log)}
    if sorted(cold) != list(range(16, 23)):
        raise SystemExit(f"{folder}/command.log: cold starts for N = {sorted(cold)}, not 16..22")

    def fig(name):
        m = re.search(rf"(?m)^{name} = (\S+)$", log)
        if not m:
            raise SystemExit(f"{folder}/command.log has no {name}")
        return float(m.group(1))

    r_kohm = {int(k): float(v) for k, v in re.findall(r"(?m)^lpf_t(\d)_r_kohm = (\S+)$", log)}
    lpf = {k: (r_kohm[k] * 1e3, fig(f"lpf_t{k}_c1_pf") * 1e-12, fig(f"lpf_t{k}_c2_pf") * 1e-12)
           for k in r_kohm}
    for r in rows:
        if "trim" not in r or int(r["trim"]) not in r_kohm:
            raise SystemExit(f"{folder}: lock point band {r['band']} N {r['n']}: no trim code, or no "
                             f"lpf_tK_r_kohm line for it in command.log")
    sources = re.findall(r"model: jitter source at N (\d+): (.+) ([\d.]+) ps", log)
    if len(sources) < 5:
        raise SystemExit(f"{folder}/command.log lists {len(sources)} jitter sources, not 5")
    return rows, cold, fig, sources, r_kohm, lpf


def at_code(rows, band, n, trim, lpf):
    """The lock point (band, n) of rows at trim code trim: a row of the bench's (a reading that gave
    that code), or the point's Icp and Kvco with the filter at that code (benches/loopmath.py)
    where no reading did. An error where (band, n) is not a lock point."""
    mine = [r for r in rows if int(r["n"]) == n and int(r["band"]) == band]
    if not mine:
        raise SystemExit(f"N = {n}, band {band}: not a lock point of the run")
    for r in mine:
        if int(r["trim"]) == trim:
            return r
    sys.path.insert(0, str(ROOT / "benches"))
    import loopmath
    r = dict(mine[0], trim=str(trim))
    fc, pm = loopmath.crossover_pm(float(r["icp_a"]), float(r["kvco_hz_per_v"]), n, *lpf[trim], F_REF)
    r["bw_hz"], r["pm_deg"] = str(fc), str(pm)
    return r


def parts(r, r_kohm):
    """A lock point's table cells from VCTRL on: VCTRL, Kvco, Kvco / f (f = N x F_REF), pump gain,
    trim code, R at that code, crossover, phase margin."""
    n, trim = int(r["n"]), int(r["trim"])
    kvco = float(r["kvco_hz_per_v"])
    return (f"{float(r['vlock_v']):.3f} | {kvco / 1e6:.0f} | {100 * kvco / (n * F_REF):.1f} | "
            f"{float(r['icp_a']) * 1e6:.1f} | {trim} | {r_kohm[trim]:.2f} | "
            f"{float(r['bw_hz']) / 1e6:.2f} | {float(r['pm_deg']):.1f}")


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    spec = pathlib.Path(argv[1])
    command = argv[2]
    out = pathlib.Path(argv[3]) if len(argv) == 4 else pathlib.Path("docs/loop-dynamics.md")
    lines = ["# Loop dynamics at the lock points, by corner and N", "",
             f"Written by scripts/loop_dynamics.py from the model bench's runs of `{command}`",
             "(blocks measured at each corner, pll_pfdcp and pll_vco as their extracted layouts and the others as their",
             "schematics; the crossover and phase margin of the",
             "linear loop with the reference's sampling delay, benches/loopmath.py; jitter an estimate).",
             "For each N: the band the real logic's search chose in the model's cold start, the gain step's",
             "counts it read there (dcnt, ecnt), and that band's lock point with the loop gain's parts: the",
             "pump gain Icp, Kvco / f (f = N x 50 MHz), the trim code that pll_ctrl's rule",
             "(logic/pll_ctrl_trim.sv) chose in the cold start and the filter's R at that code. Every lock",
             "point of every band, at every reading of the gain step the windows' phase allows (in hold band",
             "and, at the search's band, in search), is in the run's lockpoints.csv; the extremes below are",
             "over all of them.", ""]
    for corner, what in corners():
        folder = spec / "model" / corner
        if not folder.is_dir():
            raise SystemExit(f"{folder} is missing: the run has no model bench at corner {corner}")
        rows, cold, fig, sources, r_kohm, lpf = corner_figures(folder)
        lines += [f"## {corner} ({what})", "",
                  "| N | band | dcnt, ecnt | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) "
                  "| trim | R (kohm) | crossover (MHz) | phase margin (deg) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for n in range(16, 23):
            band, trim, dc, ec = cold[n]
            if trim not in lpf:
                raise SystemExit(f"{corner}: N = {n}: no filter lines for the cold start's code {trim}")
            lines.append(f"| {n} | {band} | {dc}, {ec} | " + parts(at_code(rows, band, n, trim, lpf), r_kohm)
                         + " |")
        bw = [float(r["bw_hz"]) / 1e6 for r in rows]
        pm = [float(r["pm_deg"]) for r in rows]
        kv = [float(r["kvco_hz_per_v"]) / 1e6 for r in rows]
        ic = [float(r["icp_a"]) * 1e6 for r in rows]
        worst_n = int(fig("jitter_worst_n"))
        low = min(rows, key=lambda r: float(r["bw_hz"]))
        high = max(rows, key=lambda r: float(r["bw_hz"]))
        lines += ["", "The loop gain's parts at the lowest- and highest-crossover lock points of every band:", "",
                  "| lock point | N | band | VCTRL at lock (V) | Kvco (MHz/V) | Kvco / f (%/V) | pump gain (uA) "
                  "| trim | R (kohm) | crossover (MHz) | phase margin (deg) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|",
                  f"| lowest crossover | {low['n']} | {low['band']} | " + parts(low, r_kohm) + " |",
                  f"| highest crossover | {high['n']} | {high['band']} | " + parts(high, r_kohm) + " |"]
        lines += ["",
                  f"Over all {len({(r['band'], r['n']) for r in rows})} lock points ({len(rows)} readings): crossover {min(bw):.2f}..{max(bw):.2f} MHz, phase "
                  f"margin {min(pm):.1f}..{max(pm):.1f} deg, Kvco {min(kv):.0f}..{max(kv):.0f} MHz/V, "
                  f"pump gain {min(ic):.1f}..{max(ic):.1f} uA.",
                  f"Lock time (cold start, worst N = {fig('lock_worst_n'):.0f}): {fig('lock_time_us'):.2f} us = "
                  f"bias wait {fig('bias_wait_us'):.2f} + search {fig('search_us'):.2f} + settling "
                  f"{fig('settle_us'):.2f} us.",
                  f"Jitter (estimate, worst N = {worst_n}): {fig('jitter_ps'):.2f} ps rms; largest sources: "
                  + ", ".join(f"{name} {float(ps):.2f} ps" for _, name, ps in sources[:5]) + ".", ""]
    out.write_text("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
