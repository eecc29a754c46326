"""Trim bench: one ngspice session measures the offset at code 0, picks the code, and measures it again."""

import ctypes
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sial_trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"
MARK = "trimbench"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I)

# a second op in one circuit can land in a dead state, so every operating point comes from powering up
POWER_UP = "optran 1 0 0 {step}n 8u 4u"

# Since the ambient-loop phases joined the control logic, the 10 ns power-up of the macro stops on
# 'timestep too small', so every power-up starts at 5 ns. Sample 23 at tt of the wider core ran only at
# 2 ns. The finer step is tried only after such a failure, and the step used is printed.
POWER_UP_STEPS_NS = (5, 2)


class Session:
    """libngspice in this process, so that alterparam and reset keep the mismatch sample."""

    def __init__(self, log_path):
        self.lines = []
        self.log = open(log_path, "w")
        self.lib = ctypes.CDLL("libngspice.so")
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        text_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        exit_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self._keep = [text_callback(self._printed), text_callback(lambda *_: 0), exit_callback(self._exited)]
        self.lib.ngSpice_Init(*self._keep, None, None, None, None)
        self.exited = False

    def _printed(self, text, _identity, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exited(self, status, *_):
        self.exited = True
        return 0

    def run(self, command):
        start = len(self.lines)
        self.lib.ngSpice_Command(command.encode())
        self.log.flush()
        said = self.lines[start:]
        bad = [line for line in said if ERRORS.search(line.split(" ", 1)[-1])]
        if bad or self.exited:
            raise RuntimeError(f"ngspice failed on '{command}': {(bad or ['it exited'])[0]}")
        return said

    def value(self, expression):
        self.run(f"let {MARK} = {expression}")
        said = self.run(f"echo {MARK} $&{MARK}")
        for line in said:
            words = line.split()
            if len(words) == 3 and words[1] == MARK:
                return float(words[2])
        raise RuntimeError(f"ngspice gave no value for {expression}")


def power_up(session):
    for step in POWER_UP_STEPS_NS:
        session.run(POWER_UP.format(step=step))
        try:
            session.run("op")
            return step
        except RuntimeError:
            if step == POWER_UP_STEPS_NS[-1]:
                raise
            session.run("reset")


def measure(session):
    step = power_up(session)
    session.run("let offset_value = (i(vlp) - i(vln)) * 1e9")
    session.run("let supply_value = -i(vsup) * 1e6")
    session.run("let across_value = abs(v(xdut.xbias.rp) - v(xdut.xbias.rn))")
    return {
        "offset_na": session.value("offset_value"),
        "supply_ua": session.value("supply_value"),
        "across_v": session.value("across_value"),
        "reference_ohm": session.value("v(sheet) * v(squares)"),
        "vinp_v": session.value("v(inp)"),
        "step_ns": step,
    }


def measure_at(session, code):
    for name, bit in zip(("b4", "b3", "b2", "b1", "b0"), sial_trim.code_bits(code)):
        session.run(f"alterparam {name}={bit}")
    session.run("reset")
    return measure(session)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "trim_run.sp"
    body = DECK.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)[1]
    deck.write_text("* trim run\n"
                    f".include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n" + body)

    session = Session(folder / "ngspice.log")
    init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    for line in init.read_text().splitlines():
        if line.strip() and not line.startswith("*"):
            session.run(line.strip())
    session.run(f"source {deck}")

    # CODE 0
    before = measure(session)
    reference_ua = before["across_v"] / before["reference_ohm"] * 1e6
    print(f"offset_raw_na = {before['offset_na']:.3f}")
    print(f"supply_ua = {before['supply_ua']:.3f}")
    print(f"reference_ua = {reference_ua:.4f}")
    print(f"vinp_v = {before['vinp_v']:.4f}")
    try:
        choice = sial_trim.pick_code(before["offset_na"], before["supply_ua"])
    except sial_trim.MeasurementError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    if choice.clipped:
        print(f"trim bench: wanted code {choice.wanted:.2f}, clipped to {choice.code}", file=sys.stderr)

    # PICKED CODE, SAME SAMPLE
    after = measure_at(session, choice.code)
    print(f"code = {choice.code}")
    print(f"predicted_na = {choice.predicted_na:.3f}")
    print(f"offset_trimmed_na = {after['offset_na']:.3f}")
    print(f"offset_na = {abs(after['offset_na']):.3f}")

    # DAC STEP AGAINST THE PROCEDURE'S
    # The step is read between codes 0 and a positive code, because any negative code also moves the MSB
    # across and adds its own mismatch. Below code 1 that takes one more power-up at code 8.
    code_to = choice.code if choice.code >= 1 else 8
    upper = after if code_to == choice.code else measure_at(session, code_to)
    step_measured = (upper["offset_na"] - before["offset_na"]) / code_to
    print(f"step_measured_na = {step_measured:.3f}")
    print(f"step_predicted_na = {choice.step_na:.3f}")
    print(f"step_ratio = {step_measured / choice.step_na:.4f}")
    print(f"power_up_step_ns = {min(before['step_ns'], after['step_ns'], upper['step_ns'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
