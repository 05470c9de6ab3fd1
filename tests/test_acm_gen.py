import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from acm import gen, pnp, spice  # noqa: E402
from acm.equations import phi_t, scm_f, scm_g, scm_slope  # noqa: E402

T300 = 300.0 - 273.15
PHI_300 = 0.0258520            # k*300/q, V
PHI_27 = 0.0258649             # k*300.15/q, V
LN24 = 3.178054

# ideal card: no recombination current, no Early effect, no base current
IDEAL = {"is": 1e-17, "bf": 1e30, "ise": 0.0, "ne": 2.0, "nf": 1.0, "xti": 3.0, "xtb": 1.5,
         "eg": 1.11, "tref": 30.0, "var": 1e30}
# NE = 2 makes the emitter law a quadratic in e^(V/(2*phi_t))
RECOMB = dict(IDEAL, ise=1e-15, tref=T300)


# delta VEB

@pytest.mark.parametrize("temp_c, n, k, want", [
    # phi_t*ln(N*K/2): 25.8649 mV * ln 24 = 82.2001 mV at 27 C; 29.5704 mV * ln 4 = 40.9932 mV
    # at 70 C, where IS(T) has moved away from TREF and cancels
    (27.0, 24, 2, 82.2001e-3), (70.0, 8, 1, 40.9932e-3), (0.0, 12, 4, 74.8058e-3),
])
def test_delta_veb_ideal_card(temp_c, n, k, want):
    i0 = 6e-9
    assert pnp.delta_veb(k * i0, 1, 2 * i0, n, temp_c, IDEAL) == pytest.approx(want, abs=2e-7)
    assert pnp.delta_veb(2 * i0, n, k * i0, 1, temp_c, IDEAL) == pytest.approx(-want, abs=2e-7)


def test_delta_veb_recombination_raises_it():
    # At TREF (300 K) with BF and VAR out of the way, a unit at current I obeys
    #   IS*u^2 + ISE*u = I,  u = e^(V/(2*phi_t)),  u = (sqrt(ISE^2 + 4*IS*I) - ISE)/(2*IS)
    # N = 24, K = 2, I0 = 6 nA:
    #   Q1 at 12 nA:            u = 34591.05, V/phi_t = 2 ln u = 20.902701 (ideal 20.905587)
    #   en at 0.5 nA a unit:    u = 7021.245, V/phi_t = 17.713392 (ideal 17.727534)
    #   delta = 3.189309 * 25.8520 mV = 82.4500 mV against 3.178054 * 25.8520 = 82.1590 mV
    # The ISE term takes more of the current at the low density, so delta VEB is 0.291 mV
    # above the ideal there. At I0 = 24 nA (2 nA a unit) it is 3.183682 * 25.8520 = 82.3045 mV,
    # only 0.145 mV above.
    assert pnp.delta_veb(12e-9, 1, 12e-9, 24, T300, RECOMB) == pytest.approx(82.4500e-3, abs=1e-6)
    assert pnp.delta_veb(48e-9, 1, 48e-9, 24, T300, RECOMB) == pytest.approx(82.3045e-3, abs=1e-6)
    assert pnp.delta_veb(12e-9, 1, 12e-9, 24, T300, IDEAL) == pytest.approx(82.1590e-3, abs=1e-6)


def test_delta_veb_against_ngspice():
    # the kit's pnp, one unit against 24, 12 nA each site, tt, 27 C: the card's law is
    # 0.024 mV below ngspice here (0.13 mV at 2 nA a site, where GMIN starts to count)
    card = pnp.load_card()
    lib = os.path.join(spice.pdk_root(), spice.LIB)
    cell = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    lines = ["* acm delta veb of one pnp unit against 24", f".lib {lib} tt", ".option temp=27",
             "ia 0 ea 12e-9", f"xqa 0 0 ea {cell}", "ib 0 eb 12e-9"]
    lines += [f"xqb{j} 0 0 eb {cell}" for j in range(24)]
    lines += [".control", "op", 'echo "va = $&v(ea)"', 'echo "vb = $&v(eb)"', ".endc", ".end"]
    out, _ = spice.run("\n".join(lines) + "\n")
    volts = spice.read_values(out, ["va", "vb"])
    assert pnp.veb(12e-9, 27.0, card) == pytest.approx(volts["va"], abs=1e-4)
    assert pnp.delta_veb(12e-9, 1, 12e-9, 24, 27.0, card) == pytest.approx(volts["va"] - volts["vb"], abs=1e-4)


# slope g

def test_scm_slope_hand_case():
    # alpha = 16, i = 3: (sqrt(49) - sqrt(4))/2 = 2.5; at 300 K, n_s = 1.5:
    #   g = 1.5 * 25.8520 mV * 2.5 = 96.945 mV per e-fold
    assert scm_slope(16.0, 3.0) == pytest.approx(2.5, rel=1e-12)
    assert scm_g(T300, 16.0, 3.0, 1.5) == pytest.approx(96.945e-3, abs=2e-6)
    # alpha = 8/3, i = 3: (3 - 2)/2 = 0.5, g = 0.5 * 25.8520 mV = 12.926 mV with n_s = 1
    assert scm_g(T300, 8 / 3, 3.0) == pytest.approx(12.926e-3, abs=1e-6)
    # weak inversion: (sqrt(1 + 49e-6) - sqrt(1 + 1e-6))/2 = 12e-6
    assert scm_slope(49.0, 1e-6) == pytest.approx(12e-6, rel=1e-4)


