#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# records.py: model records rendered as tables and plots
# ----------------------------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(1, str(ROOT / "model"))

import pa_measure  # noqa: E402
import params as P  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_hot", "fs_cold")
KINDS = {"supply": "sweep-supply", "trim": "sweep-trim-corners", "spectra": "spectra", "loss": "loss-budget"}
VDD_GRID = (0.6, 0.7, 0.8, 0.9, 1.0)        # drain supply, V
VDDG_GRID = (2.3, 2.5, 2.7)                  # gate rail, V
HARMONICS = range(2, 6)
SPECTRA_CYCLES = 100                         # whole carrier cycles of the model's long run
K_BOLTZ_Q = 8.617333262e-5                   # k/q, V/K
LOSS_PARTS = ("output", "harmonics", "conduction", "turn_on", "turn_off", "off", "charge", "choke", "ls", "lm",
              "bank_r")


class RecordError(Exception):
    """A record that can't be made or rendered."""


# ------------------------------------------------------------------------------ one run's analysis

def _window(t, cols, t0, t1):
    """The columns over [t0, t1], with the ends interpolated, for trapezoid integrals."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise RecordError(f"window {t0:.4g}-{t1:.4g} s outside the run {t[0]:.4g}-{t[-1]:.4g} s")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    return tw, [np.concatenate(([np.interp(t0, t, c)], c[inner], [np.interp(t1, t, c)])) for c in cols]


def mean(t, y):
    return np.trapezoid(y, t) / (t[-1] - t[0])


def fourier(t, y, f0, kmax):
    """Peak amplitudes c_k (complex) of y over whole periods of f0 on t: c_0 the mean."""
    c = [mean(t, y)]
    for k in range(1, kmax + 1):
        c.append(2.0 * mean(t, y * np.exp(-2j * math.pi * k * f0 * t)))
    return np.array(c)


def whole_window(sc):
    """The run's measuring window as a whole number of carrier periods, from pa_scalars.txt."""
    f0, t0, t1 = sc["f0_hz"], sc["t_start_s"], sc["t_stop_s"]
    n = round((t1 - t0) * f0)
    if n < 1 or abs((t1 - t0) * f0 - n) > 1e-3:
        raise RecordError(f"window {t0:.4g}-{t1:.4g} s is not a whole number of carrier periods")
    return f0, t0, t0 + n / f0


def spectrum(folder):
    """The output's harmonics 2..5 in dBc into the load, over a run's window (pa_wave.txt)."""
    wave = pa_measure.read_wave(Path(folder) / "pa_wave.txt")
    sc = pa_measure.read_scalars(Path(folder) / "pa_scalars.txt")
    f0, t0, t1 = whole_window(sc)
    tw, (out,) = _window(wave["time"], [wave["out"]], t0, t1)
    c = np.abs(fourier(tw, out, f0, max(HARMONICS)))
    return {"cycles": round((t1 - t0) * f0), "fund_dbm": 10 * math.log10(c[1] ** 2 / 2 / sc["rload_ohm"] / 1e-3),
            "dbc": {str(k): 20 * math.log10(c[k] / c[1]) for k in HARMONICS}}


def board_coils():
    """Choke, Ls and Lm of benches/board.spice with its coils' self-capacitance and Q."""
    text = (BENCHES / "board.spice").read_text()
    scale = {"n": 1e-9, "p": 1e-12, "f": 1e-15}

    def value(name):
        m = re.search(rf"^\.param\s+{name}\s*=\s*([\d.]+)([npf])\s*$", text, re.M)
        if not m:
            raise RecordError(f"benches/board.spice has no '.param {name} = <n>[npf]'")
        return float(m.group(1)) * scale[m.group(2)]
    q = re.search(r"^R1\s+a\s+b\s+\{([\d.]+)\*xeff\}", text, re.M)
    if not q:
        raise RecordError("benches/board.spice: no coil loss line 'R1 a b {Q*xeff}'")
    return {"lch": value("lch"), "ls": value("ls"), "lm": value("lm")}, value("cp"), float(q.group(1))


def coil_rp(l, cp, q, f0):
    """A coil's parallel loss resistance: Q times its effective reactance (benches/board.spice)."""
    w = 2 * math.pi * f0
    return q * w * l / (1.0 - w * w * l * cp)


