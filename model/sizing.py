#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# sizing.py: Class-E element values, switch width and trim bank
# ----------------------------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

# the matrices are tiny: one thread, the cores are shared
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402
import scipy.optimize  # noqa: E402

from classe import D_NOM, _positive, closed_form, raab_sokal_conduction, square_drive_weight  # noqa: E402
from steady_state import (  # noqa: E402
    C_SERIES, COIL_CP, COIL_Q, F0, L_MAX, R_LOAD, GateEdges, SteadyState, board_network, coil_rp,
    ideal_classe_constants, l_match, tune_zvs)

# ---- design constants (architecture sections 3 to 5)
# The carrier, the 50 ohm port, the coils and the DC block are the board's (steady_state.py).
V_SIZING      = 0.7        # drain supply the load is sized at (minimum supply), V
P_SIZING      = 1.0e-3     # output power at the sizing supply, W (0 dBm)
V_TYP         = 0.8        # typical drain supply, V
C_PAD         = 100e-15    # drain pad, ESD and package, F (fixed in every bench)
C_WIRE        = 10e-15     # drain wiring estimate, F
# Fingers are kept short and each gate is contacted at both ends, to hold the gate resistance down.
FINGER_MAX_UM = 16.0       # longest switch finger, um

# design point grids: best overall efficiency with the headline output at tt
W_GRID_UM          = tuple(range(100, 230, 10))                    # switch width, um
L_GRID             = tuple(n * 1e-9 for n in range(200, 430, 10))  # choke, H
P_HEADLINE         = 10 ** 0.1 * 1e-3   # +1 dBm into 50 ohm at tt, W
HEADLINE_MARGIN_DB = 0.05               # kept above the headline for the drawn core's buses

# Transistors against the steady state on the same board, from the pa bench at tt on the first
# circuit (420 nH, 180 um, code 8): output +0.49 dBm against +0.59 dBm, drain supply 1.531 against
# 1.472 mW. The design point applies both to the steady state's figures.
SS_POUT_OFFSET_DB = 0.10
SS_PDRAIN_FACTOR  = 1.040

# The gate rail is the switch's gate charge Q_g VDDG f times (1 + DRIVER_OVERHEAD) for the driver
# stages that scale with it, plus the level shifter. Measured by the pa bench at tt with the drive
# sized for the 160 um switch (schematic, sense sources on each block): ls25 0.09 mW, drv_pre
# 0.32 mW, drv_out 0.75 mW (of which the switch's gate 0.57 mW), logic 0.104 mW.
DRIVER_OVERHEAD = 0.88
P_SHIFTER       = 0.09e-3    # W
P_LOGIC         = 0.104e-3   # W

# trim bank
MIM_SPREAD     = 0.17     # cap_mim_m3_1 between the kit's capacitance corners (about +-17 %)
# Turn-on voltage that the bank's corner spread may cost at one code, of the peak. It is the 10 %
# row less what the duty and drive moved between corners on the first circuit (ss_hot: 6.6 % in all,
# 4.0 % of it the bank's spread by this steady state, so 2.6 points besides) and 1.4 points of margin.
SPREAD_VON_MAX = 0.06
BANK_BITS      = 4
BANK_RANGE     = 0.25     # bank range wanted, each side of mid-code, fraction of the total shunt
BANK_LSB_MAX   = 0.04     # LSB, fraction of the total shunt
# bank cell alone at tt (benches/core_bank.spice, AC at 400 MHz, drain at 0.8 V): code 0 (its fixed
# part and the off bits' series capacitance) and the mean step per code, F
BANK_CODE0     = 176e-15
BANK_LSB       = 18.4e-15

# The gate as the switch sees it, measured by the pa bench at tt and 0.8 V (figures duty_pct,
# gate_rise_ps, gate_fall_ps): the driver cells on the 2.5 V rail, drv_pre, drv_out and sw drawn and
# extracted (sign-off run of 2026-12-23).
VDDG   = 2.5         # gate rail, V
D_GATE = 0.519       # conduction duty, the gate above V_th
T_RISE = 456e-12     # gate rise 10-90 %, s
T_FALL = 254e-12     # gate fall 90-10 %, s
SW_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "sw_caps.spice")


# ---- switch block run and its parser

_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_LINES = {
    "SWDEV": re.compile(rf"^SWDEV w_um={_NUM} nf={_NUM} l_um={_NUM} f_ac={_NUM}$"),
    "SWOFF": re.compile(rf"^SWOFF vd={_NUM} cgd={_NUM} cds={_NUM} cdd={_NUM}$"),
    "SWGATE": re.compile(rf"^SWGATE vg={_NUM} cgg={_NUM}$"),
    "SWRON": re.compile(rf"^SWRON vgs={_NUM} vds={_NUM} ron={_NUM}$"),
    "SWVTH": re.compile(rf"^SWVTH vds={_NUM} icrit={_NUM} vth={_NUM}$"),
    "SWKICK": re.compile(rf"^SWKICK vds={_NUM} vth={_NUM} qk={_NUM} ck={_NUM}$"),
    "SWDONE": re.compile(r"^SWDONE$"),
}


