#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# pa_measure.py: pa bench figures from one transient run
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import params  # noqa: E402  (wrdata and 'name value' readers)

# wrdata columns, found by name; supply currents positive when the supply delivers power
COLUMNS = ("time", "d", "g", "out", "i_vdd", "i_vddg", "i_vddl",
           "v_vdd", "v_vddg", "v_vddl", "bp")
SCALARS = ("vth_v", "f0_hz", "rload_ohm", "t_start_s", "t_stop_s")


class MeasureError(Exception):
    """An input that cannot give a trustworthy figure."""


# ---------------------------------------------------------------- reading

def read_wave(path):
    wave = params.read_columns(path, COLUMNS, error=MeasureError)
    if np.any(np.diff(wave["time"]) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return wave


def read_scalars(path):
    found = params.read_values(path, SCALARS, error=MeasureError, what="scalar")
    if found["f0_hz"] <= 0 or found["rload_ohm"] <= 0:
        raise MeasureError(f"{path}: f0_hz and rload_ohm must be positive")
    return found


# ---------------------------------------------------------------- helpers

def integral(t, y):
    """Trapezoid integral of y over t (the simulator's own steps)."""
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))


def clip(t, y, a, b):
    """Samples of y on [a, b], with the ends interpolated in."""
    inside = (t > a) & (t < b)
    tc = np.concatenate(([a], t[inside], [b]))
    return tc, np.interp(tc, t, y)


def mean(t, y, a, b):
    tc, yc = clip(t, y, a, b)
    return integral(tc, yc) / (b - a)


def crossings(t, y, level, rising):
    """Interpolated times at which y crosses level upwards (or downwards)."""
    y0, y1 = y[:-1], y[1:]
    if rising:
        k = np.nonzero((y0 < level) & (y1 >= level))[0]
    else:
        k = np.nonzero((y0 > level) & (y1 <= level))[0]
    return t[k] + (level - y0[k]) * (t[k + 1] - t[k]) / (y1[k] - y0[k])


def first_in(times, a, b, what):
    """First of the times in [a, b); an error if there is none."""
    sel = times[(times >= a) & (times < b)]
    if sel.size == 0:
        raise MeasureError(f"no {what} in the cycle from {a:.6g} s to {b:.6g} s")
    return sel[0]


def cycles(wave, sc):
    """Start times of the window's whole carrier cycles, and the period."""
    period = 1.0 / sc["f0_hz"]
    a, b = sc["t_start_s"], sc["t_stop_s"]
    t = wave["time"]
    if a < t[0] or b > t[-1] or b <= a:
        raise MeasureError(f"window {a:.6g}..{b:.6g} s is outside the data "
                           f"{t[0]:.6g}..{t[-1]:.6g} s")
    n = int(np.floor((b - a) / period + 1e-6))
    if n < 2:
        raise MeasureError(f"window holds {n} whole carrier cycle(s), at least 2 needed")
    return a + period * np.arange(n), period


# ---------------------------------------------------------------- figures

def fundamental_power(t, v, f0, a, b, rload):
    """Power of the f0 component of v into rload: |V1|^2 / (2 R), V1 by Fourier integrals."""
    tc, vc = clip(t, v, a, b)
    w = 2 * np.pi * f0
    v1 = 2.0 / (b - a) * integral(tc, vc * np.exp(-1j * w * tc))
    return abs(v1) ** 2 / (2 * rload)


def turn_on(wave, starts, period, vth):
    """Per cycle |d| at the gate's rising crossing of vth over that cycle's peak |d|, in %."""
    t, d, g = wave["time"], wave["d"], wave["g"]
    ups = crossings(t, g, vth, rising=True)
    pct = []
    for a in starts:
        t_on = first_in(ups, a, a + period, f"rising gate crossing of vth = {vth:g} V")
        tc, dc = clip(t, d, a, a + period)
        peak = np.max(np.abs(dc))
        if peak <= 0:
            raise MeasureError(f"drain stays at 0 V in the cycle from {a:.6g} s")
        pct.append(100.0 * abs(np.interp(t_on, t, d)) / peak)
    return np.array(pct)


