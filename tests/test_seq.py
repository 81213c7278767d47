# ------------------------------------------------------------------
# test_seq.py: the seq bench's reading of the Icarus log
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seq"
sys.path.insert(0, str(ROOT / "benches"))
import seq  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_passed_run():
    assert seq.parse(read("passed.log")) == {"failures": 0, "reset_unknowns": 0, "checks": 327034}


def test_failed_run_keeps_its_counts():
    figures = seq.parse(read("failed.log"))
    assert figures["failures"] == 412
    assert figures["reset_unknowns"] == 2


def test_run_cut_short_fails():
    with pytest.raises(seq.BenchError, match="did not finish"):
        seq.parse(read("cut_short.log"))


def test_garbled_count_fails():
    with pytest.raises(seq.BenchError, match="not a count"):
        seq.parse(read("garbled.log"))


def test_missing_figure_fails():
    text = read("passed.log").replace("reset_unknowns = 0\n", "")
    with pytest.raises(seq.BenchError, match="reset_unknowns"):
        seq.parse(text)


def test_repeated_figure_fails():
    text = read("passed.log").replace("failures = 0\n", "failures = 0\nfailures = 3\n")
    with pytest.raises(seq.BenchError, match="failures"):
        seq.parse(text)


def test_no_checks_fails():
    text = read("passed.log").replace("checks = 327034", "checks = 0")
    with pytest.raises(seq.BenchError, match="compared nothing"):
        seq.parse(text)
