#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

LOW = 0.75
HIGH = 1.4
FIGURES = ("bias_ratio", "zero_tc_ratio", "ref_v")
CI_CORNERS = ("tt", "slow_cold", "fast_hot")


def corner_names(config):
    crossings = tomllib.loads(Path(config).read_text()).get("corner", [])
    return list(CI_CORNERS) + [corner["name"] for corner in crossings]


def parse(output, bench):
    """Figures per corner from the lines signoff sim prints, 'BENCH CORNER: name=value, ...'."""
    found = {}
    for line in output.splitlines():
        match = re.match(rf"{bench} (\S+): (.*)$", line)
        if not match:
            continue
        values = {}
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                continue
        found[match.group(1)] = values
    return found


def table(corners, found):
    rows = ["| Corner | Bias ratio | Zero-TC ratio | ref (V) | Within 0.75 to 1.4 |",
            "|---|---|---|---|---|"]
    misses = 0
    for corner in corners:
        values = found.get(corner, {})
        if not all(name in values for name in FIGURES):
            rows.append(f"| {corner} | no value | no value | no value | no |")
            misses += 1
            continue
        inside = all(LOW <= values[name] <= HIGH for name in ("bias_ratio", "zero_tc_ratio"))
        misses += not inside
        rows.append(f"| {corner} | {values['bias_ratio']:.3f} | {values['zero_tc_ratio']:.3f} "
                    f"| {values['ref_v']:.3f} | {'yes' if inside else 'no'} |")
    return rows, misses


def extremes(corners, found, name):
    measured = [(found[c][name], c) for c in corners if name in found.get(c, {})]
    if not measured:
        return "no value"
    low, high = min(measured), max(measured)
    return f"{low[0]:.3f} ({low[1]}) to {high[0]:.3f} ({high[1]})"


def main():
    parser = argparse.ArgumentParser(description="bias currents over the crossings, as ratios to tt")
    parser.add_argument("--config", default="crossings/bias_range.toml")
    parser.add_argument("--out", default="build/bias_range")
    parser.add_argument("-j", "--jobs", default="2")
    arguments = parser.parse_args()

    corners = corner_names(arguments.config)
    command = ["signoff", "sim", arguments.config, "bias_range", "--corner", ",".join(corners),
               "-j", arguments.jobs, "--out", arguments.out]
    run = subprocess.run(command, capture_output=True, text=True)
    found = parse(run.stdout, "bias_range")

    rows, misses = table(corners, found)
    summary = [f"Run of {datetime.date.today().isoformat()}, `{' '.join(command)}`.", "",
               f"Bias ratio: {extremes(corners, found, 'bias_ratio')}.",
               f"Zero-TC ratio: {extremes(corners, found, 'zero_tc_ratio')}.",
               f"Corners outside 0.75 to 1.4 or without a value: {misses} of {len(corners)}.", ""]
    text = "\n".join(summary + rows) + "\n"
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "bias_range.md").write_text(text)
    print(text)
    if run.returncode != 0 and not found:
        print(run.stdout + run.stderr, file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
