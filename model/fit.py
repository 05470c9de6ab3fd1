import math

import numpy as np
from scipy.optimize import least_squares

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T0 = 300.15     # every fit takes temperatures in C and works in kelvin against T0


def phi_t(temp_k):
    return K_B * np.asarray(temp_k, float) / Q_E


def kelvin(temp_c):
    t = np.asarray(temp_c, float) + 273.15
    if t.ndim != 1 or t.size < 3 or not np.all(np.isfinite(t)) or np.any(t <= 0):
        raise ValueError("temperatures must be three or more finite values above absolute zero")
    if np.any(np.diff(t) <= 0):
        raise ValueError("temperatures must rise from point to point")
    return t


def _positive(name, values, shape=None):
    values = np.asarray(values, float)
    if shape is not None and values.shape != shape:
        raise ValueError(f"{name} has shape {values.shape}, {shape} expected")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"{name} must be positive and finite everywhere")
    return values


def _finite(name, values, shape=None):
    values = np.asarray(values, float)
    if shape is not None and values.shape != shape:
        raise ValueError(f"{name} has shape {values.shape}, {shape} expected")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite number")
    return values


# generator law

def law(temp_k, m, m2):
    """Relative leg current I(T)/I(T0) = exp(m*x + m2*x^2), x = ln(T/T0)."""
    x = np.log(np.asarray(temp_k, float) / T0)
    return np.exp(m * x + m2 * x * x)


def fit_law(temp_c, legs):
    """One law for every leg, a scale of its own for each: legs is (points, legs), in A.
    Returns m, m2, the legs' currents at T0 (A) and the largest relative residual."""
    t = kelvin(temp_c)
    legs = _positive("leg currents", legs)
    if legs.ndim != 2 or legs.shape[0] != t.size:
        raise ValueError("leg currents must be one row a temperature")
    points, count = legs.shape
    x = np.log(t / T0)
    # ln I_jk = a_k + m x_j + m2 x_j^2, solved together
    design = np.zeros((points * count, count + 2))
    for j in range(count):
        design[j * points:(j + 1) * points, j] = 1.0
        design[j * points:(j + 1) * points, count] = x
        design[j * points:(j + 1) * points, count + 1] = x * x
    y = np.log(legs.T.reshape(-1))
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = design @ solution - y
    return {"m": float(solution[count]), "m2": float(solution[count + 1]),
            "i0": np.exp(solution[:count]), "max_rel": float(np.max(np.abs(np.expm1(residual))))}


def fit_line(vbat, y):
    """(slope, intercept) of the least-squares line through y(vbat); the intercept is the
    line's value at vbat = 0, not at the sweep's middle."""
    v = _finite("supply", vbat)
    y = _finite("values", y, v.shape)
    if v.size < 3 or np.any(np.diff(v) <= 0):
        raise ValueError("supply sweep needs three or more rising points")
    slope, intercept = np.polyfit(v, y, 1)
    return float(slope), float(intercept)


def turn_on(vbat, legs_sum):
    """Supply at which the legs' sum falls to half its value at the sweep's first point;
    vbat runs downwards from the live state."""
    v = _finite("supply", vbat)
    total = _finite("legs", legs_sum, v.shape)
    if v.size < 3 or np.any(np.diff(v) >= 0):
        raise ValueError("turn-on sweep must run downwards over three or more points")
    half = 0.5 * total[0]
    below = np.nonzero(total < half)[0]
    if below.size == 0:
        raise ValueError("the legs never fall to half their current in the turn-on sweep")
    j = below[0]
    if j == 0:
        raise ValueError("the legs are below half their current at the sweep's start")
    return float(v[j - 1] + (half - total[j - 1]) * (v[j] - v[j - 1]) / (total[j] - total[j - 1]))


# pnp

def fit_pnp(temp_c, veb, ie):
    """Saturation current law of the emitter: VEB = phi_t ln(IE/IS(T)),
    IS(T) = is0 (T/T0)^xti exp((eg/phi_t)(T/T0 - 1)). Linear in (ln is0, xti, eg)."""
    t = kelvin(temp_c)
    veb = _positive("VEB", veb, t.shape)
    ie = _positive("emitter current", ie, t.shape)
    vt = phi_t(t)
    ratio = t / T0
    # VEB - vt ln IE = -vt ln is0 - xti vt ln r - eg (r - 1)
    design = np.column_stack([-vt, -vt * np.log(ratio), -(ratio - 1.0)])
    y = veb - vt * np.log(ie)
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = design @ solution - y
    return {"is0": float(math.exp(solution[0])), "xti": float(solution[1]), "eg": float(solution[2]),
            "max_v": float(np.max(np.abs(residual)))}