def parse_sw_lines(text):
    """The switch deck's printed lines; a garbled line, missing key, short sweep or odd value is an error."""
    rec = {k: [] for k in _LINES}
    for raw in text.splitlines():
        line = raw.strip()
        key = line.split(" ", 1)[0]
        if key in _LINES:
            m = _LINES[key].match(line)
            if not m:
                raise ValueError(f"garbled line from the switch deck: {line!r}")
            rec[key].append([float(g) for g in m.groups()])
    for key in ("SWDEV", "SWRON", "SWVTH", "SWKICK", "SWDONE"):
        if len(rec[key]) != 1:
            raise ValueError(f"switch deck output: expected one {key} line, found {len(rec[key])}")
    w, nf, l, fac = rec["SWDEV"][0]
    off = np.array(rec["SWOFF"])
    gate = np.array(rec["SWGATE"])
    if off.shape[0] < 5 or off[0, 0] != 0.0 or off[-1, 0] < 3.5 or np.any(np.diff(off[:, 0]) <= 0):
        raise ValueError("switch deck output: off-state sweep must rise from 0 V to >= 3.5 V")
    if gate.shape[0] < 5 or gate[0, 0] != 0.0 or gate[-1, 0] < 2.5 or np.any(np.diff(gate[:, 0]) <= 0):
        raise ValueError("switch deck output: gate sweep must rise from 0 V to >= 2.5 V")
    if np.any(off[:, 1:3] <= 0) or np.any(gate[:, 1] <= 0):
        raise ValueError("switch deck output: non-positive capacitance")
    ron, vth = rec["SWRON"][0][2], rec["SWVTH"][0][2]
    if not (0 < ron < 1e4) or not (0.1 < vth < 2.0) or w <= 0 or nf < 2:
        raise ValueError(f"switch deck output out of range: R_on {ron}, V_th {vth}, W {w}, nf {nf}")
    _, kvth, qk, ck = rec["SWKICK"][0]
    if abs(kvth - vth) > 1e-6 * vth or not (0 < qk < 1e-9) or abs(ck * kvth - qk) > 1e-3 * qk:
        raise ValueError(f"switch deck output: edge charge {qk} C at {kvth} V is not physical or "
                         f"not taken at V_th {vth} V")
    return {"w_um": w, "nf": int(round(nf)), "l_um": l, "f_ac": fac, "vd": off[:, 0],
            "cgd": off[:, 1], "cds": off[:, 2], "vg": gate[:, 0], "cgg": gate[:, 1],
            "ron": ron, "vth": vth, "ron_w": ron * w, "qk": qk}


_DECK_PARAM = re.compile(r"^\.param w_sw=(\S+) nf_sw=(\S+) l_sw=0\.5$", re.M)


def deck_switch(deck=SW_DECK):
    """The width (um) and finger count written in the deck's '.param w_sw=... nf_sw=... l_sw=0.5' line."""
    found = _DECK_PARAM.findall(open(deck).read())
    if len(found) != 1:
        raise RuntimeError(f"{deck}: expected one '.param w_sw=... nf_sw=... l_sw=0.5' line")
    return float(found[0][0]), int(found[0][1])


def run_sw_deck(w_um, nf, deck=SW_DECK):
    """Run the deck with the given width and finger count in a temporary folder; return its stdout."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH: the switch block run cannot run")
    deck_switch(deck)
    text = open(deck).read()
    pat = _DECK_PARAM
    text = pat.sub(f".param w_sw={w_um:g} nf_sw={nf:d} l_sw=0.5", text)
    with tempfile.TemporaryDirectory(prefix="sw_caps_") as tmp:
        path = os.path.join(tmp, "sw_caps.spice")
        open(path, "w").write(text)
        p = subprocess.run(["ngspice", "-b", path], cwd=tmp, capture_output=True, text=True, timeout=300)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed ({p.returncode}): {p.stderr[-2000:]}")
    return p.stdout


def charge_average(v, c, v_max):
    """Large-signal (charge) capacitance over 0..v_max: Q(v_max) / v_max."""
    if v_max > v[-1] * (1 + 1e-9):
        raise ValueError(f"capacitance sweep ends at {v[-1]} V, below the {v_max:.3f} V needed")
    vv = np.linspace(0.0, v_max, 401)
    return np.trapezoid(np.interp(vv, v, c), vv) / v_max


def fingers(w_um):
    nf = 2 * math.ceil(w_um / FINGER_MAX_UM / 2.0)
    return max(nf, 2)


# ---- sizing

def gate_edges(sw, w_um):
    """The gate's edge charge at width w_um and its times below V_th on the fall and the rise."""
    # Q_k scales with width; the times are on straight edges, t = V_th / (0.8 VDDG / t_10-90).
    vth = sw["vth"]
    return GateEdges(sw["qk"] * _positive("switch width", w_um) / sw["w_um"],
                     vth * T_FALL / (0.8 * VDDG), vth * T_RISE / (0.8 * VDDG))


