# ----------------------------------------------------------------------------------------------
# test_envelope.py: envelope model on hand cases, record inputs
# ----------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "envelope"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(1, str(ROOT / "model"))
import envelope as E  # noqa: E402
import spectra_keyed as S  # noqa: E402
from runs import RunError  # noqa: E402

VPA = 0.8
CMOD = 47e-12
R_STAGE = 344.0
G_FULL = 1 / 1.5


# ---- hand stage: ideal conductances on a resistor

def hand_stage(phi=0.07 * np.exp(-1.85j), codes=None):
    v = np.linspace(0, VPA, 401)
    g = np.linspace(0, G_FULL, E.CODES) if codes is None else codes
    i_codes = np.array([gk * (VPA - v) for gk in g])
    vs = np.linspace(VPA / 20, VPA, 20)
    return E.KeyedStage(v, i_codes, -v / 20.0, vs, vs / R_STAGE, vs / VPA + 0j, phi, CMOD, VPA)


def test_one_rc_step_rise_time():
    # code 8 from 0 V: V = V_inf (1 - e^(-t/tau)), tau = Cmod / (G + 1/R)
    stage = hand_stage()
    g = G_FULL / 2
    tau = CMOD / (g + 1 / R_STAGE)
    v_inf = VPA * g / (g + 1 / R_STAGE)
    flow = E.Flow(stage.v_mod, stage.rate(8, stage.v_mod))
    assert flow.stable == pytest.approx(v_inf, rel=1e-3)
    t = np.linspace(0, 10 * tau, 20001)
    v = flow.at(0.0, t)
    assert np.allclose(v, v_inf * (1 - np.exp(-t / tau)), atol=2e-4 * VPA)
    rise = E.passage(t, v, 0.9 * v_inf, True)[0] - E.passage(t, v, 0.1 * v_inf, True)[0]
    assert rise == pytest.approx(tau * np.log(9), rel=2e-3)


def test_discharge_through_the_stage():
    # code 0 with the gate running: V0 e^(-t / (R Cmod)), falling from above the stable point
    stage = hand_stage()
    flow = E.Flow(stage.v_mod, stage.rate(0, stage.v_mod))
    t = np.linspace(0, 100e-9, 501)
    assert np.allclose(flow.at(0.6, t), 0.6 * np.exp(-t / (R_STAGE * CMOD)), atol=1e-4)


def test_stiff_code_holds_its_level():
    # code 16: 1.5 ohm on 47 pF is 70 ps; a 8 ns step must land on the stable point, not ring
    stage = hand_stage()
    flow = E.Flow(stage.v_mod, stage.rate(16, stage.v_mod))
    v = flow.at(0.1, np.arange(1, 20) * 7.8e-9)
    assert np.allclose(v, flow.stable, atol=1e-6)
    assert flow.stable == pytest.approx(VPA * G_FULL / (G_FULL + 1 / R_STAGE), rel=1e-3)


def test_unstable_point_is_refused():
    v = np.linspace(0, 1, 11)
    with pytest.raises(E.EnvelopeError):
        E.Flow(v, v - 0.5)


def test_swapped_signs_are_refused():
    v = np.linspace(0, VPA, 41)
    vs = np.linspace(0.04, VPA, 20)
    good = dict(v_mod=v, i_codes=np.array([k * (VPA - v) for k in range(E.CODES)]), i_bleed=-v,
                v_stage=vs, i_stage=vs / R_STAGE, c_stage=vs / VPA + 0j, phi=0.07, cmod=CMOD, v_plateau=VPA)
    E.KeyedStage(**good)
    for key, value in (("i_codes", -good["i_codes"]), ("i_stage", -good["i_stage"]),
                       ("c_stage", good["c_stage"][::-1]), ("cmod", -CMOD), ("phi", 1.5)):
        with pytest.raises(E.EnvelopeError):
            E.KeyedStage(**{**good, key: value})