def channel(vg, vd, sw, temp):
    """The model's channel and drain-body junction current into the drain (model/autern_pa.va)."""
    sgn = np.where(vd >= 0, 1.0, -1.0)
    vgx = np.where(vd >= 0, vg, vg - vd)
    ich = sgn * P.channel_current(vgx, np.abs(vd), *(sw[k] for k in P.CHANNEL))
    vt = K_BOLTZ_Q * (temp + 273.15)
    return ich - sw["isd"] * (np.exp(np.minimum(-vd / (sw["nd"] * vt), 80.0)) - 1.0)


def loss_budget(folder, p, code, gate):
    """Drain supply power split by where it goes (mW), from one model run and its gate pulse."""
    folder = Path(folder)
    wave = pa_measure.read_wave(folder / "pa_wave.txt")
    sc = pa_measure.read_scalars(folder / "pa_scalars.txt")
    nodes = P.read_columns(folder / "model_nodes.txt", ["time", "ns", "m", "i_sw", "i_g"])
    if len(nodes["time"]) != len(wave["time"]) or np.any(nodes["time"] != wave["time"]):
        raise RecordError(f"{folder}: model_nodes.txt and pa_wave.txt differ in time")
    f0, t0, t1 = whole_window(sc)
    names = ["d", "g", "out", "i_vdd", "i_vddg", "i_vddl", "v_vdd", "v_vddg", "v_vddl"]
    tw, cols = _window(wave["time"], [wave[k] for k in names] + [nodes[k] for k in ("ns", "m", "i_sw", "i_g")],
                       t0, t1)
    w = dict(zip(names + ["ns", "m", "i_sw", "i_g"], cols))
    coils, cp, q = board_coils()
    sw, bank = p["sw"], p["bank"][code]
    mw = 1e3
    res = {}
    res["drain_supply"] = mw * mean(tw, w["v_vdd"] * w["i_vdd"])
    res["gate_input"] = mw * mean(tw, w["g"] * w["i_g"])
    c_out = fourier(tw, w["out"], f0, 20)
    res["output"] = mw * abs(c_out[1]) ** 2 / 2 / sc["rload_ohm"]
    res["harmonics"] = mw * mean(tw, w["out"] ** 2) / sc["rload_ohm"] - res["output"]
    # switch channel by gate phase: rising edge, top, falling edge, low
    p_ch = w["d"] * channel(w["g"], w["d"], sw, p["temp"])
    ph = np.mod(tw - gate["g_t0"], 1.0 / f0)
    rise, top = gate["g_tr"], gate["g_tr"] + gate["g_pw"]
    fall = top + gate["g_tf"]
    for name, sel in (("turn_on", ph < rise), ("conduction", (ph >= rise) & (ph < top)),
                      ("turn_off", (ph >= top) & (ph < fall)), ("off", ph >= fall)):
        res[name] = mw * np.trapezoid(np.where(sel, p_ch, 0.0), tw) / (tw[-1] - tw[0])
    res["switch_terminals"] = mw * mean(tw, w["d"] * w["i_sw"] + w["g"] * w["i_g"])
    # The switch terminals take more than the channel and junction currents: the channel charge is
    # drawn from the drain and given back at other drain voltages, and C_gd's charge moves at the edges.
    res["charge"] = res["switch_terminals"] - sum(res[k] for k in ("turn_on", "conduction", "turn_off", "off"))
    res["choke"] = mw * mean(tw, (w["v_vdd"] - w["d"]) ** 2) / coil_rp(coils["lch"], cp, q, f0)
    res["ls"] = mw * mean(tw, (w["d"] - w["ns"]) ** 2) / coil_rp(coils["ls"], cp, q, f0)
    res["lm"] = mw * mean(tw, (w["m"] - w["out"]) ** 2) / coil_rp(coils["lm"], cp, q, f0)
    # bank branches by harmonic, i_k = v_k Y(k w)
    c_d = fourier(tw, w["d"], f0, 20)
    res["bank_r"] = mw * sum(abs(c_d[k]) ** 2 / 2 * P.branch_admittance(
        2 * math.pi * k * f0, bank["rb"], bank["cb"], bank["rx"], bank["cx"]).real for k in range(1, 21))
    res["sum"] = sum(res[k] for k in LOSS_PARTS)
    res["residual"] = res["drain_supply"] + res["gate_input"] - res["sum"]
    res["gate_rail"] = mw * mean(tw, w["v_vddg"] * w["i_vddg"])
    res["logic"] = mw * mean(tw, w["v_vddl"] * w["i_vddl"])
    res["cycles"] = round((t1 - t0) * f0)
    return res


