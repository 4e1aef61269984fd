"""Tests of the extraction factor table (scripts/vco_factor.py) on synthetic tuning.csv files."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import vco_factor  # noqa: E402

CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")


def sch_f(ci, code, vc):
    """Schematic frequency in Hz: (1000 + 100 ci + 10 code + 300 [vc = 1.5]) MHz."""
    return (1000 + 100 * ci + 10 * code + (300 if vc == 1.5 else 0)) * 1e6


def factor(ci, code, vc):
    """0.7 + 0.01 ci; tt 0.3 V least at code 3 and most at 28, tt 1.5 V least at 29, most at 2."""
    if ci == 0 and vc == 0.3 and code in (3, 28):
        return {3: 0.6, 28: 0.9}[code]
    if ci == 0 and vc == 1.5 and code in (29, 2):
        return {29: 0.55, 2: 0.95}[code]
    return 0.7 + 0.01 * ci + 0.001 * (code % 5)


def rows(f):
    return [(code, vc, f(code, vc)) for code in range(32) for vc in (0.3, 1.5)]


def write(path, points):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("code,vc,f_hz\n" + "".join(f"{c},{v},{f:.6e}\n" for c, v, f in points))


def make_runs(tmp, sch_layout="spec", ext_layout="flat"):
    """Write both runs; 'spec' is DIR/spec/ring/C, 'flat' DIR/C. Returns the two folders."""
    dirs = []
    for name, layout, scale in (("sch", sch_layout, False), ("ext", ext_layout, True)):
        run = tmp / name
        for ci, corner in enumerate(CORNERS):
            folder = run / "spec" / "ring" / corner if layout == "spec" else run / corner
            write(folder / "tuning.csv", rows(
                lambda c, v: sch_f(ci, c, v) * (factor(ci, c, v) if scale else 1.0)))
        dirs.append(run)
    return dirs


def run_script(tmp, sch, ext, spice=False):
    out = tmp / "out.md"
    args = [str(sch), str(ext), str(out), "--run", "RUN TEXT"]
    vco_factor.main(args + (["--spice"] if spice else []))
    return out.read_text()


def tables(text):
    """The markdown's two tables as {first cell: [other cells]} each."""
    found, cur = [], None
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            if cur is None:
                cur = {"header": cells}
                found.append(cur)
            elif not cells[0].startswith("---"):
                cur[cells[0]] = cells[1:]
        else:
            cur = None
    return found


def test_known_cell_and_text(tmp_path):
    text = run_script(tmp_path, *make_runs(tmp_path))
    assert text.startswith("# pll_vco: the extraction factor\n")
    assert "RUN TEXT" in text
    first, second = tables(text)
    assert first["header"][1:] == [f"{c} {v} V" for c in CORNERS for v in ("0.3", "1.5")]
    assert len([k for k in first if k.isdigit()]) == 32
    # ss (ci 1) at 1.5 V, code 7: 0.7 + 0.01 + 0.002
    assert first["7"][3] == "0.712"
    # ff_hot (ci 4) at 0.3 V, code 14: 0.7 + 0.04 + 0.004
    assert first["14"][8] == "0.744"


def test_least_and_most_both_orders(tmp_path):
    first, _ = tables(run_script(tmp_path, *make_runs(tmp_path)))
    assert first["least"][0] == "0.600" and first["most"][0] == "0.900"   # tt 0.3 V: code 3, 28
    assert first["least"][1] == "0.550" and first["most"][1] == "0.950"   # tt 1.5 V: code 29, 2
    assert first["least"][2] == "0.710" and first["most"][2] == "0.714"   # ss 0.3 V


def test_mhz_table(tmp_path):
    _, second = tables(run_script(tmp_path, *make_runs(tmp_path)))
    assert list(second)[1:] == list(CORNERS)
    # tt: f(0, 1.5 V) 1300 MHz, factor 0.7; f(31, 0.3 V) 1310 MHz, factor 0.701
    assert second["tt"] == ["1300.0", "910.0", "0.700", "1310.0", "918.3", "0.701"]
    # ff (ci 2): f(0, 1.5 V) 1500 MHz x 0.72; f(31, 0.3 V) 1510 MHz x 0.721
    assert second["ff"] == ["1500.0", "1080.0", "0.720", "1510.0", "1088.7", "0.721"]


def test_both_layouts_and_spice(tmp_path, capsys):
    a = run_script(tmp_path / "a", *make_runs(tmp_path / "a", "spec", "flat"))
    b = run_script(tmp_path / "b", *make_runs(tmp_path / "b", "flat", "spec"), spice=True)
    assert a == b
    lines = capsys.readouterr().out.splitlines()
    assert all(line.startswith("* ") and len(line) <= 100 for line in lines)
    assert lines[1].split()[1:4] == ["code", "tt.3", "tt1.5"]
    assert lines[-2].split()[1:4] == ["least", "0.600", "0.550"]
    assert lines[-1].split()[1:4] == ["most", "0.900", "0.950"]


def test_spec_layout_first(tmp_path):
    sch, ext = make_runs(tmp_path, "spec", "spec")
    write(sch / "tt" / "tuning.csv", rows(lambda c, v: 1.0))  # flat copy, must be ignored
    first, _ = tables(run_script(tmp_path, sch, ext))
    assert first["7"][1] == "0.702"


def edit(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize("change, message", [
    ("missing", "no tuning.csv for corner ss_cold"),
    ("duplicate", "duplicate point (code 5, vc 0.3)"),
    ("garbled", "not a number"),
    ("zero", "frequency not positive"),
    ("extra", "extra point (code 32"),
    ("dropped", "1 point(s) missing, the first (code 9, vc 1.5)"),
])
def test_bad_input_fails(tmp_path, change, message):
    sch, ext = make_runs(tmp_path)
    target = ext / "ss_cold" / "tuning.csv"
    if change == "missing":
        target.unlink()
    elif change == "duplicate":
        edit(target, "6,0.3,", "5,0.3,")
    elif change == "garbled":
        edit(target, "4,1.5,", "4,1.5,1.2x3e9 ")
    elif change == "zero":
        p = sch / "spec" / "ring" / "ss_cold" / "tuning.csv"
        text = p.read_text().splitlines()
        text[3] = "1,0.3,0"
        p.write_text("\n".join(text) + "\n")
        target = p
    elif change == "extra":
        target.write_text(target.read_text() + "32,0.3,1e9\n")
    elif change == "dropped":
        lines = [ln for ln in target.read_text().splitlines() if not ln.startswith("9,1.5,")]
        target.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as err:
        run_script(tmp_path, sch, ext)
    assert err.value.code != 0
    assert message in str(err.value.code)
    if change != "missing":
        assert str(target) in str(err.value.code)
    assert not (tmp_path / "out.md").exists()
