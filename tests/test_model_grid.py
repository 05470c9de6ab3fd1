import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("model_grid", Path(__file__).resolve().parent.parent / "tools" / "model_grid.py")
model_grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_grid)

TEMPS, VBATS = model_grid.GRID_TEMPS, model_grid.GRID_VBATS


def grid_text(law):
    return "\n".join(f"{v} {law(t, v)} -1.5e-7" for t in TEMPS for v in VBATS)


def test_grid_and_compare():
    grid, idd = model_grid.grid_values(grid_text(lambda t, v: 1.25 + 1e-3 * (v - 3.0) - 1e-5 * t))
    assert grid.shape == (len(TEMPS), len(VBATS)) and np.all(idd == pytest.approx(1.5e-7))
    assert grid[TEMPS.index(70), 0] == pytest.approx(1.25 - 0.5e-3 - 7e-4)
    check = np.array([[1.25 + 1e-3 * (vbat - 3.0) - 1e-5 * t for t in model_grid.CHECK_TEMPS]
                      for vbat in model_grid.CHECK_VBATS])
    assert np.max(np.abs(model_grid.compare(grid, check))) < 1e-12
    # a 2 mV error at one point shows there with its sign, and nowhere else
    check[2, 1] += 2e-3
    difference = model_grid.compare(grid, check)
    assert difference[2, 1] == pytest.approx(-2e-3) and np.count_nonzero(np.abs(difference) > 1e-9) == 1


def test_grid_rejects_garbled():
    good = grid_text(lambda t, v: 1.25)
    with pytest.raises(RuntimeError):
        model_grid.grid_values(good.replace("1.25 ", "nan ", 1))
    with pytest.raises(RuntimeError):
        model_grid.grid_values("\n".join(good.splitlines()[:-1]))
    with pytest.raises(RuntimeError):
        model_grid.grid_values(good.replace("2.5 ", "2.45 ", 1))
    with pytest.raises(RuntimeError):
        model_grid.grid_values("")


def test_check_needs_the_live_state():
    rows = [f"{t} 1.25 -1.6e-7 1e-8 1e-6" for _ in model_grid.CHECK_VBATS for t in model_grid.CHECK_TEMPS]
    assert model_grid.check_values("\n".join(rows)).shape == (3, 3)
    for bad in ("35 1.25 -1.6e-7 1e-12 1e-6", "35 1.25 -1.6e-7 9e-8 1e-6", "35 1.25 -1.6e-7 1e-8 2.9"):
        wrong = list(rows)
        wrong[4] = bad
        with pytest.raises(RuntimeError):
            model_grid.check_values("\n".join(wrong))
