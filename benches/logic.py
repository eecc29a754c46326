import bisect
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

RTL = ROOT / "cells" / "sial_ctrl.sv"
NETLIST = ROOT / "cells" / "sial_ctrl.sp"
WRAPPER = ROOT / "benches" / "sial_ctrl_cosim.sv"
RESET_TB = ROOT / "benches" / "ctrl_reset_tb.sv"
MODEL = ROOT / "model" / "sial_front.va"
LIBRARY = ROOT / "benches" / "lib"

VDD = 1.2
LOW = 0.1 * VDD
HIGH = 0.9 * VDD
EDGE = 10e-9
STEP = 5e-9

TRIM_TOLERANCE = 0.1       # of one trim step
SUPPLY_TOLERANCE = 0.1     # of the model's power-down current
SUPPLY_FLOOR = 1e-9        # A, added to the supply tolerance
RELEASE_WITHIN = 100e-9    # s from ready at the RTL to the clamps at the model
ENABLE_WITHIN = 100e-9     # s from pd to en and en_b at the model
SETTLE = 200e-9            # s left out after an edge of pd
AVERAGE_OVER = 400e-9      # s at the end of each trim window
GUARD = 20e-9              # s left out before the next edge of the pins

PD_PATTERNS = (0b00000, 0b11111, 0b10000, 0b01111, 0b10101, 0b01010)
PD_ALC_PATTERNS = ((1, 1), (0, 1), (1, 0), (0, 0), (1, 1), (1, 0))  # alc_en, alc_track
LATE_READY = 8e-6          # s after pd falls

# AMBIENT LOOP
PHASE_SETTLE = 100e-9      # s left out after a change of the pins or of ready
GAP_MIN = 0.8e-9           # s between the precharge and track switches, both polarities
AMBIENT = 5e-6             # A, photocurrent stepped on while precharged
AMBIENT_AT = 7e-6          # s
AMBIENT_TOLERANCE = 0.02   # of the ambient's output, before the loop acquires and with the loop off
TAU_TOLERANCE = 0.1        # of the model's time constant
FIT_SKIP = 100e-9          # s left out at the start of the tracking phase before the fit

SELECT_PINS = ("sel4", "sel3", "sel2", "sel1", "sel0", "selb4", "selb3", "selb2", "selb1", "selb0")
ALC_PINS = ("alc_on", "alc_on_b", "pre", "pre_b", "trk", "trk_b")
MODEL_PINS = ("en", "en_b", "clamp", "clamp_b") + SELECT_PINS + ALC_PINS
POWER_DOWN_LEVELS = {"en": 0, "en_b": 1, "clamp": 1, "clamp_b": 0,
                     **{f"sel{i}": 0 for i in range(5)}, **{f"selb{i}": 1 for i in range(5)},
                     "alc_on": 0, "alc_on_b": 1, "pre": 0, "pre_b": 1, "trk": 0, "trk_b": 1}
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
ALC_INPUTS = ("alc_en", "alc_track")
SAVED = ("ready", "ready_logic", "inp", "inn") + MODEL_PINS

PD_SUPPLY_PARAMETER = "supply_current_pd_a"
STEP_PARAMETER = "trim_step"
OFFSET_PARAMETER = "offset_at_code_zero"
ALC_PARAMETERS = ("gain_dc", "alc_tau_s", "alc_droop_a_per_s", "alc_residual_a")

ERRORS = re.compile(r"^[ \t]*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not|cannot|can't find", re.I | re.M)


class BenchError(RuntimeError):
    pass


@dataclass
class Check:
    name: str
    passed: bool
    detail: str = ""


@dataclass
class Segment:
    start: float
    end: float
    pd: int
    trim: int      # pin pattern, trim4 the MSB
    role: str      # power_down, wake, code, track, hold, off or precharge
    code: int = 0
    alc_en: int = 0
    alc_track: int = 0


# MODEL PARAMETERS
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
PARAMETER = re.compile(r"\bparameter\s+(?:real|integer)\s+(\w+)\s*=\s*([^;]*?)\s*(?:\bfrom\b[^;]*|\bexclude\b[^;]*)?;")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([TGMKkmunpfa]?)$")