# ------------------------------------------------------------------------------ rendering

def load(kind, folder):
    """The corners' JSON records of one kind; every sign-off corner must be there."""
    folder = Path(folder)
    got = {}
    for c in CORNERS:
        f = folder / f"{c}.json"
        if not f.is_file():
            raise RecordError(f"no record {f}: run the model bench at {c} with --record {kind}")
        rec = json.loads(f.read_text())
        if rec.get("kind") != kind:
            raise RecordError(f"{f} is a {rec.get('kind')!r} record, not {kind!r}")
        got[c] = rec
    return got


def header(kind, recs, extra=""):
    first = recs[CORNERS[0]]
    return (f"<!-- generated by benches/records.py {kind} (make {KINDS[kind]}); do not edit by hand -->\n"
            f"# {TITLES[kind]}\n\n"
            f"From the Verilog-A model (model/autern_pa.va) with its parameters from the block runs of each "
            f"corner on the extracted core (sw, drv_pre, drv_out and bank from their layouts, capacitance only; "
            f"buf18 and ls25 schematic), made by the model bench `{first['command']}` on {first['date']}; "
            f"committed trim code {first['code']}.{extra}\n\n")


TITLES = {"supply": "Supply sweep", "trim": "Trim sweep at every corner", "spectra": "Output spectrum",
          "loss": "Loss budget"}


def render_supply(recs, pa_runs):
    out = [header("supply", recs, " Transistor points: `signoff sim signoff/autern.toml pa --corner tt --at "
                  "vdd=...` or `--at vddg=...` (pa bench, extracted core).")]
    for c in CORNERS:
        out.append(f"## {c} (logic {recs[c]['vddl']:g} V, {recs[c]['temp']:g} C)\n\n"
                   "| drain supply (V) | gate rail (V) | output (dBm) | drain eff. (%) | overall eff. (%) | "
                   "turn-on (% of peak) | peak V_DS (V) | DC power (mW) |\n|---|---|---|---|---|---|---|---|\n")
        for pt in recs[c]["points"]:
            out.append(f"| {pt['vdd']:.2f} | {pt['vddg']:.2f} | {pt['pout_dbm']:.2f} | {pt['eta_drain_pct']:.1f} | "
                       f"{pt['eta_total_pct']:.1f} | {pt['von_pct']:.2f} | {pt['vds_peak_v']:.2f} | "
                       f"{pt['pdc_mw']:.2f} |\n")
        out.append("\n")
    out.append("## Points checked on transistors at tt\n\n| drain supply (V) | gate rail (V) | output (dBm), "
               "model / transistors | overall eff. (%), model / transistors | turn-on (% of peak), model / "
               "transistors |\n|---|---|---|---|---|\n")
    tt = {(round(pt["vdd"], 3), round(pt["vddg"], 3)): pt for pt in recs["tt"]["points"]}
    for run in pa_runs:
        vdd, vddg = run["vdd"], run["vddg"]
        m = tt.get((round(vdd, 3), round(vddg, 3)))
        if m is None:
            raise RecordError(f"transistor point {vdd} V / {vddg} V is not on the model's grid")
        out.append(f"| {vdd:.2f} | {vddg:.2f} | {m['pout_dbm']:.2f} / {run['pout_dbm']:.2f} | "
                   f"{m['eta_total_pct']:.1f} / {run['eta_total_pct']:.1f} | {m['von_pct']:.2f} / "
                   f"{run['von_pct']:.2f} |\n")
    out.append("\nAway from the corner's own gate rail the model keeps the drive run's edges, duty and delay, and "
               "scales only the gate's high level and the driver's energy per cycle (with the rail's square); "
               "the real driver's edges move with the rail, which the turn-on voltage at the other gate rails "
               "shows against the transistors. The operating range is 0.7-0.9 V on the drain and 2.3-2.7 V on "
               "the gate rail; the 0.6 V and 1.0 V points lie outside it.\n")
    return "".join(out)