def veb_model(temp_k, ie, is0, xti, eg):
    t = np.asarray(temp_k, float)
    vt = phi_t(t)
    ratio = t / T0
    return vt * (np.log(ie / is0) - xti * np.log(ratio)) - eg * (ratio - 1.0)


# stack

def scm_f(alpha, i):
    """F(alpha, i) = sqrt(1 + alpha i) - sqrt(1 + i) + ln((sqrt(1 + alpha i) - 1)/(sqrt(1 + i) - 1))."""
    ratio, i = np.asarray(alpha, float), np.asarray(i, float)
    root_alpha, root_one = np.sqrt(1.0 + ratio * i), np.sqrt(1.0 + i)
    # sqrt(1 + y) - 1 = y/(sqrt(1 + y) + 1) keeps precision in weak inversion
    return root_alpha - root_one + np.log((ratio * i / (root_alpha + 1.0)) / (i / (root_one + 1.0)))


def stage_alpha(s1, s2, legs):
    """alpha_k = 1 + (S2/S1_k) * (sum of the legs from k up)/I_k, for legs (points, 4)."""
    legs = np.asarray(legs, float)
    above = np.cumsum(legs[:, ::-1], axis=1)[:, ::-1]
    return 1.0 + (s2 / np.asarray(s1, float)) * above / legs


def stack_vx(temp_k, legs, s1, s2, ns0, ns1, isq0, xisq):
    """VX of every stage, (points, 4): n_s(T) phi_t F(alpha_k, I_k/(I_SQ(T) S2))."""
    t = np.asarray(temp_k, float)[:, None]
    ns = ns0 + ns1 * (t - T0)
    isq = isq0 * (t / T0) ** xisq
    return ns * phi_t(t) * scm_f(stage_alpha(s1, s2, legs), np.asarray(legs, float) / (isq * s2))


def fit_stack(temp_c, vx, legs, s1, s2):
    """n_s(T) = ns0 + ns1 (T - T0) and I_SQ(T) = isq0 (T/T0)^xisq shared by the four stages."""
    t = kelvin(temp_c)
    vx = _positive("stage voltages", vx, (t.size, 4))
    legs = _positive("stage legs", legs, (t.size, 4))
    s1 = _positive("S1", s1, (4,))
    if not (math.isfinite(s2) and s2 > 0):
        raise ValueError("S2 must be positive")

    def residuals(params):
        return (stack_vx(t, legs, s1, s2, params[0], params[1], math.exp(params[2]), params[3]) - vx).ravel()

    fit = least_squares(residuals, [1.5, -5e-4, math.log(3e-7), 1.0], x_scale=[0.1, 1e-4, 1.0, 0.5],
                        bounds=([0.8, -5e-3, math.log(1e-10), -3.0], [3.0, 5e-3, math.log(1e-4), 5.0]))
    if not fit.success:
        raise RuntimeError(f"stack fit did not converge: {fit.message}")
    params = fit.x
    return {"ns0": float(params[0]), "ns1": float(params[1]), "isq0": float(math.exp(params[2])),
            "xisq": float(params[3]), "max_v": float(np.max(np.abs(residuals(params))))}


# buffer

def fit_offset(temp_c, vos):
    """Offset against temperature: vos0 + vos1 (T - T0) + vos2 (T - T0)^2."""
    t = kelvin(temp_c)
    vos = _finite("offset", vos, t.shape)
    c2, c1, c0 = np.polyfit(t - T0, vos, 2)
    residual = np.polyval([c2, c1, c0], t - T0) - vos
    return {"vos0": float(c0), "vos1": float(c1), "vos2": float(c2),
            "max_v": float(np.max(np.abs(residual)))}


def output_resistance(freq, gain, cload):
    """1/gm of the unity-gain buffer from its -3 dB frequency with cload on the output."""
    frequency = _positive("frequency", freq)
    gain = _positive("gain", gain, frequency.shape)
    if not (math.isfinite(cload) and cload > 0):
        raise ValueError("load must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    target = gain[0] / math.sqrt(2.0)
    below = np.nonzero(gain < target)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the gain never falls 3 dB in the sweep")
    j = below[0]
    log_frequency = np.interp(target, [gain[j], gain[j - 1]],
                              [math.log(frequency[j]), math.log(frequency[j - 1])])
    return 1.0 / (2.0 * math.pi * math.exp(log_frequency) * cload)


def fit_power(temp_c, y):
    """y(T) = y0 (T/T0)^m for a positive quantity (a supply current)."""
    t = kelvin(temp_c)
    y = _positive("values", y, t.shape)
    m, log_y0 = np.polyfit(np.log(t / T0), np.log(y), 1)
    residual = np.exp(log_y0) * (t / T0) ** m / y - 1.0
    return {"y0": float(math.exp(log_y0)), "m": float(m), "max_rel": float(np.max(np.abs(residual)))}
