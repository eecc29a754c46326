"""Runs an ambient-loop bench deck, and again with another solver setting if ngspice stops on a time step."""

import os
import re
import subprocess
import sys
from pathlib import Path

# With the ambient loop on, ngspice's sparse solver stops on 'timestep too small' at outp at some pin
# edges, at a different edge for each solver setting and start (design failures notes, "Solver stops at the
# ambient-loop phase edges"). A setting is tried only after the one before it stopped that way. Each
# solver option is tried with the supply at vdd from the start, then with the supply ramping up in
# power-down (the decks' supply_start).
OPTIONS = ("", "option klu", "option pivrel=1e-5", "option vntol=1e-4", "option pivrel=1e-6",
           "option klu vntol=1e-4", "option pivrel=1e-5 vntol=1e-4", "option abstol=1e-11")
SETTINGS = tuple(f"alterparam supply_start={start}\nreset\n{option}".rstrip() if start == 0 else option
                 for start in (1, 0) for option in OPTIONS)
# the defaults that each setting starts from, where the settings build up in one session
DEFAULTS = "option sparse pivrel=1e-3 vntol=1e-6 abstol=1e-12"
MARK = "* SOLVER SETTING"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})\s*$")
EMPTY_FIGURE = re.compile(r"^([A-Za-z_]\w*) =\s*$")
STOPPED = re.compile(r"timestep too small", re.I)
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|measure .* failed|"
                    r"unable to open|undefined parameter", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)


class BenchError(RuntimeError):
    pass


def assemble(deck_path, header, netlist, setting):
    """The bench deck behind the signoff header and netlist, its includes made absolute and the solver
    setting put at the deck's mark."""
    text = Path(deck_path).read_text()
    if text.count(MARK) != 1:
        raise BenchError(f"{deck_path} needs exactly one line '{MARK}' in its control section")
    title, body = text.split("\n", 1)
    folder = Path(deck_path).resolve().parent
    body = INCLUDE.sub(lambda match: f".include {(folder / match.group(1)).resolve()}", body)
    body = body.replace(MARK, setting if setting else "* default solver setting")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def figures(output):
    """Every 'name = number' line; an echoed name without a number means its measure failed."""
    found = []
    for line in output.splitlines():
        line = line.strip()
        if EMPTY_FIGURE.match(line):
            raise BenchError(f"no value for {line.split()[0]}")
        match = FIGURE.match(line)
        if match:
            found.append((match[1], float(match[2])))
    if not found:
        raise BenchError("the deck printed no figure")
    return found


def stopped_on_time_step(output):
    return bool(STOPPED.search(output))


def run(deck_path, folder, header, netlist):
    for index, setting in enumerate(SETTINGS):
        deck = folder / f"run_{index}.sp"
        deck.write_text(assemble(deck_path, header, netlist, setting))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"run_{index}.log").write_text(output)
        if stopped_on_time_step(output):
            label = setting.replace("\n", "; ") or "default"
            print(f"deck retry: setting {index} ({label}) stopped on the time step", file=sys.stderr)
            continue
        if result.returncode != 0 or FAILED.search(output):
            raise BenchError(f"ngspice failed with setting {index}; see {folder / f'run_{index}.log'}")
        return index, figures(result.stdout)
    raise BenchError("every solver setting stopped on the time step")


def main():
    if len(sys.argv) != 2:
        print("usage: deck_retry.py DECK", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        index, found = run(sys.argv[1], folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except BenchError as error:
        print(f"deck retry: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    print(f"solver_setting = {index}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
