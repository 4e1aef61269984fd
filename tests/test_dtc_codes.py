"""Tests of the reduced DTC description: a parameter file whose table holds code 0 alone
(dtc_codes 1, the loop bench's file for the integer-mode model), written and read by
benches/blocks/modelfile.py and read by the model (model/pll_params.sv, pll_dtc_model,
pll_top_model).

Known answers: a table of one code read back as written (1.2345 ns, in Python and in the model,
where pll_dtc_model's DREF rises that long after REF); the same file's code 5, or the
fractional mode (tb_frac), stops the model run; a table of another size than the reader takes, a
code outside the declared table or a garbled dtc_codes is refused. The loop bench asks
blocks.dtc.measure_dtc for one code, one reference cycle.
"""

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import blocks.dtc as dtc  # noqa: E402

SCAL = {"fref": 50e6, "vdd": 1.8, "vpre": 0.9, "vpre_lo": 0.6, "r_pre": 1e3, "tau_vpre": 5e-9,
        "vco_start": 1e-9, "div_delay": 1.7e-10, "restart_setup": 3e-11,
        "dtc_early_offset": -12e-12}
LPF = {c: (10e3 + c, 10e-12, 1e-12) for c in blocks.TRIMS}
D0 = 1.2345e-9
FULL = [D0 + k * 20e-12 for k in range(128)]          # code 5: 1.3345 ns


def write(tmp_path, delays, codes, name="p.txt"):
    path = tmp_path / name
    blocks.write_params(path, ["test"], SCAL, {5: ([0.3, 1.5], [1.1e9, 1.6e9])},
                        {0.9: ([-1e-9, 1e-9], [-1e-15, 1e-15])}, LPF, dtc_delay=delays,
                        dtc_codes=codes)
    return path


def test_one_code_round_trip(tmp_path):
    text = write(tmp_path, [D0], blocks.INTEGER_DTC_CODES).read_text()
    lines = text.splitlines()
    assert "dtc_codes 1" in lines and "dtc_delay 0 1.2345e-09" in lines
    assert sum(ln.startswith("dtc_delay ") for ln in lines) == 1
    s, _, _, _, table = blocks.read_params(text, require_dtc=True, dtc_codes=1)
    assert table.shape == (1,) and table[0] == pytest.approx(D0, rel=1e-9)
    assert s["dtc_early_offset"] == pytest.approx(-12e-12)
    # the whole table's file is as before: no dtc_codes record, 128 codes
    full = write(tmp_path, FULL, 128, "full.txt").read_text()
    assert "dtc_codes" not in full
    assert blocks.read_params(full, require_dtc=True)[4][5] == pytest.approx(1.3345e-9)


def test_one_code_misuse_is_refused(tmp_path):
    text = write(tmp_path, [D0], 1).read_text()
    with pytest.raises(ValueError, match="1 code"):
        blocks.read_params(text, require_dtc=True)         # the reader takes the whole table
    with pytest.raises(ValueError, match="128 code"):
        blocks.read_params(write(tmp_path, FULL, 128, "f.txt").read_text(), dtc_codes=1)
    for bad in (text + "dtc_delay 1 1.3e-09\n",             # a code outside the table
                text.replace("dtc_codes 1", "dtc_codes 0"),
                text.replace("dtc_codes 1", "dtc_codes 129"),
                text.replace("dtc_codes 1", "dtc_codes 1.0"),
                text.replace("dtc_codes 1", "dtc_codes"),
                text + "dtc_codes 1\n",                      # repeated
                text.replace("dtc_delay 0 ", "dtc_delay 00 x")):
        with pytest.raises(ValueError):
            blocks.read_params(bad, dtc_codes=1)
    with pytest.raises(ValueError, match="1 delays expected"):
        write(tmp_path, FULL, 1, "q.txt")                    # a table of another size
    with pytest.raises(ValueError, match="128 delays expected"):
        write(tmp_path, [D0], 128, "q.txt")
    for codes in (0, 129, True, 1.0):
        with pytest.raises(ValueError):
            write(tmp_path, [D0], codes, "q.txt")


