"""V_EB of the kit's vertical pnp from its model card. Hand-written.

The card (sky130_fd_pr__pnp_05v5_W3p40L3p40 in the kit's combined models_bjt.spice) is a
Gummel-Poon level-1 pnp. With base and collector at ground the emitter current is

    I_E = I_C + I_B = IS(T)*e^(V/(NF*phi_t)) * (1/q_b + 1/BF(T)) + ISE(T)*e^(V/(NE*phi_t))

where q_b = 1/(1 - V/VAR) is the base-charge factor of the reverse Early voltage (V_BC = 0,
high injection far away at nA), and with ngspice's temperature laws (TN = the card's TREF):
    f      = EG/phi_t(T) * (T/TN - 1) + XTI*ln(T/TN)
    IS(T)  = IS * e^f
    BF(T)  = BF * (T/TN)^XTB
    ISE(T) = ISE * e^(f/NE) / (T/TN)^XTB
The card is read from the kit at run time; only its numbers are used, at the typical corner
(the corner multipliers of the resistor/well parameters are 1 there).
"""
import math
import os
import re

from scipy.optimize import brentq

from .equations import phi_t

CARD_FILE = "sky130A/libs.tech/combined/continuous/models_bjt.spice"
CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
NEEDED = ("is", "bf", "ise", "ne", "nf", "xti", "xtb", "eg", "tref", "var")


def _num(expr, factors):
    """Evaluate a card expression after replacing the known multipliers by their values."""
    e = expr.strip().strip("'{}")
    for k, v in factors.items():
        e = re.sub(r"\b%s\b" % re.escape(k), repr(v), e)
    if not re.fullmatch(r"[0-9eE+\-*/(). ]+", e):
        raise ValueError(f"card expression not understood: {expr!r} -> {e!r}")
    return float(eval(e, {"__builtins__": {}}, {}))  # digits and operators only (checked above)


def read_card(text):
    """Parse the W3p40L3p40 subcircuit of the card text; return a dict of NEEDED numbers."""
    m = re.search(r"\.subckt\s+%s\b(.*?)\.ends" % CELL, text, re.S | re.I)
    if not m:
        raise ValueError(f"{CELL} not found in the card text")
    body = m.group(1)
    # .param lines of the subcircuit (the dk* multipliers)
    params = dict(re.findall(r"\b(dk\w+)\s*=\s*([-+0-9.eE]+)", body))
    factors = {k: float(v) for k, v in params.items()}
    # typical corner, no mismatch: every switch multiplier is 1, every mismatch term 0
    factors.update({"sw_nw_rs_mult": 1.0, "sw_func_rdp": 1.0, "mm_bf": 0.0, "mm_is": 0.0})
    vals = {}
    for key in NEEDED:
        mm = re.search(r"(?<![\w])%s\s*=\s*('[^']*'|\{[^}]*\}|[-+0-9.eE]+)" % key, body, re.I)
        if not mm:
            raise ValueError(f"parameter {key} missing from {CELL}")
        vals[key] = _num(mm.group(1), factors)
    return vals


def load_card(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, CARD_FILE)
    with open(path) as f:
        return read_card(f.read())


def emitter_current(v, temp_c, card):
    t, tn = temp_c + 273.15, card["tref"] + 273.15
    vt = phi_t(temp_c)
    r = t / tn
    f = card["eg"] / vt * (r - 1) + card["xti"] * math.log(r)
    is_t = card["is"] * math.exp(f)
    bf_t = card["bf"] * r ** card["xtb"]
    ise_t = card["ise"] * math.exp(f / card["ne"]) / r ** card["xtb"]
    inv_qb = 1.0 - v / card["var"]
    return (is_t * math.exp(v / (card["nf"] * vt)) * (inv_qb + 1 / bf_t)
            + ise_t * math.exp(v / (card["ne"] * vt)))


def veb(i_e, temp_c, card, units=1):
    """V_EB (volts) of `units` parallel W3p40L3p40 devices carrying i_e in all at temp_c."""
    if not (math.isfinite(i_e) and i_e > 0) or units < 1:
        raise ValueError(f"emitter current must be positive and units >= 1: {i_e!r}, {units!r}")
    return brentq(lambda v: emitter_current(v, temp_c, card) * units - i_e, 0.0, 1.5, xtol=1e-9)


def veb_slope(i_e, temp_c, card, units=1, i_exponent=0.0, dt=1.0):
    """dV_EB/dT (V/K) at temp_c, the current moving as T^i_exponent (PTAT-ish bias)."""
    t = temp_c + 273.15
    lo = veb(i_e * ((t - dt) / t) ** i_exponent, temp_c - dt, card, units)
    hi = veb(i_e * ((t + dt) / t) ** i_exponent, temp_c + dt, card, units)
    return (hi - lo) / (2 * dt)