def model_parameters(text, names):
    """Defaults of the named parameters, which must be plain numbers."""
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    found = {}
    for name, value in PARAMETER.findall(text):
        if name in names:
            if name in found:
                raise BenchError(f"parameter {name} is declared twice")
            number = NUMBER.match(value.strip())
            if not number:
                raise BenchError(f"parameter {name} has no plain numeric default: '{value}'")
            found[name] = float(number.group(1)) * SCALE.get(number.group(2), 1.0)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the model has no parameter {', '.join(missing)}")
    return found


# SCHEDULES
def bits(pattern):
    return [(pattern >> (4 - i)) & 1 for i in range(5)]


def code_pattern(code):
    if not -16 <= code <= 15:
        raise ValueError(f"code {code} is outside -16..15")
    return code & 0b11111


def main_schedule():
    segments = []
    time = 0.0

    def add(length, pd, trim, role, code=0, alc=(0, 0)):
        nonlocal time
        segments.append(Segment(time, time + length, pd, trim, role, code, *alc))
        time += length

    # power-down from the start, trim and ambient-loop pins wandering
    for index, (pattern, alc) in enumerate(zip(PD_PATTERNS, PD_ALC_PATTERNS)):
        add(3e-6 if index == 0 else 1e-6, 1, pattern, "power_down", alc=alc)

    # wake-up at code 0, then every code, with the ambient loop off
    add(4e-6, 0, 0, "wake")
    for code in range(-16, 16):
        add(1e-6, 0, code_pattern(code), "code", code)

    # power-down again from code 15
    pairs = list(zip(PD_PATTERNS, PD_ALC_PATTERNS))
    for index, (pattern, alc) in enumerate(pairs[1:] + pairs[:1]):
        add(4e-6 if index == 0 else 1e-6, 1, pattern, "power_down", alc=alc)
    return segments


def ready_schedule():
    """Power-down, then a wake-up with the ambient loop asked to track from the start."""
    return [Segment(0.0, 3e-6, 1, 0, "power_down", 0, 1, 1),
            Segment(3e-6, 3e-6 + LATE_READY + 5e-6, 0, 0, "wake", 0, 1, 1)]


def alc_schedule():
    segments = []
    time = 0.0

    def add(length, pd, alc_en, alc_track, role, trim=0):
        nonlocal time
        segments.append(Segment(time, time + length, pd, trim, role, 0, alc_en, alc_track))
        time += length

    for index, ((alc_en, alc_track), pattern) in enumerate(zip(PD_ALC_PATTERNS[:5], PD_PATTERNS)):
        add(3e-6 if index == 0 else 0.5e-6, 1, alc_en, alc_track, "power_down", pattern)

    # precharged through the wake-up, the ambient stepped on at AMBIENT_AT
    add(4e-6, 0, 1, 0, "wake")
    add(16e-6, 0, 1, 1, "track")
    add(6e-6, 0, 1, 0, "hold")
    add(3e-6, 0, 1, 1, "track")
    add(3e-6, 0, 0, 1, "off")
    add(3e-6, 0, 1, 0, "precharge")
    add(3e-6, 0, 1, 1, "track")

    # power-down while tracking, then a wake-up that asks to track before ready
    add(1e-6, 1, 1, 1, "power_down", 0b10101)
    add(0.5e-6, 1, 0, 1, "power_down", 0b01010)
    add(0.5e-6, 1, 1, 0, "power_down", 0b11111)
    add(4e-6, 0, 1, 1, "wake")
    return segments


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pin_wave(segments, level):
    points = [(0.0, level(segments[0]) * VDD)]
    for before, after in zip(segments, segments[1:]):
        if level(before) != level(after):
            points += [(after.start, level(before) * VDD), (after.start + EDGE, level(after) * VDD)]
    points.append((segments[-1].end, level(segments[-1]) * VDD))
    return pwl(points)


