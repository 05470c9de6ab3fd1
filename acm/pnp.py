"""With base and collector at ground the emitter current of one unit of the kit's vertical pnp
(sky130_fd_pr__pnp_05v5_W3p40L3p40) follows its Gummel-Poon card:

    I_E = IS(T)*(e^(V/(NF*phi_t)) - 1)*(1/q_b + 1/BF(T)) + ISE(T)*(e^(V/(NE*phi_t)) - 1)

where 1/q_b = 1 - V/VAR (reverse Early effect at V_BC = 0; high injection is far away at nA),
with ngspice's temperature laws (TN = the card's TREF):

    f      = EG/phi_t(T) * (T/TN - 1) + XTI*ln(T/TN)
    IS(T)  = IS * e^f
    BF(T)  = BF * (T/TN)^XTB
    ISE(T) = ISE * e^(f/NE) / (T/TN)^XTB

and delta V_EB of two sites is the difference of their V_EB from that law, so it rises above
phi_t*ln(ratio of densities) where the ISE term carries part of the current. The card is read
from the kit at run time, at its typical numbers (every corner multiplier 1, no mismatch).
"""
import math
import numbers
import os
import re

from scipy.optimize import brentq

from .equations import phi_t

CARD_FILE = "sky130A/libs.tech/combined/continuous/models_bjt.spice"
CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
NEEDED = ("is", "bf", "ise", "ne", "nf", "xti", "xtb", "eg", "tref", "var")


def _real(v):
    return isinstance(v, numbers.Real) and not isinstance(v, bool)


def _num(expr, factors):
    """Evaluate a card expression after replacing the known multipliers by their values."""
    text = expr.strip().strip("'{}")
    for k, v in factors.items():
        text = re.sub(r"\b%s\b" % re.escape(k), repr(v), text)
    if not re.fullmatch(r"[0-9eE+\-*/(). ]+", text):
        raise ValueError(f"card expression not understood: {expr!r} -> {text!r}")
    return float(eval(text, {"__builtins__": {}}, {}))  # digits and operators only (checked above)


def read_card(text):
    """Parse the W3p40L3p40 subcircuit of the card text; return a dict of NEEDED numbers."""
    match = re.search(r"\.subckt\s+%s\b(.*?)\.ends" % CELL, text, re.S | re.I)
    if not match:
        raise ValueError(f"{CELL} not found in the card text")
    body = match.group(1)
    # .param lines of the subcircuit (the dk* multipliers)
    params = dict(re.findall(r"\b(dk\w+)\s*=\s*([-+0-9.eE]+)", body))
    factors = {k: float(v) for k, v in params.items()}
    # typical corner, no mismatch: every switch multiplier is 1, every mismatch term 0
    factors.update({"sw_nw_rs_mult": 1.0, "sw_func_rdp": 1.0, "mm_bf": 0.0, "mm_is": 0.0})
    values = {}
    for key in NEEDED:
        found = re.search(r"(?<![\w])%s\s*=\s*('[^']*'|\{[^}]*\}|[-+0-9.eE]+)" % key, body, re.I)
        if not found:
            raise ValueError(f"parameter {key} missing from {CELL}")
        values[key] = _num(found.group(1), factors)
    return values


def load_card(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, CARD_FILE)
    with open(path) as f:
        return read_card(f.read())


def check_card(card):
    """The NEEDED numbers of a card, finite, with IS, BF, NE, NF and VAR positive, ISE >= 0."""
    missing = [k for k in NEEDED if k not in card]
    if missing:
        raise ValueError(f"card lacks {', '.join(missing)}")
    for k in NEEDED:
        v = card[k]
        if not (_real(v) and math.isfinite(v)):
            raise ValueError(f"card value {k} = {v!r} is not a finite number")
    for k in ("is", "bf", "ne", "nf", "var"):
        if card[k] <= 0:
            raise ValueError(f"card value {k} must be positive, got {card[k]!r}")
    if card["ise"] < 0:
        raise ValueError(f"card value ise must be zero or positive, got {card['ise']!r}")
    return card


def emitter_current(v, temp_c, card):
    t, tn = temp_c + 273.15, card["tref"] + 273.15
    vt = phi_t(temp_c)
    ratio = t / tn
    f = card["eg"] / vt * (ratio - 1) + card["xti"] * math.log(ratio)
    is_t = card["is"] * math.exp(f)
    bf_t = card["bf"] * ratio ** card["xtb"]
    ise_t = card["ise"] * math.exp(f / card["ne"]) / ratio ** card["xtb"]
    inv_qb = 1.0 - v / card["var"]
    return (is_t * math.expm1(v / (card["nf"] * vt)) * (inv_qb + 1 / bf_t)
            + ise_t * math.expm1(v / (card["ne"] * vt)))


def _units(units):
    if not (_real(units) and math.isfinite(units) and units >= 1 and int(units) == units):
        raise ValueError(f"units must be a whole number >= 1, got {units!r}")
    return int(units)


def veb(i_e, temp_c, card, units=1):
    """V_EB (volts) of `units` parallel W3p40L3p40 devices carrying i_e in all at temp_c."""
    units = _units(units)
    if not (_real(i_e) and math.isfinite(i_e) and i_e > 0):
        raise ValueError(f"emitter current must be positive, got {i_e!r}")
    check_card(card)
    return brentq(lambda v: emitter_current(v, temp_c, card) * units - i_e, 0.0, 1.5, xtol=1e-12)


def delta_veb(i_a, units_a, i_b, units_b, temp_c, card):
    """V_EB(i_a on units_a) - V_EB(i_b on units_b) in volts; i_a, i_b are site totals."""
    return veb(i_a, temp_c, card, units_a) - veb(i_b, temp_c, card, units_b)


def veb_slope(i_e, temp_c, card, units=1, i_exponent=0.0, dt=1.0):
    """dV_EB/dT (V/K) at temp_c, the current moving as T^i_exponent (PTAT-ish bias)."""
    t = temp_c + 273.15
    cold = veb(i_e * ((t - dt) / t) ** i_exponent, temp_c - dt, card, units)
    hot = veb(i_e * ((t + dt) / t) ** i_exponent, temp_c + dt, card, units)
    return (hot - cold) / (2 * dt)
