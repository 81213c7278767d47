# ----------------------------------------------------------------------------------------------
# test_measure.py: pa post script on synthetic waveforms
# ----------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pa_measure as measure  # noqa: E402

F0              = 400e6
T               = 1 / F0
PS              = 1e-12
VDDG, VTH       = 2.5, 0.75
NCYC            = 12                     # cycles 0-3 wake-up, 4-9 window, 10-11 power-down
T_START, T_STOP = 4 * T, 10 * T
VP              = 2.0                    # drain peak of every cycle
G_UP, G_DN      = 125 * PS, 1375 * PS    # start of gate rise and fall within a cycle
D_PEAK          = 2000 * PS              # drain peak within a cycle


def gate_times(tr, tf):
    """Within a cycle: gate's vth crossing on the rise, mid-rail, vth crossing on the fall."""
    return G_UP + tr * VTH / VDDG, G_UP + tr / 2, G_DN + tf * (1 - VTH / VDDG)


def synth(von=None, tr=400 * PS, tf=150 * PS, seed=1, bp_kick=None):
    """A Class-E-like run: trapezoid gate, piecewise-linear drain that is at von[k]
    when the gate crosses vth in cycle k and discharges to 0 V by mid-rail. The off
    plate bp rides 0.8 of the drain on 1.2 V (-0.5 V before the first cycle ends);
    bp_kick = (time, volts) adds a 40 ps spike of the plate to that level."""
    von = [0.2] * NCYC if von is None else von
    t_on, t_mid, _ = gate_times(tr, tf)
    gk, gv, dk, dv = [], [], [], []
    for k in range(NCYC):
        c = k * T
        gk += [c + G_UP, c + G_UP + tr, c + G_DN, c + G_DN + tf]
        gv += [0, VDDG, VDDG, 0]
        dk += [c + t_on, c + t_mid, c + G_DN + tf, c + D_PEAK]
        dv += [von[k], 0, 0, VP]
    t_glitch = 1 * T + D_PEAK          # wake-up: gate kicked to -1.5 V at a drain peak
    t_spike = 11 * T + 1000 * PS       # power-down: drain spike to 4.2 V, gate high
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(1, 5, 20000) * PS)
    kicks = [bp_kick[0]] if bp_kick else []
    t = np.unique(np.concatenate(([0], t[t < NCYC * T], gk, dk, kicks, [t_glitch, t_spike,
                                                                          NCYC * T])))
    g = np.interp(t, gk, gv)
    g = np.minimum(g, -1.5 + np.abs(t - t_glitch) * 1.5 / (20 * PS)).clip(-1.5, None)
    d = np.interp(t, dk, dv)
    d = np.maximum(d, 4.2 - np.abs(t - t_spike) * 4.2 / (50 * PS))
    w = 2 * np.pi * F0
    on = (t >= 3 * T).astype(float)     # supplies draw from cycle 3 on
    bp = np.where(t < T, -0.5, 1.2 + 0.8 * d)
    if bp_kick:
        bp = np.maximum(bp, bp_kick[1] - np.abs(t - bp_kick[0]) * bp_kick[1] / (40 * PS))
    return {
        "time": t, "d": d, "g": g,
        "out": 0.1 + 0.3 * np.cos(w * t + 0.7) + 0.2 * np.cos(2 * w * t),
        "i_vdd": on * (2e-3 + 1e-3 * np.cos(w * t)), "v_vdd": 0.8 + 0 * t,
        "i_vddg": on * 2e-4, "v_vddg": VDDG + 0 * t,
        "i_vddl": on * 5e-5, "v_vddl": 1.8 + 0 * t,
        "bp": bp,
    }