def render_trim(recs, pa_codes):
    code = recs["tt"]["code"]
    out = [header("trim", recs, " **Bold**: the committed code; the best code of each corner by least "
                  "turn-on voltage is marked *. The column of tt on transistors is the trim bench on all 16 "
                  "codes (`signoff sim signoff/autern.toml trim --corner tt -D trim_args=--all`, pa bench, "
                  "extracted core).")]
    out.append("Turn-on voltage, % of the peak drain voltage, and output power (dBm):\n\n| code | tt turn-on, "
               "transistors | " + " | ".join(f"{c} turn-on | {c} output" for c in CORNERS) + " |\n|---|---|"
               + "---|---|" * len(CORNERS) + "\n")
    best = {c: min(recs[c]["codes"], key=lambda r: r["von_pct"])["code"] for c in CORNERS}
    best_pa = min(range(16), key=lambda i: pa_codes[i]["von_pct"])
    for i in range(16):
        cells = [f"{pa_codes[i]['von_pct']:.2f}" + ("*" if i == best_pa else "")]
        for c in CORNERS:
            r = recs[c]["codes"][i]
            mark = "*" if r["code"] == best[c] else ""
            cells += [f"{r['von_pct']:.2f}{mark}", f"{r['pout_dbm']:.2f}"]
        label = f"**{i}**" if i == code else str(i)
        out.append(f"| {label} | " + " | ".join(cells) + " |\n")
    out.append("\nBest code by the model: " + ", ".join(f"{c} {best[c]}" for c in CORNERS)
               + f"; by the transistors at tt: {best_pa}. The committed code {code} was chosen at typical on "
               "transistors (benches/trim.py).\n")
    return "".join(out)


def render_spectra(recs):
    out = [header("spectra", recs, f" The model over {recs['tt']['model']['cycles']} whole carrier cycles; "
                  f"the transistors (pa bench, extracted core, committed code) over the pa window of "
                  f"{recs['tt']['transistors']['cycles']} cycles, run beside the model at each corner.")]
    out.append("Harmonics of the output into 50 ohm, dBc:\n\n| corner | view | fundamental (dBm) | "
               + " | ".join(f"H{k}" for k in HARMONICS) + " |\n|---|---|---|" + "---|" * len(HARMONICS) + "\n")
    for c in CORNERS:
        for view in ("model", "transistors"):
            s = recs[c][view]
            out.append(f"| {c} | {view} | {s['fund_dbm']:.2f} | "
                       + " | ".join(f"{s['dbc'][str(k)]:.1f}" for k in HARMONICS) + " |\n")
    out.append("\nThe transistors' window is short: a harmonic below about -60 dBc there is near the "
               "integration's resolution.\n")
    return "".join(out)


LOSS_ROWS = (("drain_supply", "drain supply (DC in)"), ("gate_input", "gate input, through C_gd and the channel "
             "charge (the model's ideal gate source)"), ("output", "output, fundamental into 50 ohm"),
             ("harmonics", "output, harmonics into 50 ohm"), ("conduction", "switch conduction (gate high)"),
             ("turn_on", "switch at turn-on (gate rising: discharge of what is left on the drain)"),
             ("turn_off", "switch at turn-off (gate falling)"), ("off", "switch off (gate low)"),
             ("charge", "switch, channel charge and C_gd currents (its terminals' power less its channel's)"),
             ("choke", "choke"), ("ls", "Ls"), ("lm", "Lm"), ("bank_r", "bank, both branches"),
             ("sum", "sum of the parts"), ("residual", "drain supply + gate input - sum"))


