# ----------------------------------------------------------------------------------------------
# steady_state.py: board steady state with an ideal switch
# ----------------------------------------------------------------------------------------------
import math
import os

# the matrices are tiny: one thread, the cores are shared
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402
import scipy.linalg  # noqa: E402
import scipy.optimize  # noqa: E402

from classe import D_NOM, _duty, _positive, excess_inductance, shunt_capacitance  # noqa: E402

# ---- board's fixed elements (architecture section 3)
F0 = 400e6            # carrier, Hz
R_LOAD = 50.0         # antenna port, ohm
COIL_CP = 120e-15     # self-capacitance of every chip coil, F
COIL_Q = 30.0         # coil Q at 400 MHz on its effective reactance
L_MAX = 560e-9        # largest chip coil, H
C_SERIES = 10e-12     # series DC block (C0G, ideal); 40 ohm at 400 MHz, so Ls stays near L_X


# ---- periodic steady state of a piecewise-linear network
# states: free node voltages v and inductor currents i
#   C dv/dt = -G v - A_L i + s_v        (KCL at each free node)
#   L di/dt =  A_L^T v - R_s i + s_i     (each inductor, optional series resistance)
# Fixed nodes ("0" and the supply) enter as sources. The switch adds G_on to ground only while on.

class Network:
    def __init__(self, fixed):
        self.fixed = dict(fixed)          # node -> fixed voltage
        self.fixed.setdefault("0", 0.0)
        self.nodes = []
        self.R, self.C, self.L = [], [], []
        self.switch = None

    def _node(self, n):
        if n not in self.fixed and n not in self.nodes:
            self.nodes.append(n)

    def res(self, name, a, b, r):
        self._node(a), self._node(b)
        self.R.append((name, a, b, _positive(f"{name} resistance", r)))

    def cap(self, name, a, b, c):
        self._node(a), self._node(b)
        self.C.append((name, a, b, _positive(f"{name} capacitance", c)))

    def ind(self, name, a, b, l, r_series=0.0):
        self._node(a), self._node(b)
        self.L.append((name, a, b, _positive(f"{name} inductance", l), float(r_series)))

    def coil(self, name, a, b, l, f=F0, lossless=False):
        """A chip coil: L || C_p || R_p, R_p for Q = 30 on the effective reactance of L || C_p."""
        self.ind(name, a, b, l)
        if not lossless:
            self.cap(name + ".Cp", a, b, COIL_CP)
            self.res(name + ".Rp", a, b, coil_rp(l, f))

    def set_switch(self, node, r_on):
        self._node(node)
        self.switch = (node, _positive("R_on", r_on))

    def matrices(self, on, inject=0.0):
        """inject: a constant current (A) into the switch node, for the gate's edge charge."""
        nv, nl = len(self.nodes), len(self.L)
        idx = {n: k for k, n in enumerate(self.nodes)}
        Cm, G = np.zeros((nv, nv)), np.zeros((nv, nv))
        s = np.zeros(nv + nl)

        def stamp(M, a, b, y, src):
            for p, q in ((a, b), (b, a)):
                if p in idx:
                    M[idx[p], idx[p]] += y
                    if q in idx:
                        M[idx[p], idx[q]] -= y
                    elif src:
                        s[idx[p]] += y * self.fixed[q]
        for _, a, b, c in self.C:
            stamp(Cm, a, b, c, False)      # fixed nodes are DC: no source term
        for _, a, b, r in self.R:
            stamp(G, a, b, 1.0 / r, True)
        if on and self.switch:
            stamp(G, self.switch[0], "0", 1.0 / self.switch[1], True)
        if inject:
            if not self.switch:
                raise ValueError("an edge current needs the switch node")
            s[idx[self.switch[0]]] += inject
        bare = [n for k, n in enumerate(self.nodes) if Cm[k, k] == 0.0]
        if bare:
            raise ValueError(f"nodes without capacitance make no state: {bare}")
        E = np.zeros((nv + nl, nv + nl))
        K = np.zeros((nv + nl, nv + nl))
        E[:nv, :nv], K[:nv, :nv] = Cm, G
        for k, (_, a, b, l, rs) in enumerate(self.L):
            j = nv + k
            E[j, j], K[j, j] = l, rs
            for n, sign in ((a, 1.0), (b, -1.0)):
                if n in idx:
                    K[idx[n], j] += sign       # current leaves a, enters b
                    K[j, idx[n]] -= sign       # L di/dt = v_a - v_b
                else:
                    s[j] += sign * self.fixed[n]
        Ei = np.linalg.inv(E)
        return -Ei @ K, Ei @ s


