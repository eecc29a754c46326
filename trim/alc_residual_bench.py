"""Ambient-loop residual bench: offset in hold at code 0, code from the trim procedure, residual at three ambients."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sial_trim  # noqa: E402
from deck_retry import DEFAULTS, OPTIONS  # noqa: E402
from trim_bench import Session  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "alc_residual.sp"

# the first hold ends at 19 us, so the code-0 run stops there
FIRST_HOLD_END = "19u"
CYCLE_END = "43u"
HOLDS = {"0.1": ("17.5u", "19u"), "1": ("29.5u", "31u"), "10": ("41.5u", "43u")}


def hold_output(session, start, end):
    session.run(f"meas tran held avg iout from={start} to={end}")
    return session.value("held * 1e9")


def run_cycle(session, end):
    """The cycle up to end; after a stop on the time step, again with the next solver option and start, as
    benches/deck_retry.py tries them, first in 20 ns steps and then in 5 ns. Each attempt starts from the
    defaults, in the session that keeps the mismatch sample. Returns the attempt that ran."""
    attempts = [(start, option, step) for step in ("20n", "5n") for start in (1, 0) for option in OPTIONS]
    for index, (start, option, step) in enumerate(attempts):
        session.run(f"alterparam supply_start={start}")
        session.run("reset")
        session.run(DEFAULTS)
        if option:
            session.run(option)
        try:
            session.run(f"tran 5n {end} 0 {step}")
        except RuntimeError as error:
            if "timestep too small" not in str(error).lower() or index == len(attempts) - 1:
                raise
            continue
        session.run("let iout = i(vlp) - i(vln)")
        return index


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "alc_residual_run.sp"
    body = DECK.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)[1]
    deck.write_text("* ambient-loop residual run\n"
                    f".include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n" + body)

    session = Session(folder / "ngspice.log")
    init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    for line in init.read_text().splitlines():
        if line.strip() and not line.startswith("*"):
            session.run(line.strip())
    session.run(f"source {deck}")

    # CODE 0, HELD AFTER 0.1 UA
    settings = [run_cycle(session, FIRST_HOLD_END)]
    offset = hold_output(session, *HOLDS["0.1"])
    session.run(f"meas tran supply avg i(vsup) from={HOLDS['0.1'][0]} to={HOLDS['0.1'][1]}")
    supply = -session.value("supply") * 1e6
    print(f"offset_hold_raw_na = {offset:.3f}")
    print(f"supply_hold_ua = {supply:.3f}")
    try:
        choice = sial_trim.pick_code(offset, supply, sial_trim.NOMINAL_SUPPLY_HOLD_UA)
    except sial_trim.MeasurementError as error:
        print(f"alc residual bench: {error}", file=sys.stderr)
        return 1
    if choice.clipped:
        print(f"alc residual bench: wanted code {choice.wanted:.2f}, clipped to {choice.code}", file=sys.stderr)
    print(f"code = {choice.code}")

    # PICKED CODE, SAME SAMPLE, THREE AMBIENTS
    for name, bit in zip(("b4", "b3", "b2", "b1", "b0"), sial_trim.code_bits(choice.code)):
        session.run(f"alterparam {name}={bit}")
    session.run("reset")
    settings.append(run_cycle(session, CYCLE_END))
    worst = 0.0
    for ambient, (start, end) in HOLDS.items():
        residual = hold_output(session, start, end)
        print(f"residual_{ambient.replace('.', 'p')}ua_na = {residual:.3f}")
        worst = max(worst, abs(residual))
    print(f"residual_na = {worst:.3f}")
    print(f"solver_setting = {max(settings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