def bank_code(c_bank):
    """The bank cell's code (continuous) that gives c_bank."""
    return (c_bank - BANK_CODE0) / BANK_LSB


BOARD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "board.spice")
_BOARD_PARAM = re.compile(r"^\.param\s+(lch|ls)\s*=\s*([0-9.]+)n\s*$", re.M)


def board_values(path=BOARD):
    """The choke and series coil committed in the board deck ('.param lch = 420n', '.param ls = 127.6n')."""
    found = _BOARD_PARAM.findall(open(path).read())
    names = [n for n, _ in found]
    if sorted(names) != ["lch", "ls"]:
        raise ValueError(f"{path}: expected one '.param lch = ...n' and one '.param ls = ...n', found {names}")
    return {n: _positive(f"board {n}", v) * 1e-9 for n, v in found}


def gate_rail_power(sw, w_um, vddg=VDDG, f=F0):
    """Gate rail power at width w_um."""
    return gate_charge_um(sw, vddg) * _positive("switch width", w_um) * vddg * f * (1.0 + DRIVER_OVERHEAD) \
        + P_SHIFTER


def gate_charge_um(sw, vddg=VDDG):
    """The switch's gate charge per um from 0 V to vddg (drain at 0.8 V), the integral of C_gg."""
    sel = sw["vg"] <= vddg + 1e-9
    if np.max(sw["vg"][sel]) < vddg - 1e-6:
        raise ValueError(f"the gate sweep stops below {vddg} V")
    return float(np.trapezoid(sw["cgg"][sel], sw["vg"][sel])) / sw["w_um"]


class Designer:
    """Zero-voltage, zero-slope designs of the board at the trim point (typical supply), for any switch
    width and choke, each solve started from the nearest earlier solution."""

    def __init__(self, sw, f=F0):
        self.sw, self.f = sw, f
        self.cf = closed_form(V_SIZING, P_SIZING, f)
        self.match = l_match(self.cf["R_L"], f)
        self._warm = {}

    def network(self, vdd, c, l_s, r_on, lch):
        m = self.match
        return board_network(vdd, c, l_s, m["Lm"], m["Cm"], r_on, self.f, l_choke=lch)

    def design(self, w_um, lch, edges=True, D=D_GATE):
        """(R_on, total shunt C, Ls, steady state, edges) of the ZVS design at the typical supply."""
        w = 2 * math.pi * self.f
        r_on = self.sw["ron_w"] / w_um
        e = gate_edges(self.sw, w_um) if edges else None
        build = lambda c, l: self.network(V_TYP, c, l, r_on, lch)
        key = (edges, D)
        near = [k for k in self._warm if k[:2] == key]
        if near:
            k = min(near, key=lambda k: abs(k[2] - w_um) / 100.0 + abs(k[3] - lch) / 100e-9)
            guess = self._warm[k]
        else:
            # a first start: the choke's susceptance offsets about a third of its C = 1/(omega^2 L)
            guess = (self.cf["C_out"] + 0.35 / (w * w * lch), (self.cf["X_Lx"] + 1.0 / (w * C_SERIES)) / w)
        c, l = tune_zvs(build, guess, V_TYP, self.f, D, e)
        self._warm[key + (w_um, lch)] = (c, l)
        if l > L_MAX:
            raise ValueError(f"series coil {l * 1e9:.0f} nH exceeds {L_MAX * 1e9:.0f} nH")
        return r_on, c, l, SteadyState(build(c, l), self.f, D, edges=e), e

    def switch_load(self, ss, w_um):
        """C_ds + C_gd, charge averages over 0..v_DS,max; the gate is quiet while the switch is open,
        so C_gd counts once: the gate's swing enters as the edge charge, not as a Miller weight."""
        sw = self.sw
        vds_max = float(np.max(ss.v("d")))
        cds_um = charge_average(sw["vd"], sw["cds"], vds_max) / sw["w_um"]
        cgd_um = charge_average(sw["vd"], sw["cgd"], vds_max) / sw["w_um"]
        return vds_max, cds_um, cgd_um, (cds_um + cgd_um) * w_um

    def point(self, w_um, lch):
        """Figures of one candidate: output and drain power as the transistors would give them (the
        steady state with the measured offsets), gate rail and logic, overall efficiency, and the
        turn-on voltage that the bank's corner spread costs at a fixed code."""
        r_on, c, l, ss, e = self.design(w_um, lch)
        p_out = ss.fundamental_power("out", R_LOAD) * 10 ** (-SS_POUT_OFFSET_DB / 10)
        p_drain = ss.supply_power() * SS_PDRAIN_FACTOR
        p_gate = gate_rail_power(self.sw, w_um)
        c_bank = c - C_PAD - C_WIRE - self.switch_load(ss, w_um)[3]
        spread = 0.0
        for k in (+MIM_SPREAD, -MIM_SPREAD):
            s2 = SteadyState(self.network(V_TYP, c + k * c_bank, l, r_on, lch), self.f, D_GATE, edges=e)
            spread = max(spread, abs(s2.turn_on("d")[0]) / float(np.max(s2.v("d"))))
        return {"w_um": w_um, "lch": lch, "c_sh": c, "l_s": l, "c_bank": c_bank, "p_out": p_out,
                "p_drain": p_drain, "p_gate": p_gate, "eta_total": p_out / (p_drain + p_gate + P_LOGIC),
                "von_spread": spread}