# DECK
def write_deck(path, segments, ready, folder, ambient=None):
    """ready: 'model' feeds the model's ready to the RTL, 'late' and 'never' feed a source instead.
    ambient: (time, current) of a photocurrent step, or None for the dark."""
    lines = [f"* SIAL-Front control logic around its model, ready {ready}",
             f".param vdd={VDD}",
             ".options method=gear reltol=1e-4 rshunt=1e12",
             "vsup vsup 0 {vdd}",
             "rsup vsup vdd 0.5",
             "",
             "* PINS",
             f"vpd pd_pin 0 {pin_wave(segments, lambda segment: segment.pd)}"]
    for index, name in enumerate(TRIM_PINS):
        lines.append(f"v{name} {name}_pin 0 {pin_wave(segments, lambda segment, i=index: bits(segment.trim)[i])}")
    for name in ALC_INPUTS:
        lines.append(f"v{name} {name}_pin 0 {pin_wave(segments, lambda segment, name=name: getattr(segment, name))}")
    if ambient is not None:
        moment, current = ambient
        lines.append(f"iamb inn inp {pwl([(0, 0), (moment, 0), (moment + EDGE, current)])}")

    lines += ["", "* READY", "cready ready 0 50f"]
    if ready == "model":
        lines.append("rready ready ready_logic 1")
    else:
        rise = segments[-1].start + LATE_READY
        wave = pwl([(0, 0), (rise, 0), (rise + EDGE, VDD)]) if ready == "late" else "0"
        lines += [f"vready ready_source 0 {wave}", "rready ready_source ready_logic 1k"]
    lines.append("cready_logic ready_logic 0 20f")

    digital_in = " ".join(f"{name}_d" for name in ("pd",) + TRIM_PINS + ("ready",) + ALC_INPUTS)
    analog_in = " ".join(f"{name}_pin" for name in ("pd",) + TRIM_PINS) + " ready_logic " + \
        " ".join(f"{name}_pin" for name in ALC_INPUTS)
    digital_out = " ".join(f"{name}_d" for name in MODEL_PINS)
    drive_out = " ".join(f"{name}_drive" for name in MODEL_PINS)
    # The output bridges switch in 0.2 ns, near the kit cells' own edges, because 2 ns edges would overlap
    # the precharge and track phases across their 1 ns break-before-make gap.
    lines += ["", "* RTL",
              ".model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2})",
              ".model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)",
              f'.model ctrl d_cosim simulation="ivlng" sim_args=["{folder / "sial_ctrl.vvp"}"]',
              f"ain [{analog_in}] [{digital_in}] pin_in",
              f"actrl [{digital_in}] [{digital_out}] ctrl",
              f"aout [{digital_out}] [{drive_out}] pin_out"]
    for name in MODEL_PINS:
        lines += [f"r{name} {name}_drive {name} 1k", f"c{name} {name} 0 20f"]

    lines += ["", "* MACRO",
              "nmacro vdd 0 inp inn outp outn " + " ".join(MODEL_PINS[:14]) + " ready "
              + " ".join(ALC_PINS) + " sial_front",
              ".model sial_front sial_front_model",
              f".include {LIBRARY / 'photodiode.sp'}",
              f".include {LIBRARY / 'next_stage.sp'}",
              "",
              ".control",
              "set num_threads=1",
              f"pre_osdi {folder / 'sial_front.osdi'}",
              f"tran {STEP:.3g} {segments[-1].end:.6g} 0 {STEP:.3g}",
              "let supply = -i(vsup)",
              "let output = i(vlp) - i(vln)",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              f"wrdata {path.with_suffix('.txt')} " + " ".join(f"v({name})" for name in SAVED) + " supply output",
              ".endc",
              ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    table = deck.with_suffix(".txt")
    table.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    bad = ERRORS.search(result.stdout + result.stderr)
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name}: {bad.group(0) if bad else f'exit {result.returncode}'}")
    return read_table(table)


