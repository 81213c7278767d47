#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# ook_measure.py: keyed run's envelope, ramps and off-bit figures
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pa_measure  # noqa: E402
from pa_measure import MeasureError, clip, crossings, integral, mean  # noqa: E402,F401

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import params  # noqa: E402

COLUMNS = ("time", "d", "out", "vpa", "vmod", "i_vdd", "pdg")
SCALARS = ("f0_hz", "rload_ohm", "vddl_v", "t_car_s", "t_plateau_a_s", "t_plateau_b_s",
           "t_data_fall_s", "t_data_rise_s", "t_data_fall2_s", "t_off_a_s", "t_off_b_s")

# ---------------------------------------------------------------------------------- reading


def read_wave(path):
    wave = params.read_columns(path, COLUMNS, error=MeasureError)
    if np.any(np.diff(wave["time"]) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return wave


def read_scalars(path):
    found = params.read_values(path, SCALARS, error=MeasureError, what="scalar")
    if found["f0_hz"] <= 0 or found["rload_ohm"] <= 0 or found["vddl_v"] <= 0:
        raise MeasureError(f"{path}: f0_hz, rload_ohm and vddl_v must be positive")
    order = ("t_car_s", "t_plateau_a_s", "t_plateau_b_s", "t_data_fall_s", "t_data_rise_s",
             "t_data_fall2_s", "t_off_a_s", "t_off_b_s")
    times = [found[k] for k in order]
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: times out of order, expected {' <= '.join(order)}")
    return found

# ---------------------------------------------------------------------------------- envelope


def envelope(t, v, f0, t0):
    """Fundamental's amplitude over each whole carrier period from t0: centres and amplitudes."""
    period = 1.0 / f0
    n = int(np.floor((t[-1] - t0) / period + 1e-6))
    if t0 < t[0] or n < 2:
        raise MeasureError(f"fewer than 2 carrier periods from {t0:.6g} s in the data")
    w = 2 * np.pi * f0
    amp = np.empty(n)
    for k in range(n):
        a = t0 + k * period
        tc, vc = clip(t, v, a, a + period)
        amp[k] = abs(2.0 / period * integral(tc, vc * np.exp(-1j * w * tc)))
    return t0 + period * (np.arange(n) + 0.5), amp


def between(tk, a, b):
    sel = (tk >= a) & (tk <= b)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"fewer than 2 envelope cycles from {a:.6g} s to {b:.6g} s")
    return sel


def level_time(tk, env, level, a, b, rising):
    """Interpolated time at which the envelope passes level within [a, b]: the first upward or the
    last downward passage."""
    sel = between(tk, a, b)
    ts = crossings(tk[sel], env[sel], level, rising)
    if ts.size == 0:
        kind = "rise" if rising else "fall"
        raise MeasureError(f"the envelope does not {kind} through {level:.4g} "
                           f"between {a:.6g} s and {b:.6g} s")
    return ts[0] if rising else ts[-1]


def largest_step(tk, env, a, b):
    sel = between(tk, a, b)
    return np.max(np.abs(np.diff(env[sel])))


def edge_time(t, y, level, rising, after, what):
    ts = crossings(t, y, level, rising)
    ts = ts[ts >= after]
    if ts.size == 0:
        raise MeasureError(f"no {what} after {after:.6g} s")
    return ts[0]

# ---------------------------------------------------------------------------------- figures


def measure(wave, sc):
    t, f0 = wave["time"], sc["f0_hz"]
    period = 1.0 / f0
    tk, env = envelope(t, wave["out"], f0, sc["t_car_s"])

    # plateau
    sel = between(tk, sc["t_plateau_a_s"], sc["t_plateau_b_s"])
    p_plateau = np.mean(env[sel] ** 2) / (2 * sc["rload_ohm"])
    a_plateau = np.sqrt(np.mean(env[sel] ** 2))
    if p_plateau <= 0:
        raise MeasureError("no output on the plateau")

    # gate release and park
    half = sc["vddl_v"] / 2
    t_release = edge_time(t, wave["pdg"], half, False, sc["t_car_s"], "gate release (PDG falling)")
    if t_release > sc["t_plateau_a_s"]:
        raise MeasureError(f"the gate is released at {t_release:.6g} s, after the plateau starts")
    t_park = edge_time(t, wave["pdg"], half, True, sc["t_data_fall2_s"], "gate park (PDG rising)")
    if t_park > sc["t_off_a_s"]:
        raise MeasureError(f"the gate parks at {t_park:.6g} s, after the off bit starts")
    last = tk[tk + period / 2 <= t_park]
    if last.size == 0:
        raise MeasureError("no whole cycle before the gate parks")
    env_park = env[np.searchsorted(tk, last[-1])]

    # ramps
    lo, hi = 0.1 * a_plateau, 0.9 * a_plateau
    t_rise = (level_time(tk, env, hi, t_release, sc["t_data_fall_s"], True)
              - level_time(tk, env, lo, t_release, sc["t_data_fall_s"], True))
    t_fall = (level_time(tk, env, lo, sc["t_data_fall2_s"], t_park, False)
              - level_time(tk, env, hi, sc["t_data_fall2_s"], t_park, False))
    step_ramp = max(largest_step(tk, env, t_release, sc["t_plateau_a_s"]),
                    largest_step(tk, env, sc["t_data_fall2_s"], t_park))

    # reversal: the envelope's lowest point between the first fall of DATA and the second
    sel = between(tk, sc["t_data_fall_s"], sc["t_data_fall2_s"])
    dip = tk[sel][np.argmin(env[sel])]
    step_rev = largest_step(tk, env, dip - 8 * period, dip + 8 * period)
    dip_pct = 100 * np.min(env[sel]) / a_plateau

    # off bit
    sel = between(tk, sc["t_off_a_s"], sc["t_off_b_s"])
    p_off = np.mean(env[sel] ** 2) / (2 * sc["rload_ohm"])
    drop = mean(t, wave["vpa"] - wave["vmod"], sc["t_plateau_a_s"], sc["t_plateau_b_s"])
    vpa_plateau = mean(t, wave["vpa"], sc["t_plateau_a_s"], sc["t_plateau_b_s"])

    return {
        "pout_dbm": 10 * np.log10(p_plateau / 1e-3),
        "vds_peak_v": np.max(np.abs(wave["d"])),
        "rise_ns": t_rise * 1e9,
        "fall_ns": t_fall * 1e9,
        "step_ramp_pct": 100 * step_ramp / a_plateau,
        "step_reversal_pct": 100 * step_rev / a_plateau,
        "reversal_dip_pct": dip_pct,
        "park_pct": 100 * env_park / a_plateau,
        "vmod_release_mv": 1e3 * abs(np.interp(t_release, t, wave["vmod"])),
        "drop_mv": 1e3 * drop,
        "drop_pct": 100 * drop / vpa_plateau,
        "off_dbc": 10 * np.log10(max(p_off, 1e-30) / p_plateau),
        "ivpa_off_ua": 1e6 * mean(t, wave["i_vdd"], sc["t_off_a_s"], sc["t_off_b_s"]),
        "t_release_ns": t_release * 1e9,
        "t_park_ns": t_park * 1e9,
    }


def main(argv=None, env=None):
    return pa_measure.post("ook_measure.py", "ook", read_wave, read_scalars, measure, argv, env)


if __name__ == "__main__":
    sys.exit(main())