def coil_rp(l, f=F0, q=COIL_Q, cp=COIL_CP):
    """R_p = Q X_eff, X_eff = omega L / (1 - omega^2 L C_p): the reactance of L || C_p."""
    w = 2 * math.pi * _positive("frequency", f)
    l = _positive("coil inductance", l)
    if l > L_MAX * (1 + 1e-9):
        raise ValueError(f"coil {l * 1e9:.1f} nH exceeds the {L_MAX * 1e9:.0f} nH maximum")
    den = 1.0 - w * w * l * cp
    if den <= 0:
        raise ValueError("coil is above its self-resonance at the carrier")
    return q * w * l / den


# The gate's edge charge replaces the Miller weight of Choi and Long's equation 9 for a square gate.
# A square gate is quiet while the switch is open, so C_gd counts once, and the gate's swing reaches
# the drain only on its edges. Below V_th (switch open, drain near 0 V) the gate moves Q_k out of the
# drain after turn-off and into it just before turn-on. A zero turn-on voltage then needs a drain
# that falls below 0 V by about Q_k / C before the rising edge, which is less shunt capacitance than
# ideal switching needs. Q_k is measured by benches/sw_caps.spice (gate 0 -> V_th, drain at 0 V).
class GateEdges:
    """The gate's edges as the drain sees them while the switch is open.

    q: the charge the gate pushes into the drain (held near 0 V) as it rises from 0 V to V_th,
    C; t_fall: the time the gate takes to fall from V_th to 0 V after turn-off; t_rise: the time it
    takes to rise from 0 V to V_th before turn-on, s. During those two intervals the drain node
    receives the constant currents -q/t_fall and +q/t_rise."""

    def __init__(self, q, t_fall, t_rise):
        self.q = _positive("edge charge", q)
        self.t_fall = _positive("gate fall time below V_th", t_fall)
        self.t_rise = _positive("gate rise time below V_th", t_rise)

    def scaled(self, k):
        return GateEdges(self.q * _positive("edge charge scale", k), self.t_fall, self.t_rise)


