"""spicerun's checked run: which lines of ngspice's output void a run."""

import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import spicerun  # noqa: E402

START = "Note: Starting dynamic gmin stepping"
DYN = "Warning: Dynamic gmin stepping failed"
TRUE_START = "Note: Starting true gmin stepping"
TRUE_FAIL = "Warning: True gmin stepping failed"
TRUE_DONE = "Note: True gmin stepping completed"
SRC_START = "Note: Starting source stepping"
SRC_DONE = "Note: Source stepping completed"
SRC_FAIL = "Warning: source stepping failed"


def test_recovered_searches_lose_their_warnings_and_others_keep_them():
    text = "\n".join([
        START, DYN, TRUE_START, TRUE_DONE,                          # found by true gmin stepping
        START, DYN, TRUE_START, TRUE_FAIL, SRC_START, SRC_DONE,     # found by source stepping
        START, DYN, TRUE_START, TRUE_FAIL, SRC_START, SRC_FAIL,     # never found
        "No. of Data Rows : 3"])
    kept = spicerun.without_recovered_op(text).splitlines()
    assert kept.count(DYN) == 1 and kept.count(TRUE_FAIL) == 1      # the last search's, only
    assert kept.index(DYN) > kept.index(SRC_DONE)
    assert spicerun.FATAL.search(spicerun.without_recovered_op(text))
    # a completion before a search started does not excuse it, nor one of another search
    assert spicerun.without_recovered_op("\n".join([SRC_DONE, START, DYN])).splitlines()[-1] == DYN
    assert DYN in spicerun.without_recovered_op("\n".join([START, DYN, START, TRUE_DONE]))


def _fake_ngspice(tmp_path, monkeypatch, output):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    (tmp_path / "out.txt").write_text(output)
    tool.write_text(f"#!/bin/sh\ncat {tmp_path / 'out.txt'}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")


def test_run_passes_a_recovered_search_and_fails_the_rest(tmp_path, monkeypatch):
    env = {"dir": tmp_path}
    _fake_ngspice(tmp_path, monkeypatch, "\n".join([START, DYN, TRUE_START, TRUE_FAIL, SRC_START,
                                                   SRC_DONE, "v 1.0"]) + "\n")
    assert "v 1.0" in spicerun.run(env, "d", "* deck\n")
    output = tmp_path / "out.txt"
    output.write_text("\n".join([START, DYN, TRUE_START, TRUE_FAIL]) + "\n")
    with pytest.raises(spicerun.BenchError, match="gmin stepping failed"):
        spicerun.run(env, "d", "* deck\n")
    output.write_text("\n".join([START, DYN, TRUE_START, TRUE_DONE,
                                              "Error: singular matrix"]) + "\n")
    with pytest.raises(spicerun.BenchError, match="singular"):
        spicerun.run(env, "d", "* deck\n")
