"""Test of the sequencer's gain step, its nearest-band decision and its release through the
divider hold (logic/pll_ctrl_seq.sv) alone, in Icarus, on typed feedback counts
(tests/cases/seq_near_tb.sv).

The rule: after the binary search ends on c (count(c) over W = 32 cycles), the gain step in band
c + 1 counts W_GAIN = 128 cycles with pstep high (the ring at 8/9 in the typed counts), then
W_NEAR = 128 with pstep low, and that count at VPRE takes c + 1 iff 4 count(c) + count(c + 1) >
256. Hand-worked:
  33 (c +3.1 %) and 125 (c + 1 -2.3 %): 257, c + 1;  33 and 124: 256, a tie, c;  33 and 123: 255, c;
  35 (+9.4 %) and 118 (-7.8 %): 258, c + 1;  36 (+12.5 %) and 110 (-14.1 %): 254, c;
  code 0 by the sixth step at 33, band 1 at 125: 257, band 1;
  every band at 33: c = 31, the gain step on 31, no decision;  every band at 40 (over 32 +
  PULL_MAX): FAIL on 31, no gain step;  every band at 25.6: code 0 too slow, FAIL on 0;
  count(c + 1) = 4196 (past 12 bits): c + 1.
pstep is high for SETTLE_K + W_GAIN = 24 + 128 = 152 cycles in each gain step, and never in a
failed one. Each release: div_hold high for HOLD_CYCLES = 2 cycles, pre and div_hold falling on
one edge, the trim 0 before it and the rule's after, det_en three edges later.

Run from the project root:  python3 -m pytest -q tests/test_seq_near.py
"""

import pathlib
import re
import shutil
import subprocess

import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SEQ = ROOT / "logic" / "pll_ctrl_seq.sv"

# name: (state, band, windows as (cycles, band, pstep high throughout), hold cycles, pstep cycles)
BIN = [(32, 16, 0), (32, 8, 0), (32, 12, 0), (32, 14, 0), (32, 13, 0)]
NEAR = BIN + [(128, 13, 1), (128, 13, 0)]
UP = [(32, 16, 0), (32, 24, 0), (32, 28, 0), (32, 30, 0), (32, 31, 0)]
DOWN = [(32, 16, 0), (32, 8, 0), (32, 4, 0), (32, 2, 0), (32, 1, 0), (32, 0, 0)]
EXPECT = {
    "slower": (5, 13, NEAR, 2, 152),
    "tie": (5, 12, NEAR, 2, 152),
    "faster": (5, 12, NEAR, 2, 152),
    "wide_slow": (5, 13, NEAR, 2, 152),
    "wide_fast": (5, 12, NEAR, 2, 152),
    "code0": (5, 1, DOWN + [(128, 1, 1), (128, 1, 0)], 2, 152),
    "c31": (5, 31, UP + [(128, 31, 1), (128, 31, 0)], 2, 152),
    "too_fast": (6, 31, UP, 0, 0),
    "too_slow": (6, 0, DOWN, 0, 0),
    "wide_count": (5, 13, NEAR, 2, 152),
}


def parse(text):
    """({name: (state, band, [(cycles, band, pstep high throughout)], hold, pstep)},
    {name: {key: int}}) of the bench's output; ValueError when SEQ_DONE is missing or a line is
    garbled or repeated."""
    if not re.search(r"^SEQ_DONE\s*$", text, flags=re.M):
        raise ValueError("no SEQ_DONE line: the run did not finish")
    results, releases = {}, {}
    for line in text.splitlines():
        w = line.split()
        if not w or w[0] not in ("RESULT", "RELEASE"):
            continue
        if w[0] == "RESULT":
            if len(w) != 12 or w[2] != "state" or w[4] != "band" or w[6] != "windows" \
                    or w[8] != "hold" or w[10] != "pstep" or w[1] in results:
                raise ValueError(f"garbled or repeated line: {line!r}")
            wins = []
            for item in w[7].split(","):
                m = re.fullmatch(r"(\d+)@(\d+)(\^?)", item)
                if not m:
                    raise ValueError(f"garbled window {item!r}")
                wins.append((int(m.group(1)), int(m.group(2)), int(m.group(3) == "^")))
            results[w[1]] = (int(w[3]), int(w[5]), wins, int(w[9]), int(w[11]))
        else:
            keys = w[2::2]
            vals = w[3::2]
            if len(w) != 14 or w[1] in releases or len(keys) != len(vals):
                raise ValueError(f"garbled or repeated line: {line!r}")
            releases[w[1]] = {k: int(v) for k, v in zip(keys, vals)}
    return results, releases


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on this machine: the sequencer's test can't run")
    sim = tmp_path_factory.mktemp("seq") / "seq.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "logic" / "pll_ctrl_trim.sv"),
                           str(SEQ), str(HERE / "cases" / "seq_near_tb.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return parse(run.stdout)


def _localparam(name):
    m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", SEQ.read_text())
    assert m, f"no localparam {name} in {SEQ.name}"
    return int(m.group(1))


def test_constants_are_the_hand_worked_ones():
    assert (_localparam("W"), _localparam("W_NEAR"), _localparam("PULL_MAX")) == (32, 128, 7)
    assert (_localparam("W_GAIN"), _localparam("SETTLE_K"), _localparam("SETTLE")) == (128, 24, 4)
    assert (_localparam("HOLD_CYCLES"), _localparam("DET_DELAY")) == (2, 3)


@pytest.mark.parametrize("name", sorted(EXPECT))
def test_search_ends_where_the_rule_says(output, name):
    results, _ = output
    assert results[name] == EXPECT[name]


@pytest.mark.parametrize("name", [n for n, e in sorted(EXPECT.items()) if e[0] == 5])
def test_release_goes_through_the_hold(output, name):
    _, releases = output
    r = releases[name]
    assert r["hold_cycles"] == 2 and r["same_edge"] == 1 and r["det_delay"] == 3
    assert r["trim_before"] == 0 and r["trim_after"] == r["rule"]


def test_the_release_switches_the_trim_somewhere(output):
    # the rule's code on the typed counts is 0 in some sub-cases (code 0 is a code the rule
    # gives, with its derived constants); the trim's change at the release shows where it is not
    _, releases = output
    assert any(r["rule"] > 0 and r["trim_after"] == r["rule"] for r in releases.values())


def test_failed_calibrations_do_not_release(output):
    _, releases = output
    assert "too_fast" not in releases and "too_slow" not in releases


GOOD = ("RESULT a state 5 band 13 windows 32@16,128@13^,128@13 hold 2 pstep 152\n"
        "RELEASE a hold_cycles 2 same_edge 1 trim_before 0 trim_after 6 rule 6 det_delay 3\n"
        "SEQ_DONE\n")


def test_parse_reads_a_good_output():
    results, releases = parse(GOOD)
    assert results == {"a": (5, 13, [(32, 16, 0), (128, 13, 1), (128, 13, 0)], 2, 152)}
    assert releases["a"]["det_delay"] == 3


@pytest.mark.parametrize("bad", [
    GOOD.replace("SEQ_DONE\n", ""),                     # did not finish
    GOOD.replace("32@16", "32-16"),                     # garbled window
    GOOD.replace("128@13^,", "128@13*,"),               # garbled pstep mark
    GOOD.replace(" pstep 152", ""),                     # pstep field missing
    GOOD.replace(" hold 2", ""),                        # field missing
    GOOD + GOOD.splitlines()[0] + "\n",                 # repeated
    GOOD.replace(" det_delay 3", ""),                   # release line short
])
def test_parse_rejects(bad):
    with pytest.raises(ValueError):
        parse(bad)
