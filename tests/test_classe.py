# ----------------------------------------------------------------------------------------------
# test_classe.py: Class-E equations against their hand cases
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import classe  # noqa: E402

pF, fF = 1e-12, 1e-15


# ---- Choi and Long's hand case (equations 9 and 10, Table I)

def test_hand_case_miller_weighted_cgd():
    assert classe.cgd_equivalent(0.251 * pF, 20.0, 32.60, 0.5) == pytest.approx(0.405 * pF, abs=1 * fF)


def test_hand_case_cds_from_cout():
    assert classe.cds_from_cout(1.251 * pF, 0.251 * pF, 20.0, 32.60, 0.5) == pytest.approx(0.846 * pF, abs=1 * fF)


def test_miller_weight_depends_on_duty():
    # 1 + cos(pi D): D = 0.5 gives 1, D = 0.25 gives 1.707; the weight must follow
    w50 = classe.miller_weight(20.0, 32.6, 0.5)
    w25 = classe.miller_weight(20.0, 32.6, 0.25)
    assert w50 == pytest.approx(1 + 20 / 32.6, rel=1e-12)
    assert w25 == pytest.approx(1 + 20 * (1 + math.cos(math.pi / 4)) / 32.6, rel=1e-12)


def test_square_drive_weight():
    w = classe.square_drive_weight(0.76, 3.56 * 0.7)
    assert w == pytest.approx(1.305, abs=0.003)
    assert classe.square_drive_vin(0.76) == pytest.approx(0.76, rel=1e-12)   # D = 0.5: V_in,max = V_th
    assert w < classe.miller_weight(20.0, 32.6)                               # not the paper's 1.61


# ---- closed form

def test_constants_at_half_duty():
    assert classe.alpha(0.5) == pytest.approx(-1.0, abs=1e-12)
    assert classe.k_load() == pytest.approx(0.5768, abs=1e-4)
    assert classe.k_shunt() == pytest.approx(0.1836, abs=1e-4)
    assert classe.k_series() == pytest.approx(1.1525, abs=1e-4)
    assert classe.k_peak() == pytest.approx(3.562, abs=2e-3)


def test_shunt_258fF_at_400MHz_283ohm():
    assert classe.shunt_capacitance(400e6, 283.0) == pytest.approx(258 * fF, abs=1 * fF)


def test_load_283ohm_at_0v7_1mW():
    assert classe.load_resistance(0.7, 1.0e-3) == pytest.approx(283.0, abs=1.0)
    cf = classe.closed_form(0.7, 1.0e-3, 400e6)
    assert cf["L_X"] == pytest.approx(130e-9, abs=1e-9)
    assert cf["vds_max"] == pytest.approx(3.562 * 0.7, abs=0.01)


# ---- bad inputs

def test_negative_supply_raises():
    with pytest.raises(ValueError, match="supply"):
        classe.load_resistance(-0.7, 1e-3)
    with pytest.raises(ValueError):
        classe.closed_form(-0.7, 1e-3, 400e6)


@pytest.mark.parametrize("D", [0.0, 1.0, -0.1, 1.2, float("nan")])
def test_duty_outside_0_1_raises(D):
    with pytest.raises(ValueError, match="duty"):
        classe.shunt_capacitance(400e6, 283.0, D)
    with pytest.raises(ValueError, match="duty"):
        classe.miller_weight(20.0, 32.6, D)


def test_missing_capacitance_raises():
    with pytest.raises(ValueError, match="C_gd is missing"):
        classe.cgd_equivalent(None, 20.0, 32.6)
    with pytest.raises(ValueError, match="C_out is missing"):
        classe.cds_from_cout(None, 0.251 * pF, 20.0, 32.6)


def test_overspent_budget_raises():
    with pytest.raises(ValueError, match="exceeds C_out"):
        classe.cds_from_cout(0.3 * pF, 0.251 * pF, 20.0, 32.6)