def write(folder, wave, scalars=None, order=None, drop=()):
    order = order or list(wave)
    cols = [c for c in order if c not in drop]
    rows = np.column_stack([wave[c] for c in cols])
    with open(os.path.join(folder, "pa_wave.txt"), "w") as f:
        f.write(" ".join(cols) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.15e}" for x in r) + "\n")
    sc = {"vth_v": VTH, "f0_hz": F0, "rload_ohm": 50, "t_start_s": T_START,
          "t_stop_s": T_STOP, "vdd_v": 0.8}
    sc.update(scalars or {})
    with open(os.path.join(folder, "pa_scalars.txt"), "w") as f:
        for k, v in sc.items():
            f.write(f"{k} {v!r}\n")
    return str(folder)


def figures(folder):
    d = str(folder)
    return measure.measure(measure.read_wave(os.path.join(d, "pa_wave.txt")),
                           measure.read_scalars(os.path.join(d, "pa_scalars.txt")))


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return figures(write(tmp_path_factory.mktemp("base"), synth()))


def test_fundamental_power_of_a_sinusoid(base):
    # 0.3 V amplitude into 50 ohm: 0.3^2 / 100 = 0.9 mW; DC and 2nd harmonic ignored
    assert base["pout_mw"] == pytest.approx(0.9, rel=1e-3)
    assert base["pout_dbm"] == pytest.approx(10 * np.log10(0.9), abs=0.01)


def test_supply_powers_and_efficiency(base):
    assert base["pdrain_mw"] == pytest.approx(1.6, rel=1e-3)   # 0.8 V x 2 mA, ripple averages out
    assert base["pgate_mw"] == pytest.approx(0.5, rel=1e-3)
    assert base["plogic_mw"] == pytest.approx(0.09, rel=1e-3)
    assert base["pdc_mw"] == pytest.approx(2.19, rel=1e-3)
    assert base["eta_drain_pct"] == pytest.approx(100 * 0.9 / 1.6, rel=1e-3)
    assert base["eta_total_pct"] == pytest.approx(100 * 0.9 / 2.19, rel=1e-3)


