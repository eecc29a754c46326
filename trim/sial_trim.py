"""Trim code selection for SIAL-Front from one offset measurement at code 0."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

STEP_NA = 50.0
CODE_MIN = -16
CODE_MAX = 15

# supply current of an untrimmed die at tt, 1.2 V, 27 C, dark (trim bench at tt, no mismatch)
NOMINAL_SUPPLY_UA = 238.2

# the same die with alc_en high, holding 0.1 uA of ambient after an ambient phase (alc_residual bench at tt,
# no mismatch)
NOMINAL_SUPPLY_HOLD_UA = 249.8

# outside this band the bias has not started or the die is broken, and no code is trusted
SCALE_MIN = 0.5
SCALE_MAX = 2.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(ValueError):
    """A measurement that is missing, garbled or physically impossible."""


@dataclass(frozen=True)
class Choice:
    code: int
    wanted: float  # unrounded code
    clipped: bool
    scale: float   # die's bias against nominal
    step_na: float
    predicted_na: float


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return float(value)


def pick_code(offset_na, supply_ua, nominal_supply_ua=NOMINAL_SUPPLY_UA):
    """Code that cancels offset_na, the differential output offset measured at code 0.

    The DAC step follows the die's bias current, and so does its supply current, so the step is taken as
    STEP_NA times supply_ua / nominal_supply_ua.
    """
    offset_na = _finite("offset_na", offset_na)
    supply_ua = _finite("supply_ua", supply_ua)
    nominal_supply_ua = _finite("nominal_supply_ua", nominal_supply_ua)
    if nominal_supply_ua <= 0:
        raise MeasurementError(f"nominal supply current must be positive, not {nominal_supply_ua}")
    scale = supply_ua / nominal_supply_ua
    if not SCALE_MIN <= scale <= SCALE_MAX:
        raise MeasurementError(f"supply current {supply_ua:g} uA is {scale:.2f} of nominal: dead or broken bias, no code picked")

    # at code c the offset is offset_na + 50 c nA, scaled with the bias
    step = STEP_NA * scale
    wanted = -offset_na / step
    code = int(math.floor(wanted + 0.5))
    clipped = not CODE_MIN <= code <= CODE_MAX
    code = min(max(code, CODE_MIN), CODE_MAX)
    return Choice(code, wanted, clipped, scale, step, offset_na + step * code)


def parse(text):
    """Read 'offset_na = X' and 'supply_ua = Y', each exactly once, from a measurement record."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(rf"(offset_na|supply_ua)\s*=\s*({NUMBER})", line)
        if not match:
            raise MeasurementError(f"unreadable line in measurement: {line!r}")
        name, value = match[1], float(match[2])
        if name in found:
            raise MeasurementError(f"{name} given twice")
        found[name] = value
    missing = [name for name in ("offset_na", "supply_ua") if name not in found]
    if missing:
        raise MeasurementError(f"measurement lacks {', '.join(missing)}")
    return found


def code_bits(code):
    """Two's-complement pins trim4..trim0 for a code from -16 to 15."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    word = code & 0x1F
    return [(word >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measurement", help="file with offset_na and supply_ua, or - for standard input")
    args = parser.parse_args(argv)
    text = sys.stdin.read() if args.measurement == "-" else open(args.measurement).read()
    try:
        choice = pick_code(**parse(text))
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    if choice.clipped:
        print(f"trim: offset needs code {choice.wanted:.1f}, clipped to {choice.code}", file=sys.stderr)
    print(f"code = {choice.code}")
    print(f"predicted_na = {choice.predicted_na:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
