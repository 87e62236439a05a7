import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "tools" / "pce_sweep.py"
spec = importlib.util.spec_from_file_location("pce_sweep", SCRIPT)
pce_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pce_sweep)

VOLTS = [0.3, 0.5, 0.7, 0.86, 1.0, 1.1, 1.2, 1.3]


def held(current):
    return [(volt, current(volt), 0.0) for volt in VOLTS]


def test_load_line_of_a_linear_source():
    # 12 uA behind 200 kohm meets 100 kohm at 0.8 V, between the held points at 0.7 and 0.86 V
    assert pce_sweep.load_line(held(lambda volt: 12 - 5 * volt), 100e3) == pytest.approx(0.8, abs=1e-9)


def test_load_line_on_a_held_point():
    assert pce_sweep.load_line(held(lambda volt: 10.0), 100e3) == pytest.approx(1.0, abs=1e-9)


def test_load_line_takes_the_highest_crossing():
    # the surplus is 1 uA at 0.5 V, -1 uA at 0.7 V, 1 uA at 0.86 to 1.1 V and -1 uA from 1.2 V up
    surplus = {0.3: 1, 0.5: 1, 0.7: -1, 0.86: 1, 1.0: 1, 1.1: 1, 1.2: -1, 1.3: -1}
    points = [(volt, 10 * volt + surplus[volt], 0.0) for volt in VOLTS]
    assert pce_sweep.load_line(points, 100e3) == pytest.approx(1.15, abs=1e-9)


@pytest.mark.parametrize("current", [lambda volt: 20.0, lambda volt: 1.0])
def test_load_line_outside_the_held_range(current):
    assert pce_sweep.load_line(held(current), 100e3) is None
