# ----------------------------------------------------------------------------------------------
# test_records.py: model records' analysis on synthetic waveforms
# ----------------------------------------------------------------------------------------------
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import records  # noqa: E402

F0 = 400e6


def _grid(cycles, n=4000, jitter=True):
    """A non-uniform time grid over whole cycles, as a simulator's steps are."""
    t = np.linspace(0.0, cycles / F0, n)
    if jitter:
        rng = np.random.default_rng(1)
        t[1:-1] += rng.uniform(-0.2, 0.2, n - 2) * (t[1] - t[0])
    return t


def test_fourier_gives_known_harmonics():
    t = _grid(10)
    y = 0.3 + 1.0 * np.cos(2 * math.pi * F0 * t) + 0.01 * np.sin(2 * 2 * math.pi * F0 * t)
    c = records.fourier(t, y, F0, 3)
    assert abs(c[0] - 0.3) < 1e-4
    assert abs(abs(c[1]) - 1.0) < 1e-4
    assert abs(20 * math.log10(abs(c[2]) / abs(c[1])) - (-40.0)) < 0.05
    assert abs(c[3]) < 1e-4


def test_spectrum_of_a_run_folder(tmp_path):
    t = _grid(8, jitter=False)
    out = 0.5 * np.cos(2 * math.pi * F0 * t) + 0.005 * np.cos(3 * 2 * math.pi * F0 * t)
    cols = {"time": t, "out": out}
    names = ["time", "d", "g", "out", "i_vdd", "i_vddg", "i_vddl", "v_vdd", "v_vddg", "v_vddl", "bp"]
    data = np.column_stack([cols.get(k, np.zeros_like(t)) for k in names])
    np.savetxt(tmp_path / "pa_wave.txt", data, header=" ".join(names), comments="")
    (tmp_path / "pa_scalars.txt").write_text(f"vth_v 0.8\nf0_hz {F0}\nrload_ohm 50\nt_start_s {2 / F0}\n"
                                             f"t_stop_s {6 / F0}\n")
    s = records.spectrum(tmp_path)
    assert s["cycles"] == 4
    assert abs(s["fund_dbm"] - 10 * math.log10(0.25 / 2 / 50 / 1e-3)) < 0.01
    assert abs(s["dbc"]["3"] - (-40.0)) < 0.1
    assert s["dbc"]["2"] < -80


def test_window_must_be_whole_periods():
    with pytest.raises(records.RecordError, match="whole number"):
        records.whole_window({"f0_hz": F0, "t_start_s": 0.0, "t_stop_s": 2.5 / F0})


def test_window_outside_the_run_fails():
    t = _grid(2)
    with pytest.raises(records.RecordError, match="outside the run"):
        records._window(t, [t], 0.0, 3 / F0)


def test_coil_loss_resistance_is_q_times_effective_reactance():
    w = 2 * math.pi * F0
    assert records.coil_rp(100e-9, 0.0, 30.0, F0) == pytest.approx(30 * w * 100e-9)
    assert records.coil_rp(100e-9, 120e-15, 30.0, F0) > records.coil_rp(100e-9, 0.0, 30.0, F0)


def test_board_coils_read_from_the_board():
    coils, cp, q = records.board_coils()
    assert set(coils) == {"lch", "ls", "lm"} and all(v > 0 for v in coils.values())
    assert cp == pytest.approx(120e-15) and q > 0


def test_channel_is_odd_in_the_drain_voltage_with_the_gate_on_both_sides():
    sw = {"kp": 0.05, "vth": 0.8, "vsm": 0.05, "theta": 0.1, "ecl": 2.0, "sigma": 0.0, "isd": 0.0, "nd": 1.0}
    # gate 2.5 V above the source with the drain at +0.1 V; the mirror: gate 2.5 V above the drain at -0.1 V
    fwd = records.channel(np.array([2.5]), np.array([0.1]), sw, 27.0)
    rev = records.channel(np.array([2.4]), np.array([-0.1]), sw, 27.0)
    assert fwd[0] > 0 and rev[0] == pytest.approx(-fwd[0])


def test_a_missing_corner_fails(tmp_path):
    for c in records.CORNERS[:-1]:
        (tmp_path / f"{c}.json").write_text(json.dumps({"kind": "trim"}))
    with pytest.raises(records.RecordError, match=records.CORNERS[-1]):
        records.load("trim", tmp_path)


def test_a_record_of_another_kind_fails(tmp_path):
    for c in records.CORNERS:
        (tmp_path / f"{c}.json").write_text(json.dumps({"kind": "loss"}))
    with pytest.raises(records.RecordError, match="not 'trim'"):
        records.load("trim", tmp_path)


def _trim_recs(best_model):
    """Model records at every corner whose least turn-on voltage lies at best_model."""
    codes = [{"code": i, "von_pct": 0.1 + abs(i - best_model), "pout_dbm": 1.0} for i in range(16)]
    return {c: {"code": 8, "codes": codes, "command": "model.py --record trim", "date": "d"} for c in records.CORNERS}


@pytest.mark.parametrize("best_pa", [7, 9])
def test_trim_table_marks_the_transistors_best_code(best_pa):
    pa = [{"von_pct": 0.2 + abs(i - best_pa)} for i in range(16)]
    text = records.render_trim(_trim_recs(8), pa)
    row = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert row[str(best_pa)].split("|")[2].strip() == "0.20*"
    assert row["**8**"].split("|")[3].strip() == "0.10*"
    assert f"by the transistors at tt: {best_pa}." in text


def test_trim_points_need_every_code(tmp_path):
    with pytest.raises(records.RecordError, match="code_00"):
        records.trim_points(tmp_path)
