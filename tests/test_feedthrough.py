# ------------------------------------------------------------------
# test_feedthrough.py: the feedthrough phasor and its record
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import feedthrough  # noqa: E402
from runs import RunError  # noqa: E402

F0 = 400e6


def write_run(folder, amplitude, phase_deg, t_stop=60e-9):
    folder.mkdir(parents=True)
    t = np.linspace(0, t_stop, 24001)
    out = amplitude * np.cos(2 * np.pi * F0 * t + np.radians(phase_deg)) + 0.3 * np.cos(4 * np.pi * F0 * t)
    cols = {"d": 0 * t, "g": 0 * t, "out": out, "i_vdd": 0 * t, "i_vddg": 0 * t, "i_vddl": 0 * t,
            "v_vdd": 0 * t + 0.8, "v_vddg": 0 * t + 2.5, "v_vddl": 0 * t + 1.8, "bp": 0 * t}
    lines = ["time " + " ".join(cols)]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in zip(t, *cols.values())]
    (folder / "pa_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "pa_scalars.txt").write_text(
        "vth_v 0.79\nf0_hz 400e6\nrload_ohm 50\nt_start_s 50e-9\nt_stop_s 60e-9\n")


def test_phasor_known_sine(tmp_path):
    write_run(tmp_path / "a", 2.0, 30.0)
    p = feedthrough.phasor(tmp_path / "a")
    assert abs(p) == pytest.approx(2.0, rel=1e-3)
    assert np.degrees(np.angle(p)) == pytest.approx(30.0, abs=0.2)


def test_figures_share_and_angle():
    plateau = 10.0 + 0j
    feed = 0.7 * np.exp(1j * np.radians(100.0))
    low = {0.02: 1.0 + 0.2j, 0.001: feed}
    rows, feed_pct, angle = feedthrough.figures(plateau, low)
    assert [r[0] for r in rows] == [0.001, 0.02]
    assert rows[0][1] == pytest.approx(7.0)
    assert rows[0][2] == pytest.approx(100.0)
    assert feed_pct == pytest.approx(7.0)
    expected = abs(np.degrees(np.angle(feed / (plateau - feed))))
    assert angle == pytest.approx(expected)
    assert 100 < angle < 110


def test_missing_wave_fails(tmp_path):
    (tmp_path / "a").mkdir()
    with pytest.raises(RunError, match="pa_wave.txt"):
        feedthrough.phasor(tmp_path / "a")


def test_header_without_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vddg=2.5\n")
    with pytest.raises(RunError, match="vdd"):
        feedthrough.header_at(header, 0.02, tmp_path / "run")


def test_header_sets_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.8\n.param vddg=2.5\n")
    text = Path(feedthrough.header_at(header, 0.02, tmp_path / "run")).read_text()
    assert ".param vdd=0.02\n" in text and ".param vddg=2.5" in text


LOG = ("feedthrough tt: out_1mv_pct=7.088, phase_1mv_deg=-105.2, out_20mv_pct=6.85, phase_20mv_deg=-85.1, "
       "out_40mv_pct=7.485, phase_40mv_deg=-65.1, out_60mv_pct=8.839, phase_60mv_deg=-49.6, "
       "out_100mv_pct=12.706, phase_100mv_deg=-31.2, feedthrough_pct=7.088, feedthrough_angle_deg=109\n")


def test_render_reads_log():
    text = feedthrough.render(feedthrough.read_log("noise\n" + LOG), "a run")
    assert "| tt | 7.09 % at -105 deg |" in text and "109 deg |" in text


def test_render_garbled_fails():
    with pytest.raises(RunError, match="unread"):
        feedthrough.read_log(LOG.replace("6.85", "six"))
    with pytest.raises(RunError, match="no line"):
        feedthrough.read_log("nothing here\n")
    with pytest.raises(RunError, match="no figure"):
        feedthrough.render(feedthrough.read_log(LOG.replace(", feedthrough_angle_deg=109", "")), "a run")
