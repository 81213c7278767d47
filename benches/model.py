#!/usr/bin/env python3
"""AUTERN model bench: the Verilog-A model (model/autern_pa.va) against the transistors at one corner.

Run by signoff as a command bench at each corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR):
  1. block runs at the corner, each a one-thread ngspice process in its own folder: the switch
     (benches/model_sw.spice), the drive into the switch's gate (model_drive.spice), the bank at
     every code and its harmonics (model_bank.spice) and the modulator fully on (model_mod.spice),
     on the cells of $SIGNOFF_NETLIST (the drawn ones extracted); beside them, the transistor pa
     deck (benches/pa.spice) at the committed code;
  2. the model's parameters from the block runs (model/params.py);
  3. the model on the board (benches/model_pa.spice) at the committed code, measured by the pa bench's
     own post script over the same window, and at all 16 codes for the model's own trim search.
It prints the model's figures (pout_dbm, eta_drain_pct, eta_total_pct, von_pct, vds_peak_v, ...), the
transistors' output power (pa_pout_dbm), pout_err_db = |model - transistors|, the code the model's
search picks (best_code, code_error against the committed code) and the parameters it used.
Benches share no results: every run here is made here. Exits non-zero when any run fails.

With --record KIND --record-dir DIR it also makes one of the records too long for CI (the supply
sweep, the trim sweep, the output's spectrum or the loss budget: benches/records.py) and writes it
to DIR/<run>.json, where <run> is the run folder's name (the corner); `make sweep-supply` and the
other record targets render them into doc/.
"""
import argparse
import datetime
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))

import runs  # noqa: E402
from runs import RunError  # noqa: E402
import params as P  # noqa: E402
import records  # noqa: E402
from classe import k_peak  # noqa: E402

F0 = 400e6
CODES = runs.CODES
# the switch's parameters on its .model card (model/autern_pa.va, module autern_switch)
SWITCH_CARD = ("kp", "vth", "vsm", "theta", "ecl", "sigma", "isd", "nd", "cds0", "cj0", "pb", "mj",
               "cgd0", "cgj", "pbg", "mg", "cch", "vch", "sch")


def top_element(name, a, b, unit=""):
    """A wire estimate of the top level, the value of the line 'NAME A B <value>[unit]' of
    cells/autern_pa.spice."""
    text = (runs.ROOT / "cells" / "autern_pa.spice").read_text()
    m = re.search(rf"^{name}\s+{a}\s+{b}\s+([\d.]+){unit}\s*$", text, re.M | re.I)
    if not m:
        raise RunError(f"cells/autern_pa.spice has no line '{name} {a} {b} <n>{unit}'")
    return float(m.group(1)) * {"": 1.0, "f": 1e-15}[unit]


def top_wire_load():
    """The top level's drain wire estimate (line Cwd)."""
    return top_element("Cwd", "DRAIN", "VSS", "f")


def top_supply_wires():
    """The top level's series wire estimates of the drain supply, to and from the modulator."""
    return top_element("Rwpa", "VPA", "VPAM") + top_element("Rwmod", "VMODM", "VMOD")


# ------------------------------------------------------------------------------------ block runs

def block_runs(header, netlist, base):
    """Run the three block decks; return the parameters of the switch, the drive and the bank."""
    vddg, vddl, vdd, temp = (runs.corner_value(k) for k in ("vddg", "vddl", "vdd", "temp"))
    decks = {"sw": "model_sw.spice", "drive": "model_drive.spice", "bank": "model_bank.spice",
             "mod": "model_mod.spice"}
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {k: pool.submit(runs.ngspice, base / k, k, runs.deck_text(d, header, netlist))
                for k, d in decks.items()}
        for job in done.values():
            job.result()
    try:
        # the drive first, for the duty that sets the peak drain voltage of the switch's Miller weight
        vth_crit = P.read_values(base / "sw" / "sw_vth.txt", ["vth_v"])["vth_v"]
        drive = P.drive_from_files(base / "drive", F0, vth_crit, vddl / 2)
        vds_max = k_peak(drive["duty"]) * vdd
        sw = P.switch_params(base / "sw", temp, drive["v_hi"], vds_max)
        bank = P.bank_params(base / "bank", F0)
        mod = P.read_values(base / "mod" / "mod_dc.txt", ["vpa_v", "vmod_v", "i_a"])
        if mod["i_a"] <= 0:
            raise P.ParamError(f"modulator block run: no current ({mod['i_a']:.3g} A)")
        r_mod = (mod["vpa_v"] - mod["vmod_v"]) / mod["i_a"]
    except P.ParamError as err:
        raise RunError(f"parameters: {err}") from None
    sw["vds_max"] = vds_max
    # Choi and Long, equation 8: the gate falls V_in,max (1 + cos pi D) below V_th while the switch is
    # open; the square drive parks it at 0 V, V_th below
    sw["vinmax"] = sw["vth_crit"] / (1.0 + math.cos(math.pi * drive["duty"]))
    sw["miller_weight"] = 1.0 + sw["vinmax"] * (1.0 + math.cos(math.pi * drive["duty"])) / vds_max
    return {"sw": sw, "drive": drive, "bank": bank, "r_mod": r_mod, "vdd": vdd, "vddg": vddg, "vddl": vddl, "temp": temp}


