#!/usr/bin/env python3
# ------------------------------------------------------------------
# spectra_keyed.py: keyed output's spectra by the envelope model
# ------------------------------------------------------------------
import argparse
import copy
import datetime
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(1, str(ROOT / "model"))

import envelope as E  # noqa: E402
import feedthrough  # noqa: E402
import model as model_bench  # noqa: E402
import ook_measure  # noqa: E402
import pa_measure  # noqa: E402
import params as P  # noqa: E402
import runs  # noqa: E402
from runs import RunError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_hot", "fs_cold")
RECORD = "spectra_keyed.json"
RECORD_KEYS = ("corner", "code", "date", "extracted", "schematic", "stage", "ook", "hard", "keyed", "bare",
               "plot")

# ---- keyed sequence
BITS         = 256          # PRBS-9 from its all-ones seed
SEED         = 0x1FF
RATES        = (50e3, 100e3, 250e3, 500e3)     # bit/s
CLOCKS       = (64e6, 16e6)                    # CLK, Hz
RAMPS        = range(4)
SAMPLES      = 8            # envelope samples a clock
LEAD_CLOCKS  = 16           # hold-off before the first bit
TAIL_CLOCKS  = 200          # after the last bit: the longest ramp down and the settle

# ---- spectrum figures
OBW_SHARE    = 0.99
LEVEL_DBC    = -20.0
LEVEL_RBW    = 100e3        # Hz
CHANNEL      = 1e6          # adjacent channels: spacing and width, Hz
PLOT_RATE    = 100e3
PLOT_RBW     = 100e3
PLOT_SPAN    = 3e6

# ---- model sweep and the ook bench's comparison
SWEEP_POINTS = 24
FEED_VDD     = 0.001        # V, the feedthrough's run
OOK_SAMPLES  = 16
OOK_ON       = 64           # clocks of DATA high, then low
OOK_OFF      = 80
TOLERANCE    = 10.0         # %, model against transistors
OOK_FIGURES  = ("rise_ns", "fall_ns", "park_pct", "release_pct")

# ---- board and top-level values

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def board_value(pattern, what):
    """A value with its SPICE suffix from benches/board.spice, the first group of pattern."""
    text = (BENCHES / "board.spice").read_text()
    m = re.search(pattern, text, re.M | re.I)
    if not m:
        raise RunError(f"benches/board.spice: no {what}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def cmod():
    return board_value(r"^Cmod\s+VCH\s+0\s+([\d.]+)([munpf]?)\s*$", "line 'Cmod VCH 0 <value>'")


def bond_wire():
    return board_value(r"^Rb\s+MID\s+OUT\s+([\d.]+)([munpf]?)\s*$", "bond wire line 'Rb MID OUT <value>'")


def views(folder):
    """The cells of a signoff run folder (its cells.spice), as extracted and schematic names."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RunError(f"no {path}")
    extracted, schematic = [], []
    for line in path.read_text().splitlines():
        m = re.match(r"^\* (\w+)(, extracted by \w+)?\s*$", line)
        if m and m.group(1) != "The":
            (extracted if m.group(2) else schematic).append(m.group(1))
    if not extracted and not schematic:
        raise RunError(f"{path}: no cell named")
    return extracted, schematic


def view_text(extracted, schematic):
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return " and ".join(parts)


# ---- block runs at the corner

def run_mod_codes(header, netlist, folder):
    """The modulator alone at every code with VCH swept: its current into VCH (A)."""
    wires = [f".param rwpa = {model_bench.top_element('Rwpa', 'VPA', 'VPAM'):.6g}"
             f" rwmod = {model_bench.top_element('Rwmod', 'VMODM', 'VMOD'):.6g}"]
    runs.ngspice(folder, "mod_codes", runs.deck_text("mod_codes.spice", header, netlist,
                                                     after={"board.spice": wires}))
    names = ["vch"] + [f"i_{k}" for k in range(E.CODES)] + ["i_bl"]
    try:
        col = P.read_columns(Path(folder) / "mod_codes.txt", names)
    except P.ParamError as err:
        raise RunError(str(err)) from None
    currents = np.array([-col[f"i_{k}"] for k in range(E.CODES)])
    return col["vch"], currents, -col["i_bl"]


def run_model_point(p, code, folder, vdd):
    """The Verilog-A model on the board at drain supply vdd: output phasor and mean supply current."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.spice").write_text(model_bench.model_params_text(p, code, vdd=vdd))
    text = runs.deck_text("model_pa.spice").replace(
        f".include {(BENCHES / 'model_params.spice').resolve()}",
        f".include {(folder / 'model_params.spice').resolve()}")
    runs.ngspice(folder, "model", text)
    try:
        wave = pa_measure.read_wave(folder / "pa_wave.txt")
        sc = pa_measure.read_scalars(folder / "pa_scalars.txt")
        starts, period = pa_measure.cycles(wave, sc)
    except pa_measure.MeasureError as err:
        raise RunError(f"{folder}: {err}") from None
    current = pa_measure.mean(wave["time"], wave["i_vdd"], starts[0], starts[-1] + period)
    return feedthrough.phasor(folder), current