def design_point(designer, widths=W_GRID_UM, chokes=L_GRID):
    """(point, grid): best overall efficiency over width and choke, headline and bank spread met."""
    grid = []
    for w_um in widths:
        for lch in sorted(chokes, reverse=True):        # large to small: warm starts follow the shunt
            grid.append(designer.point(w_um, lch))
    p_min = P_HEADLINE * 10 ** (HEADLINE_MARGIN_DB / 10)
    ok = [p for p in grid if p["p_out"] >= p_min and p["von_spread"] <= SPREAD_VON_MAX]
    if not ok:
        raise ValueError("no width and choke on the grid meets the headline with the bank's spread")
    best = max(ok, key=lambda p: (round(p["eta_total"], 6), -p["w_um"]))
    return best, grid


def size(sw, f=F0, l_choke=None, board=None):
    """sw: parsed switch data (per-um values taken from it). l_choke: None to let the design point choose
    the switch width and the choke together, or a given choke (H), for which the width is chosen.
    board: None, or the committed board's {"lch", "ls"} (H) to check: the bank code that gives zero
    turn-on voltage there. Returns every reported figure."""
    out = {"sw": sw}
    dz = Designer(sw, f)
    cf, match = dz.cf, dz.match
    out["cf"], out["match"] = cf, match
    r_l = cf["R_L"]
    mid = 2 ** (BANK_BITS - 1)
    design, switch_load = dz.design, dz.switch_load
    chokes = L_GRID if l_choke is None else (_positive("choke", l_choke),)
    if chokes[0] > L_MAX * (1 + 1e-9):
        raise ValueError(f"choke {chokes[0] * 1e9:.1f} nH exceeds the {L_MAX * 1e9:.0f} nH maximum")
    best, grid = design_point(dz, chokes=chokes)
    w_um, lch = best["w_um"], best["lch"]
    out.update(point=best, grid=grid, choke_chosen=l_choke is None, qg_um=gate_charge_um(sw, VDDG))
    r_on, c_sh, l_s, st, edges = design(w_um, lch)
    out.update(l_choke=lch, w_um=w_um, nf=fingers(w_um), r_on=r_on, c_sh=c_sh, l_s=l_s, ss_typ=st,
               edges=edges, D=D_GATE)

    # split of the shunt budget: pad, switch (C_ds and C_gd), wiring, bank
    vds_max, cds_um, cgd_um, c_sw = switch_load(st, w_um)
    vth = sw["vth"]
    bank_nom = c_sh - C_PAD - C_WIRE - c_sw
    code = bank_code(bank_nom)
    lsb_lo = BANK_RANGE * c_sh / (mid - 1)                    # code 15 reaches +25 % of the total
    qg = gate_charge_um(sw, 2.5) * sw["w_um"]
    out.update(vds_max=vds_max, vth=vth, weight=square_drive_weight(vth, vds_max),
               cds_um=cds_um, cgd_um=cgd_um, c_ds=cds_um * w_um, c_gd=cgd_um * w_um,
               c_sw=c_sw, bank_nom=bank_nom, code=code, code_nom=int(round(code)),
               lsb=BANK_LSB, lsb_lo=lsb_lo, bank_min=BANK_CODE0,
               bank_max=BANK_CODE0 + (2 ** BANK_BITS - 1) * BANK_LSB, cgg_um=qg / 2.5 / sw["w_um"])
    out["code_in_bank"] = 0 <= code <= 2 ** BANK_BITS - 1

    # the same board with the earlier method: no edge charge, D = 0.5 (what the edges move)
    r0 = design(w_um, lch, edges=False, D=D_NOM)
    out["no_edges"] = {"c_sh": r0[1], "l_s": r0[2], "code": bank_code(r0[1] - C_PAD - C_WIRE - c_sw),
                       "p_out": r0[3].fundamental_power("out", R_LOAD)}

    # the design at the typical supply: output power and loss split
    p_dc = st.supply_power()
    losses = st.losses()
    p_out1 = st.fundamental_power("out", R_LOAD)
    p_load = losses.pop("Rload")
    p_edge = st.edge_power()
    v_on, _ = st.turn_on("d")
    c_node = c_sh + 2 * COIL_CP                     # charge removed at turn-on (choke and Ls C_p)
    discharge = 0.5 * c_node * v_on ** 2 * f
    out.update(p_dc=p_dc, p_out=p_out1, p_load=p_load, losses=losses, discharge=discharge, p_edge=p_edge,
               balance=(p_load + sum(losses.values())) / (p_dc + p_edge) - 1.0,
               vpk_typ=float(np.max(st.v("d"))), vmin_typ=float(np.min(st.v("d"))))
    ss7 = SteadyState(board_network(V_SIZING, c_sh, l_s, match["Lm"], match["Cm"], r_on, f, l_choke=lch),
                      f, D_GATE, edges=edges)
    out["ss_sizing"] = ss7
    out["p_out_sizing"] = ss7.fundamental_power("out", R_LOAD)
    out["von_sizing"] = ss7.turn_on("d")[0] / np.max(ss7.v("d"))

    # sensitivities of the turn-on voltage, relative to the peak (signed)
    def von(D=D_GATE, c=c_sh, e=edges):
        s = SteadyState(board_network(V_TYP, c, l_s, match["Lm"], match["Cm"], r_on, f, l_choke=lch),
                        f, D, edges=e)
        return s.turn_on("d")[0] / np.max(s.v("d"))
    out["sens"] = {"duty -5 points": von(D=D_GATE - 0.05), "duty +5 points": von(D=D_GATE + 0.05),
                   "shunt C +10 %": von(c=1.1 * c_sh), "shunt C -10 %": von(c=0.9 * c_sh),
                   "edge charge x 1.2": von(e=edges.scaled(1.2)), "edge charge x 0.8": von(e=edges.scaled(0.8)),
                   "one bank code up": von(c=c_sh + BANK_LSB)}
    # the committed board: its choke and series coil as they are; only the bank moves (as the trim does)
    if board is not None:
        def v_on_board(c):
            return SteadyState(board_network(V_TYP, c, board["ls"], match["Lm"], match["Cm"], r_on, f,
                                             l_choke=board["lch"]), f, D_GATE, edges=edges).turn_on("d")[0]
        lo_c = C_PAD + C_WIRE + c_sw + BANK_CODE0
        hi_c = lo_c + (2 ** BANK_BITS - 1) * BANK_LSB
        if v_on_board(lo_c) * v_on_board(hi_c) > 0:
            raise ValueError("on the committed board no bank code gives zero turn-on voltage")
        cb = 1e-15 * scipy.optimize.brentq(lambda c: v_on_board(c * 1e-15), lo_c * 1e15, hi_c * 1e15, xtol=1e-6)
        sb = SteadyState(board_network(V_TYP, cb, board["ls"], match["Lm"], match["Cm"], r_on, f,
                                       l_choke=board["lch"]), f, D_GATE, edges=edges)
        out["board"] = dict(board, c_sh=cb, code=bank_code(cb - C_PAD - C_WIRE - c_sw),
                            p_out=sb.fundamental_power("out", R_LOAD), eta=sb.fundamental_power("out", R_LOAD)
                            / sb.supply_power())
    # the same design with an ideal (very large, lossless) choke, to show what the choke moves
    ideal_c, ideal_k = ideal_classe_constants(V_SIZING, r_l, f)
    out["ideal"] = (ideal_c, ideal_k)
    return out


