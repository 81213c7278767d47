# ------------------------------------------------------------------
# test_stuck_sweep.py: the stuck-length sweep's parsing and record
# ------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stuck_sweep  # noqa: E402

LOG = """\
stuck_sweep ff_cold stuck_ns=1.25: vds_peak_v=4.107, t_peak=1.8e-08, peak_after_ns=-14.7, gate_on_ns=1.2, pulses=1
stuck_sweep ff_cold stuck_ns=1.35: vds_peak_v=5.2, t_peak=3.6e-08, peak_after_ns=3.2, gate_on_ns=1.3, pulses=2
stuck_sweep ff_cold stuck_ns=1.45: the measure ton_r found nothing, and other figures rest on it
stuck_sweep tt stuck_ns=1.25: vds_peak_v=3.1, t_peak=1.8e-08, peak_after_ns=-14.7, gate_on_ns=1.2, pulses=1
"""


def test_lengths_in_steps():
    assert stuck_sweep.lengths(1.25, 1.55, 0.1) == [1.25, 1.35, 1.45, 1.55]
    with pytest.raises(stuck_sweep.SweepError):
        stuck_sweep.lengths(1.25, 1.6, 0.1)


def test_parse_keeps_each_corner_apart():
    runs = stuck_sweep.parse_runs(LOG, "ff_cold")
    assert set(runs) == {1.25, 1.35, 1.45}
    assert runs[1.25]["vds_peak_v"] == pytest.approx(4.107)
    assert runs[1.35]["pulses"] == 2
    assert runs[1.45] is None
    assert stuck_sweep.parse_runs(LOG, "tt")[1.25]["vds_peak_v"] == pytest.approx(3.1)


def test_garbled_log_gives_no_runs():
    assert stuck_sweep.parse_runs("ngspice: fatal error\n", "ff_cold") == {}
    text = "stuck_sweep ff_cold stuck_ns=1.25: vds_peak_v=4.1, pulses=1\n"
    assert stuck_sweep.parse_runs(text, "ff_cold") == {1.25: None}


def test_worst_and_trip():
    runs = stuck_sweep.parse_runs(LOG, "ff_cold")
    assert stuck_sweep.worst(runs) == (pytest.approx(5.2), 1.35)
    assert stuck_sweep.trip_ns(runs) is None
    del runs[1.45]
    assert stuck_sweep.trip_ns(runs) == pytest.approx(1.3)


def test_record_counts_failures_and_overs():
    steps = [1.25, 1.35, 1.45]
    runs = stuck_sweep.parse_runs(LOG, "ff_cold")
    text = stuck_sweep.render({"ff_cold": runs}, steps, ["signoff sim ..."], "")
    row = next(line for line in text.splitlines() if line.startswith("| ff_cold |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[2:] == ["failed", "5.200", "1.35", "1", "1", "1"]
    assert "| 1.45 | failed |" in text
