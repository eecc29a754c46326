#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

LOW = 0.75
HIGH = 1.4
FIGURES = ("bias_ratio", "zero_tc_ratio", "ref_v")
CI_CORNERS = ("tt", "slow_cold", "fast_hot")

sys.path.insert(0, str(Path(__file__).resolve().parent))
from combinations import every_combination, toml_corners  # noqa: E402


def configuration(corners):
    lines = ['include = "signoff/sial_front.toml"', "",
             "[[bench]]", 'name = "bias_range"', 'deck = "benches/bias_range.sp"', "",
             "[[bench]]", 'name = "plain_op"', 'deck = "benches/plain_op.sp"']
    return "\n".join(lines + toml_corners(corners)) + "\n"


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
    rows = ["| Corner | Bias ratio | Zero-TC ratio | ref (V) | Bias ratio within 0.75 to 1.4 |",
            "|---|---|---|---|---|"]
    misses = 0
    for corner in corners:
        values = found.get(corner, {})
        if not all(name in values for name in FIGURES):
            rows.append(f"| {corner} | no value | no value | no value | no |")
            misses += 1
            continue
        inside = LOW <= values["bias_ratio"] <= HIGH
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
    parser.add_argument("--out", default="build/bias_range")
    parser.add_argument("-j", "--jobs", default="2")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    generated = every_combination()
    config = out / "crossings.toml"
    config.write_text(configuration(generated))

    corners = list(CI_CORNERS) + [corner["name"] for corner in generated]
    command = ["signoff", "sim", str(config), "bias_range", "--corner", ",".join(corners),
               "-j", arguments.jobs, "--out", arguments.out]
    run = subprocess.run(command, capture_output=True, text=True)
    found = parse(run.stdout, "bias_range")

    rows, misses = table(corners, found)
    summary = [f"Run of {datetime.date.today().isoformat()}, `{' '.join(command)}`.", "",
               f"Bias ratio: {extremes(corners, found, 'bias_ratio')}.",
               f"Zero-TC ratio: {extremes(corners, found, 'zero_tc_ratio')}.",
               f"Corners with the bias ratio outside 0.75 to 1.4 or without a value: "
               f"{misses} of {len(corners)}.", "",
               "The band is judged on the reference loop current (bias ratio) alone. The zero-TC "
               "loop current is printed but not judged, because ref and the vcg shift use its "
               "product with rhigh, not the current itself.", ""]
    text = "\n".join(summary + rows) + "\n"
    (out / "bias_range.md").write_text(text)
    print(text)
    if run.returncode != 0 and not found:
        print(run.stdout + run.stderr, file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