def test_output_carries_the_feedthrough():
    phi = 0.07 * np.exp(-1.85j)
    stage = hand_stage(phi)
    assert abs(stage.output(0.0, True)) == pytest.approx(0.07, rel=1e-9)
    assert stage.output(VPA, True) == pytest.approx(1.0)
    assert stage.output(0.3, False) == 0
    # the Class-E part at 106 degrees from the feedthrough first lowers the envelope
    assert abs(stage.output(0.02 * VPA, True)) < 0.07


# ---- sequencer

def runs_of(values):
    out, last = [], None
    for x in values:
        if out and x == last:
            out[-1][1] += 1
        else:
            out.append([x, 1])
        last = x
    return [tuple(r) for r in out]


def test_sequence_ramp0_key_on_and_off():
    data = np.array([0] * 3 + [1] * 30 + [0] * 40)
    code, parked, bleed = E.sequence(data, 0)
    assert np.array_equal(parked, bleed)
    # hold-off 8 clocks, key 1, codes 1..16 a clock each; DATA falls at 33 and acts at 35
    assert runs_of(parked) == [(True, 8), (False, 50), (True, 15)]
    assert list(code[8:26]) == [0] + list(range(1, 17)) + [16]
    assert list(code[33:51]) == [16, 16] + list(range(15, -1, -1))
    # settle: 8 clocks at code 0 with the gate running, then the park
    assert list(code[50:58]) == [0] * 8 and parked[58]


def test_sequence_ramp1_and_reversal():
    data = np.array([1] * 16 + [0] * 4 + [1] * 60)
    code, parked, _ = E.sequence(data, 1)
    steps = runs_of(code[9:])
    # two clocks a code on the way up; DATA falls at 16 and acts at 18, the step due at 19 goes down
    assert steps[:5] == [(1, 2), (2, 2), (3, 2), (4, 2), (5, 2)]
    assert list(code[19:23]) == [4, 4, 3, 3]
    # DATA rises at 20 and acts at 22, the step due at 23 goes up again
    assert list(code[23:27]) == [4, 4, 5, 5]
    assert not np.any(parked[8:]) and code[-1] == 16


def test_sequence_without_data_stays_parked():
    code, parked, bleed = E.sequence(np.zeros(40, int), 3)
    assert not np.any(code) and np.all(parked) and np.all(bleed)


def test_sequence_refuses_a_ramp_out_of_range():
    with pytest.raises(E.EnvelopeError):
        E.sequence(np.ones(4, int), 4)


def test_prbs9():
    bits = E.prbs9(1100)
    assert np.array_equal(bits[9:], bits[:-9] ^ bits[4:-5])
    assert np.array_equal(bits[:511], bits[511:1022])
    assert np.count_nonzero(bits[:511]) == 256
    assert list(bits[:6]) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(E.EnvelopeError):
        E.prbs9(4, 0)


