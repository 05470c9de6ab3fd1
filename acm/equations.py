import math

import numpy as np
from scipy.optimize import brentq

# voltages are in units of phi_t = k*T/q unless a name says volts

K_B = 1.380649e-23
Q_E = 1.602176634e-19


def phi_t(temp_c):
    """Thermal voltage in volts at temp_c degrees Celsius."""
    t = float(temp_c) + 273.15
    if not (math.isfinite(t) and t > 0):
        raise ValueError(f"temperature must be finite and above absolute zero, got {temp_c!r} C")
    return K_B * t / Q_E


def _check_level(i, name="inversion level"):
    i = float(i)
    if not math.isfinite(i) or i <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {i!r}")
    return i


def uicm(i):
    """(V_P - V_S)/phi_t for the inversion level i (UICM)."""
    i = _check_level(i)
    root = math.sqrt(1.0 + i)
    return root - 2.0 + math.log(i / (root + 1.0))  # root - 1 written so that it keeps precision at small i


def uicm_array(i):
    """uicm() on a numpy array of positive finite levels (no per-element checks beyond that)."""
    i = np.asarray(i, float)
    if not (np.all(np.isfinite(i)) and np.all(i > 0)):
        raise ValueError("inversion levels must be positive finite numbers")
    root = np.sqrt(1.0 + i)
    return root - 2.0 + np.log(i / (root + 1.0))


def level(v):
    """Inversion level i for (V_P - V_S)/phi_t = v: the inverse of uicm()."""
    v = float(v)
    if not math.isfinite(v):
        raise ValueError(f"normalised voltage must be finite, got {v!r}")
    # solved in x = ln(i); weak inversion gives i ~ 2*e^(v+1), strong inversion i ~ v^2
    lo, hi = min(v, 0.0) - 5.0, max(2.0 * math.log(abs(v) + 3.0) + 2.0, v + 5.0)
    return math.exp(brentq(lambda x: uicm(math.exp(x)) - v, lo, hi, xtol=1e-14, rtol=1e-14, maxiter=500))


def scm_f(alpha, i_f2):
    """Normalised middle-node voltage VX/phi_t of a self-cascode MOSFET (SCM).

    M1 (bottom, triode) and M2 (top, saturated) share one gate; M2 runs at forward inversion
    level i_f2 and M1's forward level is alpha*i_f2, so that

        F(alpha, i) = sqrt(1 + alpha*i) - sqrt(1 + i) + ln((sqrt(1 + alpha*i) - 1) / (sqrt(1 + i) - 1))

    which tends to ln(alpha) in weak inversion.
    """
    ratio = float(alpha)
    if not math.isfinite(ratio) or ratio <= 1.0:
        raise ValueError(f"alpha must be a finite number above 1, got {alpha!r}")
    i = _check_level(i_f2, "i_f2")
    return uicm(ratio * i) - uicm(i)


def scm_alpha(s1, s2, i_through, i_top):
    """alpha of an SCM stage: i_f1 / i_f2 for the bottom device M1 and the top device M2.

    s1, s2: aspect ratios W/L of M1 and M2 (same L bin, so one I_SQ);
    i_top: the current fed into M2 (its gate/drain); i_through: the current of M1 minus
    i_top, i.e. what the stages above inject into the middle node.
    M1 is in triode: I_M1 = I_S1*(i_f1 - i_r1), and i_r1 = i_f2 because both share the gate
    and M1's drain is M2's source. With I_M1 = i_top + i_through and I_S2*i_f2 = i_top:
    alpha = i_f1/i_f2 = 1 + (S2/S1)*(1 + i_through/i_top).
    """
    for name, x in (("s1", s1), ("s2", s2), ("i_top", i_top)):
        if not (math.isfinite(float(x)) and float(x) > 0):
            raise ValueError(f"{name} must be positive, got {x!r}")
    if not (math.isfinite(float(i_through)) and float(i_through) >= 0):
        raise ValueError(f"i_through must be zero or positive, got {i_through!r}")
    return 1.0 + (s2 / s1) * (1.0 + i_through / i_top)


def scm_vx(temp_c, s1, s2, i_top, i_through, isq, n_s=1.0):
    """Middle-node voltage in volts of one SCM stage at temp_c: n_s*phi_t*F(alpha, i_f2).

    isq: specific current per square (A) of the stage's device type at temp_c; n_s: slope
    factor of the source term (1 in the ACM; the kit's BSIM4 cards need ~1.49, see isq.py).
    """
    isq, n_s = float(isq), float(n_s)
    if not (math.isfinite(isq) and isq > 0 and math.isfinite(n_s) and n_s > 0):
        raise ValueError(f"isq and n_s must be positive, got {isq!r}, {n_s!r}")
    i_f2 = float(i_top) / (isq * s2)
    return n_s * phi_t(temp_c) * scm_f(scm_alpha(s1, s2, i_through, i_top), i_f2)


def scm_slope(alpha, i_f2):
    """dF/dln(i_f2) of scm_f with every current of the SCM scaled together:
    (sqrt(1 + alpha*i) - sqrt(1 + i))/2, from d uicm(i)/d ln(i) = (sqrt(1 + i) + 1)/2."""
    ratio = float(alpha)
    if not math.isfinite(ratio) or ratio <= 1.0:
        raise ValueError(f"alpha must be a finite number above 1, got {alpha!r}")
    i = _check_level(i_f2, "i_f2")
    return (math.sqrt(1.0 + ratio * i) - math.sqrt(1.0 + i)) / 2.0


def scm_g(temp_c, alpha, i_f2, n_s=1.0):
    """Slope g = dVX/dln(I) in volts per e-fold of an SCM whose currents all scale with I, at
    fixed I_SQ and n_s: n_s*phi_t*(sqrt(1 + alpha*i_f2) - sqrt(1 + i_f2))/2."""
    n_s = float(n_s)
    if not (math.isfinite(n_s) and n_s > 0):
        raise ValueError(f"n_s must be positive, got {n_s!r}")
    return n_s * phi_t(temp_c) * scm_slope(alpha, i_f2)