# RESULTS
def read_table(path):
    """wrdata output with vector names: a dict of columns, 'time' first."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"no result {path}: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in rows[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{path} has a garbled header")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise BenchError(f"{path} line {number} has {len(row)} columns, not {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise BenchError(f"{path} line {number} is unreadable") from error
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path} has time running backwards")
    return columns


def need(table, names, end):
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"the result lacks {', '.join(missing)}")
    if table["time"][-1] < end * (1 - 1e-6):
        raise BenchError(f"the result stops at {table['time'][-1]:.4g} s, before {end:.4g} s")


def value_at(time, values, moment):
    index = bisect.bisect_left(time, moment)
    if index <= 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def window(time, values, start, end):
    """Samples in [start, end] with the ends interpolated."""
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    inner = list(zip(time[first:last], values[first:last]))
    return [(start, value_at(time, values, start))] + inner + [(end, value_at(time, values, end))]


def average(time, values, start, end):
    if end <= start:
        raise ValueError("empty window")
    points = window(time, values, start, end)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def highest(time, values, start, end):
    return max(value for _, value in window(time, values, start, end))


def lowest(time, values, start, end):
    return min(value for _, value in window(time, values, start, end))


def crossing(time, values, level, rising, after=0.0):
    """First time after 'after' that values pass level in the given direction, or None."""
    start = bisect.bisect_right(time, after)
    for index in range(max(start, 1), len(time)):
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if moment >= after:
                return moment
    return None


# CHECKS
def held(table, pin, level, start, end, label):
    time, values = table["time"], table[pin]
    if level:
        worst = lowest(time, values, start, end)
        passed = worst > HIGH
    else:
        worst = highest(time, values, start, end)
        passed = worst < LOW
    return Check(f"{label}: {pin} {'high' if level else 'low'}", passed, f"reaches {worst:.3f} V")


def judge_power_down(table, segments, pd_supply):
    checks = []
    for previous, segment in zip([None] + segments, segments):
        if segment.role != "power_down":
            continue
        start = segment.start + (SETTLE if previous is None or previous.pd == 0 else 0.0)
        label = f"power-down at {segment.start * 1e6:.1f} us, trim pins {segment.trim:05b}"
        for pin, level in POWER_DOWN_LEVELS.items():
            checks.append(held(table, pin, level, start, segment.end - GUARD, label))
        supply = average(table["time"], table["supply"], segment.end - GUARD - SETTLE, segment.end - GUARD)
        limit = SUPPLY_TOLERANCE * abs(pd_supply) + SUPPLY_FLOOR
        checks.append(Check(f"{label}: supply current", abs(supply - pd_supply) <= limit,
                            f"{supply * 1e6:.4f} uA against {pd_supply * 1e6:.4f} uA"))
    return checks


def judge_enable(table, pd_fall, end):
    time = table["time"]
    checks = []
    for pin, rising in (("en", True), ("en_b", False)):
        moment = crossing(time, table[pin], VDD / 2, rising, pd_fall)
        checks.append(Check(f"{pin} follows pd", moment is not None and moment - pd_fall <= ENABLE_WITHIN,
                            "never" if moment is None else f"after {(moment - pd_fall) * 1e9:.1f} ns"))
    checks.append(held(table, "en", 1, pd_fall + ENABLE_WITHIN, end, "enabled"))
    checks.append(held(table, "en_b", 0, pd_fall + ENABLE_WITHIN, end, "enabled"))
    return checks


def judge_release(table, pd_fall, end, label):
    """Clamps held from pd falling until ready reaches the RTL, then released within RELEASE_WITHIN."""
    time = table["time"]
    ready = crossing(time, table["ready_logic"], VDD / 2, True, pd_fall)
    hold_end = end if ready is None else ready
    checks = [held(table, "clamp", 1, pd_fall, hold_end, f"{label}, before ready"),
              held(table, "clamp_b", 0, pd_fall, hold_end, f"{label}, before ready")]
    if ready is None:
        return checks, None
    release = None
    for pin, rising in (("clamp", False), ("clamp_b", True)):
        moment = crossing(time, table[pin], VDD / 2, rising, pd_fall)
        passed = moment is not None and ready <= moment <= ready + RELEASE_WITHIN
        detail = "never" if moment is None else f"{(moment - ready) * 1e9:.1f} ns after ready"
        checks.append(Check(f"{label}: {pin} released after ready", passed, detail))
        if moment is not None:
            release = moment if release is None else max(release, moment)
            checks.append(held(table, pin, int(rising), min(moment + RELEASE_WITHIN, end), end,
                               f"{label}, after release"))
    return checks, (None if release is None else release - ready)


def judge_trim(table, segments, trim_step, offset_at_code_zero):
    """The output change from code 0 is code * trim_step, and the selects match the code."""
    time = table["time"]
    windows = [segment for segment in segments if segment.role in ("wake", "code")]
    output = {}
    checks = []
    for segment in windows:
        finish = segment.end - GUARD
        measured = average(time, table["output"], finish - AVERAGE_OVER, finish)
        output.setdefault(segment.code, measured)
        if segment.role == "code":
            steered = (segment.code + 16) & 0b11111
            wrong = [pin for pin in SELECT_PINS if int(value_at(time, table[pin], finish) > VDD / 2)
                     != ((steered >> int(pin[-1])) & 1) ^ pin.startswith("selb")]
            checks.append(Check(f"code {segment.code}: selects", not wrong, "wrong " + " ".join(wrong) if wrong else ""))
            change = measured - output[0]
            expected = segment.code * trim_step
            checks.append(Check(f"code {segment.code}: output change",
                                abs(change - expected) <= TRIM_TOLERANCE * abs(trim_step),
                                f"{change * 1e9:.2f} nA against {expected * 1e9:.2f} nA"))
    checks.append(Check("code 0: output offset",
                        abs(output[0] - offset_at_code_zero) <= TRIM_TOLERANCE * abs(trim_step),
                        f"{output[0] * 1e9:.2f} nA against {offset_at_code_zero * 1e9:.2f} nA"))
    return checks


# AMBIENT LOOP
def edges(time, values, rising, after=0.0, before=math.inf):
    """Every crossing of VDD / 2 in one direction between after and before."""
    found = []
    moment = crossing(time, values, VDD / 2, rising, after)
    while moment is not None and moment < before:
        found.append(moment)
        moment = crossing(time, values, VDD / 2, rising, moment + 1e-15)
    return found


def alc_phases(table, segments):
    """Stretches of constant pins and ready, each with the levels of the ambient-loop outputs that the
    control must settle to. The precharge runs from alc_on until the first tracking request."""
    time = table["time"]
    ready_edges = edges(time, table["ready_logic"], True) + edges(time, table["ready_logic"], False)
    bounds = sorted({segment.start for segment in segments} | {segments[-1].end}
                    | {moment for moment in ready_edges if segments[0].start < moment < segments[-1].end})
    tracked = False
    phases = []
    for start, end in zip(bounds, bounds[1:]):
        middle = 0.5 * (start + end)
        segment = next(item for item in segments if item.start <= middle < item.end)
        ready = value_at(time, table["ready_logic"], middle) > VDD / 2
        on = not segment.pd and bool(segment.alc_en)
        request = on and ready and bool(segment.alc_track)
        tracked = on and (tracked or request)
        levels = {"alc_on": int(on), "pre": int(on and not tracked), "trk": int(request)}
        levels.update({f"{pin}_b": 1 - level for pin, level in list(levels.items())})
        phases.append((start, end, segment, ready, levels))
    return phases


def judge_alc(table, segments, label):
    """The six phase outputs against the intended logic, in every stretch with pd low."""
    checks = []
    for start, end, segment, ready, levels in alc_phases(table, segments):
        if segment.pd or end - GUARD <= start + PHASE_SETTLE:
            continue
        state = (f"{label} at {start * 1e6:.2f} us (alc_en {segment.alc_en}, alc_track {segment.alc_track}, "
                 f"ready {int(ready)})")
        for pin in ALC_PINS:
            checks.append(held(table, pin, levels[pin], start + PHASE_SETTLE, end - GUARD, state))
    return checks


def switch_open_edges(table, pin):
    """Moments at which the gate of pin is fully open: the later of pin falling and pin_b rising."""
    time = table["time"]
    moments = []
    for moment in edges(time, table[pin], False):
        partner = crossing(time, table[f"{pin}_b"], VDD / 2, True, moment - 50e-9)
        moments.append(moment if partner is None or partner > moment + 50e-9 else max(moment, partner))
    return moments


def switch_close_edges(table, pin):
    """Moments at which the gate of pin starts to conduct: the earlier of pin rising and pin_b falling."""
    time = table["time"]
    moments = []
    for moment in edges(time, table[pin], True):
        partner = crossing(time, table[f"{pin}_b"], VDD / 2, False, moment - 50e-9)
        moments.append(moment if partner is None or partner > moment + 50e-9 else min(moment, partner))
    return moments


def gaps(table):
    """Break-before-make gaps: from the precharge switch opening to the track switch closing, and from
    the track switch opening to the precharge switch closing. Returns two lists of seconds."""
    figures = {}
    for opening, closing in (("pre", "trk"), ("trk", "pre")):
        opens = switch_open_edges(table, opening)
        closes = switch_close_edges(table, closing)
        found = []
        for moment in closes:
            earlier = [edge for edge in opens if edge <= moment + 50e-9]
            if earlier:
                found.append(moment - earlier[-1])
        figures[f"{opening}_to_{closing}"] = found
    return figures["pre_to_trk"], figures["trk_to_pre"]


def judge_gaps(table, label, minimum=GAP_MIN):
    """Neither phase conducts while the other does, and each waits at least minimum after the other."""
    both = max(min(pre, trk) for pre, trk in zip(table["pre"], table["trk"]))
    checks = [Check(f"{label}: pre and trk never high together", both < LOW, f"both reach {both:.3f} V")]
    for name, found in zip(("pre to trk", "trk to pre"), gaps(table)):
        for moment in found:
            checks.append(Check(f"{label}: gap {name}", moment >= minimum,
                                f"{moment * 1e9:.3f} ns against at least {minimum * 1e9:.2f} ns"))
    return checks


def judge_ambient(table, segments, parameters):
    """The model's output through the loop: the ambient seen before tracking, acquired to the residual
    with the model's time constant, kept in hold, and seen again with the loop off."""
    time, output = table["time"], table["output"]
    wake = next(segment for segment in segments if segment.role == "wake")
    track = next(segment for segment in segments if segment.role == "track")
    hold = next(segment for segment in segments if segment.role == "hold")
    off = next(segment for segment in segments if segment.role == "off")
    expected_light = 2 * parameters["gain_dc"] * AMBIENT

    dark = average(time, output, AMBIENT_AT - GUARD - AVERAGE_OVER, AMBIENT_AT - GUARD)
    lit = average(time, output, wake.end - GUARD - AVERAGE_OVER, wake.end - GUARD)
    acquired = average(time, output, track.end - GUARD - AVERAGE_OVER, track.end - GUARD)
    hold_start = average(time, output, hold.start + PHASE_SETTLE, hold.start + PHASE_SETTLE + AVERAGE_OVER)
    hold_end = average(time, output, hold.end - GUARD - AVERAGE_OVER, hold.end - GUARD)
    unloaded = average(time, output, off.end - GUARD - AVERAGE_OVER, off.end - GUARD)
    tolerance = TRIM_TOLERANCE * abs(parameters[STEP_PARAMETER])
    droop = parameters["alc_droop_a_per_s"] * (hold.end - hold.start - GUARD - PHASE_SETTLE - AVERAGE_OVER)

    closes = switch_close_edges(table, "trk")
    start = next((moment for moment in closes if track.start <= moment < track.end), None)
    light_tolerance = AMBIENT_TOLERANCE * expected_light
    checks = [Check("ambient: seen while precharged", abs(lit - dark - expected_light) <= light_tolerance,
                    f"{(lit - dark) * 1e6:.4f} uA against {expected_light * 1e6:.4f} uA"),
              Check("ambient: acquired to the residual", abs(acquired - parameters["alc_residual_a"]) <= tolerance,
                    f"{acquired * 1e9:.2f} nA against {parameters['alc_residual_a'] * 1e9:.2f} nA"),
              Check("ambient: kept in hold", abs(hold_end - hold_start - droop) <= tolerance,
                    f"{(hold_end - hold_start) * 1e9:.2f} nA against {droop * 1e9:.2f} nA"),
              Check("ambient: seen again with the loop off", abs(unloaded - lit) <= light_tolerance,
                    f"{unloaded * 1e6:.4f} uA against {lit * 1e6:.4f} uA")]
    tau = None
    if start is None:
        checks.append(Check("ambient: tracking starts", False, "trk never closes in the first tracking phase"))
    else:
        points = window(time, output, start + FIT_SKIP, track.end - GUARD)
        try:
            tau = fit.acquisition_time_constant([moment for moment, _ in points], [value for _, value in points])
        except fit.FitError as error:
            checks.append(Check("ambient: first-order acquisition", False, str(error)))
        else:
            checks.append(Check("ambient: acquisition time constant",
                                abs(tau - parameters["alc_tau_s"]) <= TAU_TOLERANCE * parameters["alc_tau_s"],
                                f"{tau * 1e6:.4f} us against {parameters['alc_tau_s'] * 1e6:.4f} us"))
    return checks, tau