def test_von_taken_at_threshold_not_mid_rail(base):
    # the drain is 0.2 V at the vth crossing and 0 V at mid-rail: 10 %, not 0 %
    assert base["von_pct"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_von_both_signs(tmp_path, sign):
    f = figures(write(tmp_path, synth(von=[sign * 0.3] * NCYC)))
    assert f["von_pct"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("worst", [4, 9])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_cycle_first_or_last(tmp_path, worst, sign):
    von = [0.8] * NCYC                       # worse cycles outside the window do not count
    von[4:10] = [0.1] * 6
    von[worst] = sign * 0.4
    f = figures(write(tmp_path, synth(von=von)))
    assert f["von_pct"] == pytest.approx(20.0, abs=0.05)


def test_gate_edges_in_order(tmp_path):
    f = figures(write(tmp_path, synth(tr=400 * PS, tf=150 * PS)))
    assert f["gate_rise_ps"] == pytest.approx(320, abs=1)   # 10-90 % of a linear 400 ps ramp
    assert f["gate_fall_ps"] == pytest.approx(120, abs=1)


def test_duty(base):
    t_on, _, t_off = gate_times(400 * PS, 150 * PS)
    assert base["duty_pct"] == pytest.approx(100 * (t_off - t_on) / T, abs=0.05)


def test_peaks_over_whole_file(base):
    assert base["vds_peak_v"] == pytest.approx(4.2, abs=1e-6)   # power-down spike
    assert base["vdg_peak_v"] == pytest.approx(3.5, abs=1e-6)   # wake-up gate glitch


def test_bottom_plate_over_whole_run_and_window(base):
    # whole run: the plate rides the 4.2 V power-down spike, and sits at -0.5 V at wake-up
    assert base["bp_max_v"] == pytest.approx(1.2 + 0.8 * 4.2, abs=1e-6)
    assert base["bp_min_v"] == pytest.approx(-0.5, abs=1e-6)
    # window: the steady cycles only
    assert base["bp_win_max_v"] == pytest.approx(1.2 + 0.8 * VP, abs=1e-6)
    assert base["bp_win_min_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("kick, peak", [(5.1, 5.1), (3.9, 1.2 + 0.8 * 4.2)])
def test_bottom_plate_peak_at_start_up_or_power_down(tmp_path, kick, peak):
    # a start-up spike of the plate (cycle 2, before the window) against the power-down
    # one (4.56 V, after it): the larger is found in either order, the window ignores both
    f = figures(write(tmp_path, synth(bp_kick=(2 * T + 500 * PS, kick))))
    assert f["bp_max_v"] == pytest.approx(peak, abs=1e-6)
    assert f["bp_win_max_v"] == pytest.approx(1.2 + 0.8 * VP, abs=1e-6)


def test_columns_found_by_name(tmp_path):
    w = synth()
    order = list(reversed(list(w)))
    f = figures(write(tmp_path, w, order=order))
    assert f["pout_mw"] == pytest.approx(0.9, rel=1e-3)
    assert f["von_pct"] == pytest.approx(10.0, abs=0.05)


def _fails(folder, match):
    with pytest.raises(measure.MeasureError, match=match):
        figures(folder)


def test_missing_files_fail(tmp_path):
    d = write(tmp_path, synth())
    os.remove(os.path.join(d, "pa_scalars.txt"))
    _fails(d, "missing file")
    os.remove(os.path.join(d, "pa_wave.txt"))
    _fails(d, "missing file")


def test_missing_column_fails(tmp_path):
    _fails(write(tmp_path, synth(), drop=("bp",)), "missing column.*bp")


def test_garbled_row_fails(tmp_path):
    d = write(tmp_path, synth())
    p = os.path.join(d, "pa_wave.txt")
    lines = open(p).read().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    open(p, "w").write("\n".join(lines) + "\n")
    _fails(d, "unparsable row")


def test_short_row_and_nan_fail(tmp_path):
    d = write(tmp_path, synth())
    p = os.path.join(d, "pa_wave.txt")
    lines = open(p).read().splitlines()
    good = list(lines)
    lines[700] = " ".join(lines[700].split()[:-1])
    open(p, "w").write("\n".join(lines) + "\n")
    _fails(d, "fields")
    good[700] = " ".join(good[700].split()[:-1] + ["nan"])
    open(p, "w").write("\n".join(good) + "\n")
    _fails(d, "NaN")


@pytest.mark.parametrize("scalars, match", [
    ({"t_stop_s": 13 * T}, "outside the data"),
    ({"t_start_s": -T}, "outside the data"),
    ({"t_stop_s": T_START + 1.5 * T}, "at least 2"),
    ({"vth_v": 3.0}, "rising gate crossing"),
    ({"f0_hz": "4OOe6"}, "unparsable value"),
])
def test_bad_window_or_scalars_fail(tmp_path, scalars, match):
    _fails(write(tmp_path, synth(), scalars=scalars), match)


def test_missing_scalar_fails(tmp_path):
    d = write(tmp_path, synth())
    p = os.path.join(d, "pa_scalars.txt")
    lines = [ln for ln in open(p) if not ln.startswith("rload_ohm")]
    open(p, "w").write("".join(lines))
    _fails(d, "missing scalar.*rload_ohm")


def _cli(args, env_dir=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = env_dir
    return subprocess.run([sys.executable, "benches/pa_measure.py"] + args, cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_figures(tmp_path):
    d = write(tmp_path, synth())
    for r in (_cli([], env_dir=d), _cli([d])):
        assert r.returncode == 0, r.stderr
        figs = dict(ln.split(" = ") for ln in r.stdout.splitlines())
        assert float(figs["pout_mw"]) == pytest.approx(0.9, rel=1e-3)
        assert len(figs) == 18


@pytest.mark.parametrize("case", ["garbled_row", "missing_column", "missing_scalars"])
def test_cli_fails_on_hand_written_cases(case):
    r = _cli([], env_dir=os.path.join(ROOT, "tests", "cases", "measure", case))
    assert r.returncode != 0
    assert r.stdout == ""
    assert "error" in r.stderr


def test_cli_fails_without_run_folder():
    r = _cli([])
    assert r.returncode != 0 and r.stdout == "" and "SIGNOFF_DIR" in r.stderr
