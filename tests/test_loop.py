import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from meas import loop  # noqa: E402
from tools.broken_loop import NetlistError, open_loop  # noqa: E402

FORCED = 1e-12 * 10.0 ** (np.arange(49) / 8)


def returned(gain):
    """A return current I_f * gain(log10 I_f) on the sweep."""
    return FORCED * gain(np.log10(FORCED))


def test_one_crossing_falling():
    # loop gain through 1 at 1 nA, falling with current
    found = loop.crossings(FORCED, returned(lambda x: 10.0 ** (-0.1 * (x + 9))))
    assert len(found) == 1
    assert found[0].forced == pytest.approx(1e-9, rel=1e-6)
    assert not found[0].rising


def test_one_crossing_rising():
    # through 1 at 10 nA, rising, between two sweep points
    found = loop.crossings(FORCED, returned(lambda x: 10.0 ** (0.1 * (x + 8.0625))))
    assert len(found) == 1
    assert found[0].forced == pytest.approx(10 ** -8.0625, rel=3e-2)
    assert found[0].low == 31 and found[0].high == 32
    assert found[0].rising


@pytest.mark.parametrize("sign", [1, -1])
def test_two_crossings_both_orders(sign):
    # log gain is a parabola in log current with roots at 10 pA and 100 nA
    x = np.log10(FORCED)
    gain = 10.0 ** (-sign * 0.05 * (x + 11) * (x + 7))
    found = loop.crossings(FORCED, FORCED * gain)
    assert len(found) == 2
    assert found[0].forced == pytest.approx(1e-11, rel=1e-2)
    assert found[1].forced == pytest.approx(1e-7, rel=1e-2)
    assert found[0].rising == (sign > 0)
    assert found[1].rising == (sign < 0)


def test_no_crossing_and_exact_zero():
    assert loop.crossings(FORCED, 3 * FORCED) == []
    diff = np.where(FORCED < 1e-9, 1.0, -1.0) * FORCED * 0.1
    diff[24] = 0.0
    found = loop.crossings(FORCED, FORCED + diff)
    assert len(found) == 1 and found[0].low == found[0].high == 24


def test_injector_state_at_crossing():
    vsg = np.where(FORCED < 1e-10, 2.0, 0.0)
    found = loop.crossings(FORCED, returned(lambda x: 10.0 ** (-0.1 * (x + 9))))
    assert loop.injectors_off(vsg, found[0])
    assert loop.off_from(FORCED, vsg) == pytest.approx(1e-10)
    assert loop.off_from(FORCED, np.full(FORCED.size, 2.0)) is None


@pytest.mark.parametrize("forced, back", [
    (FORCED[::-1], FORCED[::-1]),
    (FORCED, FORCED[:-1]),
    (np.concatenate(([0.0], FORCED[1:])), FORCED),
    (FORCED, np.concatenate((FORCED[:-1], [np.nan]))),
    (FORCED[:1], FORCED[:1]),
    (["1e-12", "x"], [1, 2]),
])
def test_garbled_sweep_fails(forced, back):
    with pytest.raises(loop.InputError):
        loop.crossings(forced, back)


CELL = """* cells
.subckt qr_igen vbat vss pg pc e1 en
XMKB pg pc net16 vbat sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8
XMBC pg ns db db sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
+ mult=1 m=1
XMB db ng x vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=20
.ends
"""


def test_open_loop_moves_one_drain():
    text = open_loop(CELL)
    assert text.splitlines()[0] == ".subckt qr_igen_open vbat vss pg pc e1 en ret"
    assert "XMBC ret ns db db sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 mult=1 m=1" in text
    assert "XMKB pg pc net16" in text


@pytest.mark.parametrize("cell", [
    CELL.replace("XMBC pg ns", "XMBC ng ns"),
    CELL.replace("XMBC", "XMBD"),
    CELL + CELL,
    CELL.replace("net16", "ret"),
])
def test_open_loop_refuses_another_cell(cell):
    with pytest.raises(NetlistError):
        open_loop(cell)
