# ----------------------------------------------------------------------------------------------
# test_params.py: model parameters from synthetic block runs
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import params as P  # noqa: E402

fF = 1e-15


def write_table(path, names, cols):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    rows = [" ".join(f"{x:.8e}" for x in r) for r in zip(*cols)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


# ----------------------------------------------------------------------------------- R_on

def test_resistor_iv_gives_its_resistance():
    v = np.array([0.025, 0.1])
    assert P.ron_from_iv(v, v / 16.9) == pytest.approx(16.9, rel=1e-9)


def test_factor_of_two_is_not_absorbed():
    # twice the resistance reads as twice: the extraction neither halves nor doubles
    v = np.array([0.025, 0.1, 0.2])
    assert P.ron_from_iv(v, v / 33.8) == pytest.approx(2 * P.ron_from_iv(v, v / 16.9), rel=1e-9)


def test_swapped_current_sign_is_caught():
    v = np.array([0.025, 0.1])
    with pytest.raises(P.ParamError, match="swapped sign"):
        P.ron_from_iv(v, -v / 16.9)


def test_nonlinear_iv_is_not_called_a_resistance():
    v = np.array([0.025, 0.1, 0.4])
    with pytest.raises(P.ParamError, match="not a resistance"):
        P.ron_from_iv(v, 1e-3 * v ** 2)


# ----------------------------------------------------------------------------------- channel

def synthetic_channel(truth):
    vg = np.tile(np.arange(0.0, 2.71, 0.01), 4)
    vd = np.repeat([0.025, 0.1, 0.6, 2.4], vg.size // 4)
    return vg, vd, P.channel_current(vg, vd, **truth)


def test_channel_fit_gives_back_its_law():
    truth = {"kp": 0.055, "vth": 0.83, "vsm": 0.064, "theta": 0.28, "ecl": 2.5, "sigma": 0.05}
    vg, vd, i = synthetic_channel(truth)
    fit = P.fit_channel(vg, vd, i, vth0=0.79, vg_on=2.5)
    for k in ("kp", "vth", "theta"):
        assert fit[k] == pytest.approx(truth[k], rel=0.02), k
    r_fit = 0.025 / P.channel_current(2.5, 0.025, **{k: fit[k] for k in P.CHANNEL})
    r_true = 0.025 / P.channel_current(2.5, 0.025, **truth)
    assert r_fit == pytest.approx(r_true, rel=0.005)


def test_channel_fit_catches_a_swapped_sign():
    truth = {"kp": 0.055, "vth": 0.83, "vsm": 0.064, "theta": 0.28, "ecl": 2.5, "sigma": 0.05}
    vg, vd, i = synthetic_channel(truth)
    with pytest.raises(P.ParamError, match="swapped sign"):
        P.fit_channel(vg, vd, -i, vth0=0.79, vg_on=2.5)


# ----------------------------------------------------------------------------------- capacitance

def ramp(rate, c_of_v, v_max=4.5, t0=1e-9):
    """A charge ramp: 0 V until t0, then rate (V/s) up to v_max; i = C(v) dv/dt."""
    t = np.linspace(0, t0 + v_max / rate + 0.5e-9, 4001)
    v = np.clip((t - t0) * rate, 0, v_max)
    return t, v, c_of_v(v) * np.gradient(v, t)


def test_charge_ramp_gives_its_capacitance():
    t, v, i = ramp(1e9, lambda v: np.full_like(v, 94 * fF))
    vv, c = P.c_from_ramp(t, v, i)
    assert np.median(c) == pytest.approx(94 * fF, rel=1e-3)
    assert vv[0] < 0.05 and vv[-1] > 4.4


def test_charge_ramp_rate_does_not_scale_the_capacitance():
    # a factor of 2 in the ramp's rate must not reach the capacitance
    t, v, i = ramp(2e9, lambda v: np.full_like(v, 94 * fF))
    assert np.median(P.c_from_ramp(t, v, i)[1]) == pytest.approx(94 * fF, rel=1e-3)


def test_charge_ramp_catches_a_swapped_sign():
    t, v, i = ramp(1e9, lambda v: np.full_like(v, 94 * fF))
    with pytest.raises(P.ParamError, match="swapped sign"):
        P.c_from_ramp(t, v, -i)


def test_junction_law_is_fitted_back():
    law = (20 * fF, 26 * fF, 0.55, 0.43)
    t, v, i = ramp(1e9, lambda v: P.cap_law(v, *law))
    vv, c = P.c_from_ramp(t, v, i)
    c0, cj, pb, m = P.fit_cap_law(vv, c, "C_ds")
    assert c0 + cj == pytest.approx(law[0] + law[1], rel=0.01)
    assert P.cap_law(3.0, c0, cj, pb, m) == pytest.approx(P.cap_law(3.0, *law), rel=0.01)


def test_charge_average_of_a_constant_is_the_constant():
    v = np.linspace(0, 4.5, 100)
    assert P.charge_average(v, np.full_like(v, 54 * fF), 2.97) == pytest.approx(54 * fF, rel=1e-9)


def test_channel_charge_is_fitted_back():
    vg = np.linspace(0, 2.7, 300)
    q = P.channel_charge(vg, 88 * fF, 0.44, 0.13)
    fit = P.fit_channel_charge(vg, q)
    assert fit["cch"] == pytest.approx(88 * fF, rel=0.01)
    assert fit["vch"] == pytest.approx(0.44, abs=0.01)
    with pytest.raises(P.ParamError, match="swapped sign"):
        P.fit_channel_charge(vg, -q)


# ----------------------------------------------------------------------------------- bank

def test_series_rc_is_given_back():
    r, c, f = 29.4, 306 * fF, 400e6
    y = 1 / (r + 1 / (2j * math.pi * f * c))
    rr, cc = P.series_rc(y.real, y.imag, f)
    assert rr == pytest.approx(r, rel=1e-9)
    assert cc == pytest.approx(c, rel=1e-9)


def test_series_rc_catches_a_swapped_sign():
    with pytest.raises(P.ParamError, match="swapped sign"):
        P.series_rc(1.7e-5, -7.7e-4, 400e6)


def two_branches(f, rb=10.8, cb=302.5 * fF, rx=57e3, cx=9.2 * fF):
    """A bank's admittance at the frequencies f: rb with cb, beside rx with cx."""
    w = 2 * math.pi * np.asarray(f, float)
    return 1 / (rb + 1 / (1j * w * cb)) + 1 / (rx + 1 / (1j * w * cx))


HARMONICS = 400e6 * np.arange(1, 6)


def test_branch_admittance_known_answer():
    w = 2 * math.pi * 400e6
    y = P.branch_admittance(w, 10.0, 300 * fF, 50e3, 0.0)
    x = 1 / (w * 300 * fF)
    assert y.real == pytest.approx(10.0 / (100.0 + x * x), rel=1e-9)
    assert y.imag == pytest.approx(x / (100.0 + x * x), rel=1e-9)
    both = P.branch_admittance(w, 10.0, 300 * fF, 50e3, 10 * fF)
    assert both.real > y.real and both.imag > y.imag


def test_bank_branches_are_given_back():
    y = two_branches(HARMONICS)
    fit = P.fit_bank_branches(HARMONICS, y.real, y.imag)
    assert fit["cb"] == pytest.approx(302.5 * fF, rel=0.01)
    assert fit["rb"] == pytest.approx(10.8, rel=0.05)
    assert fit["cx"] == pytest.approx(9.2 * fF, rel=0.05)
    assert fit["rx"] == pytest.approx(57e3, rel=0.1)


def test_bank_without_loss_branch_keeps_it_small():
    w = 2 * math.pi * HARMONICS
    y = 1 / (11.4 + 1 / (1j * w * 413 * fF))
    fit = P.fit_bank_branches(HARMONICS, y.real, y.imag)
    assert fit["cx"] < 0.01 * fit["cb"]
    assert fit["rb"] == pytest.approx(11.4, rel=0.05)


def test_bank_series_equivalent_is_not_the_main_branch():
    # at 400 MHz the off plates' loss reads as about 29 ohm in series, the switches' 10.8 ohm
    y = two_branches(HARMONICS)
    r_f0, _ = P.series_rc(y.real[0], y.imag[0], 400e6)
    assert r_f0 > 2 * 10.8


def test_bank_fit_catches_a_swapped_sign():
    y = two_branches(HARMONICS)
    with pytest.raises(P.ParamError, match="swapped sign"):
        P.fit_bank_branches(HARMONICS, y.real, -y.imag)


def test_bank_fit_fails_on_a_loss_that_falls_with_frequency():
    y = two_branches(HARMONICS)
    g = y.real[0] * (HARMONICS[0] / HARMONICS) ** 2
    with pytest.raises(P.ParamError, match="bank fit"):
        P.fit_bank_branches(HARMONICS, g, y.imag)


def bank_file(path, cb_of_code, freqs=HARMONICS):
    rows = [(k, f, y.real, y.imag) for k in range(16) for f, y in zip(freqs, two_branches(freqs, cb=cb_of_code(k)))]
    write_table(path / "bank_ac.txt", ["code", "f_hz", "g_s", "b_s"], list(zip(*rows)))


def test_bank_file_of_16_codes(tmp_path):
    bank_file(tmp_path, lambda k: (176 + 15.5 * k) * fF)
    bank = P.bank_params(tmp_path, 400e6)
    assert bank[8]["cb"] == pytest.approx(300 * fF, rel=0.01)
    assert bank[8]["rb"] == pytest.approx(10.8, rel=0.05)
    assert bank[8]["c_f0"] == pytest.approx(300 * fF + 9.2 * fF, rel=0.02)


def test_bank_out_of_order_fails(tmp_path):
    bank_file(tmp_path, lambda k: (176 + 15.5 * (15 - k)) * fF)
    with pytest.raises(P.ParamError, match="monotonic"):
        P.bank_params(tmp_path, 400e6)


def test_bank_missing_harmonic_fails(tmp_path):
    bank_file(tmp_path, lambda k: (176 + 15.5 * k) * fF, freqs=400e6 * np.array([1, 2, 4, 5]))
    with pytest.raises(P.ParamError, match="harmonics"):
        P.bank_params(tmp_path, 400e6)


# ----------------------------------------------------------------------------------- drive

def trapezoid_run(duty=0.52, tr=500e-12, tf=250e-12, v_hi=2.5, vth=0.8, f0=400e6, n=10):
    """A gate of straight edges (full times tr, tf) above vth for duty of each period, a carrier,
    and supplies that draw 3.2 pJ (gate rail) and 0.26 pJ (logic) per cycle as constant currents."""
    period = 1 / f0
    t_r, t_f, width, t_th = P.gate_pulse(vth, v_hi, duty, 0.8 * tr, 0.8 * tf, period)
    t = np.linspace(0, n * period, n * 2000 + 1)
    ph = np.mod(t - 0.3 * period, period)
    g = np.interp(ph, [0, t_r, t_r + width, t_r + width + t_f, period], [0, v_hi, v_hi, 0, 0])
    vin = np.where(np.mod(t, period) < period / 2, 1.8, 0.0)
    ones = np.ones_like(t)
    return dict(t=t, g=g, vin=vin, i_g=3.2e-12 * f0 / 2.5 * ones, i_l=0.26e-12 * f0 / 1.8 * ones,
                v_g=2.5 * ones, v_l=1.8 * ones, t_start=2 * period, t_stop=8 * period, f0=f0, vth=vth,
                v_in_mid=0.9)


def test_drive_gives_duty_edges_and_energy():
    d = P.drive_params(**trapezoid_run())
    assert d["duty"] == pytest.approx(0.52, abs=2e-3)
    assert d["t_rise"] == pytest.approx(0.8 * 500e-12, rel=0.01)
    assert d["t_fall"] == pytest.approx(0.8 * 250e-12, rel=0.01)
    assert d["e_gate"] == pytest.approx(3.2e-12, rel=1e-6)
    assert d["e_logic"] == pytest.approx(0.26e-12, rel=1e-6)


def test_drive_catches_a_swapped_supply_sign():
    run = trapezoid_run()
    run["i_g"] = -run["i_g"]
    with pytest.raises(P.ParamError, match="swapped sign"):
        P.drive_params(**run)


def test_gate_pulse_that_cannot_fit_fails():
    with pytest.raises(P.ParamError):
        P.gate_pulse(0.8, 2.5, 0.05, 1e-9, 1e-9, 2.5e-9)


# ----------------------------------------------------------------------------------- files

def test_missing_file_fails(tmp_path):
    with pytest.raises(P.ParamError, match="missing file"):
        P.read_columns(tmp_path / "sw_rev.txt", ["vds", "id"])
    with pytest.raises(P.ParamError, match="missing file"):
        P.bank_params(tmp_path, 400e6)


def test_garbled_row_fails(tmp_path):
    f = tmp_path / "sw_rev.txt"
    f.write_text(" v-sweep vds id\n -0.9 -0.9 -2.8e-2\n -0.895 -0.895 nan-ish\n")
    with pytest.raises(P.ParamError, match="unparsable"):
        P.read_columns(f, ["vds", "id"])


def test_missing_column_fails(tmp_path):
    f = tmp_path / "sw_rev.txt"
    write_table(f, ["v-sweep", "vds"], [np.zeros(3), np.zeros(3)])
    with pytest.raises(P.ParamError, match="missing column"):
        P.read_columns(f, ["vds", "id"])


def test_short_row_fails(tmp_path):
    f = tmp_path / "bank_ac.txt"
    f.write_text("code g_s b_s\n0 2e-5 4.5e-4\n1 2e-5\n")
    with pytest.raises(P.ParamError, match="fields"):
        P.read_columns(f, ["code", "g_s", "b_s"])


def test_values_file_needs_its_names(tmp_path):
    f = tmp_path / "sw_vth.txt"
    f.write_text("vth_v\n")
    with pytest.raises(P.ParamError, match="expected 'name value'"):
        P.read_values(f, ["vth_v"])
    f.write_text("other 1.0\n")
    with pytest.raises(P.ParamError, match="missing value"):
        P.read_values(f, ["vth_v"])