@pytest.mark.parametrize("alpha, i", [(5.889, 0.45), (16.0, 0.02), (2.0, 30.0)])
def test_scm_slope_is_the_derivative_of_f(alpha, i):
    h = 1e-5
    numeric = (scm_f(alpha, i * math.exp(h)) - scm_f(alpha, i * math.exp(-h))) / (2 * h)
    assert scm_slope(alpha, i) == pytest.approx(numeric, rel=1e-7)


# the loop

UNIT = (1.0, 20.0)
M2 = (5, 1)                    # S2G = 5/20 = 0.25
M1 = (6, 1)                    # S1G = 0.3, alpha_G = 1 + 2*0.25/0.3 = 8/3
NS_HAND = LN24 / 1.693147      # 1.877010


def constant_device(temp_c):
    return 100e-9, NS_HAND


@pytest.mark.parametrize("n, k, i_unit", [(24, 2, 6.25e-9), (12, 4, 12.5e-9)])
def test_loop_known_answer(n, k, i_unit):
    # ideal pnp: delta VEB = phi_t*ln(N*K/2) = phi_t*ln 24 in both cases, so F = ln 24/n_s.
    # n_s = 3.178054/1.693147 makes F = 1 + ln 2 = sqrt(9) - sqrt(4) + ln((3 - 1)/(2 - 1)),
    # i.e. alpha_G*i_f2G = 8 and i_f2G = 3 with alpha_G = 8/3.
    # I0 = 3 * 100 nA * 0.25 = 75 nA at every temperature, so the rise is 1 and m = 0;
    # the en units carry 2*75 nA/N; g at 27 C = 1.877010 * 25.8649 mV * (3 - 2)/2 = 24.274 mV.
    result = gen.table(n, k, UNIT, M1, M2, constant_device, IDEAL)
    for row in result["rows"]:
        assert row["alpha"] == pytest.approx(8 / 3, rel=1e-12)
        assert row["i0"] == pytest.approx(75e-9, rel=1e-6)
        assert row["i_f2"] == pytest.approx(3.0, rel=1e-6)
        assert row["F"] == pytest.approx(1.693147, abs=1e-6)
        assert row["i_unit"] == pytest.approx(i_unit, rel=1e-6)
        assert row["dveb"] == pytest.approx(math.log(24) * phi_t(row["temp_c"]), abs=1e-8)
    assert result["rows"][1]["dveb"] == pytest.approx(82.2001e-3, abs=2e-7)
    assert result["rows"][1]["g"] == pytest.approx(24.274e-3, abs=2e-6)
    assert result["rise"] == pytest.approx(1.0, abs=1e-6) and abs(result["law"]) < 1e-5


def test_loop_follows_isq_law():
    # the same loop with I_SQ ~ T^1.2: the levels stay put, so I0 ~ T^1.2 and the rise is
    # (343.15/273.15)^1.2 = 1.31492
    def device(temp_c):
        return 100e-9 * ((temp_c + 273.15) / 300.15) ** 1.2, NS_HAND
    result = gen.table(24, 2, UNIT, M1, M2, device, IDEAL)
    assert result["rows"][1]["i0"] == pytest.approx(75e-9, rel=1e-6)
    assert result["rise"] == pytest.approx(1.31492, abs=1e-5) and result["law"] == pytest.approx(1.2, abs=1e-5)


def test_loop_without_solution_raises():
    # n_s = 4: F = ln 24/4 = 0.795 is below the floor ln(8/3) = 0.981 of weak inversion
    with pytest.raises(ValueError, match="no loop solution"):
        gen.solve(27.0, 24, 2, UNIT, M1, M2, lambda t: (100e-9, 4.0), IDEAL)
    # I_SQ = 1 mA/sq: 10 uA is still i_f2G = 0.04, below the 3 the loop needs
    with pytest.raises(ValueError, match="no loop solution"):
        gen.solve(27.0, 24, 2, UNIT, M1, M2, lambda t: (1e-3, NS_HAND), IDEAL)


def test_crossing_of_a_sweep():
    # VX = 50 mV + 20 mV*ln(I/1 nA) crosses 80 mV at I = 1 nA * e^1.5 = 4.4817 nA, g = 20 mV
    i = np.exp(np.linspace(math.log(1e-10), math.log(1e-7), 61))
    vx = 0.05 + 0.02 * np.log(i / 1e-9)
    i0, g = gen.crossing(i, vx, np.full_like(i, 0.08))
    assert i0 == pytest.approx(4.4817e-9, rel=1e-4) and g == pytest.approx(0.02, rel=1e-9)
    with pytest.raises(ValueError, match="never rises"):
        gen.crossing(i, vx[::-1], np.full_like(i, 0.08))