def block_runs(header, netlist, base):
    """Model block runs, modulator codes, model supply sweep and pa deck at plateau and near 0 V."""
    vdd = runs.corner_value("vdd")
    p = model_bench.block_runs(header, netlist, base)
    code = runs.committed_code()
    sweep = [FEED_VDD] + list(np.linspace(vdd / SWEEP_POINTS, vdd, SWEEP_POINTS))
    with ThreadPoolExecutor(max_workers=2) as pool:
        plateau = pool.submit(feedthrough.run, None, header, netlist, base)
        low = pool.submit(feedthrough.run, FEED_VDD, header, netlist, base)
        mod = pool.submit(run_mod_codes, header, netlist, base / "mod_codes")
        points = list(pool.map(lambda v: run_model_point(p, code, base / f"envelope_{v:.4f}", v), sweep))
        phasors = {"plateau": plateau.result()[1], "low": low.result()[1]}
        v_mod, i_codes, i_bleed = mod.result()
    return p, code, sweep, points, phasors, (v_mod, i_codes, i_bleed)


# ---- envelope model parameters

def keyed_stage(p, sweep, points, phasors, mod_table):
    """The KeyedStage of the corner and the figures that went into it."""
    v_mod, i_codes, i_bleed = mod_table
    path = 2 * bond_wire() + p["r_mod"] + model_bench.top_supply_wires()
    model_feed = points[0][0]
    v_ch, current, c_part = [], [], []
    for vdd, (phasor, i) in zip(sweep, points):
        v_ch.append(vdd - i * path)
        current.append(i)
        c_part.append(phasor - model_feed)
    c_part = np.array(c_part)
    phi = phasors["low"] / phasors["plateau"]
    stage = E.KeyedStage(v_mod, i_codes, i_bleed, v_ch, current, c_part / c_part[-1], phi, cmod(), v_ch[-1])
    model_plateau = points[-1][0]
    info = {
        "cmod_pf": stage.cmod * 1e12,
        "path_ohm": path,
        "r_dc_ohm": float(stage.r_dc(stage.v_plateau)),
        "v_settle_mv": 1e3 * stage.settled(0),
        "v_plateau_v": stage.v_plateau,
        "feedthrough_pct": 100 * abs(phi),
        "feedthrough_deg": float(np.degrees(np.angle(phi / (1 - phi)))),
        "model_feedthrough_pct": 100 * abs(model_feed) / abs(model_plateau),
        "model_feedthrough_deg": float(np.degrees(np.angle(model_feed / (model_plateau - model_feed)))),
        "codes": [],
    }
    vpa = runs.corner_value("vdd")
    for k in range(E.CODES):
        v = stage.settled(k)
        i = float(stage.modulator(k, v))
        info["codes"].append({"code": k, "vmod_v": v, "g_ms": 1e3 * i / max(vpa - v, 1e-9),
                              "amplitude_pct": 100 * float(abs(stage.output(v, True)))})
    return stage, info


# ---- spectra

def bit_data(rate, clock):
    clocks = clock / rate
    if abs(clocks - round(clocks)) > 1e-9:
        raise RunError(f"{rate:g} bit/s is not a whole number of {clock:g} Hz clocks")
    bits = E.prbs9(BITS, SEED)
    data = E.data_at_clocks(bits, round(clocks))
    return np.concatenate((np.zeros(LEAD_CLOCKS, int), data, np.zeros(TAIL_CLOCKS, int)))


def figures(f, p):
    return {"obw_khz": E.occupied_bandwidth(f, p, OBW_SHARE) / 1e3,
            "bw20_khz": E.level_bandwidth(f, p, LEVEL_DBC, LEVEL_RBW) / 1e3,
            "acp_db": E.adjacent_power_db(f, p, CHANNEL, CHANNEL),
            "alt_db": E.adjacent_power_db(f, p, 2 * CHANNEL, CHANNEL)}


