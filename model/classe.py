# ----------------------------------------------------------------------------------------------
# classe.py: Class-E closed form and feedback-capacitance correction
# ----------------------------------------------------------------------------------------------
import math

D_NOM = 0.5           # conduction duty


# ---- input checks

def _positive(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(v) or v <= 0.0:
        raise ValueError(f"{name} must be finite and > 0, got {value!r}")
    return v


def _duty(D):
    d = _positive("duty D", D)
    if not d < 1.0:
        raise ValueError(f"duty D must lie in (0, 1), got {D!r}")
    return d


# ---- closed form
# Choi and Long, "The Effect of Transistor Feedback Capacitance in Class-E Power Amplifiers",
# section III, equations 12-14, alpha from equation 4

# y = pi (1 - D), half the non-conduction angle (their equation 1)
def _y(D):
    return math.pi * (1.0 - _duty(D))


def alpha(D):
    """Equation 4: alpha(y) = y cot(y) - 1 (-1 at D = 0.5)."""
    y = _y(D)
    return y / math.tan(y) - 1.0


def k_load(D=D_NOM):
    """Equation 13 as R_L = k_load V^2 / P: k_load = 2 sin^2(y) / (y^2 + alpha^2); 0.5768 at D = 0.5,
    the 2 / (1 + pi^2/4) of Lee and Perrott, "ABC's of Power Amplifiers", Class E section."""
    y, a = _y(D), alpha(D)
    return 2.0 * math.sin(y) ** 2 / (y * y + a * a)


def k_shunt(D=D_NOM):
    """Equations 12 and 13 as C_out = k_shunt / (omega R_L): k_shunt = alpha^2 k_load / pi; 0.1836."""
    return alpha(D) ** 2 * k_load(D) / math.pi


def k_series(D=D_NOM):
    """Equation 14 as omega L_X = k_series R_L; 1.1525 at D = 0.5."""
    y, a = _y(D), alpha(D)
    return (y + (y / math.sin(y) ** 2 - 1.0 / math.tan(y)) / (2.0 * a) * (y * y + a * a)) / a


def k_peak(D=D_NOM):
    """Peak drain voltage over V_DD: equation 3 at the angle of equation 7; 3.562 at D = 0.5."""
    y, a = _y(D), alpha(D)
    th = math.pi + math.asin(math.sin(y) / math.hypot(y, a)) - math.atan(a / y)
    return math.pi / a ** 2 * (th - 1.5 * math.pi
                               + (a * (math.sin(th) + math.cos(y)) - y * math.cos(th)) / math.sin(y))


def load_resistance(vdd, pout, D=D_NOM):
    """R_L = k_load V_DD^2 / P_out (equation 13)."""
    return k_load(D) * _positive("supply vdd", vdd) ** 2 / _positive("output power", pout)


def shunt_capacitance(f, r_load, D=D_NOM):
    """C_out = k_shunt / (omega R_L) (equation 12)."""
    return k_shunt(D) / (2 * math.pi * _positive("frequency", f) * _positive("load resistance", r_load))


def excess_inductance(f, r_load, D=D_NOM):
    """L_X = k_series R_L / omega (equation 14)."""
    return k_series(D) * _positive("load resistance", r_load) / (2 * math.pi * _positive("frequency", f))


def closed_form(vdd, pout, f, D=D_NOM):
    r = load_resistance(vdd, pout, D)
    return {"R_L": r, "C_out": shunt_capacitance(f, r, D), "L_X": excess_inductance(f, r, D),
            "X_Lx": k_series(D) * r, "vds_max": k_peak(D) * vdd}


def raab_sokal_conduction(r_on, r_load):
    """Conduction loss over output power at D = 0.5 with an infinite choke (Raab and Sokal,
    "Transistor power losses in the Class-E tuned power amplifier"): (pi^2 + 28) / (2 (pi^2 + 4)) R_on/R_L."""
    return (math.pi ** 2 + 28) / (2 * (math.pi ** 2 + 4)) * _positive("R_on", r_on) / _positive("R_L", r_load)


# ---- Miller correction
# Choi and Long, section II.B, equations 9 and 10

def miller_weight(v_in_max, vds_max, D=D_NOM):
    """Equation 9 over C_gd: 1 + V_in,max (1 + cos pi D) / v_DS,max."""
    return 1.0 + (_positive("V_in,max", v_in_max) * (1.0 + math.cos(math.pi * _duty(D)))
                  / _positive("v_DS,max", vds_max))


def cgd_equivalent(cgd, v_in_max, vds_max, D=D_NOM):
    """Equation 9: C_gd,eq = C_gd [1 + V_in,max (1 + cos pi D) / v_DS,max]."""
    return _positive("C_gd", cgd) * miller_weight(v_in_max, vds_max, D)


def cds_from_cout(cout, cgd, v_in_max, vds_max, D=D_NOM):
    """Equation 10 solved for C_ds: C_ds = C_out - C_gd,eq (an error if the budget is overspent)."""
    cds = _positive("C_out", cout) - cgd_equivalent(cgd, v_in_max, vds_max, D)
    if cds <= 0:
        raise ValueError(f"C_gd,eq alone exceeds C_out ({cout:.4g} F): no room for C_ds")
    return cds


def square_drive_vin(vth, D=D_NOM):
    """The V_in,max that makes V_in,max (1 + cos pi D) equal the off gate's depth below threshold.
    Equation 8's gate falls V_in,max (1 + cos pi D) below V_th while off; a rail-to-rail square drive
    parks the gate at 0 V, i.e. V_th below threshold."""
    return _positive("V_th", vth) / (1.0 + math.cos(math.pi * _duty(D)))


def square_drive_weight(vth, vds_max, D=D_NOM):
    """Miller weight for the square drive: 1 + V_th / v_DS,max (about 1.3 here, not 1.6)."""
    return miller_weight(square_drive_vin(vth, D), vds_max, D)