# ---- report

def report(res, source):
    cf, m, sw, e = res["cf"], res["match"], res["sw"], res["edges"]
    fF, pF, nH, ps = 1e15, 1e12, 1e9, 1e12
    dbm = lambda p: 10 * math.log10(p / 1e-3)
    los = res["losses"]
    pdc = res["p_dc"]
    coil = lambda n: los[n + ".Rp"] / pdc * 100
    ne = res["no_edges"]
    L = []
    a = L.append
    a("Generated by model/sizing.py; do not edit by hand "
      "(regenerate: `python3 model/sizing.py --report model/sizing_report.md`).")
    a("")
    a("# AUTERN sizing report")
    a("")
    a(f"Sources: **[CF]** Class-E closed form (Choi and Long, \"The Effect of Transistor Feedback Capacitance "
      f"in Class-E Power Amplifiers\", eqs. 9, 10, 12-14), D = 0.5; **[SS]** numerical periodic steady state "
      f"of the board with an ideal switch (R_on on, open off) at the gate's duty D = {res['D']:.3f}, with the "
      f"gate's edge charge injected into the drain while the gate is below V_th, {F0 / 1e6:.0f} MHz, tuned at "
      f"the typical supply {V_TYP} V where the trim code is chosen; **[NG]** {source}; **[PA]** gate duty and "
      f"edges measured on transistors by the pa bench at tt, {V_TYP} V (driver cells, {VDDG} V rail), "
      f"constants in the script; **[BK]** the bank cell's code-0 capacitance and step, constants in the script.")
    a("")
    a("| quantity | value | from |")
    a("|---|---|---|")
    a(f"| R_L (0.7 V, 1.0 mW) | {cf['R_L']:.1f} ohm | CF |")
    a(f"| C_out = 0.1836/(omega R_L), infinite choke | {cf['C_out'] * fF:.1f} fF | CF |")
    a(f"| L_X = 1.1525 R_L/omega | {cf['L_X'] * nH:.1f} nH | CF |")
    a(f"| ideal network check: omega R_L C, omega L_X/R_L | {res['ideal'][0]:.4f}, {res['ideal'][1]:.4f} | SS |")
    a(f"| switch R_on*W (tt, 27 C, V_GS 2.5 V, V_DS 20 mV) | {sw['ron_w']:.0f} ohm*um | NG |")
    a(f"| switch V_th (0.1 uA*W/L at V_DS 0.1 V) | {res['vth']:.3f} V | NG |")
    a(f"| switch W, fingers, finger width | {res['w_um']:.0f} um, nf = {res['nf']}, "
      f"{res['w_um'] / res['nf']:.1f} um (L = 0.5 um) | SS+NG |")
    a(f"| R_on at W | {res['r_on']:.2f} ohm | NG |")
    a(f"| C_ds, C_gd per um (off, charge average 0-{res['vds_max']:.2f} V) | "
      f"{res['cds_um'] * fF:.4f}, {res['cgd_um'] * fF:.4f} fF/um | NG |")
    a(f"| C_ds, C_gd at W; switch load on the drain C_ds + C_gd (gate quiet while open) | "
      f"{res['c_ds'] * fF:.1f}, {res['c_gd'] * fF:.1f}; {res['c_sw'] * fF:.1f} fF | NG |")
    a(f"| edge charge Q_k: gate 0 -> V_th, drain held at 0 V (per um; at W) | {sw['qk'] / sw['w_um'] * fF:.3f} "
      f"fC/um; {e.q * fF:.1f} fC = {e.q / res['vth'] * fF:.1f} fF x V_th (C_gd x V_th would give "
      f"{res['c_gd'] * res['vth'] * fF:.1f} fC) | NG |")
    a(f"| gate duty above V_th; rise 10-90 %, fall 90-10 % | {res['D'] * 100:.1f} %; {T_RISE * ps:.0f} ps, "
      f"{T_FALL * ps:.0f} ps | PA |")
    a(f"| gate below V_th on straight edges: after turn-off, before turn-on | {e.t_fall * ps:.0f} ps, "
      f"{e.t_rise * ps:.0f} ps | PA+NG |")
    a(f"| Choi and Long's Miller weight for this drive, 1 + V_th/v_DS,max (eq. 9; not used, see below) | "
      f"{res['weight']:.3f} | CF+NG |")
    a(f"| gate capacitance (Q_g/2.5 V, drain 0.8 V) | {res['cgg_um'] * fF:.3f} fF/um, "
      f"{res['cgg_um'] * res['w_um'] * fF:.0f} fF at W | NG |")
    a(f"| **total on-chip shunt C** (pad + switch + wiring + bank) | **{res['c_sh'] * fF:.1f} fF** | SS |")
    a(f"| pad, wiring | {C_PAD * fF:.0f} fF, {C_WIRE * fF:.0f} fF | fixed |")
    a(f"| bank needed; bank cell code 0 / step | {res['bank_nom'] * fF:.1f} fF; {BANK_CODE0 * fF:.1f} / "
      f"{BANK_LSB * fF:.1f} fF | SS; BK |")
    a(f"| **bank code needed** (nominal) | **{res['code']:.2f} ({res['code_nom']})** | SS+BK |")
    a(f"| bank step over the total shunt (at most {BANK_LSB_MAX * 100:.0f} %); code 0..15 over the total | "
      f"{BANK_LSB / res['c_sh'] * 100:.2f} %; "
      f"{(res['c_sh'] - res['code'] * BANK_LSB) / res['c_sh'] * 100 - 100:+.1f} %.."
      f"{(res['c_sh'] + (15 - res['code']) * BANK_LSB) / res['c_sh'] * 100 - 100:+.1f} % | SS+BK |")
    pt = res["point"]
    how = "chosen with the width (design point below)" if res["choke_chosen"] else "given"
    a(f"| **Lch (choke)**, {how} | **{res['l_choke'] * nH:.0f} nH**, R_p {coil_rp(res['l_choke']) / 1e3:.1f} kohm "
      f"| SS+PA |")
    a(f"| Ls (series) | {res['l_s'] * nH:.1f} nH, R_p {coil_rp(res['l_s']) / 1e3:.2f} kohm | SS |")
    a(f"| Cs (series DC block, ideal) | {C_SERIES * pF:.1f} pF | fixed |")
    a(f"| Q_m = sqrt(R_L/50 - 1); Cm; Lm | {m['Q_m']:.3f}; {m['Cm'] * pF:.3f} pF; {m['Lm'] * nH:.2f} nH, "
      f"R_p {coil_rp(m['Lm']) / 1e3:.2f} kohm (lossless L-match {m['Cm_lossless'] * pF:.3f} pF, "
      f"{m['Lm_lossless'] * nH:.2f} nH) | SS (match solved with its coil) |")
    a(f"| coils: C_p {COIL_CP * fF:.0f} fF each, R_p = {COIL_Q:.0f} X(L‖C_p) at 400 MHz | | fixed |")
    a("")
    a(f"At the typical supply {V_TYP} V (tt R_on), [SS]: fundamental into 50 ohm "
      f"**{res['p_out'] * 1e3:.3f} mW ({dbm(res['p_out']):+.2f} dBm)**; drain supply {pdc * 1e3:.3f} mW; "
      f"drain efficiency {res['p_out'] / pdc * 100:.1f} %; peak drain {res['vpk_typ']:.2f} V, least "
      f"{res['vmin_typ']:+.3f} V. At 0.7 V (same network): {res['p_out_sizing'] * 1e3:.3f} mW "
      f"({dbm(res['p_out_sizing']):+.2f} dBm), turn-on voltage {res['von_sizing'] * 100:+.1f} % of the peak.")
    a("")
    a("Loss split, % of drain supply power [SS]: "
      f"switch conduction {(los['switch'] - res['discharge']) / pdc * 100:.2f} "
      f"(Raab and Sokal's 1.365 R_on/R_L, infinite choke: "
      f"{raab_sokal_conduction(res['r_on'], cf['R_L']) * 100:.2f} % of output power); "
      f"discharge at turn-on {res['discharge'] / pdc * 100:.2f}; coil Ls {coil('Ls'):.2f}; coil Lm {coil('Lm'):.2f}; "
      f"choke {coil('Lch'):.2f}; harmonics in the load {(res['p_load'] - res['p_out']) / pdc * 100:.2f}. "
      f"The gate's edge current delivers {res['p_edge'] / pdc * 100:+.3f} % into the drain. Energy balance "
      f"closes to {res['balance'] * 100:+.3f} %.")
    a("")
    a(f"**The design point** [SS+PA]: the switch width and the choke chosen together for the best overall "
      f"efficiency, with the output at tt at least {dbm(P_HEADLINE) + HEADLINE_MARGIN_DB:+.2f} dBm (the "
      f"+1 dBm headline and {HEADLINE_MARGIN_DB} dB for the drawn core) and the bank's +-{MIM_SPREAD * 100:.0f} % "
      f"corner spread costing at most {SPREAD_VON_MAX * 100:.0f} % of turn-on voltage at one code. Output and "
      f"drain power are the steady state's less the offsets that the pa bench showed on the first circuit "
      f"({SS_POUT_OFFSET_DB} dB, x{SS_PDRAIN_FACTOR}); the gate rail is the switch's gate charge Q_g VDDG f "
      f"({res['qg_um'] * fF:.3f} fC/um at {VDDG} V) times {1 + DRIVER_OVERHEAD:.2f} for the stages that scale "
      f"with it, plus {P_SHIFTER * 1e3:.2f} mW for the level shifter and {P_LOGIC * 1e3:.2f} mW of logic. "
      f"Chosen: W = {pt['w_um']:.0f} um, Lch = {pt['lch'] * nH:.0f} nH: {dbm(pt['p_out']):+.2f} dBm, drain "
      f"{pt['p_drain'] * 1e3:.2f} mW, gate rail {pt['p_gate'] * 1e3:.2f} mW, overall "
      f"{pt['eta_total'] * 100:.1f} %, bank spread {pt['von_spread'] * 100:.1f} %.")
    a("")
    chokes = sorted({p["lch"] for p in res["grid"]})
    show = [l for l in chokes if abs(l - pt["lch"]) < 1e-12 or abs(l - max(chokes)) < 1e-12]
    a("| W (um) | " + " | ".join(f"Lch {l * nH:.0f} nH: dBm, overall %, spread %" for l in show) + " |")
    a("|---|" + "---|" * len(show))
    for w_um in sorted({p["w_um"] for p in res["grid"]}):
        cells = []
        for l in show:
            q = next(p for p in res["grid"] if p["w_um"] == w_um and abs(p["lch"] - l) < 1e-12)
            cells.append(f"{dbm(q['p_out']):+.2f}, {q['eta_total'] * 100:.1f}, {q['von_spread'] * 100:.1f}")
        a(f"| {w_um:.0f} | " + " | ".join(cells) + " |")
    a("")
    a("Why the edge charge and not a Miller weight: with a square drive the gate is quiet while the switch is "
      "open, so C_gd loads the drain once; the gate's swing reaches the drain only at the edges. Below V_th "
      "the switch is open and the drain sits near 0 V, so the charge the gate moves into the drain then lands "
      "on the drain node: -Q_k after turn-off, +Q_k just before turn-on. Near threshold the forming channel "
      "adds to the overlap charge, so Q_k is about twice C_gd x V_th. The +Q_k before turn-on must meet a "
      "drain still falling below 0 V, which a smaller shunt capacitance gives.")
    a("")
    a(f"What the gate moves [SS, same choke and switch]: without the edge charge and at D = 0.5 (ideal "
      f"switching, the earlier method) the zero-voltage design needs {ne['c_sh'] * fF:.1f} fF in all and Ls "
      f"{ne['l_s'] * nH:.1f} nH, bank code {ne['code']:.2f}, {dbm(ne['p_out']):+.2f} dBm; with them "
      f"{res['c_sh'] * fF:.1f} fF, code {res['code']:.2f}.")
    if "board" in res:
        bd = res["board"]
        a("")
        a(f"The committed board (benches/board.spice: Lch {bd['lch'] * nH:.0f} nH, Ls {bd['ls'] * nH:.1f} nH) "
          f"[SS]: zero turn-on voltage at {bd['c_sh'] * fF:.1f} fF in all, bank code {bd['code']:.2f}; "
          f"{dbm(bd['p_out']):+.2f} dBm, drain efficiency {bd['eta'] * 100:.1f} % at {V_TYP} V.")
    a("")
    s = res["sens"]
    a("Turn-on drain voltage over its peak (signed) [SS]: "
      + "; ".join(f"{k} {v * 100:+.1f} %" for k, v in s.items()) + ". Nominal: 0 by construction.")
    a("")
    a("Not in this report: corners other than tt; the nonlinearity of C_ds and C_gd (charge averages; an "
      "ideal switch with the device's own nonlinear capacitances moves the zero-voltage shunt by about 1 fF); "
      "the edges' true shapes (straight edges here); the charge the gate still moves after V_th while the "
      "channel is weak; the bank's on bits' series switch resistance, which makes the bank act larger than "
      "its capacitance at the turn-on edge. All three make the bank act larger at turn-on "
      "than this report assumes; on transistors at tt the trim sweep (make sweep-trim) finds its least "
      "|v_on| about 3 codes below the code reported here, on the committed board and on this design.")
    return "\n".join(L) + "\n"


