# ----------------------------------------------------------------------------------------------
# test_sizing.py: sizing script, design point and report
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")     # tiny matrices; the cores are shared

import numpy as np  # noqa: E402
import pytest  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import sizing  # noqa: E402

SW_LINES = os.path.join(HERE, "cases", "sizing", "sw_caps_tt_w180.txt")
pF, fF = 1e-12, 1e-15


# ---- switch deck output

def _lines():
    with open(SW_LINES) as fh:
        return fh.read()


def test_parse_committed_switch_lines():
    sw = sizing.parse_sw_lines(_lines())
    assert sw["w_um"] == 180 and sw["nf"] == 10
    assert 2000 < sw["ron_w"] < 3500          # ohm*um, tt 2.5 V gate
    assert 0.6 < sw["vth"] < 0.95
    assert sw["vd"][0] == 0 and sw["vd"][-1] >= 3.5
    assert 60 * fF < sw["qk"] < 100 * fF      # edge charge at W = 180 um: about 2 C_gd V_th


def test_parse_rejects_missing_or_inconsistent_edge_charge():
    text = "\n".join(l for l in _lines().splitlines() if not l.startswith("SWKICK"))
    with pytest.raises(ValueError, match="SWKICK"):
        sizing.parse_sw_lines(text)
    # taken at a gate voltage other than the measured V_th
    text = _lines().replace("SWKICK vds=0 vth=0.787628", "SWKICK vds=0 vth=0.9", 1)
    with pytest.raises(ValueError, match="edge charge"):
        sizing.parse_sw_lines(text)


def test_parse_rejects_missing_line():
    text = "\n".join(l for l in _lines().splitlines() if not l.startswith("SWRON"))
    with pytest.raises(ValueError, match="SWRON"):
        sizing.parse_sw_lines(text)


def test_parse_rejects_garbled_line():
    text = _lines().replace("SWVTH vds=0.1", "SWVTH vds=zero", 1)
    with pytest.raises(ValueError, match="garbled"):
        sizing.parse_sw_lines(text)


def test_parse_rejects_failed_measurement():
    # ngspice prints the unevaluated name when a vector is missing
    text = "\n".join(("SWVTH vds=0.1 icrit=3.6E-05 vth=$&vth" if l.startswith("SWVTH") else l)
                     for l in _lines().splitlines())
    with pytest.raises(ValueError):
        sizing.parse_sw_lines(text)


def test_parse_rejects_empty_and_short_sweep():
    with pytest.raises(ValueError):
        sizing.parse_sw_lines("")
    text = "\n".join(l for l in _lines().splitlines() if not l.startswith("SWOFF vd=3.5"))
    with pytest.raises(ValueError, match="off-state"):
        sizing.parse_sw_lines(text)


def test_charge_average_of_known_curve():
    v = np.array([0.0, 1.0, 2.0, 3.0])
    c = np.array([30.0, 20.0, 10.0, 0.0]) * fF          # linear: average over 0..2 V is 20 fF
    assert sizing.charge_average(v, c, 2.0) == pytest.approx(20 * fF, rel=1e-9)
    with pytest.raises(ValueError):
        sizing.charge_average(v, c, 3.5)


# ---- whole sizing from the committed switch numbers

@pytest.fixture(scope="module")
def sized():
    return sizing.size(sizing.parse_sw_lines(_lines()))


def test_sizing_meets_budgets(sized):
    r = sized
    assert r["cf"]["R_L"] == pytest.approx(283.0, abs=1.0)
    assert r["nf"] % 2 == 0 and r["w_um"] / r["nf"] <= sizing.FINGER_MAX_UM
    assert 100 <= r["w_um"] <= 220
    for l in (r["l_choke"], r["l_s"], r["match"]["Lm"]):
        assert l <= 560e-9
    assert abs(r["balance"]) < 1e-6                    # supply + edge power = load + losses
    v_on, slope = r["ss_typ"].turn_on("d")             # tuned at the typical supply, the trim point
    assert abs(v_on) < 1e-5 and abs(slope) / (2 * math.pi * 400e6) < 1e-5


def test_design_point_is_the_best_feasible_point_of_the_grid(sized):
    r, pt = sized, sized["point"]
    assert r["choke_chosen"] and r["w_um"] == pt["w_um"] and r["l_choke"] == pt["lch"]
    p_min = sizing.P_HEADLINE * 10 ** (sizing.HEADLINE_MARGIN_DB / 10)
    assert pt["p_out"] >= p_min and pt["von_spread"] <= sizing.SPREAD_VON_MAX
    ok = [p for p in r["grid"] if p["p_out"] >= p_min and p["von_spread"] <= sizing.SPREAD_VON_MAX]
    assert max(p["eta_total"] for p in ok) == pytest.approx(pt["eta_total"], abs=1e-6)
    assert len(r["grid"]) == len(sizing.W_GRID_UM) * len(sizing.L_GRID)
    # a smaller choke gives more output at the same width and load (finite dc-feed Class-E)
    at_w = sorted((p for p in r["grid"] if p["w_um"] == pt["w_um"]), key=lambda p: p["lch"])
    assert all(a["p_out"] > b["p_out"] for a, b in zip(at_w, at_w[1:]))


def _tiny_sw():
    return sizing.parse_sw_lines(_lines())


