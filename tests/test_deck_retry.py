import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import deck_retry  # noqa: E402

DECK = """* test deck
.include ../cells/top.sp
.include lib/pins.sp
.control
* SOLVER SETTING
tran 1n 1u
echo "gain = $&gain"
.endc
.end
"""


@pytest.fixture
def deck(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    path = folder / "bench.sp"
    path.write_text(DECK)
    return path


# DECK ASSEMBLY
def test_setting_goes_to_the_mark_and_includes_become_absolute(deck, tmp_path):
    text = deck_retry.assemble(deck, "/h/header.spice", "/h/cells.spice", "option klu")
    lines = text.splitlines()
    assert lines[:3] == ["* test deck", ".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {(tmp_path / 'cells' / 'top.sp').resolve()}" in lines
    assert f".include {(tmp_path / 'benches' / 'lib' / 'pins.sp').resolve()}" in lines
    assert "option klu" in lines
    assert "* SOLVER SETTING" not in text


def test_default_setting_leaves_no_option(deck):
    text = deck_retry.assemble(deck, "h", "n", "")
    assert "option" not in text


@pytest.mark.parametrize("marks", [0, 2])
def test_deck_needs_one_mark(tmp_path, marks):
    path = tmp_path / "bench.sp"
    path.write_text("* deck\n" + "* SOLVER SETTING\n" * marks + ".end\n")
    with pytest.raises(deck_retry.BenchError):
        deck_retry.assemble(path, "h", "n", "")


# FIGURES
def test_figures_read_in_order_with_signs_and_exponents():
    output = "Note: something\ngain = 1.0014\nidd = -2.5e-08\nmeas_line = 3.0 from= 1e-6 to= 2e-6\nzin_ohm = 7\n"
    assert deck_retry.figures(output) == [("gain", 1.0014), ("idd", -2.5e-08), ("zin_ohm", 7.0)]


def test_empty_figure_fails():
    with pytest.raises(deck_retry.BenchError, match="gain"):
        deck_retry.figures("zin_ohm = 7\ngain = \n")


def test_no_figure_fails():
    with pytest.raises(deck_retry.BenchError):
        deck_retry.figures("Note: nothing here\nvalue: 3\n")


def test_time_step_stop_is_recognised():
    assert deck_retry.stopped_on_time_step("doAnalyses: TRAN:  Timestep too small; time = 4e-06")
    assert not deck_retry.stopped_on_time_step("Note: Simulation executed from .control section")


# RETRIES, WITH A STAND-IN FOR NGSPICE
def stand_in(tmp_path, monkeypatch, stops):
    """An ngspice that stops on the time step for the first `stops` decks and prints a figure after."""
    binary = tmp_path / "bin"
    binary.mkdir()
    counter = tmp_path / "calls"
    counter.write_text("0")
    script = binary / "ngspice"
    script.write_text(f"""#!/usr/bin/env python3
import sys
from pathlib import Path
counter = Path({str(counter)!r})
calls = int(counter.read_text()) + 1
counter.write_text(str(calls))
deck = Path(sys.argv[-1]).read_text()
if calls <= {stops}:
    print("doAnalyses: TRAN:  Timestep too small; time = 4e-06")
    sys.exit(1)
print("klu = " + ("1" if "option klu" in deck else "0"))
print("gain = 1.001")
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    return counter


def test_second_setting_after_a_stop(deck, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, stops=1)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    index, found = deck_retry.run(deck, run_folder, "h", "n")
    assert index == 1
    assert found == [("klu", 1.0), ("gain", 1.001)]


def test_first_setting_when_it_runs(deck, tmp_path, monkeypatch):
    counter = stand_in(tmp_path, monkeypatch, stops=0)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    index, found = deck_retry.run(deck, run_folder, "h", "n")
    assert (index, counter.read_text()) == (0, "1")
    assert ("klu", 0.0) in found


def test_every_setting_stopping_fails(deck, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, stops=len(deck_retry.SETTINGS))
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    with pytest.raises(deck_retry.BenchError, match="every solver setting"):
        deck_retry.run(deck, run_folder, "h", "n")
