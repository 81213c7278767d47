# ----------------------------------------------------------------------------------------------
# params.py: Verilog-A model parameters from block runs
# ----------------------------------------------------------------------------------------------
import glob
import math
import os

import numpy as np
import scipy.optimize

K_B_OVER_Q = 8.617333262e-5   # V/K


class ParamError(Exception):
    """A block run's output that cannot give a trustworthy parameter (a sign, size, file or fit)."""


# ------------------------------------------------------------------------------------------ reading

def _vector_name(s):
    """A vector name as wrdata writes it; v(x) is taken as x."""
    s = s.strip().lower()
    if s.startswith("v(") and s.endswith(")"):
        s = s[2:-1]
    return s


def read_columns(path, names, error=ParamError):
    """Columns of an ngspice `wrdata` file (wr_singlescale, wr_vecnames) as float arrays by name.

    Raises error (ParamError here; the pa post script passes its own) on a missing file or column,
    a repeated name, a short, garbled or non-finite row."""
    if not os.path.isfile(path):
        raise error(f"missing file {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise error(f"{path}: no header or fewer than 2 rows")
    header = [_vector_name(h) for h in lines[0].split()]
    if len(set(header)) != len(header):
        raise error(f"{path}: repeated column name in header {header}")
    missing = [n for n in names if n not in header]
    if missing:
        raise error(f"{path}: missing column(s) {' '.join(missing)}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(header):
            raise error(f"{path}:{k}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise error(f"{path}:{k}: unparsable row: {ln.strip()[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        r = np.argwhere(~np.isfinite(data))[0]
        raise error(f"{path}:{r[0] + 2}: NaN or infinite value in column {header[r[1]]}")
    return {n: data[:, header.index(n)] for n in names}


def read_values(path, names, error=ParamError, what="value"):
    """Lines 'name value' of a small text file, as floats by name (other names are ignored).

    Raises error (ParamError here; the pa post script passes its own) naming each missing or
    non-finite what."""
    if not os.path.isfile(path):
        raise error(f"missing file {path}")
    found = {}
    with open(path) as f:
        for k, ln in enumerate(f, start=1):
            fields = ln.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise error(f"{path}:{k}: expected 'name value', got: {ln.strip()[:80]}")
            try:
                found[fields[0].lower()] = float(fields[1])
            except ValueError:
                raise error(f"{path}:{k}: unparsable value: {ln.strip()[:80]}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise error(f"{path}: missing {what}(s) {' '.join(missing)}")
    bad = [n for n in names if not np.isfinite(found[n])]
    if bad:
        raise error(f"{path}: NaN or infinite {what}(s) {' '.join(bad)}")
    return {n: found[n] for n in names}


# ------------------------------------------------------------------------------------------ switch

def ron_from_iv(v, i):
    """Least-squares resistance of an I-V through the origin, sum(v^2) / sum(v i)."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if v.size < 2 or np.any(v <= 0):
        raise ParamError("R_on needs at least two points at positive voltage")
    g = np.sum(v * i) / np.sum(v * v)
    if not g > 0:
        raise ParamError(f"R_on: the current flows against the voltage (conductance {g:.3g} S): swapped sign?")
    resid = np.max(np.abs(i - g * v)) / np.max(np.abs(i))
    if resid > 0.05:
        raise ParamError(f"R_on: the I-V is not a resistance within 5 % (worst point {100 * resid:.1f} %)")
    return 1.0 / g


# I     = kp / (1 + theta V_ov) (V_ov - V_de / 2) V_de / (1 + V_de / ecl)
# V_ov  = vsm ln(1 + e^((V_GS - vth + sigma V_DS)/vsm))
# V_sat = V_ov ecl / (V_ov + ecl)
# V_de  = V_DS V_sat / (V_DS^4 + V_sat^4)^(1/4)
def channel_current(vgs, vds, kp, vth, vsm, theta, ecl, sigma):
    """The autern_switch channel current for V_DS >= 0."""
    vov = vsm * np.logaddexp(0.0, (vgs - vth + sigma * vds) / vsm)
    vdsat = vov * ecl / (vov + ecl)
    vde = vds * vdsat / (vds ** 4 + vdsat ** 4 + 1e-24) ** 0.25
    return kp / (1.0 + theta * vov) * (vov - 0.5 * vde) * vde / (1.0 + vde / ecl)


CHANNEL = ("kp", "vth", "vsm", "theta", "ecl", "sigma")


def fit_channel(vgs, vds, ids, vth0, vg_on):
    """kp, vth, vsm, theta, ecl, sigma of the channel, fitted to forward I-V points (V_DS > 0)."""
    # Each point is weighed by its own size with a floor of 1 % of the largest current at its V_DS,
    # so the turn-on and the fully-on resistance both count.
    vgs, vds, ids = (np.asarray(a, float) for a in (vgs, vds, ids))
    if np.any(vds <= 0):
        raise ParamError("channel fit: forward points need V_DS > 0")
    if np.median(ids[vgs > vth0 + 0.3]) <= 0:
        raise ParamError("channel fit: the on current is not positive: swapped sign?")
    floor = np.zeros_like(ids)
    for v in np.unique(vds):
        sel = vds == v
        floor[sel] = 0.01 * np.max(np.abs(ids[sel]))
    keep = vgs > vth0 - 0.3
    x, y, z, fl = vgs[keep], vds[keep], ids[keep], floor[keep]
    lowest = np.min(vds)
    sel_on = (vds == lowest) & (np.abs(vgs - vg_on) == np.min(np.abs(vgs - vg_on)))
    kp0 = ids[sel_on][0] / lowest / max(vg_on - vth0, 0.1)

    # points at V_DS <= 0.3 V count twice, because the Class-E switch conducts there
    weight = np.where(y <= 0.31, 2.0, 1.0)

    def unpack(p):
        return dict(zip(CHANNEL, (math.exp(p[0]), p[1], math.exp(p[2]), p[3], math.exp(p[4]), p[5])))

    def resid(p):
        return weight * (channel_current(x, y, **unpack(p)) - z) / (np.abs(z) + fl)

    sol = scipy.optimize.least_squares(
        resid, [math.log(kp0), vth0, math.log(0.05), 0.2, math.log(2.0), 0.02],
        bounds=([-20, vth0 - 0.6, math.log(1e-3), 0.0, math.log(0.05), 0.0],
                [5, vth0 + 0.6, math.log(0.5), 5.0, math.log(50.0), 0.5]))
    ch = unpack(sol.x)
    on = x > vth0 + 0.3
    err = (channel_current(x[on], y[on], **ch) - z[on]) / z[on]
    rms_on = float(np.sqrt(np.mean(err ** 2)))
    if rms_on > 0.10:
        raise ParamError(f"channel fit: rms error {100 * rms_on:.1f} % over the on points (limit 10 %)")
    return {**ch, "fit_rms_on": rms_on}


# I = isd (e^(-V_DS / (nd V_T)) - 1), drain below the body
def fit_junction(vds, ids, channel, temp_c):
    """isd and nd from the reverse sweep, the current the fitted channel does not carry."""
    vds, ids = np.asarray(vds, float), np.asarray(ids, float)
    if np.any(vds > 1e-6):
        raise ParamError("junction fit: reverse points need V_DS <= 0")
    deep = vds < -0.5
    if not np.any(deep) or np.median(ids[deep]) >= 0:
        raise ParamError("junction fit: the reverse current is not negative below -0.5 V: swapped sign?")
    # channel with the drain as source: V_GS' = 0 - V_DS, V_DS' = -V_DS
    ich = channel_current(-vds, -vds, **{k: channel[k] for k in CHANNEL})
    ij = -ids - ich
    vt = K_B_OVER_Q * (temp_c + 273.15)
    sel = (ij > 1e-9) & (ij < 1e-3) & (vds < -0.2)
    if np.count_nonzero(sel) < 5:
        return {"isd": 1e-18, "nd": 1.0}      # no junction current to speak of over the sweep
    slope, icpt = np.polyfit(-vds[sel], np.log(ij[sel]), 1)
    if slope <= 0:
        raise ParamError("junction fit: the junction current does not grow with forward voltage")
    return {"isd": float(math.exp(icpt)), "nd": float(1.0 / (slope * vt))}


def c_from_ramp(t, v, i, window=None, dv=0.05):
    """(v, C) from a charge ramp's rising part within window, C = dQ/dV at steps of dv."""
    # Steps of charge rather than of current, so the simulator's time-step noise in i averages out.
    t, v, i = (np.asarray(a, float) for a in (t, v, i))
    if t.size < 10 or np.any(np.diff(t) <= 0):
        raise ParamError("charge ramp: too few points or time not increasing")
    inside = np.ones_like(t, bool) if window is None else (t >= window[0]) & (t <= window[1])
    ts, vs, is_ = t[inside], v[inside], i[inside]
    if ts.size < 10:
        raise ParamError("charge ramp: fewer than 10 points in the window")
    # the ramp: from the last point at its lowest voltage to the first at its highest
    k0 = np.nonzero(vs <= vs.min() + 1e-9)[0][-1]
    k1 = np.nonzero(vs >= vs.max() - 1e-9)[0][0]
    if k1 <= k0 or vs[k1] - vs[k0] < 4 * dv:
        raise ParamError("charge ramp: the voltage does not rise")
    ts, vs, is_ = ts[k0:k1 + 1], vs[k0:k1 + 1], is_[k0:k1 + 1]
    if np.any(np.diff(vs) < -1e-9):
        raise ParamError("charge ramp: the voltage falls on the ramp")
    q = np.concatenate(([0.0], np.cumsum(0.5 * (is_[1:] + is_[:-1]) * np.diff(ts))))
    grid = np.arange(vs[0], vs[-1] + 1e-12, dv)
    qg = np.interp(grid, vs, q)
    c = np.diff(qg) / dv
    if np.median(c) <= 0:
        raise ParamError(f"charge ramp: negative capacitance ({np.median(c):.3g} F): swapped sign?")
    return 0.5 * (grid[1:] + grid[:-1]), c


def charge_moved(t, v, i, window):
    """Charge delivered by the current i over window, against v (which rises over it): (v, q)."""
    t, v, i = (np.asarray(a, float) for a in (t, v, i))
    sel = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(sel) < 10:
        raise ParamError("charge run: fewer than 10 points in the window")
    ts, vs, is_ = t[sel], v[sel], i[sel]
    q = np.concatenate(([0.0], np.cumsum(0.5 * (is_[1:] + is_[:-1]) * np.diff(ts))))
    if np.any(np.diff(vs) < -1e-6):
        raise ParamError("charge run: the driving voltage falls within the window")
    return vs, q


# The charge average of C_gd over 0..v_DS,max is the one C_gd of Choi and Long, "The Effect of
# Transistor Feedback Capacitance in Class-E Power Amplifiers", section II.B.
def charge_average(v, c, v_max):
    """Q(v_max) / v_max: the capacitance that holds the same charge at v_max (trapezoid from 0 V)."""
    v, c = np.asarray(v, float), np.asarray(c, float)
    if v_max <= v[0] or v_max > v[-1]:
        raise ParamError(f"charge average: {v_max:.3g} V is outside the ramp {v[0]:.3g}..{v[-1]:.3g} V")
    vv = np.concatenate(([0.0], v[(v > 0) & (v < v_max)], [v_max]))
    cc = np.interp(vv, v, c)
    return float(np.sum(0.5 * (cc[1:] + cc[:-1]) * np.diff(vv)) / v_max)


# law of C_ds(V), and of C_gd(V) against V_DG, both with the gate held low
def cap_law(v, c0, cj, pb, m):
    """The junction law of the model's capacitances: C(V) = c0 + cj / (1 + V/pb)^m."""
    return c0 + cj / (1.0 + np.asarray(v, float) / pb) ** m


def fit_cap_law(v, c, what):
    """c0, cj, pb, m of the junction law, fitted to (v, C) for V >= 0 (what names it in errors)."""
    v, c = np.asarray(v, float), np.asarray(c, float)
    if np.any(c <= 0):
        raise ParamError(f"{what} fit: a capacitance is not positive")
    sel = v >= 0.0
    x, y = v[sel], c[sel] * 1e15          # fitted in fF, so the four unknowns are of one size
    p0 = [0.5 * np.min(y), np.max(y) - 0.5 * np.min(y), 0.8, 0.4]
    try:
        p, _ = scipy.optimize.curve_fit(cap_law, x, y, p0=p0, bounds=([0, 0, 0.05, 0.01], [1e4, 1e4, 5.0, 0.99]),
                                        max_nfev=20000)
    except (RuntimeError, ValueError) as err:
        raise ParamError(f"{what} fit failed: {err}") from None
    # within 5 % from 0.1 V up; below it (the overlap's steep first tenth of a volt) within 12 %
    err = np.abs(cap_law(x, *p) / y - 1)
    for lo, limit in ((0.1, 0.05), (0.0, 0.12)):
        worst = float(np.max(err[x >= lo]))
        if worst > limit:
            raise ParamError(f"{what} fit: worst point {100 * worst:.1f} % off above {lo:g} V "
                             f"(limit {100 * limit:g} %)")
    return p[0] * 1e-15, p[1] * 1e-15, p[2], p[3]


# charge the drain gives the forming channel, gate rising, drain at 0 V, beyond C_gd's own
def channel_charge(v, cch, vch, sch):
    """q_ch(V) = cch sch ln(1 + e^((V - vch)/sch))."""
    return cch * sch * np.logaddexp(0.0, (np.asarray(v, float) - vch) / sch)


def fit_channel_charge(vg, q):
    """cch, vch, sch of channel_charge, fitted to (V_GS, q) in fC-sized units."""
    vg, q = np.asarray(vg, float), np.asarray(q, float) * 1e15
    if q[-1] <= 0:
        raise ParamError("channel charge: the drain gives no charge as the gate rises: swapped sign?")
    try:
        p, _ = scipy.optimize.curve_fit(channel_charge, vg, q, p0=[q[-1] / max(vg[-1] - 0.5, 0.1), 0.5, 0.1],
                                        bounds=([0, -1, 0.01], [1e4, 3, 1]), max_nfev=20000)
    except (RuntimeError, ValueError) as err:
        raise ParamError(f"channel charge fit failed: {err}") from None
    worst = float(np.max(np.abs(channel_charge(vg, *p) - q)) / q[-1])
    if worst > 0.03:
        raise ParamError(f"channel charge fit: worst point {100 * worst:.1f} % of the full charge off (limit 3 %)")
    return {"cch": p[0] * 1e-15, "vch": p[1], "sch": p[2]}


def switch_params(folder, temp_c, vg_on, vds_max):
    """Every switch parameter from the switch block run's files in folder."""
    vth_crit = read_values(os.path.join(folder, "sw_vth.txt"), ["vth_v"])["vth_v"]
    files = sorted(glob.glob(os.path.join(folder, "sw_iv_*")))
    if len(files) < 3:
        raise ParamError(f"{folder}: fewer than 3 forward I-V files sw_iv_*")
    vg, vd, idr = [], [], []
    for f in files:
        col = read_columns(f, ["vg", "vds", "id"])
        vg.append(col["vg"])
        vd.append(col["vds"])
        idr.append(col["id"])
    vg, vd, idr = np.concatenate(vg), np.concatenate(vd), np.concatenate(idr)
    ch = fit_channel(vg, vd, idr, vth_crit, vg_on)
    # R_on at the gate's high level from the two lowest drain voltages
    lows = np.unique(vd)[:2]
    pts_v, pts_i = [], []
    for v in lows:
        sel = vd == v
        pts_v.append(v)
        pts_i.append(np.interp(vg_on, vg[sel], idr[sel]))
    ron = ron_from_iv(pts_v, pts_i)
    rev = read_columns(os.path.join(folder, "sw_rev.txt"), ["vds", "id"])
    jn = fit_junction(rev["vds"], rev["id"], ch, temp_c)
    ramp = read_columns(os.path.join(folder, "sw_ramp.txt"), ["time", "vds", "vgs", "id", "ig"])
    # the drain's ramp (1 to 5.5 ns, gate at 0 V): C_dd and C_gd against V_DS, C_ds = C_dd - C_gd
    v_dd, c_dd = c_from_ramp(ramp["time"], ramp["vds"], ramp["id"], window=(1e-9, 5.5e-9))
    v_gd, c_gd = c_from_ramp(ramp["time"], ramp["vds"], -ramp["ig"], window=(1e-9, 5.5e-9))
    cds0, cj0, pb, mj = fit_cap_law(v_dd, c_dd - np.interp(v_dd, v_gd, c_gd), "C_ds")
    cgd0, cgj, pbg, mg = fit_cap_law(v_gd, c_gd, "C_gd")
    # the gate's ramp (8 to 9 ns, drain at 0 V): the charge the drain gives, less C_gd's own
    vg_r, q_d = charge_moved(ramp["time"], ramp["vgs"], -ramp["id"], (8e-9, 9e-9))
    chg = fit_channel_charge(vg_r, q_d - (cgd0 + cgj) * vg_r)
    return {"vth_crit": vth_crit, "ron": ron, "cgd": charge_average(v_gd, c_gd, vds_max),
            "cdd_at_0": float(np.interp(0.0, v_dd, c_dd)), **ch, **jn,
            "cds0": cds0, "cj0": cj0, "pb": pb, "mj": mj, "cgd0": cgd0, "cgj": cgj, "pbg": pbg, "mg": mg, **chg}


# ------------------------------------------------------------------------------------------ bank

def series_rc(g, b, f):
    """Series R and C of an admittance Y = g + jb at frequency f: Z = 1/Y = R + 1/(j w C)."""
    if not b > 0:
        raise ParamError(f"bank: susceptance {b:.3g} S is not capacitive: swapped sign?")
    if g < 0:
        raise ParamError(f"bank: negative conductance {g:.3g} S")
    w = 2 * math.pi * f
    mag2 = g * g + b * b
    return g / mag2, mag2 / (w * b)


# bank: two series R-C branches at each code, fitted to its admittance at 400 MHz and harmonics
def branch_admittance(w, rb, cb, rx, cx):
    """The bank's two branches at angular frequency w: rb in series with cb, rx in series with cx."""
    w = np.asarray(w, float)
    y = 1.0 / (rb + 1.0 / (1j * w * cb))
    if cx > 0:
        y = y + 1.0 / (rx + 1.0 / (1j * w * cx))
    return y


def fit_bank_branches(f, g, b):
    """rb, cb, rx, cx of the bank's two branches, fitted to its admittance g + jb at the frequencies f."""
    # The loss branch holds the off bits' plates, whose conductance rises with frequency and levels
    # off. It is kept at or above 10 kohm, apart from the switches.
    f, g, b = (np.asarray(a, float) for a in (f, g, b))
    if f.size < 3:
        raise ParamError("bank fit: fewer than 3 frequencies")
    for gk, bk, fk in zip(g, b, f):
        series_rc(gk, bk, fk)
    if np.any(g <= 0):
        raise ParamError("bank fit: a conductance is not positive")
    w = 2 * math.pi * f
    c_f0 = series_rc(g[0], b[0], f[0])[1]
    r_hi = series_rc(g[-1], b[-1], f[-1])[0]

    def unpack(p):
        return math.exp(p[0]), p[1] * c_f0, math.exp(p[2]), p[3] * c_f0

    def resid(p):
        y = branch_admittance(w, *unpack(p))
        return np.concatenate([(y.real - g) / g, (y.imag - b) / b])

    lo = [math.log(1e-3), 0.0, math.log(1e4), 0.0]
    hi = [math.log(1e3), 2.0, math.log(1e8), 1.0]
    best = None
    for rx0 in (1e4, 1e5, 1e6):
        for share in (0.02, 0.1):
            p0 = [math.log(min(max(r_hi, 2e-3), 5e2)), 1.0 - share, math.log(rx0), share]
            sol = scipy.optimize.least_squares(resid, p0, bounds=(lo, hi))
            if best is None or sol.cost < best.cost:
                best = sol
    rb, cb, rx, cx = unpack(best.x)
    err_g = float(np.max(np.abs(best.fun[:f.size])))
    err_b = float(np.max(np.abs(best.fun[f.size:])))
    if err_b > 0.01 or err_g > 0.05:
        raise ParamError(f"bank fit: worst point {100 * err_g:.1f} % off in conductance (limit 5 %), "
                         f"{100 * err_b:.2f} % in susceptance (limit 1 %)")
    return {"rb": rb, "cb": cb, "rx": rx, "cx": cx, "fit_err_g": err_g}


def bank_params(folder, f0):
    """The two branches of every code, and the series-equivalent c_f0 and r_f0 at f0."""
    path = os.path.join(folder, "bank_ac.txt")
    col = read_columns(path, ["code", "f_hz", "g_s", "b_s"])
    out = {}
    for k in range(16):
        sel = np.round(col["code"]) == k
        harm = col["f_hz"][sel] / f0
        if harm.size < 3 or np.any(np.abs(harm - np.arange(1, harm.size + 1)) > 1e-6):
            raise ParamError(f"{path}: code {k} has frequencies {list(col['f_hz'][sel])}, "
                             f"not the carrier and its harmonics from the first on")
        fit = fit_bank_branches(col["f_hz"][sel], col["g_s"][sel], col["b_s"][sel])
        r0, c0 = series_rc(col["g_s"][sel][0], col["b_s"][sel][0], f0)
        out[k] = {**fit, "r_f0": r0, "c_f0": c0}
    extra = sorted(set(int(round(c)) for c in col["code"]) - set(range(16)))
    if extra:
        raise ParamError(f"{path}: codes {extra} outside 0..15")
    steps = [out[k + 1]["c_f0"] - out[k]["c_f0"] for k in range(15)]
    if min(steps) <= 0:
        raise ParamError(f"bank: capacitance not monotonic in the code (least step {min(steps):.3g} F)")
    return out


# ------------------------------------------------------------------------------------------ drive

def _crossings(t, y, level, rising):
    """Interpolated times at which y crosses level upwards (or downwards)."""
    y0, y1 = y[:-1], y[1:]
    k = np.nonzero((y0 < level) & (y1 >= level))[0] if rising else np.nonzero((y0 > level) & (y1 <= level))[0]
    return t[k] + (level - y0[k]) * (t[k + 1] - t[k]) / (y1[k] - y0[k])


def _window(times, a, b, what, n):
    sel = times[(times >= a) & (times < b)]
    if sel.size != n:
        raise ParamError(f"drive: {sel.size} {what} in the window, {n} expected")
    return sel


def drive_params(t, g, vin, i_g, i_l, v_g, v_l, t_start, t_stop, f0, vth, v_in_mid):
    """Duty at vth, 10-90 % edges, high level, delay and energy per cycle of the drive run's window."""
    t, g = np.asarray(t, float), np.asarray(g, float)
    period = 1.0 / f0
    n = int(round((t_stop - t_start) / period))
    if n < 2 or abs((t_stop - t_start) - n * period) > 1e-3 * period:
        raise ParamError("drive: the window is not a whole number (>= 2) of carrier cycles")
    if t_start < t[0] or t_stop > t[-1]:
        raise ParamError("drive: the window lies outside the run")
    inside = (t >= t_start) & (t <= t_stop)
    v_hi = float(np.max(g[inside]))
    if v_hi < 2 * vth:
        raise ParamError(f"drive: the gate reaches only {v_hi:.3g} V")
    up = _window(_crossings(t, g, vth, True), t_start, t_stop, "rising threshold crossings", n)
    dn = _crossings(t, g, vth, False)
    dn = np.array([dn[dn > u][0] for u in up if np.any(dn > u)])
    if dn.size != n:
        raise ParamError("drive: a rising crossing has no falling one after it")
    duty = float(np.mean(dn - up) / period)
    lo, hi = 0.1 * v_hi, 0.9 * v_hi
    r10, r90 = _crossings(t, g, lo, True), _crossings(t, g, hi, True)
    f90, f10 = _crossings(t, g, hi, False), _crossings(t, g, lo, False)
    rise = np.mean([r90[r90 > a][0] - a for a in _window(r10, t_start, t_stop, "rises through 10 %", n)])
    fall = np.mean([f10[f10 > a][0] - a for a in _window(f90, t_start, t_stop, "falls through 90 %", n)])
    # delay from the carrier's mid-swing rise to the gate's threshold rise, in the same cycle
    cin = _window(_crossings(t, np.asarray(vin, float), v_in_mid, True), t_start - period, t_stop, "carrier rises", n + 1)
    delay = float(np.mean([u - cin[cin < u][-1] for u in up]))

    def energy(v, i):
        tc = np.concatenate(([t_start], t[inside], [t_stop]))
        p = np.interp(tc, t, np.asarray(v, float) * np.asarray(i, float))
        return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tc)) / n)

    e_g, e_l = energy(v_g, i_g), energy(v_l, i_l)
    if e_g <= 0 or e_l <= 0:
        raise ParamError(f"drive: a supply delivers no energy (gate rail {e_g:.3g} J, logic {e_l:.3g} J): swapped sign?")
    return {"duty": duty, "t_rise": float(rise), "t_fall": float(fall), "v_hi": v_hi, "delay": delay,
            "e_gate": e_g, "e_logic": e_l,
            "v_gate_rail": float(np.mean(np.asarray(v_g, float)[inside])),
            "v_logic": float(np.mean(np.asarray(v_l, float)[inside]))}


def drive_from_files(folder, f0, vth, v_in_mid):
    """drive_params from the drive run's files in folder."""
    w = read_columns(os.path.join(folder, "drive_wave.txt"), ["time", "g", "in", "i_vddg", "i_vddl", "v_vddg", "v_vddl"])
    sc = read_values(os.path.join(folder, "drive_scalars.txt"), ["t_start_s", "t_stop_s"])
    return drive_params(w["time"], w["g"], w["in"], w["i_vddg"], w["i_vddl"], w["v_vddg"], w["v_vddl"],
                        sc["t_start_s"], sc["t_stop_s"], f0, vth, v_in_mid)


def gate_pulse(vth, v_hi, duty, t_rise, t_fall, period):
    """Full edges, top width and rise-to-vth time of a trapezoid 0 -> v_hi above vth for duty."""
    if not 0 < vth < v_hi:
        raise ParamError(f"gate pulse: threshold {vth:.3g} V outside 0..{v_hi:.3g} V")
    tr, tf = t_rise / 0.8, t_fall / 0.8
    x = vth / v_hi
    width = duty * period - (tr + tf) * (1 - x)
    if width <= 0 or width + tr + tf >= period:
        raise ParamError("gate pulse: the edges and the duty do not fit in one period")
    return tr, tf, width, tr * x