# GATE-LEVEL GAP
# The generated netlist on the kit's standard cells, at the corner of the header signoff gives the bench.
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
             / "sg13g2_stdcell.spice")
CTRL_PORTS = ("pd",) + TRIM_PINS + ("ready",) + ALC_INPUTS + MODEL_PINS
GATE_EDGE = 50e-12
GATE_STEP = 0.5e-9         # s, printing step; the edges set the time step
GATE_LOAD = 20e-15         # F on each output, as in the flow's constraints
GATE_PULSE = 1e-9          # s of alc_en low between a tracking phase and the next precharge
GATE_END = 400e-9
GATE_WAVES = {             # pin: (time, level) pairs, s
    "pd": ((0, 1), (20e-9, 0)),
    "ready": ((0, 0), (50e-9, 1)),
    "alc_en": ((0, 1), (300e-9, 0), (300e-9 + GATE_PULSE, 1)),
    "alc_track": ((0, 0), (100e-9, 1), (200e-9, 0), (250e-9, 1), (300e-9, 0), (350e-9, 1)),
}


def gate_wave(points):
    corners = [(0.0, points[0][1] * VDD)]
    for (_, before), (moment, after) in zip(points, points[1:]):
        corners += [(moment, before * VDD), (moment + GATE_EDGE, after * VDD)]
    corners.append((GATE_END, points[-1][1] * VDD))
    return pwl(corners)