@pytest.fixture(scope="module")
def trace_image(tmp_path_factory):
    """The sequencer's RTL with a bench that prints its code, PDG and BLEED every clock (Icarus)."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    image = tmp_path_factory.mktemp("trace") / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-l", str(library / "primitives.v"),
                    "-l", str(library / "sky130_fd_sc_hd.v"), "-o", str(image), str(ROOT / "rtl" / "ook_seq.sv"),
                    str(CASES / "seq_trace_tb.sv")], check=True)
    return image


@pytest.mark.parametrize("ramp", range(4))
def test_sequence_matches_the_rtl(trace_image, tmp_path, ramp):
    # bits of 3 to 40 clocks: reversals at many codes, short and long bits, returns to the hold-off
    rng = np.random.default_rng(ramp)
    bits = E.prbs9(60, 0x0A5 + ramp)
    data = np.concatenate([[0] * 4] + [[b] * int(rng.integers(3, 41)) for b in bits] + [[0] * 200])
    (tmp_path / "data.txt").write_text("".join(f"{b}\n" for b in data))
    sim = subprocess.run(["vvp", "-n", str(trace_image), f"+RAMP={ramp}", f"+DATA={tmp_path / 'data.txt'}"],
                         capture_output=True, text=True, check=True)
    assert "end of trace" in sim.stdout
    rows = np.array([[int(x) for x in line.split()] for line in sim.stdout.splitlines() if line[:1].isdigit()])
    code, parked, bleed = E.sequence(data, ramp)
    assert rows.shape == (data.size, 4)
    assert np.array_equal(rows[:, 1], code)
    assert np.array_equal(rows[:, 2], parked.astype(int))
    assert np.array_equal(rows[:, 3], bleed.astype(int))
    assert len(set(code)) == 17 and np.count_nonzero(np.diff(parked.astype(int)) == 1) > 3


# ---- spectra and ramp figures

def test_hard_keying_is_a_sinc():
    # one bit of T in a long quiet sequence: |A|^2 ~ sinc^2(f T), nulls at k / T
    fs, clocks = 512e6, 64
    data = np.concatenate((np.zeros(4000, int), np.ones(clocks, int), np.zeros(4000, int)))
    a = E.hard_keying(data, 8)
    f, p = E.spectrum(a, fs)
    t_bit = clocks * 8 / fs
    at = lambda x: np.interp(x, f, p)  # noqa: E731
    assert at(0) == pytest.approx(fs * t_bit ** 2 / a.size, rel=1e-6)
    assert at(1 / t_bit) / at(0) < 1e-6
    assert at(1.5 / t_bit) / at(0) == pytest.approx(np.sinc(1.5) ** 2, rel=2e-3)
    assert np.sum(p) * (f[1] - f[0]) == pytest.approx(np.mean(np.abs(a) ** 2), rel=1e-9)


def test_spectrum_needs_quiet_ends():
    with pytest.raises(E.EnvelopeError):
        E.spectrum(np.ones(64, complex), 1e6)


def box(lo, hi, df=1e3, span=10e6):
    f = np.arange(-span, span, df)
    return f, np.where((f >= lo) & (f < hi), 1.0, 0.0)


def test_occupied_bandwidth_of_a_box():
    f, p = box(-50e3, 50e3)
    assert E.occupied_bandwidth(f, p, 0.99) == pytest.approx(99e3, rel=0.02)
    f, p = box(200e3, 600e3)
    assert E.occupied_bandwidth(f, p, 0.99) == pytest.approx(396e3, rel=0.01)
    assert E.occupied_bandwidth(f, p, 0.5) == pytest.approx(200e3, rel=0.01)


def test_level_bandwidth_of_a_box():
    # 1e-6 /Hz over all of 100 kHz is -10 dB of the plateau's power; -20 dB needs 10 kHz of the box in
    # the band, 40 kHz beyond each of its edges
    f, p = box(-300e3, 500e3)
    p = 1e-6 * p
    assert E.level_bandwidth(f, p, -20, 100e3) == pytest.approx(880e3, rel=0.005)
    assert E.level_bandwidth(f, p, -5, 100e3) == 0.0


def test_adjacent_power_in_both_orders():
    f = np.arange(-5e6, 5e6, 1e3)
    centre = np.where(np.abs(f) < 0.5e6, 1.0, 0.0)
    upper = np.where((f >= 0.5e6) & (f < 1.5e6), 0.01, 0.0)
    lower = np.where((f >= -1.5e6) & (f < -0.5e6), 0.001, 0.0)
    assert E.adjacent_power_db(f, centre + upper + lower, 1e6, 1e6) == pytest.approx(-20, abs=0.05)
    assert E.adjacent_power_db(f, centre + upper[::-1] + lower[::-1], 1e6, 1e6) == pytest.approx(-20, abs=0.05)


def test_ramp_times_of_a_trapezoid():
    t = np.linspace(0, 1e-6, 100001)
    amp = np.interp(t, [0, 100e-9, 200e-9, 600e-9, 800e-9, 1e-6], [0, 0, 1, 1, 0, 0])
    rise, fall = E.ramp_times(t, amp, 1.0)
    assert rise == pytest.approx(80e-9, rel=1e-3)
    assert fall == pytest.approx(160e-9, rel=1e-3)
    with pytest.raises(E.EnvelopeError):
        E.ramp_times(t, 0.5 * amp, 1.0)


# ---- the record's transistor inputs

def synthetic_ook(folder, release_share=0.07):
    """An ook run's waveform: the gate released at 100 ns onto the feedthrough, a ramp from 200 ns."""
    t = np.arange(0, 700e-9, 50e-12)
    env = np.where(t > 100e-9, release_share, 0.0) + np.interp(t, [200e-9, 400e-9], [0, 1 - release_share])
    env = np.where(t > 600e-9, 0.0, env)
    out = env * np.sin(2 * np.pi * 400e6 * t)
    cols = {"time": t, "d": out, "out": out, "vpa": 0 * t + 0.8, "vmod": 0 * t, "i_vdd": 0 * t,
            "pdg": np.where((t > 100e-9) & (t < 600e-9), 0.0, 1.8)}
    rows = np.column_stack([cols[k] for k in S.ook_measure.COLUMNS])
    np.savetxt(folder / "ook_wave.txt", rows, header=" ".join(S.ook_measure.COLUMNS), comments="")
    scalars = {"f0_hz": 400e6, "rload_ohm": 50, "vddl_v": 1.8, "t_car_s": 10e-9, "t_plateau_a_s": 420e-9,
               "t_plateau_b_s": 480e-9, "t_data_fall_s": 480e-9, "t_data_rise_s": 490e-9,
               "t_data_fall2_s": 500e-9, "t_off_a_s": 620e-9, "t_off_b_s": 680e-9}
    (folder / "ook_scalars.txt").write_text("".join(f"{k} {v:.9g}\n" for k, v in scalars.items()))