def render_loss(recs):
    worst = min(CORNERS, key=lambda c: recs[c]["model_figures"]["eta_total_pct"])
    shown = ["tt"] + ([worst] if worst != "tt" else [])
    out = [header("loss", recs, f" At tt and at the corner of least overall efficiency by the model, {worst}; "
                  f"a model run's measuring window of {recs['tt']['budget']['cycles']} cycles.")]
    out.append("| mW | " + " | ".join(shown) + " |\n|---|" + "---|" * len(shown) + "\n")
    for key, label in LOSS_ROWS:
        out.append(f"| {label} | " + " | ".join(f"{recs[c]['budget'][key]:.4f}" for c in shown) + " |\n")
    out.append("\nDriver power, model (energy per cycle from the drive's block run) against the transistors' "
               "pa run at the same corner and code:\n\n| mW | " + " | ".join(shown) + " |\n|---|"
               + "---|" * len(shown) + "\n")
    for key, label in (("gate_rail", "gate rail"), ("logic", "logic supply")):
        out.append(f"| {label}, model / transistors | " + " | ".join(
            f"{recs[c]['budget'][key]:.3f} / {recs[c]['transistors']['p' + ('gate' if key == 'gate_rail' else 'logic') + '_mw']:.3f}"
            for c in shown) + " |\n")
    out.append("| drain supply, model / transistors | " + " | ".join(
        f"{recs[c]['budget']['drain_supply']:.3f} / {recs[c]['transistors']['pdrain_mw']:.3f}" for c in shown) + " |\n")
    out.append("\nHow closely it closes: " + "; ".join(
        f"at {c} the parts sum to the model's drain supply and gate input within "
        f"{100 * abs(b['residual']) / b['drain_supply']:.2f} %, and the model's drain supply is "
        f"{100 * (b['drain_supply'] / recs[c]['transistors']['pdrain_mw'] - 1):+.1f} % from the transistors'"
        for c in shown for b in [recs[c]["budget"]]) + ". The switch's four phases are its channel and "
        "junction currents (the model's equations) times the drain voltage; its charge row is what its "
        f"terminals take beyond them, and the coils' rows their parallel loss resistances (Q = {board_coils()[2]:g}) times "
        "the voltage across each, so the residual checks the board's rows and the output against the "
        "supply.\n")
    return "".join(out)