def write_gate_deck(path, header):
    lines = ["* sial_ctrl from its generated netlist: break-before-make gaps of the ambient-loop phases",
             f".include {header}",
             f".include {KIT_CELLS}",
             f".include {NETLIST}",
             f"vsupply vdd 0 {VDD}"]
    for name in ("pd",) + TRIM_PINS + ("ready",) + ALC_INPUTS:
        lines.append(f"v{name} {name} 0 {gate_wave(GATE_WAVES.get(name, ((0, 0),)))}")
    lines.append("xctrl vdd 0 " + " ".join(CTRL_PORTS) + " sial_ctrl")
    lines += [f"c{name} {name} 0 {GATE_LOAD:.3g}" for name in MODEL_PINS]
    lines += [".control",
              "set num_threads=1",
              f"tran {GATE_STEP:.3g} {GATE_END:.6g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              f"wrdata {path.with_suffix('.txt')} " + " ".join(f"v({name})" for name in ALC_PINS + ALC_INPUTS),
              ".endc",
              ".end"]
    path.write_text("\n".join(lines) + "\n")


def gate_gaps(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise BenchError("no SIGNOFF_HEADER with the kit's models; run the bench through signoff")
    for source in (KIT_CELLS, NETLIST):
        if not source.is_file():
            raise BenchError(f"missing {source}")
    deck = folder / "logic_gaps.sp"
    write_gate_deck(deck, header)
    table = run_ngspice(deck)
    need(table, ("time",) + ALC_PINS, GATE_END)
    make, brk = gaps(table)
    checks = judge_gaps(table, "gate level", GAP_MIN)
    checks.append(Check("gate level: both transitions seen", len(make) >= 2 and len(brk) >= 1,
                        f"{len(make)} from pre to trk, {len(brk)} from trk to pre"))
    return checks, (min(make) if make else None), (min(brk) if brk else None)


# RESET TEST
def read_reset(text, returncode):
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.M)
    released = re.findall(r"^released_unknown_outputs = (\d+)\s*$", text, re.M)
    wrong = re.findall(r"^wrong_levels = (\d+)\s*$", text, re.M)
    if len(found) != 1 or len(released) != 1 or len(wrong) != 1:
        raise BenchError("the reset test printed no single count of unknown outputs")
    counts = int(found[0]), int(released[0]), int(wrong[0])
    if returncode != 0 and not any(counts):
        raise BenchError(f"the reset test stopped with exit {returncode}")
    if returncode == 0 and any(counts):
        raise BenchError("the reset test passed with a nonzero count")
    return counts


