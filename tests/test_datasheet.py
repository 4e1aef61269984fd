"""Tests of scripts/datasheet.py's figure handling: the worst pick (in both orders), the margin and
its sign, the run folders' parsers on garbled input, device areas with a known answer, the
tables at the five corners of the limits (tests/cases/five_corners: a typed run folder, each kind
of figure's hardest corner a different one), and the two drawn blocks' own runs
(tests/cases/drawn_runs: typed runs of pll_pfdcp and pll_vco): their rows, their layouts' areas in
the area table, a missing run, report or area refused, and the extraction factor's text.

Run from the project root:  python3 -m pytest -q tests/test_datasheet.py
"""

import os
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import datasheet as ds  # noqa: E402


def test_worst_picks_the_least_margin_in_both_orders():
    assert ds.worst([3.0, 7.0], hi=10) == 7.0
    assert ds.worst([7.0, 3.0], hi=10) == 7.0
    assert ds.worst([3.0, 7.0], lo=1) == 3.0
    assert ds.worst([7.0, 3.0], lo=1) == 3.0
    # two-sided: the value nearer either bound (duty 45..55: 54 is nearer than 47)
    assert ds.worst([47.0, 54.0], 45, 55) == 54.0
    assert ds.worst([54.0, 47.0], 45, 55) == 54.0
    assert ds.worst([46.0, 54.5], 45, 55) == 54.5
    # outside the bounds: the farthest out (bandwidth 1..4 MHz: 4.47 is 0.47 out, 0.9 only 0.1)
    assert ds.worst([2.0, 4.47, 0.9], 1, 4) == 4.47
    assert ds.worst([0.9, 4.47, 2.0], 1, 4) == 4.47
    assert ds.worst([0.5, 4.2], 1, 4) == 0.5
    assert ds.worst([4.2, 0.5], 1, 4) == 0.5


def test_margin_sign_and_text():
    assert ds.margin(129.5, hi=150) == pytest.approx(20.5)
    assert ds.margin(160.5, hi=150) == pytest.approx(-10.5)
    assert ds.margin(52.3, lo=45) == pytest.approx(7.3)
    assert ds.margin(49.5, 45, 55) == pytest.approx(4.5)
    assert ds.margin_text(129.5, hi=150, unit="ps") == "+20.5 ps (+13.7 %)"
    assert ds.margin_text(0.9, 1, 4, "MHz") == "-0.1 MHz (-10.0 %)"
    assert ds.margin_text(0.0, hi=0) == "+0"                 # a bound of zero: no percentage
    assert ds.margin_text(82.5, lo=10, unit="%") == "+72.5 %"  # a row in %: no share of the bound
    assert ds.margin_text(11, lo=6) == "+5"                    # a count: none either
    with pytest.raises(ValueError):
        ds.margin(1.0)
    with pytest.raises(ValueError):
        ds.worst([], hi=1)
    with pytest.raises(ValueError):
        ds.worst([float("nan")], hi=1)


def test_split_where():
    three = ("tt", "ss", "ff")
    assert ds.split_where("ss temp=-40 vc=1.5", three) == ("ss", "temp=-40 vc=1.5", None)
    assert ds.split_where("tt vc=1.5 sample 5", three) == ("tt", "vc=1.5", 5)
    assert ds.split_where("ff", three) == ("ff", "", None)
    for bad in ("", "xx vc=1", "tt sample", "tt sample x"):
        with pytest.raises(ValueError):
            ds.split_where(bad, three)


