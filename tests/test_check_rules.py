import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "check_rules.py"
spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)

ACTIV, PSD, NWELL, METAL1, METAL2, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def draw(tmp_path, shapes, name="case"):
    """shapes: (layer, x0, y0, x1, y1) in um; a small Metal1 square is always added far away."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for number, *box in shapes + [(METAL1, 500, 500, 501, 501)]:
        cell.shapes(layout.layer(*number)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def lines(number, width, space, run):
    return [(number, 0, 0, run, width), (number, 0, width + space, run, 2 * width + space)]


def run(path):
    return check_rules.main([path])


# LU.b

def test_nplus_near_tie_passes(tmp_path):
    assert run(draw(tmp_path, [(ACTIV, 0, 0, 2, 2)] + tie(15, 0))) == 0


def test_nplus_beyond_tie_reach_fails(tmp_path, capsys):
    assert run(draw(tmp_path, [(ACTIV, 0, 0, 2, 2)] + tie(22.5, 0))) == 1
    assert "LU.b" in capsys.readouterr().out


def test_far_end_of_long_nplus_fails(tmp_path):
    assert run(draw(tmp_path, [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0))) == 1


def test_diagonal_reach_is_euclidean(tmp_path):
    assert run(draw(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(15, 15))) == 1


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    assert run(draw(tmp_path, [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)])) == 0


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1)] + tie(10, 0) + [(NWELL, 9, -1, 12, 2)]
    assert run(draw(tmp_path, shapes)) == 1


# space beside wide lines

@pytest.mark.parametrize("number, width, space, run_um, verdict", [
    (METAL1, 0.40, 0.20, 5, 1),
    (METAL1, 0.40, 0.22, 5, 0),
    (METAL1, 0.30, 0.20, 5, 0),
    (METAL1, 0.40, 0.20, 0.9, 0),
    (METAL2, 0.50, 0.23, 5, 1),
    (METAL2, 0.50, 0.24, 5, 0),
    (METAL2, 12.0, 0.50, 12, 1),
    (METAL2, 12.0, 0.60, 12, 0),
    (METAL2, 12.0, 0.50, 9, 0),
    (TOPMETAL2, 6.0, 4.0, 60, 1),
    (TOPMETAL2, 6.0, 5.0, 60, 0),
    (TOPMETAL2, 6.0, 4.0, 40, 0),
])
def test_space_beside_wide_line(tmp_path, number, width, space, run_um, verdict):
    shapes = lines(number, width, space, run_um) + [(ACTIV, 0, -5, 1, -4)] + tie(2, -5)
    assert run(draw(tmp_path, shapes)) == verdict


def test_narrow_line_beside_wide_one_fails(tmp_path):
    shapes = [(METAL2, 0, 0, 5, 1.0), (METAL2, 0, 1.2, 5, 1.4)] + [(ACTIV, 0, -5, 1, -4)] + tie(2, -5)
    assert run(draw(tmp_path, shapes)) == 1


def test_stub_joined_to_wide_line_passes(tmp_path):
    shapes = [(METAL2, 0, 0, 5, 1.0), (METAL2, 2, 1.0, 2.2, 4)] + [(ACTIV, 0, -5, 1, -4)] + tie(2, -5)
    assert run(draw(tmp_path, shapes)) == 0


def test_notch_beside_wide_line_fails(tmp_path):
    shapes = [(METAL2, 0, 0, 5, 1.0), (METAL2, 0, 1.0, 0.3, 1.5), (METAL2, 0, 1.2, 5, 1.5)]
    assert run(draw(tmp_path, shapes + [(ACTIV, 0, -5, 1, -4)] + tie(2, -5))) == 1


# inputs that cannot be checked

def test_missing_activ_fails(tmp_path, capsys):
    assert run(draw(tmp_path, [(METAL2, 0, 0, 5, 1)])) == 2
    assert "Activ" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(3, 0))
    assert check_rules.main([path, "--cell", "hakus_rect"]) == 2


def test_missing_file_fails(tmp_path):
    assert run(str(tmp_path / "absent.gds")) == 2