def compile_verilog(output, sources, log):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise BenchError(f"iverilog failed on {output.name}: {(result.stderr or result.stdout).strip()[:300]}")


def run_reset(folder):
    program = folder / "ctrl_reset_tb.vvp"
    compile_verilog(program, [RESET_TB, RTL], folder / "ctrl_reset_compile.log")
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "ctrl_reset.log").write_text(result.stdout + result.stderr)
    return read_reset(result.stdout, result.returncode)


# MAIN
def build(folder):
    compile_verilog(folder / "sial_ctrl.vvp", [WRAPPER, RTL], folder / "sial_ctrl_compile.log")
    if not MODEL.exists():
        raise BenchError(f"no model at {MODEL.relative_to(ROOT)}")
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(folder / "sial_front.osdi")],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sial_front.osdi").exists():
        raise BenchError("openvaf failed on the model")
    names = (STEP_PARAMETER, OFFSET_PARAMETER, PD_SUPPLY_PARAMETER) + ALC_PARAMETERS
    return model_parameters(MODEL.read_text(), names)


def simulate(folder, name, segments, ready, ambient=None):
    deck = folder / f"{name}.sp"
    write_deck(deck, segments, ready, folder, ambient)
    table = run_ngspice(deck)
    need(table, ("time", "supply", "output") + SAVED, segments[-1].end)
    return table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown, released_unknown, wrong_levels = run_reset(folder)
        checks = [Check("reset test: outputs known after pd falls", released_unknown == 0, f"{released_unknown} unknown"),
                  Check("reset test: power-down levels", wrong_levels == 0, f"{wrong_levels} cases wrong")]
        parameters = build(folder)
        if abs(parameters[STEP_PARAMETER]) < 1e-12:
            raise BenchError("the model's trim step is zero, so the trim cannot be checked")

        # MODEL'S READY
        segments = main_schedule()
        table = simulate(folder, "logic_main", segments, "model")
        pd_fall = next(segment.start for segment in segments if segment.role == "wake")
        active_end = next(segment.start for segment in segments if segment.role == "power_down" and segment.start > pd_fall)
        checks += judge_power_down(table, segments, parameters[PD_SUPPLY_PARAMETER])
        checks += judge_enable(table, pd_fall, active_end)
        release, release_delay = judge_release(table, pd_fall, active_end, "model's ready")
        checks += release
        checks.append(Check("model's ready rises", release_delay is not None))
        checks += judge_trim(table, segments, parameters[STEP_PARAMETER], parameters[OFFSET_PARAMETER])
        checks += judge_alc(table, segments, "loop off")

        # READY LATE AND NEVER
        for ready in ("late", "never"):
            segments = ready_schedule()
            table = simulate(folder, f"logic_ready_{ready}", segments, ready)
            pd_fall = segments[1].start
            checks += judge_power_down(table, segments[:1], parameters[PD_SUPPLY_PARAMETER])
            checks += judge_enable(table, pd_fall, segments[-1].end)
            release, delay = judge_release(table, pd_fall, segments[-1].end, f"ready {ready}")
            checks += release
            checks.append(Check(f"ready {ready}: released exactly when ready comes",
                                (delay is not None) == (ready == "late")))
            checks += judge_alc(table, segments, f"ready {ready}")
            checks += judge_gaps(table, f"ready {ready}")

        # AMBIENT LOOP
        segments = alc_schedule()
        table = simulate(folder, "logic_alc", segments, "model", (AMBIENT_AT, AMBIENT))
        checks += judge_power_down(table, segments, parameters[PD_SUPPLY_PARAMETER])
        checks += judge_alc(table, segments, "loop")
        checks += judge_gaps(table, "loop")
        ambient, tau = judge_ambient(table, segments, parameters)
        checks += ambient

        # GATE LEVEL
        gate, gap_make, gap_break = gate_gaps(folder)
        checks += gate
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failed = [check for check in checks if not check.passed]
    for check in failed:
        print(f"FAILED {check.name} ({check.detail})", file=sys.stderr)
    print(f"checks = {len(checks)}")
    print(f"failures = {len(failed)}")
    if release_delay is not None:
        print(f"release_after_ready_ns = {release_delay * 1e9:.3f}")
    if gap_make is not None:
        print(f"gap_pre_to_trk_ns = {gap_make * 1e9:.3f}")
    if gap_break is not None:
        print(f"gap_trk_to_pre_ns = {gap_break * 1e9:.3f}")
    if tau is not None:
        print(f"alc_tau_us = {tau * 1e6:.4f}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