class SteadyState:
    """Periodic steady state: the switch conducts for D T from t = 0 (turn-on), then is open.

    With edges (a GateEdges), the open interval is split in three: the gate's fall below V_th
    (current -q/t_fall into the drain), the quiet gate, the gate's rise to V_th (+q/t_rise).
    With z = [x; 1] each phase is dz/dt = M z, so z(t + h) = expm(M h) z(t) exactly. Powers and
    means are exact too: over a step, the integral of z z^T is expm-based (Kronecker form of
    int_0^h e^(Ms) W e^(M^T s) ds) and the integral of z is int_0^h e^(Ms) ds z; the samples are
    used only for the Fourier integral and the plots."""

    def __init__(self, net, f, D, n_per_phase=400, edges=None):
        self.net, self.f, self.D = net, _positive("frequency", f), _duty(D)
        self.edges = edges
        T = 1.0 / self.f
        t_off = (1.0 - self.D) * T
        plan = [(True, self.D * T, 0.0)]
        if edges is None:
            plan.append((False, t_off, 0.0))
        else:
            t_quiet = t_off - edges.t_fall - edges.t_rise
            if t_quiet <= 0:
                raise ValueError("the gate's edges below V_th outlast the open interval")
            plan += [(False, edges.t_fall, -edges.q / edges.t_fall), (False, t_quiet, 0.0),
                     (False, edges.t_rise, edges.q / edges.t_rise)]
        self.T, self._phases = T, []
        for on, dur, inject in plan:
            A, b = net.matrices(on, inject)
            n = A.shape[0]
            M = np.zeros((n + 1, n + 1))
            M[:n, :n], M[:n, n] = A, b
            k = n_per_phase if dur >= 0.25 * t_off else max(60, int(n_per_phase * dur / t_off) + 1)
            h = dur / k
            self._phases.append({"on": on, "inject": inject, "M": M, "h": h, "k": k, "A": (A, b),
                                 "E": scipy.linalg.expm(M * h)})
        # one-period map z(T) = Phi z(0); solve x0 from x0 = Phi_x x0 + g
        n1 = self._phases[0]["M"].shape[0]
        Phi = np.eye(n1)
        for ph in self._phases:
            Phi = np.linalg.matrix_power(ph["E"], ph["k"]) @ Phi
        n = n1 - 1
        x0 = np.linalg.solve(np.eye(n) - Phi[:n, :n], Phi[:n, n])
        z, ts, zs, t = np.append(x0, 1.0), [0.0], [], 0.0
        zs.append(z)
        for ph in self._phases:
            starts = []
            for _ in range(ph["k"]):
                starts.append(z)
                z = ph["E"] @ z
                t += ph["h"]
                ts.append(t), zs.append(z)
            ph["starts"] = np.array(starts)
        self.t, self.x = np.array(ts), np.array(zs)[:, :n]
        self.closure = np.max(np.abs(self.x[-1] - self.x[0])) / max(np.max(np.abs(self.x)), 1e-30)
        self._gram = None

    def _integrals(self):
        """Per phase: int z dt (vector) and int z z^T dt (matrix), exact."""
        if self._gram is None:
            for ph in self._phases:
                M, h = ph["M"], ph["h"]
                n1 = M.shape[0]
                # int_0^h e^(Ms) ds from expm([[M, I], [0, 0]] h)
                B = np.zeros((2 * n1, 2 * n1))
                B[:n1, :n1], B[:n1, n1:] = M, np.eye(n1)
                Psi = scipy.linalg.expm(B * h)[:n1, n1:]
                # int_0^h e^(Ms) W e^(M^T s) ds = unvec(int_0^h e^(K s) ds vec W), K = M (+) M (row-major vec)
                K = np.kron(M, np.eye(n1)) + np.kron(np.eye(n1), M)
                m = n1 * n1
                B2 = np.zeros((2 * m, 2 * m))
                B2[:m, :m], B2[:m, m:] = K, np.eye(m)
                S = scipy.linalg.expm(B2 * h)[:m, m:]
                Z = ph["starts"]
                ph["zint"] = Psi @ Z.sum(axis=0)
                ph["gram"] = (S @ (Z.T @ Z).reshape(m)).reshape(n1, n1)
            self._gram = True
        return self._phases

    def _vec(self, coeffs):
        """Row vector c with c . z the wanted quantity; coeffs: list of (sign, node or inductor)."""
        n = len(self.net.nodes)
        c = np.zeros(n + len(self.net.L) + 1)
        inds = [e[0] for e in self.net.L]
        for sign, name in coeffs:
            if name in self.net.fixed:
                c[-1] += sign * self.net.fixed[name]
            elif name in self.net.nodes:
                c[self.net.nodes.index(name)] += sign
            else:
                c[n + inds.index(name)] += sign
        return c

    def mean_of(self, coeffs, on_only=False):
        c = self._vec(coeffs)
        return sum(c @ ph["zint"] for ph in self._integrals() if ph["on"] or not on_only) / self.T

    def mean_square_of(self, coeffs, on_only=False):
        c = self._vec(coeffs)
        return sum(c @ ph["gram"] @ c for ph in self._integrals() if ph["on"] or not on_only) / self.T

    def v(self, node):
        if node in self.net.fixed:
            return np.full_like(self.t, self.net.fixed[node])
        return self.x[:, self.net.nodes.index(node)]

    def i(self, name):
        names = [e[0] for e in self.net.L]
        return self.x[:, len(self.net.nodes) + names.index(name)]

    def mean(self, y):
        """Mean of a sampled waveform (trapezoid); the exact means are mean_of / mean_square_of."""
        return np.trapezoid(y, self.t) / self.T

    def turn_on(self, node):
        """Drain voltage and its slope just before turn-on (end of the last open phase = start of the
        cycle); with edges the slope includes the gate's edge current."""
        A, b = self._phases[-1]["A"]
        x0 = self.x[0]
        k = self.net.nodes.index(node)
        return x0[k], (A @ x0 + b)[k]

    def fundamental_power(self, node, r):
        w = 2 * math.pi * self.f
        v = self.v(node)
        a1 = 2 * self.mean(v * np.cos(w * self.t))
        b1 = 2 * self.mean(v * np.sin(w * self.t))
        return (a1 * a1 + b1 * b1) / (2 * r)

    def supply_power(self, supply="vdd"):
        """Mean power out of a fixed node: its voltage times the mean current of every branch leaving it."""
        vs = self.net.fixed[supply]
        p = 0.0
        for name, a, b, l, rs in self.net.L:
            if a == supply:
                p += vs * self.mean_of([(1, name)])
            elif b == supply:
                p -= vs * self.mean_of([(1, name)])
        for name, a, b, r in self.net.R:
            if supply in (a, b):
                other = b if a == supply else a
                p += vs * self.mean_of([(1, supply), (-1, other)]) / r
        return p

    def edge_power(self):
        """Mean power that the gate's edge currents deliver into the switch node (0 without edges)."""
        c = self._vec([(1, self.net.switch[0])])
        return sum(ph["inject"] * (c @ ph["zint"]) for ph in self._integrals() if ph["inject"]) / self.T

    def switch_loss(self):
        node, r_on = self.net.switch
        return self.mean_square_of([(1, node)], on_only=True) / r_on

    def losses(self):
        """Mean power in every resistor, every inductor's series resistance and the switch."""
        out = {}
        for name, a, b, r in self.net.R:
            out[name] = self.mean_square_of([(1, a), (-1, b)]) / r
        for name, a, b, l, rs in self.net.L:
            if rs > 0:
                out[name + ".Rs"] = self.mean_square_of([(1, name)]) * rs
        out["switch"] = self.switch_loss()
        return out


# ---- networks