def test_generator_scm_against_ngspice():
    # N = 24, K = 2, W1 L20, M2G 2 x 1, M1G 9 x 11, tt, 27 C, the SCM alone on ideal currents.
    # When run: ngspice 9.12 nA and 18.2 mV/e; the ACM 14.98 nA and 13.5 mV/e from the fitted
    # I_SQ = 333.9 nA and n_s = 1.4775, because the kit's 11-unit series path carries 12 %
    # less than 1/11 of a unit and the ACM's VX is 7 mV low at a given I0.
    sizing = gen.sizes(24, 2, UNIT, (9, 11), (2, 1))
    (check,) = gen.check(sizing, "tt", temps=(27.0,))
    assert 8.5e-9 < check["i0"] < 9.8e-9 and 16e-3 < check["g"] < 20.5e-3
    acm_row = gen.solve(27.0, 24, 2, UNIT, (9, 11), (2, 1), lambda t: (333.9e-9, 1.4775))
    assert 1.4 < acm_row["i0"] / check["i0"] < 1.9


# bad and garbled input

GOOD = {"n": 24, "k": 2, "unit": UNIT, "m1": M1, "m2": M2}


@pytest.mark.parametrize("kw", [
    {"n": 0}, {"n": 2.5}, {"n": float("nan")}, {"n": "24"}, {"n": True}, {"k": 0}, {"k": -2},
    {"unit": (0.0, 20.0)}, {"unit": (1.0, float("nan"))}, {"unit": (1.0,)}, {"unit": "1 20"},
    {"m1": (0, 1)}, {"m1": (1.5, 1)}, {"m1": (6,)}, {"m2": (5, 0)}, {"m2": None},
])
def test_bad_sizes_raise(kw):
    args = GOOD | kw
    with pytest.raises(ValueError):
        gen.solve(27.0, args["n"], args["k"], args["unit"], args["m1"], args["m2"], constant_device, IDEAL)


@pytest.mark.parametrize("call", [
    lambda: gen.solve(float("nan"), 24, 2, UNIT, M1, M2, constant_device, IDEAL),
    lambda: gen.solve(27.0, 24, 2, UNIT, M1, M2, lambda t: (float("nan"), 1.5), IDEAL),
    lambda: gen.solve(27.0, 24, 2, UNIT, M1, M2, lambda t: (100e-9, -1.5), IDEAL),
    lambda: gen.solve(27.0, 24, 2, UNIT, M1, M2, constant_device, {k: v for k, v in IDEAL.items() if k != "ise"}),
    lambda: gen.solve(27.0, 24, 2, UNIT, M1, M2, constant_device, dict(IDEAL, ise=-1e-15)),
    lambda: gen.solve(27.0, 24, 2, UNIT, M1, M2, constant_device, dict(IDEAL, bf=float("nan"))),
    lambda: gen.table(24, 2, UNIT, M1, M2, constant_device, IDEAL, temps=(70.0, 0.0)),
    lambda: gen.table(24, 2, UNIT, M1, M2, constant_device, IDEAL, temps=(27.0,)),
    lambda: pnp.delta_veb(12e-9, 0, 12e-9, 24, 27.0, IDEAL),
    lambda: pnp.delta_veb(12e-9, 1, 12e-9, 2.5, 27.0, IDEAL),
    lambda: pnp.delta_veb(-12e-9, 1, 12e-9, 24, 27.0, IDEAL),
    lambda: pnp.delta_veb(12e-9, 1, float("nan"), 24, 27.0, IDEAL),
    lambda: pnp.delta_veb(12e-9, 1, 12e-9, 24, float("nan"), IDEAL),
    lambda: scm_slope(1.0, 0.5), lambda: scm_slope(5.0, float("nan")), lambda: scm_g(27.0, 5.0, 0.5, -1.0),
    lambda: gen.crossing([1e-9, 2e-9], [0.1], [0.08, 0.08]),
    lambda: gen.crossing([2e-9, 1e-9], [0.07, 0.09], [0.08, 0.08]),
    lambda: gen.crossing([1e-9, 2e-9], [0.07, float("nan")], [0.08, 0.08]),
    lambda: spice.scm_lines("g", "ns", "x", "0", "0", (9, 0), (2, 1)),
    lambda: spice.scm_lines("g", "ns", "x", "0", "0", (9, 11), (2.5, 1)),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("argv", [
    ["--n", "24", "--k", "2", "--unit", "1", "--m1", "9", "11", "--m2", "2", "1"],
    ["--n", "24", "--k", "2", "--unit", "1", "20", "--m1", "9", "x", "--m2", "2", "1"],
    ["--n", "0", "--k", "2", "--unit", "1", "20", "--m1", "9", "11", "--m2", "2", "1"],
    ["--n", "24", "--k", "2", "--unit", "1", "-20", "--m1", "9", "11", "--m2", "2", "1"],
    ["--n", "24", "--k", "2", "--unit", "1", "20", "--m1", "9", "11", "--m2", "2", "1", "--corner", "tx"],
])
def test_bad_command_line_exits(argv):
    # every one of these stops before any ngspice run
    with pytest.raises(SystemExit) as e:
        gen.main(argv)
    assert e.value.code != 0