def plot_curve(f, p):
    grid = np.linspace(-PLOT_SPAN, PLOT_SPAN, 601)
    level = E.in_band(f, p, PLOT_RBW)
    return list(np.round(10 * np.log10(np.maximum(np.interp(grid, f, level), 1e-20)), 2))


def spectra(stage):
    """Spectra figures for every clock, RAMP and rate, and hard keying at every rate."""
    out = {"hard": {}, "keyed": {}, "bare": {}, "plot": {}}
    # At the first clock the sequences run again without the feedthrough (phi = 0), to show what the
    # release and park steps cost.
    bare = copy.copy(stage)
    bare.phi = 0j
    for clock in CLOCKS:
        paths = E.Trajectories(stage, 1.0 / clock / SAMPLES)
        for ramp in RAMPS:
            for rate in RATES:
                data = bit_data(rate, clock)
                code, parked, _ = E.sequence(data, ramp)
                key = f"{clock / 1e6:g}/{ramp}/{rate / 1e3:g}"
                a, _ = E.envelope(stage, paths, code, parked, SAMPLES)
                f, p = E.spectrum(a, clock * SAMPLES)
                out["keyed"][key] = figures(f, p)
                if clock == CLOCKS[0] and rate == PLOT_RATE:
                    out["plot"][f"ramp {ramp}"] = plot_curve(f, p)
                if clock == CLOCKS[0]:
                    a, _ = E.envelope(bare, paths, code, parked, SAMPLES)
                    out["bare"][key] = figures(*E.spectrum(a, clock * SAMPLES))
    for rate in RATES:
        data = bit_data(rate, CLOCKS[0])
        f, p = E.spectrum(E.hard_keying(data, SAMPLES), CLOCKS[0] * SAMPLES)
        out["hard"][f"{rate / 1e3:g}"] = figures(f, p)
        if rate == PLOT_RATE:
            out["plot"]["hard"] = plot_curve(f, p)
    return out


def ook_like(stage):
    """The ook bench's ramp figures on the model (RAMP 0, 64 MHz, one bit high then low)."""
    clock = CLOCKS[0]
    h = 1.0 / clock / OOK_SAMPLES
    data = np.concatenate((np.ones(OOK_ON, int), np.zeros(OOK_OFF, int)))
    code, parked, _ = E.sequence(data, 0)
    a, _ = E.envelope(stage, E.Trajectories(stage, h), code, parked, OOK_SAMPLES)
    amp = np.abs(a)
    t = np.arange(amp.size) * h
    running = np.repeat(~parked, OOK_SAMPLES)
    start = np.nonzero(running)[0]
    if start.size == 0:
        raise RunError("the model's sequence never releases the gate")
    release, park = start[0], start[-1]
    fall_at = OOK_ON * OOK_SAMPLES
    plateau = amp[fall_at - 1]
    rise, fall = E.ramp_times(t[release:park + 1], amp[release:park + 1], plateau)
    return {"rise_ns": rise * 1e9, "fall_ns": fall * 1e9, "park_pct": 100 * amp[park] / plateau,
            "release_pct": 100 * np.max(amp[release:release + OOK_SAMPLES]) / plateau}


# ---- command bench at one corner