# ------------------------------------------------------------------------------------ the model

def gate_pulse(p, vddg, t_car):
    """The gate input's trapezoid at gate rail vddg: g_hi, g_t0 (first rise), g_tr, g_tf, g_pw."""
    sw, dr = p["sw"], p["drive"]
    # the gate's high level follows the rail
    g_hi = dr["v_hi"] * vddg / dr["v_gate_rail"]
    tr, tf, width, t_th = P.gate_pulse(sw["vth_crit"], g_hi, dr["duty"], dr["t_rise"], dr["t_fall"], 1.0 / F0)
    return {"g_hi": g_hi, "g_t0": t_car + dr["delay"] - t_th, "g_tr": tr, "g_tf": tf, "g_pw": width}


def model_params_text(p, code, vdd=None, vddg=None, t_car=8e-9, window=(50e-9, 60e-9)):
    """model_params.spice: supplies, temperature, .model cards, the gate pulse and the run's times."""
    sw, dr, bk = p["sw"], p["drive"], p["bank"][code]
    vdd = p["vdd"] if vdd is None else vdd
    vddg = p["vddg"] if vddg is None else vddg
    period = 1.0 / F0
    # the drive's energy per cycle from the gate rail scales with the rail's square
    e_gate = dr["e_gate"] * (vddg / dr["v_gate_rail"]) ** 2
    g = gate_pulse(p, vddg, t_car)
    t_start, t_end = window
    lines = [
        "* generated by benches/model.py from the block runs of this corner; do not edit",
        f".param vdd = {vdd:.6g}", f".param vddg = {vddg:.6g}", f".param vddl = {p['vddl']:.6g}",
        f".temp {p['temp']:.6g}",
        ".param " + " ".join(f"{k} = {v:.6g}" for k, v in g.items()),
        f".param vth_crit = {sw['vth_crit']:.6g}",
        f".param c_wire = {top_wire_load():.6g}",
        f".param r_mod = {p['r_mod'] + top_supply_wires():.6g}",
        # the run goes one period past the window, so the window's last gate edges are whole
        f".param t_stop = {t_end + period:.6g} t_start = {t_start:.6g} t_end = {t_end:.6g}",
        ".model sw_model autern_switch " + " ".join(f"{k}={sw[k]:.6g}" for k in SWITCH_CARD),
        f".model bank_model autern_bank cb={bk['cb']:.6g} rb={bk['rb']:.6g} cx={bk['cx']:.6g} rx={bk['rx']:.6g}",
        f".model drive_model autern_drive f0={F0:.6g} eg={e_gate:.6g} el={dr['e_logic']:.6g}"
        f" vg_nom={vddg:.6g} vl_nom={p['vddl']:.6g}",
    ]
    return "\n".join(lines) + "\n"


def run_model(p, code, folder, **kw):
    """The model on the board at one code; the pa post script's figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.spice").write_text(model_params_text(p, code, **kw))
    text = runs.deck_text("model_pa.spice")
    text = text.replace(f".include {(runs.BENCHES / 'model_params.spice').resolve()}",
                        f".include {(folder / 'model_params.spice').resolve()}")
    runs.ngspice(folder, "model", text)
    return runs.pa_figures(folder)


def run_transistors(header, netlist, code, folder):
    """The transistor pa deck at this corner and code; the pa post script's figures."""
    text = runs.deck_text("pa.spice", header, netlist, after={"trim_code.spice": [f".param trim_code = {code}"]})
    runs.ngspice(folder, "pa", text)
    return runs.pa_figures(folder)


# ------------------------------------------------------------------------------------ records

FIGS = ("pout_dbm", "eta_drain_pct", "eta_total_pct", "von_pct", "vds_peak_v", "pdc_mw", "pdrain_mw",
        "pgate_mw", "plogic_mw")