def test_measure_delays_one_code(monkeypatch):
    seen = {}

    def waves(env, name, codes, cycles, fb, options):
        seen.update(codes=codes, cycles=cycles)
        t = np.linspace(0, 24e-9, 24001)
        up = lambda t0: np.clip((t - t0) / 100e-12, 0, 1) * (t < t0 + 10e-9) * 1.8  # noqa: E731
        return {"time": t, "ref": up(5.05e-9), "dref": up(5.05e-9 + D0)}

    monkeypatch.setattr(dtc, "run_waves", waves)
    d = dtc.measure_delays({"vdd": 1.8}, "x", 1, fb="low", codes=1)
    assert seen == {"codes": [0], "cycles": 1}
    assert len(d) == 1 and d[0] == pytest.approx(D0, abs=2e-15)
    for bad in (0, 129, True, None):
        with pytest.raises(ValueError):
            dtc.measure_delays({"vdd": 1.8}, "x", 1, codes=bad)
    # code 0 alone: the code lines are DC sources at 0 V
    assert all(ln.endswith(" 0.0") for ln in dtc.code_sources([0], 1, 1.8) if ln.startswith("VD"))


# ---------------------------------------------------------------------------------------- the model

PROBE = """`timescale 1ns / 1fs
module tb_dtc_codes;
  import pll_params::*;
  logic ref_clk = 1'b0, fb = 1'b0, dref, early;
  logic [6:0] code;
  int c;
  real t_ref;
  pll_dtc_model u (.ref_clk(ref_clk), .code(code), .en(1'b1), .fb(fb), .dref(dref), .early(early));
  always @(posedge dref) $display("DELAY %0.6e", $realtime * 1e-9 - t_ref);
  initial begin
    load_plusarg();
    if (!$value$plusargs("code=%d", c)) c = 0;
    code = 7'(c);
    #10 t_ref = $realtime * 1e-9;
    ref_clk = 1'b1;
    #10 ref_clk = 1'b0;
    #10 $display("MODEL_DONE");
    $finish;
  end
endmodule
"""


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.skip("Icarus is not on this machine")


def vvp(sim, cwd, *args):
    done = subprocess.run(["vvp", "-n", str(sim)] + [str(a) for a in args], cwd=cwd,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_model_reads_one_code_and_refuses_another(tmp_path):
    need_icarus()
    tb = tmp_path / "tb_dtc_codes.sv"
    tb.write_text(PROBE)
    sim = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "model" / "pll_params.sv"),
                    str(ROOT / "model" / "pll_dtc_model.sv"), str(tb)], check=True)
    one = write(tmp_path, [D0], 1)
    full = write(tmp_path, FULL, 128, "full.txt")
    rc, out = vvp(sim, tmp_path, f"+params={one}", "+code=0")
    assert rc == 0 and "MODEL_ERROR" not in out, out
    assert float(out.split("DELAY ")[1].split()[0]) == pytest.approx(D0, abs=1e-15)
    rc, out = vvp(sim, tmp_path, f"+params={full}", "+code=5")
    assert rc == 0 and float(out.split("DELAY ")[1].split()[0]) == pytest.approx(1.3345e-9, abs=1e-15)
    rc, out = vvp(sim, tmp_path, f"+params={one}", "+code=5")   # the fractional mode's code
    assert rc != 0 and "MODEL_ERROR" in out and "DTC code 5" in out and "DELAY" not in out, out
    for bad, why in ((one.read_text() + "dtc_delay 1 1.3e-09\n", "outside the table"),
                     (one.read_text().replace("dtc_codes 1", "dtc_codes 0"), "out of 1..128"),
                     (one.read_text().replace("dtc_codes 1\n", ""), "no dtc_delay record for code 1")):
        path = tmp_path / "bad.txt"
        path.write_text(bad)
        rc, out = vvp(sim, tmp_path, f"+params={path}", "+code=0")
        assert rc != 0 and "MODEL_ERROR" in out and why in out, out


def test_fractional_mode_refuses_one_code(tmp_path):
    need_icarus()
    env = {"dir": tmp_path}
    sim = blocks.build_model(env, "tb_frac")
    text = (ROOT / "tests" / "cases" / "model_params_tt.txt").read_text()
    rows = [ln for ln in text.splitlines()
            if not (ln.startswith("dtc_delay ") and ln.split()[1] != "0")]
    one = tmp_path / "one.txt"
    one.write_text("\n".join(rows + ["dtc_codes 1"]) + "\n")
    rc, out = vvp(sim, tmp_path, f"+params={one}", f"+out={tmp_path / 'frac.out'}", "+n=20",
                  "+f16=16384", "+cycles=200", "+soft_assert")
    assert rc != 0 and "MODEL_ERROR the fractional mode with a DTC table of 1 code" in out, out