def edges(wave, starts, period, rail):
    """Mean 10-90 % rise and 90-10 % fall times of the gate, rail = gate-rail voltage."""
    t, g = wave["time"], wave["g"]
    lo, hi = 0.1 * rail, 0.9 * rail
    up_lo, up_hi = crossings(t, g, lo, True), crossings(t, g, hi, True)
    dn_hi, dn_lo = crossings(t, g, hi, False), crossings(t, g, lo, False)
    rise, fall = [], []
    for a in starts:
        t1 = first_in(up_lo, a, a + period, "gate rise through 10 %")
        rise.append(first_in(up_hi, t1, np.inf, "gate rise through 90 %") - t1)
        t1 = first_in(dn_hi, a, a + period, "gate fall through 90 %")
        fall.append(first_in(dn_lo, t1, np.inf, "gate fall through 10 %") - t1)
    return np.mean(rise), np.mean(fall)


def time_above(t, y, level, a, b):
    """Time that the piecewise-linear y spends above level within [a, b]."""
    tc, yc = clip(t, y, a, b)
    h = np.diff(tc)
    y0, y1 = yc[:-1] - level, yc[1:] - level
    hi, lo = np.maximum(y0, y1), np.minimum(y0, y1)
    frac = np.where(lo >= 0, 1.0,
                    np.where(hi <= 0, 0.0, hi / np.where(hi - lo > 0, hi - lo, 1.0)))
    return np.sum(h * frac)


def measure(wave, sc):
    starts, period = cycles(wave, sc)
    a, b = starts[0], starts[-1] + period
    t, vth = wave["time"], sc["vth_v"]

    pout = fundamental_power(t, wave["out"], sc["f0_hz"], a, b, sc["rload_ohm"])
    pdrain = mean(t, wave["v_vdd"] * wave["i_vdd"], a, b)
    pgate = mean(t, wave["v_vddg"] * wave["i_vddg"], a, b)
    plogic = mean(t, wave["v_vddl"] * wave["i_vddl"], a, b)
    pdc = pdrain + pgate + plogic
    if pout <= 0 or pdrain <= 0 or pdc <= 0:
        raise MeasureError(f"no output or no drain power (pout {pout:.3g} W, "
                           f"pdrain {pdrain:.3g} W, pdc {pdc:.3g} W)")

    von = turn_on(wave, starts, period, vth)
    rise, fall = edges(wave, starts, period, mean(t, wave["v_vddg"], a, b))
    tc, bpc = clip(t, wave["bp"], a, b)
    return {
        "pout_dbm": 10 * np.log10(pout / 1e-3),
        "pout_mw": pout * 1e3,
        "pdrain_mw": pdrain * 1e3,
        "pgate_mw": pgate * 1e3,
        "plogic_mw": plogic * 1e3,
        "pdc_mw": pdc * 1e3,
        "eta_drain_pct": 100 * pout / pdrain,
        "eta_total_pct": 100 * pout / pdc,
        "von_pct": np.max(von),
        "vds_peak_v": np.max(np.abs(wave["d"])),
        "vdg_peak_v": np.max(np.abs(wave["d"] - wave["g"])),
        "gate_rise_ps": rise * 1e12,
        "gate_fall_ps": fall * 1e12,
        "duty_pct": 100 * time_above(t, wave["g"], vth, a, b) / (b - a),
        "bp_min_v": np.min(wave["bp"]),
        "bp_max_v": np.max(wave["bp"]),
        "bp_win_min_v": np.min(bpc),
        "bp_win_max_v": np.max(bpc),
    }


def run_dir(argv, env):
    """The run folder: first argument, else $SIGNOFF_DIR."""
    d = argv[1] if len(argv) > 1 else env.get("SIGNOFF_DIR", "")
    if not d:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give it as the first argument")
    if not os.path.isdir(d):
        raise MeasureError(f"run folder {d} does not exist")
    return d


def post(script, stem, read_wave, read_scalars, measure, argv=None, env=None):
    """Measure STEM_wave.txt and STEM_scalars.txt and print 'name = number'; 1 and no figures on error."""
    argv = sys.argv if argv is None else argv
    env = os.environ if env is None else env
    try:
        d = run_dir(argv, env)
        figs = measure(read_wave(os.path.join(d, f"{stem}_wave.txt")),
                       read_scalars(os.path.join(d, f"{stem}_scalars.txt")))
    except MeasureError as e:
        print(f"{script}: error: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


def main(argv=None, env=None):
    return post("pa_measure.py", "pa", read_wave, read_scalars, measure, argv, env)


if __name__ == "__main__":
    sys.exit(main())
