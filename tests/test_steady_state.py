# ----------------------------------------------------------------------------------------------
# test_steady_state.py: board steady state against known networks
# ----------------------------------------------------------------------------------------------
import os
import sys

for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")     # tiny matrices; the cores are shared

import numpy as np  # noqa: E402
import pytest  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import classe  # noqa: E402
import steady_state  # noqa: E402

pF, fF = 1e-12, 1e-15


# ---- solver against the closed form

def test_steady_state_ideal_network_gives_classe_constants():
    c, l = steady_state.ideal_classe_constants(vdd=0.7, r_load=283.0)
    assert c == pytest.approx(0.1836, rel=0.01)
    assert l == pytest.approx(1.1525, rel=0.01)


@pytest.mark.parametrize("D", [0.3, 0.7])
def test_steady_state_agrees_with_general_duty_equations(D):
    # equations 12-14 for D other than 0.5 against the independent numerical solution
    c, l = steady_state.ideal_classe_constants(vdd=1.0, r_load=100.0, D=D)
    assert c == pytest.approx(classe.k_shunt(D), rel=0.01)
    assert l == pytest.approx(classe.k_series(D), rel=0.01)


def test_steady_state_of_a_known_network():
    # switch always off, RC-fed drain through a choke: DC steady state v = V_DD, i_L = 0;
    # with the switch on for half the cycle and a large choke the mean drain voltage is V_DD
    net = steady_state.Network({"vdd": 1.0})
    net.ind("Lch", "vdd", "d", 1e-6)
    net.cap("C", "d", "0", 1e-12)
    net.res("R", "d", "0", 1e3)
    net.set_switch("d", 10.0)
    ss = steady_state.SteadyState(net, 400e6, 0.5)
    assert ss.closure < 1e-9
    assert ss.mean(ss.v("d")) == pytest.approx(1.0, rel=1e-3)       # no DC drop across the choke
    p_dc = ss.supply_power()
    assert p_dc == pytest.approx(1.0 * ss.mean(ss.i("Lch")), rel=1e-3)   # exact against sampled
    losses = ss.losses()
    assert (losses["R"] + losses["switch"]) == pytest.approx(p_dc, rel=1e-6)
    # 50 % duty into 1 kohm with the mean at V_DD: more than V_DD^2/R of the resistor alone
    assert losses["R"] > 1.0 ** 2 / 1e3


# ---- gate edge charge

def test_edge_charge_known_answer_on_a_clamped_capacitor():
    # a capacitor that the switch clamps to 0 V while on: after turn-off the gate pulls q out (drain
    # at -q/C), before turn-on it pushes q back (drain at 0 V again); no net power from the gate
    c, q = 1 * pF, 50 * fF
    net = steady_state.Network({"vdd": 1.0})
    net.cap("C", "d", "0", c)
    net.res("Rleak", "d", "0", 1e12)
    net.set_switch("d", 1.0)
    ss = steady_state.SteadyState(net, 400e6, 0.5, edges=steady_state.GateEdges(q, 100e-12, 200e-12))
    v_on, slope = ss.turn_on("d")
    assert abs(v_on) < 1e-6
    assert slope == pytest.approx(q / 200e-12 / c, rel=1e-6)           # the rising edge's current on C
    assert np.min(ss.v("d")) == pytest.approx(-q / c, rel=1e-4)
    assert abs(ss.edge_power()) < 1e-6 * q * q / (2 * c) * 400e6


def test_edges_longer_than_the_open_interval_raise():
    net = steady_state.Network({"vdd": 1.0})
    net.cap("C", "d", "0", 1 * pF)
    net.set_switch("d", 1.0)
    with pytest.raises(ValueError, match="outlast"):
        steady_state.SteadyState(net, 400e6, 0.5, edges=steady_state.GateEdges(1 * fF, 1e-9, 1e-9))


# ---- bad inputs

@pytest.mark.parametrize("f", [0.0, -400e6])
def test_bad_frequency_raises(f):
    with pytest.raises(ValueError, match="frequency"):
        classe.shunt_capacitance(f, 283.0)
    with pytest.raises(ValueError, match="frequency"):
        steady_state.coil_rp(100e-9, f)


def test_coil_above_maximum_raises():
    with pytest.raises(ValueError, match="560"):
        steady_state.coil_rp(600e-9)


def test_node_without_capacitance_raises():
    net = steady_state.Network({"vdd": 1.0})
    net.ind("L", "vdd", "d", 1e-6)
    net.res("R", "d", "0", 50.0)
    with pytest.raises(ValueError, match="without capacitance"):
        steady_state.SteadyState(net, 400e6, 0.5)
