"""Equilibria of a broken loop: where the returned current meets the forced one."""
import math
from dataclasses import dataclass

import numpy as np

# the injectors' gate within this of vbat counts as off, as in the live-state benches
INJECTOR_OFF_VSG = 0.5


class InputError(Exception):
    """A sweep that cannot give equilibria."""


@dataclass
class Crossing:
    """One equilibrium between sweep points low and high (high = low + 1 for a sign change
    between neighbours), at forced current `forced`."""
    low: int
    high: int
    forced: float
    rising: bool


def check_sweep(forced, *columns):
    """The sweep as arrays: forced currents positive and strictly increasing, every column
    of the same length and finite."""
    try:
        forced = np.asarray(forced, dtype=float)
        columns = [np.asarray(c, dtype=float) for c in columns]
    except (TypeError, ValueError) as e:
        raise InputError(f"not a numeric sweep: {e}")
    if forced.ndim != 1 or forced.size < 2:
        raise InputError(f"{forced.size} forced currents, need at least 2")
    for c in columns:
        if c.shape != forced.shape:
            raise InputError(f"a column of {c.size} values against {forced.size} forced currents")
    for c in (forced, *columns):
        if not np.all(np.isfinite(c)):
            raise InputError("a value is not finite")
    if np.any(forced <= 0):
        raise InputError("a forced current is not positive")
    if np.any(np.diff(forced) <= 0):
        raise InputError("forced currents are not strictly increasing")
    return forced, columns


def crossings(forced, returned):
    """Every equilibrium of returned - forced along the sweep, interpolated in log(forced).

    A sign change between two neighbours is one crossing. A run of exact zeros is one
    equilibrium at its first point, whether the sign changes across it or not."""
    forced, (returned,) = check_sweep(forced, returned)
    diff = returned - forced
    found = []
    k, n = 0, diff.size
    while k < n:
        if diff[k] == 0:
            end = k
            while end + 1 < n and diff[end + 1] == 0:
                end += 1
            before = diff[k - 1] if k > 0 else 0.0
            after = diff[end + 1] if end + 1 < n else 0.0
            found.append(Crossing(k, k, float(forced[k]), before < 0 < after))
            k = end + 1
            continue
        if k + 1 < n and diff[k + 1] != 0 and (diff[k] > 0) != (diff[k + 1] > 0):
            share = diff[k] / (diff[k] - diff[k + 1])
            x = math.log(forced[k]) + share * (math.log(forced[k + 1]) - math.log(forced[k]))
            found.append(Crossing(k, k + 1, math.exp(x), diff[k] < 0))
        k += 1
    return found


def at_crossing(forced, values, crossing):
    """A column interpolated in log(forced) at the crossing."""
    lo, hi = crossing.low, crossing.high
    if lo == hi:
        return float(values[lo])
    x0, x1 = math.log(forced[lo]), math.log(forced[hi])
    return float(values[lo] + (math.log(crossing.forced) - x0) / (x1 - x0) * (values[hi] - values[lo]))


def injectors_off(vsg, crossing):
    """Off only where the gate is off at both points around the crossing."""
    return bool(vsg[crossing.low] < INJECTOR_OFF_VSG and vsg[crossing.high] < INJECTOR_OFF_VSG)


def off_from(forced, vsg):
    """The smallest forced current from which the injectors stay off to the sweep's end, or
    None when they are on at its last point."""
    forced, (vsg,) = check_sweep(forced, vsg)
    on = np.flatnonzero(vsg >= INJECTOR_OFF_VSG)
    if on.size == 0:
        return float(forced[0])
    if on[-1] == forced.size - 1:
        return None
    return float(forced[on[-1] + 1])
