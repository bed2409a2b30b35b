"""Class-C amplitude of a square-law Colpitts core.

Doctoral thesis on the analysis and design of CMOS LC and crystal oscillators for communication
systems, section 3.1 (eq. 3.2 to 3.7) for the current expansion and section 4.3 for the Colpitts.
"""

from math import acos, cos, isfinite, pi, sqrt

from scipy.optimize import brentq

# gm0^2 / gmc^2 at which the core starts to cut off (x = -1)
CUTOFF_RATIO = 1.5
NARROWEST_ANGLE = 0.02


def average_shape(x):
    """(1 + 2 x^2) acos(x) - 3 x sqrt(1 - x^2), so that I_avg = beta Vm^2 / (4 pi) times it (eq. 3.7)."""
    return (1 + 2 * x * x) * acos(x) - 3 * x * sqrt(1 - x * x)


def fundamental_shape(x):
    """(2 + x^2) sqrt(1 - x^2) - 3 x acos(x), so that I_wc = beta Vm^2 / (3 pi) times it (eq. 3.6)."""
    return (2 + x * x) * sqrt(1 - x * x) - 3 * x * acos(x)


def conduction_ratio(x):
    """gm0^2 / gmc^2 that puts the cut-off point at x = (VT - VB) / Vm, from eq. 3.6 and 3.7.

    With I_wc = gmc Vm and I_avg = I0, 2 beta I0 / gmc^2 = (9 pi / 2) average / fundamental^2.
    """
    return 4.5 * pi * average_shape(x) / fundamental_shape(x) ** 2


def gate_amplitude(beta, current, gm_critical):
    """Amplitude Vm (V) of the AC gate-source voltage of a core biased at current (A).

    beta is the square-law factor (A/V^2) and gm_critical the critical transconductance (S). Below
    the cut-off ratio the core never cuts off and eq. 3.2 to 3.4 give Vm directly, and above it x is
    found from eq. 3.6 and 3.7. A core that can't start gives 0.
    """
    for name, value in (("beta", beta), ("current", current), ("gm_critical", gm_critical)):
        if not (isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    ratio = 2 * beta * current / gm_critical ** 2
    if ratio <= 1:
        return 0.0

    # eq. 3.2 to 3.4: overdrive gmc / beta and I0 = beta / 2 (overdrive^2 + Vm^2 / 2)
    if ratio <= CUTOFF_RATIO:
        return sqrt(2 * (2 * beta * current - gm_critical ** 2)) / beta

    # Past x = cos(0.02) the shapes cancel to rounding, and Vm is within 0.01 % of its limit 2 I0 / gmc there.
    if ratio >= conduction_ratio(cos(NARROWEST_ANGLE)):
        return 2 * current / gm_critical

    # eq. 3.6 with x from the ratio, which rises without bound as x tends to 1
    x = brentq(lambda value: conduction_ratio(value) - ratio, -1.0, cos(NARROWEST_ANGLE), xtol=1e-15)
    return 3 * pi * gm_critical / (beta * fundamental_shape(x))


def tank_amplitude(beta, current, gm_critical, divider):
    """Differential peak amplitude (V) of the two cores' tank.

    divider is v_source / v_gate of the C1 C2 divider, so the gate-source voltage is (1 - divider)
    of the gate's own swing, and the two tank ends swing in opposition.
    """
    if not 0 < divider < 1:
        raise ValueError(f"divider must lie between 0 and 1, not {divider!r}")
    return 2 * gate_amplitude(beta, current, gm_critical) / (1 - divider)


def critical_transconductance(side_conductance, divider):
    """Core gm at which the tank's loss seen from one gate is just cancelled (section 4.3).

    A current injected at the source reaches the gate scaled by the divider, and the gate-source
    voltage is (1 - divider) of the gate's, so gmc = G / (k (1 - k)), G (C1 + C2)^2 / (C1 C2).
    """
    if not (isfinite(side_conductance) and side_conductance > 0):
        raise ValueError(f"tank conductance must be positive, not {side_conductance!r}")
    if not 0 < divider < 1:
        raise ValueError(f"divider must lie between 0 and 1, not {divider!r}")
    return side_conductance / (divider * (1 - divider))
