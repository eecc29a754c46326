import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rules"))
import own_rules  # noqa: E402


def write(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def rules_hit(path):
    return [rule for rule, _ in own_rules.measure(path)[1]]


def nmos_and_tie(distance):
    # an N+ area of 1 x 1 um whose far side lies `distance` um from a contacted substrate tie
    tie_x = distance
    return [(own_rules.ACTIV, (0, 0, 1, 1)),
            (own_rules.ACTIV, (tie_x, 0, tie_x + 1, 1)),
            (own_rules.PSD, (tie_x - 0.2, -0.2, tie_x + 1.2, 1.2)),
            (own_rules.CONT, (tie_x + 0.4, 0.4, tie_x + 0.56, 0.56))]


# LU.b
def test_nplus_near_tie_passes(tmp_path):
    assert rules_hit(write(tmp_path, nmos_and_tie(19.5))) == []


def test_nplus_far_from_tie_fails(tmp_path):
    assert rules_hit(write(tmp_path, nmos_and_tie(20.5))) == ["LU.b"]


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [shape for shape in nmos_and_tie(5) if shape[0] != own_rules.CONT]
    assert rules_hit(write(tmp_path, shapes)) == ["LU.b"]


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    shapes = [(own_rules.ACTIV, (0, 0, 1, 1)), (own_rules.NWELL, (-1, -1, 2, 2))]
    assert rules_hit(write(tmp_path, shapes)) == []


def test_diagonal_reach_is_euclidean(tmp_path):
    # corner to corner 15 um by 15 um is 21.2 um, beyond the reach although each axis is within it
    shapes = [(own_rules.ACTIV, (0, 0, 1, 1)),
              (own_rules.ACTIV, (16, 16, 17, 17)),
              (own_rules.PSD, (15.8, 15.8, 17.2, 17.2)),
              (own_rules.CONT, (16.4, 16.4, 16.56, 16.56))]
    assert rules_hit(write(tmp_path, shapes)) == ["LU.b"]


# WIDE-LINE SPACING
def two_lines(layer, width, space, run, other_width=0.2):
    return [(layer, (0, 0, run, width)),
            (layer, (0, width + space, run, width + space + other_width))]


@pytest.mark.parametrize("layer, width, space, run, hit", [
    ("Metal1", 0.35, 0.21, 2.0, True),
    ("Metal1", 0.35, 0.23, 2.0, False),
    ("Metal1", 0.28, 0.21, 2.0, False),
    ("Metal1", 0.35, 0.21, 0.9, False),
    ("Metal3", 0.45, 0.23, 2.0, True),
    ("Metal3", 0.45, 0.25, 2.0, False),
    ("Metal3", 0.37, 0.23, 2.0, False),
    ("Metal5", 0.45, 0.23, 0.9, False),
])
def test_wide_line_space(tmp_path, layer, width, space, run, hit):
    path = write(tmp_path, two_lines(own_rules.METALS[layer], width, space, run))
    assert (rules_hit(path) != []) == hit


@pytest.mark.parametrize("width, run, space, hit", [
    (11, 12, 0.5, True),
    (11, 12, 0.7, False),
    (9, 12, 0.5, False),
    (11, 9, 0.5, False),
])
def test_very_wide_line_space(tmp_path, width, run, space, hit):
    path = write(tmp_path, two_lines(own_rules.METALS["Metal2"], width, space, run))
    assert ("Mx very wide (Metal2)" in rules_hit(path)) == hit


@pytest.mark.parametrize("width, run, space, hit", [
    (6, 60, 4.5, True),
    (6, 60, 5.5, False),
    (4.5, 60, 4.5, False),
    (6, 45, 4.5, False),
])
def test_topmetal2_space(tmp_path, width, run, space, hit):
    path = write(tmp_path, two_lines(own_rules.METALS["TopMetal2"], width, space, run, other_width=2))
    assert (rules_hit(path) != []) == hit


def test_lone_wide_line_is_clean(tmp_path):
    path = write(tmp_path, [(own_rules.METALS["Metal1"], (0, 0, 20, 12))])
    assert rules_hit(path) == []


# BROKEN INPUT
def test_missing_gds_fails(tmp_path):
    assert own_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02X" + bytes(range(256)) * 4)
    assert own_rules.main([str(path)]) == 2


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert own_rules.main([str(path)]) == 2


def test_violations_set_exit_status(tmp_path, capsys):
    path = write(tmp_path, nmos_and_tie(25))
    assert own_rules.main([path]) == 1
    assert "own_rule_violations = 1" in capsys.readouterr().out
