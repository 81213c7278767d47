# ----------------------------------------------------------------------------------------------
# test_ook_measure.py: keyed-run figures on synthetic envelopes
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ook_measure as om  # noqa: E402

F0 = 400e6
A0 = 1.0

SCALARS = {
    "f0_hz": F0, "rload_ohm": 50.0, "vddl_v": 1.8, "t_car_s": 0.0,
    "t_plateau_a_s": 320e-9, "t_plateau_b_s": 400e-9,
    "t_data_fall_s": 400e-9, "t_data_rise_s": 500e-9, "t_data_fall2_s": 700e-9,
    "t_off_a_s": 1050e-9, "t_off_b_s": 1150e-9,
}


def ramp(t, a, b, y0, y1):
    return y0 + (y1 - y0) * np.clip((t - a) / (b - a), 0, 1)


def amplitude(t, residual=0.0, off=0.0):
    # up 100-300 ns, down to 0.5 by 520 ns, up again by 620 ns, down 720-920 ns
    up = ramp(t, 100e-9, 300e-9, 0, A0)
    dip = ramp(t, 420e-9, 520e-9, 0, -0.5 * A0) + ramp(t, 520e-9, 620e-9, 0, 0.5 * A0)
    down = ramp(t, 720e-9, 920e-9, 0, -(A0 - residual))
    park = np.where(t >= 1000e-9, off - residual, 0.0)
    return up + dip + down + park


def synthetic(amp_fn=amplitude, **kw):
    t = np.arange(0, 1200e-9, 25e-12)
    amp = amp_fn(t, **kw)
    wave = {
        "time": t,
        "out": amp * np.sin(2 * np.pi * F0 * t + 0.3),
        "d": 3.0 * amp * np.clip(np.sin(2 * np.pi * F0 * t), 0, None),
        "vpa": np.full_like(t, 0.8),
        "vmod": np.where((t > 300e-9) & (t < 700e-9), 0.79, 0.0) + 0.002 * (t < 60e-9),
        "i_vdd": np.where(t > 1000e-9, 5e-6, 2e-3),
        "pdg": np.where((t > 50e-9) & (t < 1000e-9), 0.0, 1.8),
    }
    return wave, dict(SCALARS)


def test_ramp_times_and_plateau():
    figs = om.measure(*synthetic())
    assert figs["rise_ns"] == pytest.approx(160, abs=2.6)
    assert figs["fall_ns"] == pytest.approx(160, abs=2.6)
    assert figs["pout_dbm"] == pytest.approx(10 * np.log10(A0 ** 2 / 100 / 1e-3), abs=0.02)
    assert figs["vds_peak_v"] == pytest.approx(3.0, abs=0.01)
    assert figs["drop_mv"] == pytest.approx(10, abs=0.1)
    assert figs["drop_pct"] == pytest.approx(1.25, abs=0.02)
    assert figs["ivpa_off_ua"] == pytest.approx(5, abs=0.01)
    assert figs["vmod_release_mv"] == pytest.approx(2, abs=0.01)
    assert figs["reversal_dip_pct"] == pytest.approx(50, abs=1)


def test_slow_fall_is_not_taken_for_the_rise():
    def slow_fall(t):
        up = ramp(t, 100e-9, 300e-9, 0, A0)
        down = ramp(t, 700e-9, 1000e-9, 0, -A0)
        return up + down
    figs = om.measure(*synthetic(slow_fall))
    assert figs["rise_ns"] == pytest.approx(160, abs=2.6)
    assert figs["fall_ns"] == pytest.approx(240, abs=2.6)


def test_ramp_steps():
    # 16 steps of A0/16, one every 5 carrier periods, up from 100 ns and down from 720 ns
    def stairs(t):
        up = np.clip(np.floor((t - 100e-9) / 12.5e-9) + 1, 0, 16)
        down = np.clip(np.floor((t - 720e-9) / 12.5e-9) + 1, 0, 16)
        return A0 / 16 * (up - down)
    figs = om.measure(*synthetic(stairs))
    assert figs["step_ramp_pct"] == pytest.approx(100 / 16, rel=0.02)


def test_reversal_step():
    def jump(t):
        return amplitude(t) + np.where((t >= 520e-9) & (t < 720e-9), 0.3 * A0, 0.0)
    figs = om.measure(*synthetic(jump))
    smooth = om.measure(*synthetic())
    assert figs["step_reversal_pct"] == pytest.approx(30, abs=2)
    assert smooth["step_reversal_pct"] < 5


def test_park_and_off_bit():
    figs = om.measure(*synthetic(residual=0.02, off=0.001))
    assert figs["park_pct"] == pytest.approx(2, abs=0.3)
    assert figs["off_dbc"] == pytest.approx(-60, abs=0.3)
    clean = om.measure(*synthetic())
    assert clean["park_pct"] < 0.3


def test_gate_never_released_fails():
    wave, sc = synthetic()
    wave["pdg"] = np.full_like(wave["time"], 1.8)
    with pytest.raises(om.MeasureError):
        om.measure(wave, sc)


def test_times_out_of_order_fail(tmp_path):
    p = tmp_path / "ook_scalars.txt"
    sc = dict(SCALARS, t_data_rise_s=800e-9)
    p.write_text("".join(f"{k} {v}\n" for k, v in sc.items()))
    with pytest.raises(om.MeasureError):
        om.read_scalars(str(p))


def write_run(folder, columns=om.COLUMNS, scalars=SCALARS, garble=None, every=600):
    wave, _ = synthetic()
    rows = np.arange(0, wave["time"].size, every)
    lines = [" ".join(columns)]
    lines += [" ".join(f"{wave[c][i]:.6e}" for c in columns) for i in rows]
    if garble is not None:
        lines[garble] = lines[garble].replace(" ", " 0.1.2e-3 ", 1)
    (folder / "ook_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "ook_scalars.txt").write_text("".join(f"{k} {v}\n" for k, v in scalars.items()))


def test_written_run_measures(tmp_path, capsys):
    write_run(tmp_path, every=4)
    assert om.main(["ook_measure.py", str(tmp_path)], {}) == 0
    out = capsys.readouterr().out
    assert "rise_ns = 16" in out and "fall_ns = 16" in out


@pytest.mark.parametrize("damage", [
    {"garble": 40},
    {"columns": tuple(c for c in om.COLUMNS if c != "vmod")},
    {"scalars": {k: v for k, v in SCALARS.items() if k != "t_off_b_s"}},
])
def test_bad_inputs_fail(damage, tmp_path, capsys):
    write_run(tmp_path, **damage)
    assert om.main(["ook_measure.py", str(tmp_path)], {}) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "error" in err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert om.main(["ook_measure.py", str(tmp_path / "none")], {}) == 1