def record(kind, p, code, base, figs, pa):
    """One record of benches/records.py at this corner, as a dict for its JSON file."""
    rec = {"kind": kind, "code": code, "vdd": p["vdd"], "vddg": p["vddg"], "vddl": p["vddl"],
           "temp": p["temp"], "model_figures": {k: figs[code][k] for k in FIGS},
           "transistors": {k: pa[k] for k in FIGS}}
    if kind == "supply":
        grid = [(v, g) for v in records.VDD_GRID for g in records.VDDG_GRID]
        with ThreadPoolExecutor(max_workers=2) as pool:
            got = pool.map(lambda vg: run_model(p, code, base / f"supply_{vg[0]:.2f}_{vg[1]:.2f}",
                                                vdd=vg[0], vddg=vg[1]), grid)
            rec["points"] = [{"vdd": v, "vddg": g, **{k: f[k] for k in FIGS}} for (v, g), f in zip(grid, got)]
    elif kind == "trim":
        if sorted(figs) != list(CODES):
            raise RunError("the trim record needs the 16-code search (no --no-search)")
        rec["codes"] = [{"code": c, **{k: figs[c][k] for k in FIGS}} for c in CODES]
    elif kind == "spectra":
        t0 = 50e-9
        run_model(p, code, base / "spectra", window=(t0, t0 + records.SPECTRA_CYCLES / F0))
        rec["model"] = records.spectrum(base / "spectra")
        rec["transistors"] = {**rec["transistors"], **records.spectrum(base / "pa")}
    elif kind == "loss":
        rec["budget"] = records.loss_budget(base / f"model_{code:02d}", p, code, gate_pulse(p, p["vddg"], 8e-9))
    return rec


# ------------------------------------------------------------------------------------ main

def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-search", action="store_true", help="skip the model's 16-code trim search")
    ap.add_argument("--record", choices=records.KINDS, help="also make this record (benches/records.py)")
    ap.add_argument("--record-dir", type=Path, help="where the record goes, one JSON file a run")
    args = ap.parse_args()
    if bool(args.record) != bool(args.record_dir):
        ap.error("--record and --record-dir go together")
    try:
        header, netlist, base = runs.signoff_env()
        base = Path(base)
        code = runs.committed_code()
        with ThreadPoolExecutor(max_workers=2) as pool:
            tran = pool.submit(run_transistors, header, netlist, code, base / "pa")
            p = block_runs(header, netlist, base)
            codes = [code] if args.no_search else list(CODES)
            figs = dict(zip(codes, pool.map(lambda c: run_model(p, c, base / f"model_{c:02d}"), codes)))
            pa = tran.result()
        if args.record:
            rec = record(args.record, p, code, base, figs, pa)
            rec["command"] = f"python3 benches/model.py --record {args.record}"
            rec["date"] = datetime.date.today().isoformat()
            args.record_dir.mkdir(parents=True, exist_ok=True)
            (args.record_dir / f"{base.name}.json").write_text(json.dumps(rec, indent=1) + "\n")
    except (RunError, records.RecordError, P.ParamError) as err:
        sys.exit(f"model: {err}")

    m = figs[code]
    for k in ("pout_dbm", "eta_drain_pct", "eta_total_pct", "von_pct", "vds_peak_v", "pdrain_mw",
              "pgate_mw", "plogic_mw", "pdc_mw", "duty_pct"):
        print(f"{k} = {m[k]:.4g}")
    for k in ("pout_dbm", "eta_drain_pct", "eta_total_pct", "von_pct", "vds_peak_v", "pdrain_mw", "pgate_mw"):
        print(f"pa_{k} = {pa[k]:.4g}")
    print(f"pout_err_db = {abs(m['pout_dbm'] - pa['pout_dbm']):.4g}")
    if not args.no_search:
        best = min(CODES, key=lambda c: figs[c]["von_pct"])
        print(f"best_code = {best}")
        print(f"code_error = {abs(best - code)}")
    sw, dr, bk = p["sw"], p["drive"], p["bank"][code]
    print(f"sw_ron_ohm = {sw['ron']:.4g}")
    print(f"sw_vth_v = {sw['vth_crit']:.4g}")
    print(f"sw_cgd_ff = {sw['cgd'] * 1e15:.4g}")
    print(f"sw_cds0v_ff = {(sw['cds0'] + sw['cj0']) * 1e15:.4g}")
    print(f"sw_vinmax_v = {sw['vinmax']:.4g}")
    print(f"sw_miller_weight = {sw['miller_weight']:.4g}")
    print(f"sw_qch_vth_fc = {1e15 * P.channel_charge(sw['vth_crit'], sw['cch'], sw['vch'], sw['sch']):.4g}")
    print(f"drive_duty_pct = {100 * dr['duty']:.4g}")
    print(f"drive_rise_ps = {dr['t_rise'] * 1e12:.4g}")
    print(f"drive_fall_ps = {dr['t_fall'] * 1e12:.4g}")
    print(f"drive_e_gate_pj = {dr['e_gate'] * 1e12:.4g}")
    print(f"drive_e_logic_pj = {dr['e_logic'] * 1e12:.4g}")
    print(f"bank_c_code_ff = {bk['c_f0'] * 1e15:.4g}")
    print(f"bank_r_code_ohm = {bk['r_f0']:.4g}")
    print(f"bank_rb_code_ohm = {bk['rb']:.4g}")
    print(f"bank_cx_code_ff = {bk['cx'] * 1e15:.4g}")
    print(f"bank_rx_code_kohm = {bk['rx'] * 1e-3:.4g}")
    print(f"mod_r_ohm = {p['r_mod']:.4g}")


if __name__ == "__main__":
    main()