# ---- command line

def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Class-E sizing of the switch, the board and the trim bank",
        epilog="Without --sw-lines it runs ngspice on benches/sw_caps.spice once or twice (about a minute).")
    ap.add_argument("--report", help="write the markdown report here")
    ap.add_argument("--sw-lines", help="take the switch deck's printed lines from this file (no ngspice run)")
    ap.add_argument("--choke", type=float, help="use this choke (nH) instead of choosing it")
    args = ap.parse_args(argv)
    l_choke = None if args.choke is None else args.choke * 1e-9
    board = board_values()
    deck_name = "benches/sw_caps.spice"
    if args.sw_lines:
        sw = parse_sw_lines(open(args.sw_lines).read())
        res = size(sw, l_choke=l_choke, board=board)
        source = f"switch values read from {args.sw_lines} (lines printed by {deck_name}; no ngspice run here)"
    else:
        # run at the deck's first estimate, then again at the chosen width until W and nf hold
        (w_um, nf), seen = deck_switch(), set()
        while (w_um, nf) not in seen:
            seen.add((w_um, nf))
            sw = parse_sw_lines(run_sw_deck(w_um, nf))
            res = size(sw, l_choke=l_choke, board=board)
            w_um, nf = float(res["w_um"]), res["nf"]
        source = (f"ngspice run of {deck_name} at tt, 27 C, W = {sw['w_um']:g} um, nf = {sw['nf']}, "
                  f"run by this script")
    text = report(res, source)
    if args.report:
        with open(args.report, "w") as fh:
            fh.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