def test_read_values_and_figures(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nspe,tt vc=0.3,11.9,ps,schematic\n")
    assert ds.read_values(good) == [("spe", "tt vc=0.3", 11.9)]
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nspe,tt vc=0.3,eleven,ps,schematic\n")
    with pytest.raises(ValueError):
        ds.read_values(bad)
    with pytest.raises(FileNotFoundError):
        ds.read_values(tmp_path / "none.csv")
    log = tmp_path / "command.log"
    log.write_text("bw_mhz = 1.5\nbw_mhz = 2.5\nnoise line\npower_mw = 1.42\n")
    f = ds.figures(log)
    assert f["bw_mhz"] == [1.5, 2.5] and f["power_mw"] == [1.42]
    assert ds.one(f, "power_mw", "t") == 1.42
    with pytest.raises(ValueError):
        ds.one(f, "bw_mhz", "t")                          # printed twice
    with pytest.raises(KeyError):
        ds.one(f, "duty_pct", "t")
    log.write_text("power_mw = nan-ish\n")
    with pytest.raises(ValueError):
        ds.figures(log)


def test_device_area_known():
    mim, res, mos = ds.device_area(HERE / "cases" / "datasheet_cell.spice")
    assert mim == pytest.approx(100.0)                     # 10 x 5 x 2
    assert res == pytest.approx(20.0)
    assert mos == pytest.approx(0.42 * 0.15 + 1 * 0.5 * 3)


def test_fill_refuses_holes():
    assert ds.fill("a {{X}} b", {"X": "1"}) == "a 1 b"
    with pytest.raises(ValueError):
        ds.fill("a {{X}} {{Y}}", {"X": "1"})
    with pytest.raises(ValueError):
        ds.fill("a {{X}}", {"X": "1", "Z": "2"})


# ------------------------------------------------------------------ five corners (tests/cases/five_corners)

import shutil  # noqa: E402
import tomllib  # noqa: E402

sys.path.insert(0, str(HERE))
import five_corners  # noqa: E402  (tests/five_corners.py)

FIVE = HERE / "cases" / "five_corners"
TYPED_RUN = five_corners.typed_run()    # the case laid out as a run folder (tests/five_corners.py)
NAMES = ["tt", "ss_rc_low", "ff_rc_high", "ss_cold", "ff_hot"]


def five_limits():
    return tomllib.loads((FIVE / "limits.toml").read_text())


def test_corner_list_is_the_limits_order():
    assert ds.corner_list(five_limits()) == NAMES
    locked = tomllib.loads((HERE.parent / "signoff" / "metxpll.limits.toml").read_text())
    assert ds.corner_list(locked) == NAMES                 # the sign-off's five corners
    with pytest.raises(ValueError):
        ds.corner_list({})
    with pytest.raises(ValueError):
        ds.corner_list({"corner": [{"name": "tt"}, {"name": "tt"}]})
    text = ds.corner_text(five_limits())
    assert "ss_cold (ss devices, high resistance and capacitance, 1.71 V, -40 C)" in text
    assert "ff_hot (ff devices, low resistance and capacitance, 1.89 V, 85 C)" in text
    assert text.index("ss_cold") < text.index("ff_hot")


def test_split_where_five_corners():
    assert ds.split_where("ss_cold vc=0.3", NAMES) == ("ss_cold", "vc=0.3", None)
    assert ds.split_where("ff_hot temp=85 vc=1.5 sample 3", NAMES) == ("ff_hot", "temp=85 vc=1.5", 3)
    with pytest.raises(ValueError):
        ds.split_where("ss_cold vc=0.3", ["tt", "ss", "ff"])  # a corner the limits do not name
    with pytest.raises(ValueError):
        ds.split_where("nokit vc=0.3", NAMES)


def test_row_table_has_every_corner_and_the_hardest():
    limits = five_limits()
    run = ds.Run(TYPED_RUN, ds.corner_list(limits))
    lines = ds.row_table(run, limits, {}).splitlines()
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    assert head[2:7] == NAMES and "Hardest" in head
    rows = {l.split("**")[1]: [c.strip() for c in l.strip("|").split("|")] for l in lines[2:]}
    hard = head.index("Hardest")
    # lock time: worst at ss_cold (16.75 us)
    assert rows["lock_time"][2:7] == ["11.47", "11.65", "13.97", "16.75", "12.9"]
    assert rows["lock_time"][hard] == "ss_cold"
    assert rows["lock_time"][hard - 1] == "+3.25 us (+16.2 %)"
    # bandwidth, two-sided: tt's 4.5 MHz is 0.5 out, further than ss_cold's 0.83 (0.17 out)
    assert rows["loop_bandwidth"][2:7] == ["4.5", "0.92", "4.4", "0.83", "4.2"]
    assert rows["loop_bandwidth"][hard] == "tt"
    # power judged at tt only: the other corners' figures shown, not judged
    assert rows["power"][2] == "1.42" and rows["power"][5] == "1.72 (not judged)"
    assert rows["power"][hard] == "tt"


def test_row_table_refuses_a_missing_corner(tmp_path):
    run_dir = tmp_path / "run"
    shutil.copytree(TYPED_RUN, run_dir)
    csv_path = run_dir / "spec" / "values.csv"
    kept = [l for l in csv_path.read_text().splitlines() if not l.startswith("lock_time,ff_hot")]
    csv_path.write_text("\n".join(kept) + "\n")
    limits = five_limits()
    with pytest.raises(ValueError, match="ff_hot"):
        ds.row_table(ds.Run(run_dir, NAMES), limits, {})
    # a value at a corner the limits do not name is refused too
    csv_path.write_text(csv_path.read_text() + "lock_time,ss_t-40,16.0,us,schematic\n")
    with pytest.raises(ValueError):
        ds.row_table(ds.Run(run_dir, NAMES), limits, {})


def test_hardest_of_in_both_orders():
    assert ds.hardest_of([(11.5, "tt"), (16.75, "ss_cold")], hi=20) == (16.75, "ss_cold")
    assert ds.hardest_of([(16.75, "ss_cold"), (11.5, "tt")], hi=20) == (16.75, "ss_cold")
    assert ds.hardest_of([(0.83, "ss_cold"), (4.5, "tt")], 1, 4) == (4.5, "tt")
    assert ds.hardest_of([(4.5, "tt"), (0.83, "ss_cold")], 1, 4) == (4.5, "tt")
    assert ds.hardest_of([(1.0, "ss"), (1.0, "ff_hot")], hi=9) == (1.0, "ss, ff_hot")
    with pytest.raises(ValueError):
        ds.hardest_of([], hi=1)


def test_tables_by_corner_and_the_hardest_list():
    run = ds.Run(TYPED_RUN, NAMES)
    lock = ds.lock_table(run).splitlines()
    assert lock[0] == "| Figure | tt | ss_rc_low | ff_rc_high | ss_cold | ff_hot |"
    assert lock[2].endswith("| 11.47 | 11.65 | 13.97 | 16.75 | 12.9 |")
    loop = ds.loop_table(run).splitlines()
    assert loop[0] == lock[0] and "| 8 | 8 | 8 | 8 | 8 |" in loop[2]
    # the trim codes of the lock points (2 at band 4, 6 at band 3, 4 elsewhere) and the filter there;
    # the zero: 1 / (2 pi 14 kohm 15 pF) = 0.758 MHz, 1 / (2 pi 27 kohm 7.78 pF) = 0.758 MHz
    rows = {l.split(" | ")[0].lstrip("| "): l for l in loop}
    assert rows["trim codes at the lock points (pll_ctrl's rule)"].endswith("| 2, 4, 6 |")
    assert "| 14, 27, 36 |" in rows["filter R (kohm) at those codes"]
    assert "| 0.3, 0.3, 0.29 |" in rows["filter C2 (pF) at those codes"]
    assert "| 0.758, 0.758, 0.758 |" in rows["filter zero 1 / (2 pi R C1) (MHz) at those codes"]
    hard = ds.hardest_list(run).splitlines()
    assert hard[0].startswith("- cold start to lock: ss_cold, at N = 21 (16.75 us; 7.2 us")
    assert "loop crossover, lowest: ss_cold (0.83 MHz)" in hard[1]
    assert "loop crossover, highest: tt (4.5 MHz)" in hard[2]
    assert "phase margin, least: tt (52.2 deg)" in hard[3]
    assert "largest: ss_cold (11.57 ps)" in hard[4]
    # Kvco / f: 100 MHz/V at 1050 MHz (ff_hot, N = 21) is the least, 9.52 %/V
    assert hard[5] == "- oscillator gain Kvco / f at a lock point, least: ff_hot (9.52 %/V)"


def test_loop_table_refuses_a_code_with_no_filter_figures(tmp_path):
    run_dir = tmp_path / "run"
    shutil.copytree(TYPED_RUN, run_dir)
    log = run_dir / "spec" / "model" / "ss_rc_low" / "command.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines() if not l.startswith("lpf_t6_c1_pf")))
    with pytest.raises(KeyError, match="lpf_t6_c1_pf"):
        ds.loop_table(ds.Run(run_dir, NAMES))


def test_tables_refuse_a_missing_corner_folder(tmp_path):
    run_dir = tmp_path / "run"
    shutil.copytree(TYPED_RUN, run_dir)
    shutil.rmtree(run_dir / "spec" / "model" / "ff_hot")
    run = ds.Run(run_dir, NAMES)
    for table in (ds.lock_table, ds.loop_table, ds.hardest_list):
        with pytest.raises((FileNotFoundError, ValueError)):
            table(run)


def test_row_table_a_row_with_no_bench_stands_only_when_pending():
    limits = five_limits()
    limits["spec"] = list(limits["spec"]) + [{"name": "frac_spur", "figure": "frac.spur_dbc",
                                              "max": -40, "unit": "dBc"}]
    run = ds.Run(TYPED_RUN, ds.corner_list(limits))
    with pytest.raises(ValueError, match="frac_spur"):
        ds.row_table(run, limits, {})
    lines = ds.row_table(run, limits, {"metxpll:spec:frac_spur": "not built yet"}).splitlines()
    row = [l for l in lines if "**frac_spur**" in l]
    assert len(row) == 1 and "not built (signoff/pending: not built yet)" in row[0]


def test_row_table_a_built_bench_without_the_rows_figure_stands_only_when_pending():
    limits = five_limits()
    limits["spec"] = list(limits["spec"]) + [{"name": "frac_jitter", "figure": "model.frac_jitter_ps",
                                              "max": 15, "unit": "ps"}]
    run = ds.Run(TYPED_RUN, ds.corner_list(limits))
    with pytest.raises(ValueError, match="no values of row frac_jitter and no pending row"):
        ds.row_table(run, limits, {})
    lines = ds.row_table(run, limits, {"metxpll:spec:frac_jitter": "mode not built"}).splitlines()
    row = [l for l in lines if "**frac_jitter**" in l]
    assert len(row) == 1 and "not built (signoff/pending: mode not built)" in row[0]
    # a measured row of the same bench is still read and judged
    assert any("**loop_bandwidth**" in l and "not built" not in l for l in lines)


def test_own_rows_are_the_configurations_and_refuse_a_locked_name_or_none():
    limits = {"corner": [{"name": "tt"}, {"name": "ss"}],
              "spec": [{"name": "jitter", "figure": "model.jitter_ps", "max": 15}]}
    own = {"spec": [{"name": "detector_sign_span", "figure": "pfdsign.sign_span_ns", "min": 18}]}
    got = ds.own_rows(own, limits)
    assert [r["name"] for r in got["spec"]] == ["detector_sign_span"]
    assert got["corner"] == limits["corner"]
    with pytest.raises(ValueError):
        ds.own_rows({"spec": [{"name": "jitter", "figure": "x.y", "max": 1}]}, limits)
    with pytest.raises(ValueError):
        ds.own_rows({}, limits)


# ------------------------------------------------------------------ the drawn blocks (tests/cases/drawn_runs)

import json  # noqa: E402
import re  # noqa: E402

DRAWN = HERE / "cases" / "drawn_runs"      # a typed build folder: signoff/pll_pfdcp, signoff/pll_vco
DRAWN_NAMES = ["tt", "ss", "ff", "ss_cold", "ff_hot"]   # signoff/pll_vco.limits.toml's corners


def drawn_copy(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(DRAWN, build)
    return build


def test_drawn_vco_run_and_its_rows_at_five_corners():
    run, limits = ds.drawn_run(DRAWN, "pll_vco")
    assert run.corners == tuple(DRAWN_NAMES)                 # signoff/pll_vco.limits.toml's list
    assert run.drawn_area("pll_vco") == 1588.4
    lines = ds.row_table(run, limits, {}, "pll_vco").splitlines()
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    assert head[2:7] == DRAWN_NAMES
    rows = {l.split("**")[1]: [c.strip() for c in l.strip("|").split("|")] for l in lines[2:]}
    assert sorted(rows) == ["band_coverage", "band_overlap"]
    hard = head.index("Hardest")
    assert rows["band_coverage"][2:7] == ["11.2", "9.8", "14.9", "15.7", "10.1"]
    assert rows["band_coverage"][hard] == "ss" and rows["band_coverage"][hard - 1] == "+9.8 %"
    assert rows["band_overlap"][hard] == "ff_hot" and rows["band_overlap"][hard - 1] == "+42.6 %"
    for r in rows.values():
        assert r[hard + 1] == "met"
        assert r[hard + 2].startswith("extracted layout (pll_vco, capacitance only) with its loads'")


def test_drawn_vco_row_missed_is_pending_only_under_its_own_name(tmp_path):
    build = drawn_copy(tmp_path)
    csv_path = build / "signoff" / "pll_vco" / "spec" / "values.csv"
    csv_path.write_text(csv_path.read_text().replace("band_overlap,ff_hot,52.6", "band_overlap,ff_hot,8.5"))
    run, limits = ds.drawn_run(build, "pll_vco")

    def status(pending):
        row = next(l for l in ds.row_table(run, limits, pending, "pll_vco").splitlines()
                   if "**band_overlap**" in l)
        return [c.strip() for c in row.strip("|").split("|")][-2]
    assert status({}) == "MISSED"
    assert status({"metxpll:spec:band_overlap": "x"}) == "MISSED"      # the IP's key is another row
    assert status({"pll_vco:spec:band_overlap": "x"}) == "missed (signoff/pending)"


def test_drawn_run_refuses_a_missing_run_report_or_area(tmp_path):
    build = drawn_copy(tmp_path)
    vco = build / "signoff" / "pll_vco"
    report = json.loads((vco / "report.json").read_text())
    for area in ("1588.4", None, 0, float("nan"), True):
        bad = dict(report, figures={k: v for k, v in report["figures"].items()
                                    if k != "pll_vco.area_um2"})
        if area is not None:
            bad["figures"]["pll_vco.area_um2"] = area
        (vco / "report.json").write_text(json.dumps(bad))
        with pytest.raises(ValueError, match="pll_vco.area_um2"):
            ds.drawn_run(build, "pll_vco")
    (vco / "report.json").unlink()
    with pytest.raises(FileNotFoundError, match="report.json"):
        ds.drawn_run(build, "pll_vco")
    shutil.rmtree(vco)
    with pytest.raises(FileNotFoundError, match="pll_vco"):
        ds.drawn_run(build, "pll_vco")
    ds.drawn_run(build, "pll_pfdcp")                         # the other block's run still reads


def area_rows(text):
    return {l.split(" | ")[0].lstrip("| "): [c.strip() for c in l.strip("|").split("|")]
            for l in text.splitlines()[2:]}


def test_area_table_has_both_drawn_blocks_from_their_runs(tmp_path):
    runs = {n: ds.drawn_run(DRAWN, n)[0] for n in ("pll_pfdcp", "pll_vco")}
    flow = {"cell_area_um2": [2100.0]}
    rows = area_rows(ds.area_table(runs, flow))
    assert rows["pll_pfdcp (drawn)"][1] == "500"
    assert rows["pll_vco (drawn)"][1] == "1588"
    assert rows["pll_vco (drawn)"][3] == "the layout, with its guard ring (`signoff run signoff/pll_vco.toml`)"
    assert "pll_vco" not in rows                             # not counted from its schematic too
    assert rows["pll_ctrl (logic)"][1] == "2100 (standard cells)"
    # the total counts the drawn area: 100 um^2 more of layout is 100 more in all
    build = drawn_copy(tmp_path)
    report = build / "signoff" / "pll_vco" / "report.json"
    report.write_text(report.read_text().replace("1588.4", "1688.4"))
    bigger = dict(runs, pll_vco=ds.drawn_run(build, "pll_vco")[0])
    total = lambda t: float(re.sub(r"\*", "", area_rows(t)["**total**"][1]))  # noqa: E731
    assert total(ds.area_table(bigger, flow)) - total(ds.area_table(runs, flow)) == pytest.approx(100, abs=1)
    with pytest.raises(ValueError, match="pll_vco"):
        ds.area_table({"pll_pfdcp": runs["pll_pfdcp"]}, flow)
    report.write_text(report.read_text().replace('"pll_vco.area_um2": 1688.4, ', ""))
    broken = ds.Run(build / "signoff" / "pll_vco", DRAWN_NAMES)
    with pytest.raises(ValueError, match="pll_vco.area_um2"):
        ds.area_table(dict(runs, pll_vco=broken), flow)


def test_extraction_factor_is_the_body_after_the_title(tmp_path):
    md = tmp_path / "vco-extraction.md"
    md.write_text("# pll_vco: the extraction factor\n\nGenerated by scripts/vco_factor.py from two "
                  "runs.\n\n| code | tt 0.3 V |\n|---:|---:|\n| 0 | 0.951 |\n")
    body = ds.extraction_factor(md)
    assert body.startswith("Generated by scripts/vco_factor.py") and body.endswith("| 0 | 0.951 |")
    assert "# pll_vco" not in body
    with pytest.raises(FileNotFoundError):
        ds.extraction_factor(tmp_path / "none.md")
    md.write_text("Generated, no title.\n\n| code |\n|---|\n")
    with pytest.raises(ValueError, match="title"):
        ds.extraction_factor(md)
    md.write_text("# pll_vco: the extraction factor\n\nA paragraph and no table.\n")
    with pytest.raises(ValueError, match="no table"):
        ds.extraction_factor(md)


def test_template_and_faults_cover_both_drawn_blocks():
    template = ds.TEMPLATE.read_text()
    fields = set(re.findall(r"\{\{([A-Z_]+)\}\}", template))
    assert {"VERDICT_VCO", "VCO_ROWS", "VCO_FACTOR", "VERDICT_DRAWN", "DRAWN_ROW"} <= fields
    assert "pll_vco (drawn)" in template and "signoff/pll_vco.toml" in template
    faults = ds.fault_list()
    assert "**fault_layout** (`signoff/pll_pfdcp.toml`" in faults
    assert "**fault_layout_vco** (`signoff/pll_vco.toml`" in faults
