import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))
import sial_trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = sial_trim.NOMINAL_SUPPLY_UA


# CODE CHOICE
@pytest.mark.parametrize("offset_na, code", [
    (500.0, -10), (-500.0, 10), (0.0, 0), (24.0, 0), (26.0, -1), (-26.0, 1),
    (524.0, -10), (526.0, -11), (125.0, -2), (-175.0, 4),
])
def test_code_cancels_offset(offset_na, code):
    choice = sial_trim.pick_code(offset_na, NOMINAL)
    assert choice.code == code
    assert not choice.clipped
    assert abs(choice.predicted_na) <= 25.0
    assert choice.predicted_na == pytest.approx(offset_na + 50.0 * code)


def test_step_follows_die_bias():
    # a die at 1.2 times the nominal supply has a 60 nA step: code -8, not -10
    choice = sial_trim.pick_code(500.0, 1.2 * NOMINAL)
    assert choice.code == -8
    assert choice.scale == pytest.approx(1.2)
    assert choice.step_na == pytest.approx(60.0)
    assert choice.predicted_na == pytest.approx(20.0)
    slow = sial_trim.pick_code(500.0, 0.85 * NOMINAL)
    assert slow.step_na == pytest.approx(42.5)
    assert slow.code == -12
    assert abs(slow.predicted_na) < 0.5 * slow.step_na


def test_nominal_die_has_the_design_step():
    assert sial_trim.pick_code(0.0, NOMINAL).step_na == pytest.approx(50.0)


# the DAC step between codes 0 and 8 on the trim bench with no mismatch, and the supply current of the
# same run, at ff/bcs, tt and ss/wcs
@pytest.mark.parametrize("supply_ua, step_na", [(278.58, 57.801), (238.2, 49.678), (217.72, 45.518)])
def test_step_matches_the_bench(supply_ua, step_na):
    assert sial_trim.pick_code(0.0, supply_ua).step_na == pytest.approx(step_na, rel=0.015)


def test_hold_mode_has_its_own_nominal_supply():
    # in hold the die draws the ambient block's current too, which is no bias change
    hold = sial_trim.NOMINAL_SUPPLY_HOLD_UA
    assert sial_trim.pick_code(0.0, hold, hold).step_na == pytest.approx(50.0)
    assert sial_trim.pick_code(-180.0, hold, hold).code == 4
    assert sial_trim.pick_code(0.0, hold).step_na == pytest.approx(50.0 * hold / NOMINAL)
    assert hold > NOMINAL


def test_step_does_not_fall_with_bias():
    steps = [sial_trim.pick_code(0.0, ratio * NOMINAL).step_na for ratio in (0.6, 0.9, 1.0, 1.3, 1.9)]
    assert steps == sorted(steps)
    assert steps[0] > 0.0


@pytest.mark.parametrize("offset_na, code", [(1000.0, -16), (830.0, -16), (-900.0, 15), (-780.0, 15)])
def test_clips_and_says_so(offset_na, code):
    choice = sial_trim.pick_code(offset_na, NOMINAL)
    assert choice.code == code
    assert choice.clipped


def test_edges_are_not_clipped():
    assert not sial_trim.pick_code(800.0 - 25.0 - 1.0, NOMINAL).clipped
    assert sial_trim.pick_code(800.0 - 25.0 - 1.0, NOMINAL).code == -15
    assert not sial_trim.pick_code(-750.0, NOMINAL).clipped
    assert sial_trim.pick_code(-750.0, NOMINAL).code == 15


# REFUSED MEASUREMENTS
@pytest.mark.parametrize("supply_ua", [0.0, 5.0, 0.4 * NOMINAL, 2.5 * NOMINAL])
def test_dead_bias_is_refused(supply_ua):
    with pytest.raises(sial_trim.MeasurementError):
        sial_trim.pick_code(100.0, supply_ua)


@pytest.mark.parametrize("offset_na", [float("nan"), float("inf"), None, "12", True])
def test_garbled_offset_is_refused(offset_na):
    with pytest.raises(sial_trim.MeasurementError):
        sial_trim.pick_code(offset_na, NOMINAL)


@pytest.mark.parametrize("supply_ua", [float("nan"), float("-inf"), None, "223.2", False])
def test_garbled_supply_is_refused(supply_ua):
    with pytest.raises(sial_trim.MeasurementError):
        sial_trim.pick_code(100.0, supply_ua)


@pytest.mark.parametrize("nominal_supply_ua", [0.0, -223.2, float("nan"), None])
def test_garbled_nominal_is_refused(nominal_supply_ua):
    with pytest.raises(sial_trim.MeasurementError):
        sial_trim.pick_code(100.0, NOMINAL, nominal_supply_ua)


def test_record_is_read():
    found = sial_trim.parse((CASES / "trim_good.txt").read_text())
    assert found == {"offset_na": 312.5, "supply_ua": 231.2}
    assert sial_trim.pick_code(**found).code == -6


@pytest.mark.parametrize("name", ["trim_missing_supply.txt", "trim_garbled.txt", "trim_twice.txt", "trim_empty.txt", "trim_nan.txt"])
def test_bad_record_is_refused(name):
    with pytest.raises(sial_trim.MeasurementError):
        sial_trim.parse((CASES / name).read_text())


# PINS
@pytest.mark.parametrize("code, bits", [(-16, [1, 0, 0, 0, 0]), (15, [0, 1, 1, 1, 1]), (-1, [1, 1, 1, 1, 1]), (0, [0, 0, 0, 0, 0]), (5, [0, 0, 1, 0, 1])])
def test_code_bits(code, bits):
    assert sial_trim.code_bits(code) == bits


def test_code_bits_refuse_out_of_range():
    with pytest.raises(ValueError):
        sial_trim.code_bits(16)


# COMMAND LINE
def test_command_line():
    script = Path(sial_trim.__file__)
    good = subprocess.run([sys.executable, script, CASES / "trim_good.txt"], capture_output=True, text=True)
    assert good.returncode == 0
    assert "code = -6" in good.stdout
    bad = subprocess.run([sys.executable, script, CASES / "trim_garbled.txt"], capture_output=True, text=True)
    assert bad.returncode != 0
    assert "unreadable" in bad.stderr
    clipped = subprocess.run([sys.executable, script, "-"], input="offset_na = 2000\nsupply_ua = 214\n", capture_output=True, text=True)
    assert clipped.returncode == 0
    assert "code = -16" in clipped.stdout
    assert "clipped" in clipped.stderr