def test_transistor_figures_from_a_run(tmp_path):
    shutil.copy(CASES / "post_good.log", tmp_path / "post.log")
    synthetic_ook(tmp_path)
    figs = S.transistor_figures(tmp_path)
    assert figs["rise_ns"] == pytest.approx(143.924)
    assert figs["fall_ns"] == pytest.approx(176.001)
    assert figs["park_pct"] == pytest.approx(6.79794)
    assert figs["release_pct"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("case", ["post_garbled.log", "post_missing_figure.log", None])
def test_transistor_figures_fail_on_a_bad_run(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "post.log")
    synthetic_ook(tmp_path)
    with pytest.raises(RunError):
        S.transistor_figures(tmp_path)


def test_transistor_figures_fail_without_the_waveform(tmp_path):
    shutil.copy(CASES / "post_good.log", tmp_path / "post.log")
    with pytest.raises(RunError):
        S.transistor_figures(tmp_path)


def test_records_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(RunError):
        S.load_records(tmp_path)
    for corner in S.CORNERS:
        folder = tmp_path / "spec" / "spectra_keyed" / corner
        folder.mkdir(parents=True)
        (folder / S.RECORD).write_text("{}\n")
    (tmp_path / "spec" / "spectra_keyed" / "ss_hot" / S.RECORD).write_text('{"corner": "ss_hot", ')
    with pytest.raises(RunError):
        S.load_records(tmp_path)


def test_views_of_a_run(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench ook\n* sw, extracted by Magic\n.subckt sw D G VSS\n"
                                          ".ends\n* mod\n.subckt mod VPA VMOD\n.ends\n")
    assert S.views(tmp_path) == (["sw"], ["mod"])
    (tmp_path / "cells.spice").write_text(".subckt sw D G VSS\n.ends\n")
    with pytest.raises(RunError):
        S.views(tmp_path)
    with pytest.raises(RunError):
        S.views(tmp_path / "missing")