def bench():
    header, netlist, base = runs.signoff_env()
    base = Path(base)
    p, code, sweep, points, phasors, mod_table = block_runs(header, netlist, base)
    stage, info = keyed_stage(p, sweep, points, phasors, mod_table)
    extracted, schematic = views(base)
    record = {"corner": base.name, "code": code, "extracted": extracted, "schematic": schematic,
              "vdd": runs.corner_value("vdd"), "vddl": runs.corner_value("vddl"),
              "temp": runs.corner_value("temp"), "run": str(base), "date": datetime.date.today().isoformat(),
              "stage": info, "ook": ook_like(stage), **spectra(stage)}
    (base / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    for k in OOK_FIGURES:
        print(f"model_{k} = {record['ook'][k]:.4g}")
    for k in ("r_dc_ohm", "feedthrough_pct", "feedthrough_deg", "model_feedthrough_pct", "v_plateau_v"):
        print(f"{k} = {info[k]:.4g}")
    for ramp in RAMPS:
        fig = record["keyed"][f"64/{ramp}/100"]
        print(f"ramp{ramp}_obw_khz = {fig['obw_khz']:.4g}")
        print(f"ramp{ramp}_acp_db = {fig['acp_db']:.4g}")
    print(f"hard_obw_khz = {record['hard']['100']['obw_khz']:.4g}")
    print(f"hard_acp_db = {record['hard']['100']['acp_db']:.4g}")


# ---- record

def transistor_figures(folder):
    """The ook bench's rise, fall and park from its post.log, and its release step from its waveform."""
    folder = Path(folder)
    log = folder / "post.log"
    if not log.is_file():
        raise RunError(f"no ook run: {log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        if not line.strip():
            continue
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        try:
            found[m.group(1)] = float(m.group(2))
        except (AttributeError, ValueError):
            raise RunError(f"{log}: unread line {line.strip()!r}") from None
    missing = [k for k in ("rise_ns", "fall_ns", "park_pct", "t_release_ns") if k not in found]
    if missing:
        raise RunError(f"{log}: no figure {' '.join(missing)}")
    try:
        wave = ook_measure.read_wave(folder / "ook_wave.txt")
        sc = ook_measure.read_scalars(folder / "ook_scalars.txt")
        tk, env = ook_measure.envelope(wave["time"], wave["out"], sc["f0_hz"], sc["t_car_s"])
        sel = ook_measure.between(tk, sc["t_plateau_a_s"], sc["t_plateau_b_s"])
        plateau = np.sqrt(np.mean(env[sel] ** 2))
        t_release = found["t_release_ns"] * 1e-9
        sel = ook_measure.between(tk, t_release, t_release + 1.0 / CLOCKS[0])
    except pa_measure.MeasureError as err:
        raise RunError(f"{folder}: {err}") from None
    found["release_pct"] = 100 * np.max(env[sel]) / plateau
    return {k: found[k] for k in OOK_FIGURES}


def load_records(run_dir):
    recs = {}
    for corner in CORNERS:
        path = Path(run_dir) / "spec" / "spectra_keyed" / corner / RECORD
        if not path.is_file():
            raise RunError(f"no record {path}")
        try:
            recs[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as err:
            raise RunError(f"{path}: {err}") from None
        missing = [k for k in RECORD_KEYS if k not in recs[corner]]
        if missing:
            raise RunError(f"{path}: no {' '.join(missing)}")
    return recs


def compare(recs, ook_dir):
    """Model against transistors for every corner: rows and misses."""
    rows, misses = [], []
    for corner in CORNERS:
        tr = transistor_figures(Path(ook_dir) / corner)
        for k in OOK_FIGURES:
            model = recs[corner]["ook"][k]
            err = 100 * (model - tr[k]) / tr[k]
            rows.append((corner, k, model, tr[k], err))
            if abs(err) > TOLERANCE:
                misses.append((corner, k, model, tr[k], err))
    return rows, misses


LABELS = {"rise_ns": "rise, 10-90 % (ns)", "fall_ns": "fall, 90-10 % (ns)",
          "park_pct": "envelope at the park (% of plateau)", "release_pct": "envelope after the release (% of plateau)"}


def shown(path):
    """A run folder as the record names it: from build/ on where it lies in a build tree."""
    text = str(path)
    return text[text.index("build/"):] if "build/" in text else text


def run_time(ook_dir):
    """When the ook bench's run at tt finished, from its post.log."""
    stamp = (Path(ook_dir) / "tt" / "post.log").stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def render(recs, rows, misses, run_dir, ook_dir, command):
    tt = recs["tt"]
    out = ["<!-- generated by benches/spectra_keyed.py (make spectra-keyed); do not edit by hand -->\n",
           "# Keyed output spectra\n\n"]
    out.append(
        "## 1. Envelope model\n\n"
        "The keyed stage is modelled as the charge balance of Cmod at the choke's end of VMOD and the "
        "output phasor against that voltage. The modulator's current at each code comes from mod alone "
        "with VMOD swept (benches/mod_codes.spice), the stage's DC input current and its Class-E "
        "output against the supply from the Verilog-A model on the board (model/autern_pa.va, its parameters "
        "from the block runs of the corner), and the gate's feedthrough from the pa deck on "
        f"transistors at a {FEED_VDD * 1e3:g} mV drain supply against the corner's own. Every run is on "
        f"the cells as signoff gives them ({view_text(tt['extracted'], tt['schematic'])}). The "
        "codes follow the sequencer's state table (model/envelope.py). While the gate runs the output is "
        "phi + (1 - phi) c(V), where phi is the feedthrough over the plateau's phasor and c the model's "
        "Class-E part over its plateau value. Hard keying switches the supply and the gate in one step "
        "between nothing and the plateau.\n\n"
        f"Runs: `{command}` on {tt['date']}, one run folder a corner under {shown(run_dir)}/spec/spectra_keyed/. "
        f"Committed trim code {tt['code']}.\n\n")

    out.append("The parameters of each corner are listed in the following table.\n\n"
               "| corner | Cmod (pF) | R_dc on the plateau (ohm) | VMOD on the plateau (V) | feedthrough, "
               "transistors (% at deg from Class-E) | feedthrough, Verilog-A model | code 1 | code 8 |\n"
               "|---|---|---|---|---|---|---|---|\n")
    for c in CORNERS:
        s = recs[c]["stage"]
        k1, k8 = s["codes"][1], s["codes"][8]
        out.append(f"| {c} | {s['cmod_pf']:.0f} | {s['r_dc_ohm']:.0f} | {s['v_plateau_v']:.3f} | "
                   f"{s['feedthrough_pct']:.2f} at {s['feedthrough_deg']:.0f} | "
                   f"{s['model_feedthrough_pct']:.2f} at {s['model_feedthrough_deg']:.0f} | "
                   f"{1e3 * k1['vmod_v']:.0f} mV, {k1['amplitude_pct']:.1f} % | "
                   f"{1e3 * k8['vmod_v']:.0f} mV, {k8['amplitude_pct']:.1f} % |\n")
    out.append("\nThe code columns give VMOD where the code's current meets the stage's and the output "
               "amplitude there, as a share of the plateau. Every code is listed in the following table, VMOD "
               "in mV and the amplitude in % of the plateau.\n\n| code | "
               + " | ".join(CORNERS) + " |\n|---|" + "---|" * len(CORNERS) + "\n")
    for k in range(E.CODES):
        cells = [f"{1e3 * recs[c]['stage']['codes'][k]['vmod_v']:.0f}, "
                 f"{recs[c]['stage']['codes'][k]['amplitude_pct']:.1f}" for c in CORNERS]
        out.append(f"| {k} | " + " | ".join(cells) + " |\n")
    out.append("\nAt code 0 with the gate running the stage itself holds VMOD at the level in the table "
               "(the settle state): near 0 V the feedthrough drives the stage's input current negative.\n\n")

    out.append("## 2. Ramp against the transistors\n\n"
               f"The model runs the ook bench's case (RAMP = 0, CLK 64 MHz, DATA high through the hold-off, "
               f"then low until the park). The transistor figures are the ook bench's in the sign-off run "
               f"{shown(ook_dir)}/CORNER (finished at tt {run_time(ook_dir)}, "
               f"{view_text(*views(Path(ook_dir) / 'tt'))}): post.log, and the release step from ook_wave.txt, "
               "the envelope's highest cycle in the clock after the gate's release. A figure agrees when the "
               f"model is within {TOLERANCE:g} % of the transistors. Both views are listed in the following "
               "table.\n\n"
               "| corner | figure | model | transistors | model against transistors (%) |\n|---|---|---|---|---|\n")
    for corner, k, model, tr, err in rows:
        mark = "" if abs(err) <= TOLERANCE else " **miss**"
        digits = 2 if k.endswith("_pct") else 1
        out.append(f"| {corner} | {LABELS[k]} | {model:.{digits}f} | {tr:.{digits}f} | {err:+.1f}{mark} |\n")
    out.append("\n" + ("Every figure agrees within the tolerance.\n\n" if not misses else
                       f"{len(misses)} figure(s) miss the tolerance; the design notes analyse them.\n\n"))

    out.append(
        "## 3. Spectra\n\n"
        f"A sequence of {BITS} bits of PRBS-9 (seed {SEED:#x}) is keyed at each data rate, with a hold-off "
        "before it and enough clocks after it for the longest ramp down and the settle. The spectrum is the "
        f"envelope's over the whole sequence, {SAMPLES} samples a clock. The figures are the {100 * OBW_SHARE:g} % "
        f"occupied bandwidth, the width within which the power in {LEVEL_RBW / 1e3:g} kHz reaches "
        f"{LEVEL_DBC:g} dBc (against the plateau's continuous-wave power), and the power in the worse of the two "
        f"channels {CHANNEL / 1e6:g} MHz wide at {CHANNEL / 1e6:g} MHz spacing (adjacent) and at "
        f"{2 * CHANNEL / 1e6:g} MHz (alternate), against the centre channel of the same width.\n\n")
    for c in CORNERS:
        rec = recs[c]
        out.append(f"### 3.{CORNERS.index(c) + 1} {c}\n\nThe figures at {c} are listed in the following table. Each "
                   "cell gives the 99 % bandwidth and the -20 dBc bandwidth in kHz, then the adjacent and the "
                   "alternate channel in dB.\n\n| keying | "
                   + " | ".join(f"{r / 1e3:g} kbit/s" for r in RATES) + " |\n|---|" + "---|" * len(RATES) + "\n")
        rows = [("hard", rec["hard"], lambda r: f"{r / 1e3:g}")]
        for clock in CLOCKS:
            for ramp in RAMPS:
                rows.append((f"RAMP {ramp}, CLK {clock / 1e6:g} MHz", rec["keyed"],
                             lambda r, c=clock, m=ramp: f"{c / 1e6:g}/{m}/{r / 1e3:g}"))
        for ramp in RAMPS:
            rows.append((f"RAMP {ramp}, CLK {CLOCKS[0] / 1e6:g} MHz, no feedthrough", rec["bare"],
                         lambda r, m=ramp: f"{CLOCKS[0] / 1e6:g}/{m}/{r / 1e3:g}"))
        for label, table, key in rows:
            cells = []
            for rate in RATES:
                g = table[key(rate)]
                cells.append(f"{g['obw_khz']:.0f}, {g['bw20_khz']:.0f}; {g['acp_db']:.1f}, {g['alt_db']:.1f}")
            out.append(f"| {label} | " + " | ".join(cells) + " |\n")
        out.append("\n")
    out.append("![keyed spectra at tt](spectra-keyed.png)\n\n"
               f"The spectra at tt and {PLOT_RATE / 1e3:g} kbit/s (CLK 64 MHz), power in {PLOT_RBW / 1e3:g} kHz "
               "against the plateau's continuous-wave power, from the envelope model.\n\n"
               "The model's steps at the release and the park are instantaneous. On transistors the "
               "output network (loaded Q about 2) spreads them over about four carrier cycles, so far "
               "from the carrier (tens of MHz) the model reads high.\n")
    return "".join(out)


def plot(recs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curves = recs["tt"]["plot"]
    grid = np.linspace(-PLOT_SPAN, PLOT_SPAN, 601) / 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot(grid, curves["hard"], color="0.6", lw=0.8, label="hard keying")
    for ramp in RAMPS:
        ax.plot(grid, curves[f"ramp {ramp}"], lw=0.9, label=f"RAMP {ramp}")
    ax.set_xlabel("offset from the carrier (MHz)")
    ax.set_ylabel(f"dBc in {PLOT_RBW / 1e3:g} kHz")
    ax.axhline(LEVEL_DBC, color="0.3", lw=0.6, ls="--")
    ax.set_ylim(-80, 0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"tt, {PLOT_RATE / 1e3:g} kbit/s PRBS-9, CLK 64 MHz, envelope model", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--render", metavar="RUN_DIR", help="write the record from a finished run of every corner")
    parser.add_argument("--ook", metavar="DIR", help="the ook bench's run folders, one a corner (with --render)")
    parser.add_argument("--doc", default="doc/spectra-keyed.md")
    parser.add_argument("--png", default="doc/spectra-keyed.png")
    parser.add_argument("--command", default="make spectra-keyed", help="the runs, named in the record")
    args = parser.parse_args()
    try:
        if not args.render:
            bench()
            return
        if not args.ook:
            raise RunError("--render needs --ook")
        recs = load_records(args.render)
        rows, misses = compare(recs, args.ook)
        Path(args.doc).write_text(render(recs, rows, misses, args.render, args.ook, args.command))
        plot(recs, args.png)
        for corner, k, model, tr, err in misses:
            print(f"miss: {corner} {k} model {model:.4g} transistors {tr:.4g} ({err:+.1f} %)")
    except (RunError, E.EnvelopeError, P.ParamError) as err:
        sys.exit(f"spectra_keyed: {err}")


if __name__ == "__main__":
    main()
