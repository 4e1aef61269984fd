"""lpfleak bench (a design sweep, no row): the leak of pll_lpf's switched-out units when their
inner nodes sit below ground.

A unit that the loop-gain trim switches out at the release keeps the preset's charge on its C1k,
so in lock its inner node NZk (between C1k and its resistor, whose off switch Sk ties it to VSS)
sits at Vlock - Vpre: below ground whenever the lock voltage lies under the preset, and deeper
while VCTRL undershoots during a pull-in. There the off nfet Sk, gate and source at 0 V, has its
drain below its gate: it conducts as a transistor whose source is the drain (subthreshold), and
its drain junction is forward-biased. That current flows from VSS into NZk and raises it, and
through C1k it raises VCTRL: a current into VCTRL that the pump must take away in lock (a shift of
the locked phase of I x T_ref / Icp) and that pushes VCTRL up during an undershoot.

The run, at one corner: one transient of OFFSETS's length copies of pll_lpf at trim code 6 (units
1 and 2 out, unit 0 and the base in: the code the rule loads at tt, ss and ss_cold; units 1 and 2
carry 10.7 of the 11.9 pF that any code switches out), each with VCTRL held at VC by a bench
source through a 0 V ammeter and PRE low (VPRE at VC + 0.3 V, off), the off units' inner nodes
NZ1 and NZ2 started (.ic, uic) at -d for its offset d, the others at 0 V. The leak is the mean
current that the held source takes out of VCTRL over WINDOW (before the nodes have moved by more than a few mV at the largest
leaks: each copy's own ammeter). The copies share no node but VSS, so each is its own case.

Prints, for each offset d in mV: leak_na_dNNN (nA: the current the off units push into VCTRL,
which the held source takes out; positive below ground), and cpu_s.
Writes lpfleak.csv (corner, offset_v, leak_a) in $SIGNOFF_DIR. `make lpf-leak` runs it at the five
corners of the sign-off.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pllmeas  # noqa: E402
import spicerun  # noqa: E402

OFFSETS = tuple(round(0.05 * k, 2) for k in range(0, 11))   # 0 to 0.5 V below ground
VC = 0.6                  # VCTRL held here (the lock voltages at tt, ss and ss_cold lie near it)
TRIM = 6                  # units 1 and 2 out
WINDOW = (50e-9, 200e-9)  # the leak's mean is taken over this window of the transient


def deck(env, offsets=OFFSETS):
    vdd = env["vdd"]
    lines, ics, saves = [], [], []
    for k, d in enumerate(offsets):
        lines += [f"VVC{k} vcs{k} 0 {VC}", f"VAM{k} vcs{k} vc{k} 0",
                  f"Xlpf{k} vc{k} pre vpre tn2 tn1 tn0 0 pll_lpf"]
        ics += [f"v(vc{k})={VC}", f"v(xlpf{k}.nz1)={-d:.3f}", f"v(xlpf{k}.nz2)={-d:.3f}",
                f"v(xlpf{k}.nz)=0", f"v(xlpf{k}.nz0)=0"]
        saves.append(f"i(vam{k})")
    return f"""lpfleak: pll_lpf's off units with their inner nodes below ground
{spicerun.includes(env)}
VPRE pre 0 0
VVP vpre 0 {VC + 0.3}
* trim code {TRIM}: TN2 and TN1 low (units 2 and 1 out), TN0 high
VTN2 tn2 0 0
VTN1 tn1 0 0
VTN0 tn0 0 {vdd}
{chr(10).join(lines)}
.ic {' '.join(ics)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save {' '.join(saves)}
tran 1n {WINDOW[1]:.6e} 0 1n uic
wrdata lpfleak.txt {' '.join(saves)}
quit
.endc
.end
"""


def leaks(wave, offsets=OFFSETS):
    """{offset: mean current that the off units push into VCTRL over WINDOW} (A) from the run's
    ammeter currents: each ammeter reads positive for a current from its source into VCTRL, so
    the current the filter pushes into the held VCTRL (and the source takes away) is its negative. ValueError on a missing vector or a window the record does not cover."""
    t = wave["time"]
    if t[0] > WINDOW[0] or t[-1] < WINDOW[1] * (1 - 1e-9):
        raise ValueError("lpfleak: the record does not cover the window")
    out = {}
    for k, d in enumerate(offsets):
        i = wave[f"i(vam{k})"]
        out[d] = -pllmeas.integrate(t, i, *WINDOW) / (WINDOW[1] - WINDOW[0])
    return out


def main():
    env = spicerun.environment()
    t_cpu = spicerun.cpu_seconds()
    spicerun.run(env, "lpfleak", deck(env))
    names = [f"i(vam{k})" for k in range(len(OFFSETS))]
    wave = pllmeas.read_wrdata(env["dir"] / "lpfleak.txt", names)
    out = leaks(wave)
    with open(env["dir"] / "lpfleak.csv", "w") as fh:
        fh.write("corner,offset_v,leak_a\n")
        for d, i in out.items():
            fh.write(f"{env['corner']},{-d:.3f},{i:.6e}\n")
            print(f"leak_na_d{round(d * 1000):03d} = {i * 1e9:.3f}")
    print(f"cpu_s = {spicerun.cpu_seconds() - t_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, ValueError) as error:
        print(f"lpfleak: {error}", file=sys.stderr)
        sys.exit(1)