def plot(kind, recs, pa_runs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colors = dict(zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:green")))
    if kind == "supply":
        fig, axs = plt.subplots(1, 2, figsize=(8, 3.2))
        for c in CORNERS:
            for vg, ls in zip(VDDG_GRID, (":", "-", "--")):
                pts = [pt for pt in recs[c]["points"] if abs(pt["vddg"] - vg) < 1e-6]
                x = [pt["vdd"] for pt in pts]
                label = f"{c}, {vg} V gate" if c == "tt" or vg == 2.5 else None
                axs[0].plot(x, [pt["pout_dbm"] for pt in pts], ls, color=colors[c], label=label)
                axs[1].plot(x, [pt["eta_total_pct"] for pt in pts], ls, color=colors[c])
        for run in pa_runs:
            axs[0].plot(run["vdd"], run["pout_dbm"], "o", mfc="none", color="k")
            axs[1].plot(run["vdd"], run["eta_total_pct"], "o", mfc="none", color="k")
        axs[0].set_ylabel("output (dBm)")
        axs[1].set_ylabel("overall efficiency (%)")
        for a in axs:
            a.set_xlabel("drain supply (V)")
            a.grid(alpha=0.3)
        axs[0].legend(fontsize=6)
        fig.suptitle("AUTERN supply sweep: model lines, transistors at tt as circles", fontsize=9)
    elif kind == "trim":
        fig, ax = plt.subplots(figsize=(5, 3.2))
        for c in CORNERS:
            ax.plot(range(16), [r["von_pct"] for r in recs[c]["codes"]], "-o", ms=3, color=colors[c], label=c)
        ax.plot(range(16), [r["von_pct"] for r in pa_runs], "kx", label="tt transistors")
        ax.axvline(recs["tt"]["code"], color="gray", ls="--", lw=0.8)
        ax.set_xlabel("trim code")
        ax.set_ylabel("turn-on voltage (% of peak)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        ax.set_title("AUTERN trim sweep: model lines, transistors at tt as crosses", fontsize=9)
    elif kind == "spectra":
        fig, ax = plt.subplots(figsize=(5, 3.2))
        width = 0.18
        for i, c in enumerate(CORNERS):
            ax.bar([k + (i - 1.5) * width for k in HARMONICS], [recs[c]["model"]["dbc"][str(k)] for k in HARMONICS],
                   width, color=colors[c], label=f"{c} model")
        ax.plot(list(HARMONICS), [recs["tt"]["transistors"]["dbc"][str(k)] for k in HARMONICS], "kx",
                label="tt transistors")
        ax.set_xticks(list(HARMONICS))
        ax.set_xlabel("harmonic")
        ax.set_ylabel("dBc")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        ax.set_title("AUTERN output harmonics into 50 ohm", fontsize=9)
    else:
        worst = min(CORNERS, key=lambda c: recs[c]["model_figures"]["eta_total_pct"])
        shown = ["tt"] + ([worst] if worst != "tt" else [])
        parts = LOSS_PARTS
        fig, ax = plt.subplots(figsize=(7, 2.6))
        for j, c in enumerate(shown):
            left = 0.0
            for k, part in enumerate(parts):
                v = recs[c]["budget"][part]
                ax.barh(j, v, left=left, color=plt.cm.tab20(k), label=part if j == 0 else None)
                left += v
        ax.set_yticks(range(len(shown)))
        ax.set_yticklabels(shown)
        ax.set_xlabel("drain supply and gate input, mW")
        ax.legend(fontsize=6, ncol=2, loc="center left", bbox_to_anchor=(1.01, 0.5))
        ax.set_title("AUTERN loss budget by the model", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


# ------------------------------------------------------------------------------ transistor runs

def pa_point(run_dir):
    """A transistor pa run of `signoff sim ... pa --at`: its supplies (from its deck) and figures."""
    run_dir = Path(run_dir)
    deck = (run_dir / "run.sp").read_text()
    vals = {}
    for name in ("vdd", "vddg"):
        m = re.search(rf"^\.param\s+{name}\s*=\s*([-+\d.eE]+)\s*$", deck, re.M)
        if not m:
            raise RecordError(f"{run_dir}/run.sp has no '.param {name}='")
        vals[name] = float(m.group(1))
    try:
        figs = pa_measure.measure(pa_measure.read_wave(run_dir / "pa_wave.txt"),
                                  pa_measure.read_scalars(run_dir / "pa_scalars.txt"))
    except pa_measure.MeasureError as err:
        raise RecordError(f"{run_dir}: {err}") from None
    return {**vals, **figs}


def trim_points(run_dir):
    """The trim bench's run on all 16 codes (its folders code_00 .. code_15): each code's figures."""
    run_dir = Path(run_dir)
    codes = []
    for i in range(16):
        folder = run_dir / f"code_{i:02d}"
        try:
            codes.append(pa_measure.measure(pa_measure.read_wave(folder / "pa_wave.txt"),
                                            pa_measure.read_scalars(folder / "pa_scalars.txt")))
        except pa_measure.MeasureError as err:
            raise RecordError(f"{folder}: {err}") from None
    return codes


def main():
    ap = argparse.ArgumentParser(description="model records rendered as tables and plots")
    ap.add_argument("kind", choices=KINDS)
    ap.add_argument("dir", type=Path, help="the model bench's records, one JSON a corner")
    ap.add_argument("--pa", nargs="*", default=[], help="transistor pa run folders (supply sweep)")
    ap.add_argument("--trim-pa", type=Path, help="the trim bench's run on all 16 codes at tt (trim sweep)")
    ap.add_argument("--docs", type=Path, default=ROOT / "doc")
    args = ap.parse_args()
    try:
        recs = load(args.kind, args.dir)
        pa_runs = [pa_point(d) for d in args.pa]
        if args.kind == "supply" and not pa_runs:
            raise RecordError("the supply sweep needs its transistor points (--pa RUN_DIR ...)")
        if args.kind == "trim" and not args.trim_pa:
            raise RecordError("the trim sweep needs the transistors' 16 codes at tt (--trim-pa RUN_DIR)")
        pa_codes = trim_points(args.trim_pa) if args.kind == "trim" else []
        text = {"supply": lambda: render_supply(recs, pa_runs), "trim": lambda: render_trim(recs, pa_codes),
                "spectra": lambda: render_spectra(recs), "loss": lambda: render_loss(recs)}[args.kind]()
        stem = KINDS[args.kind]
        (args.docs / f"{stem}.md").write_text(text)
        plot(args.kind, recs, pa_runs or pa_codes, args.docs / f"{stem}.png")
    except (RecordError, KeyError, ValueError, OSError) as err:
        sys.exit(f"records: {args.kind}: {err!r}")
    print(f"records: wrote {args.docs / (stem + '.md')} and {stem}.png")


if __name__ == "__main__":
    main()