@pytest.mark.parametrize("per_um, expect", [(0.0, "widest"), (1e-4, "narrowest")])
def test_design_point_follows_the_gate_cost(monkeypatch, per_um, expect):
    # with a free gate the widest feasible switch wins (least conduction loss); with a very costly
    # one (0.1 mW/um) the narrowest that still meets the headline; either order of the grid gives the same
    monkeypatch.setattr(sizing, "gate_rail_power", lambda sw, w_um, **kw: per_um * w_um)
    widths, chokes = (140, 170, 200), (250e-9,)
    for order in (widths, tuple(reversed(widths))):
        best, grid = sizing.design_point(sizing.Designer(_tiny_sw()), widths=order, chokes=chokes)
        p_min = sizing.P_HEADLINE * 10 ** (sizing.HEADLINE_MARGIN_DB / 10)
        feasible = sorted(p["w_um"] for p in grid if p["p_out"] >= p_min)
        assert best["w_um"] == (feasible[-1] if expect == "widest" else feasible[0])


def test_design_point_without_a_feasible_point_raises(monkeypatch):
    monkeypatch.setattr(sizing, "P_HEADLINE", 10e-3)   # +10 dBm: out of reach of a 0.8 V supply
    with pytest.raises(ValueError, match="headline"):
        sizing.design_point(sizing.Designer(_tiny_sw()), widths=(160,), chokes=(250e-9,))


def test_gate_rail_power_known_answer():
    sw = _tiny_sw()
    qg = sizing.gate_charge_um(sw, 2.5)
    assert qg * 160 == pytest.approx(160 * 1.42e-15 * 2.5, rel=0.05)   # about 1.4 fF/um at 2.5 V
    p = sizing.gate_rail_power(sw, 160)
    assert p == pytest.approx(qg * 160 * 2.5 * 400e6 * (1 + sizing.DRIVER_OVERHEAD) + sizing.P_SHIFTER, rel=1e-12)
    assert sizing.gate_rail_power(sw, 320) - sizing.P_SHIFTER == pytest.approx(2 * (p - sizing.P_SHIFTER), rel=1e-12)


def test_finite_choke_moves_the_shunt_and_bank_range(sized):
    r = sized
    # the finite choke's inductance needs more on-chip capacitance than 0.1836/(omega R_L)
    assert r["c_sh"] > r["cf"]["C_out"] + 50 * fF
    c = r["c_sh"]
    assert r["lsb"] <= 0.04 * c
    # the bank cell about its mid-code: +-25 % of the total it gives there, LSB at most 4 % of it
    mid = 100 * fF + 10 * fF + r["c_sw"] + r["bank_min"] + 8 * r["lsb"]
    assert 7 * r["lsb"] >= 0.25 * mid and 8 * r["lsb"] >= 0.25 * mid and r["lsb"] <= 0.04 * mid
    assert r["bank_min"] > 0
    assert r["bank_nom"] == pytest.approx(c - 100 * fF - 10 * fF - r["c_sw"], abs=1e-18)
    assert r["c_sw"] == pytest.approx(r["c_ds"] + r["c_gd"], rel=1e-12)   # gate quiet while open: weight 1


def test_match_presents_r_load(sized):
    m = sized["match"]
    assert m["Q_m"] == pytest.approx(2.16, abs=0.01)
    assert m["Cm"] == pytest.approx(3.0 * pF, rel=0.06)
    assert m["Lm"] == pytest.approx(43e-9, rel=0.05)


def test_power_at_typical_supply(sized):
    r = sized
    assert r["p_out"] > sizing.P_HEADLINE               # the finite choke's headline, steady state
    # nearly quadratic in the supply: the edge charge does not scale with it
    assert r["p_out"] / r["p_out_sizing"] == pytest.approx((0.8 / 0.7) ** 2, rel=0.02)


def test_report_first_line_and_source(sized):
    text = sizing.report(sized, "test numbers")
    assert text.splitlines()[0].startswith("Generated by model/sizing.py; do not edit by hand")
    assert "test numbers" in text


# ---- gate edge charge

def test_edge_charge_lowers_the_zero_voltage_shunt(sized):
    # the earlier method (no edge charge, D = 0.5) needs more shunt capacitance at the same choke
    assert sized["no_edges"]["c_sh"] > sized["c_sh"] + 25 * fF
    e = sized["edges"]
    assert e.q == pytest.approx(sized["sw"]["qk"] * sized["w_um"] / 180.0, rel=1e-12)
    assert e.t_rise == pytest.approx(sized["vth"] * sizing.T_RISE / 2.0, rel=1e-12)   # straight 10-90 % edge


def test_board_values_parse_and_reject(tmp_path):
    b = sizing.board_values()
    assert 100e-9 < b["lch"] <= 560e-9 and 100e-9 < b["ls"] <= 560e-9
    bad = tmp_path / "board.spice"
    bad.write_text(".param lch = 420n\n")
    with pytest.raises(ValueError, match="ls"):
        sizing.board_values(str(bad))


# ---- bad inputs

def test_cli_fails_on_garbled_input(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text(_lines().replace("SWRON vgs=2.5", "SWRON vgs=2..5"))
    with pytest.raises(ValueError):
        sizing.main(["--sw-lines", str(bad), "--report", str(tmp_path / "r.md")])
    assert not (tmp_path / "r.md").exists()
