# ------------------------------------------------------------------
# test_seq_power.py: the seq_power bench's reading of its run
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import seq_power  # noqa: E402
from runs import RunError  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "seq_power" / "tt_passed.log").read_text()


def test_passed_run():
    values = seq_power.figures(LOG, 1.8)
    assert values["p_on_mw"] == pytest.approx(5.87310e-03)
    assert values["p_ramp_mw"] == pytest.approx(3.21040e-02)
    assert values["p_pd_mw"] == pytest.approx(8.02080e-03)


def test_second_block_of_failed_measures_is_ignored():
    assert "failed" in LOG
    assert seq_power.figures(LOG, 1.8)["p_on_mw"] > 0


def test_sequence_not_reached_fails():
    text = LOG.replace("on_seg15_v          =  1.799904e+00", "on_seg15_v          =  2.1e-06", 1)
    with pytest.raises(RunError, match="on_seg15_v"):
        seq_power.figures(text, 1.8)


def test_output_half_way_fails():
    text = LOG.replace("key_bleed_v         =  2.843295e-05", "key_bleed_v         =  9.0e-01", 1)
    with pytest.raises(RunError, match="key_bleed_v"):
        seq_power.figures(text, 1.8)


def test_missing_measure_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("p_ramp_mw"))
    with pytest.raises(RunError, match="p_ramp_mw"):
        seq_power.figures(text, 1.8)


def test_failed_measure_fails():
    text = LOG.replace("p_on_mw             =  5.87310e-03", "p_on_mw             =   failed", 1)
    with pytest.raises(RunError, match="p_on_mw"):
        seq_power.figures(text, 1.8)


def test_power_delivered_back_fails():
    text = LOG.replace("p_on_mw             =  5.87310e-03", "p_on_mw             =  -5.87310e-03", 1)
    with pytest.raises(RunError, match="no power drawn"):
        seq_power.figures(text, 1.8)