# the ideal Class-E circuit of Choi and Long's Fig. 1, a check of the solver
def ideal_network(vdd, r_load, c_shunt, l_x, f=F0, r_on=0.05, l_choke=1e-3, q_loaded=1000.0):
    """Very large choke, shunt C, switch, series L_X + resonator L = Q_L R_L / omega (equation 15),
    C = 1 / (omega^2 L) (equation 16), load R_L; all lossless but a small R_on."""
    w = 2 * math.pi * f
    l0 = q_loaded * r_load / w
    net = Network({"vdd": vdd})
    net.ind("Lch", "vdd", "d", l_choke)
    net.cap("Csh", "d", "0", c_shunt)
    net.set_switch("d", r_on)
    net.cap("C0", "d", "x", 1.0 / (w * w * l0))
    net.ind("Lx+L0", "x", "0", l_x + l0, r_series=r_load)   # the load in series with the resonator
    return net


# The board's DC feed is a finite choke, which the closed form leaves out (Grebennikov and Sokal,
# "Switchmode RF Power Amplifiers", section 6.2). Board as in architecture section 3.
def board_network(vdd, c_shunt, l_s, l_m, c_m, r_on, f=F0, l_choke=L_MAX, c_s=C_SERIES):
    """Choke (coil) to DRAIN; DRAIN: on-chip shunt C (pad + switch + wiring + bank) and the switch;
    series coil Ls and Cs to M; shunt Cm at M; series coil Lm to OUT; 50 ohm load."""
    net = Network({"vdd": vdd})
    net.coil("Lch", "vdd", "d", l_choke, f)
    net.cap("Csh", "d", "0", c_shunt)
    net.set_switch("d", r_on)
    net.coil("Ls", "d", "x", l_s, f)
    net.cap("Cs", "x", "m", c_s)
    net.cap("Cm", "m", "0", c_m)
    net.coil("Lm", "m", "out", l_m, f)
    net.res("Rload", "out", "0", R_LOAD)
    return net


def coil_impedance(l, f, lossless=False):
    w = 2 * math.pi * f
    y = 1.0 / (1j * w * l)
    if not lossless:
        y += 1j * w * COIL_CP + 1.0 / coil_rp(l, f)
    return 1.0 / y


def l_match(r_target, f=F0):
    """Shunt Cm at M, series coil Lm (with its C_p and R_p) to 50 ohm, solved so that M presents
    exactly r_target + j0 at the carrier. Start: the lossless L-match, Q_m = sqrt(R/50 - 1)."""
    w = 2 * math.pi * f
    qm = math.sqrt(_positive("match resistance", r_target) / R_LOAD - 1.0)
    x0 = np.array([qm * R_LOAD / w * 1e9, qm / (w * r_target) * 1e12])   # nH, pF

    def resid(p):
        z = 1.0 / (1j * w * p[1] * 1e-12 + 1.0 / (coil_impedance(p[0] * 1e-9, f) + R_LOAD))
        return [z.real / r_target - 1.0, z.imag / r_target]
    sol, info, ok, msg = scipy.optimize.fsolve(resid, x0, full_output=True, xtol=1e-12)
    if ok != 1 or max(abs(np.array(resid(sol)))) > 1e-9:
        raise RuntimeError(f"L-match did not solve: {msg}")
    return {"Q_m": qm, "Lm": sol[0] * 1e-9, "Cm": sol[1] * 1e-12,
            "Lm_lossless": x0[0] * 1e-9, "Cm_lossless": x0[1] * 1e-12}


def tune_zvs(build, guess, vdd, f=F0, D=D_NOM, edges=None):
    """Find (C_shunt, L) with zero drain voltage and zero slope at turn-on. build(c, l) -> Network."""
    w = 2 * math.pi * f
    scale = np.array(guess, float)

    def resid(p):
        ss = SteadyState(build(*(p * scale)), f, D, edges=edges)
        v, dv = ss.turn_on("d")
        return [v / vdd, dv / (w * vdd)]
    sol, info, ok, msg = scipy.optimize.fsolve(resid, np.ones(2), full_output=True, xtol=1e-10)
    r = resid(sol)
    if ok != 1 or max(abs(r[0]), abs(r[1])) > 1e-6:
        raise RuntimeError(f"no zero-voltage, zero-slope solution near {guess}: {msg}")
    return tuple(sol * scale)


def ideal_classe_constants(vdd=1.0, r_load=100.0, f=F0, D=D_NOM):
    """omega R_L C and omega L_X / R_L from the steady state of the ideal network."""
    w = 2 * math.pi * f
    c, l = tune_zvs(lambda c, l: ideal_network(vdd, r_load, c, l, f),
                    (shunt_capacitance(f, r_load, D) * 1.05, excess_inductance(f, r_load, D) * 0.95),
                    vdd, f, D)
    return w * r_load * c, w * l / r_load
