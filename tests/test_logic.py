import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = logic.VDD
STEP = 50e-9
OFFSET = 25e-9
PD_SUPPLY = 0.4e-6
SAMPLE = 10e-9
LOGIC_DELAY = 5e-9
GAP = 20e-9


# SYNTHETIC RESULTS
def ideal_pins(segment, ready_high):
    if segment.pd:
        return dict(logic.POWER_DOWN_LEVELS)
    steered = (segment.code + 16) & 0b11111
    pins = {"en": 1, "en_b": 0, "clamp": 0 if ready_high else 1, "clamp_b": 1 if ready_high else 0}
    for i in range(5):
        pins[f"sel{i}"] = (steered >> i) & 1
        pins[f"selb{i}"] = 1 - pins[f"sel{i}"]
    return pins


class Phases:
    """The ambient-loop outputs as intended: a phase rises GAP after its request and falls with it."""

    def __init__(self, ready_gated=True, enable_gated=True, precharge=True):
        self.ready_gated, self.enable_gated, self.precharge = ready_gated, enable_gated, precharge
        self.tracked = False
        self.history = []  # (time, precharge request, track request)

    def requests(self, time, segment, ready_high):
        on = not segment.pd and (segment.alc_en or not self.enable_gated)
        track = on and segment.alc_track and (ready_high or not self.ready_gated)
        self.tracked = on and (self.tracked or track)
        precharge = self.precharge and on and not self.tracked
        self.history.append((time, precharge, track))
        return on, precharge, track

    def held_for(self, time, index):
        return all(entry[index] for entry in self.history if entry[0] >= time - GAP)

    def pins(self, time, segment, ready_high):
        on, precharge, track = self.requests(time, segment, ready_high)
        pins = {"alc_on": int(on), "pre": int(precharge and self.held_for(time, 1)),
                "trk": int(track and self.held_for(time, 2))}
        pins.update({f"{pin}_b": 1 - level for pin, level in list(pins.items())})
        return pins


def synthetic(segments, ready_at=None, steered=lambda code: code, step=STEP, pd_supply=PD_SUPPLY,
              release_delay=5e-9, pin_override=None, phases=None, output=None):
    """A table as the bench reads it: ideal pins, ready at ready_at, output from the steered code."""
    table = {name: [] for name in ("time", "supply", "output") + logic.SAVED}
    end = segments[-1].end
    count = int(round(end / SAMPLE))
    phases = phases or Phases()
    for index in range(count + 1):
        time = index * SAMPLE
        late = max(time - LOGIC_DELAY, 0.0)
        segment = next(s for s in segments if s.start <= late < s.end) if late < end else segments[-1]
        ready_high = ready_at is not None and time >= ready_at and not segment.pd
        released = ready_at is not None and time >= ready_at + release_delay and not segment.pd
        pins = ideal_pins(segment, released)
        pins.update(phases.pins(time, segment, ready_high))
        if pin_override:
            pins.update(pin_override(time, segment) or {})
        table["time"].append(time)
        for name, level in pins.items():
            table[name].append(level * VDD)
        table["ready"].append(VDD if ready_high else 0.0)
        table["ready_logic"].append(VDD if ready_high else 0.0)
        table["inp"].append(0.0)
        table["inn"].append(0.0)
        table["supply"].append(pd_supply if segment.pd else 224e-6)
        if output is not None:
            table["output"].append(output(time))
        else:
            table["output"].append(0.0 if segment.pd else OFFSET + step * steered(segment.code))
    return table


def failed(checks):
    return [check.name for check in checks if not check.passed]


# TABLE READING
def test_table_is_read():
    table = logic.read_table(CASES / "logic_good.txt")
    assert list(table) == ["time", "en", "clamp", "supply", "output"]
    assert table["time"] == [0.0, 1e-6, 2e-6]
    assert table["en"][1] == pytest.approx(0.6)
    assert table["output"][2] == pytest.approx(75e-9)


@pytest.mark.parametrize("name", ["logic_garbled.txt", "logic_short_row.txt", "logic_nan.txt",
                                  "logic_backwards.txt", "logic_empty.txt", "logic_missing.txt"])
def test_bad_table_is_refused(name):
    with pytest.raises(logic.BenchError):
        logic.read_table(CASES / name)


def test_missing_vector_or_short_run_is_refused():
    table = logic.read_table(CASES / "logic_good.txt")
    logic.need(table, ("en", "supply"), 2e-6)
    with pytest.raises(logic.BenchError):
        logic.need(table, ("en", "ready"), 2e-6)
    with pytest.raises(logic.BenchError):
        logic.need(table, ("en",), 3e-6)


# WAVEFORM MEASURES
def test_average_and_crossings_of_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    ramp = [0.0, 1.0, 2.0, 1.0]
    assert logic.average(time, ramp, 0.5, 1.5) == pytest.approx(1.0)
    assert logic.average(time, ramp, 0.0, 3.0) == pytest.approx(3.5 / 3)
    assert logic.crossing(time, ramp, 1.5, True) == pytest.approx(1.5)
    assert logic.crossing(time, ramp, 1.5, False) == pytest.approx(2.5)
    assert logic.crossing(time, ramp, 1.5, True, after=2.0) is None
    assert logic.highest(time, ramp, 0.0, 1.5) == pytest.approx(1.5)
    assert logic.lowest(time, ramp, 1.5, 3.0) == pytest.approx(1.0)


# TRIM
def test_trim_of_a_correct_design_passes():
    segments = logic.main_schedule()
    table = synthetic(segments, ready_at=9e-6)
    checks = logic.judge_trim(table, segments, STEP, OFFSET)
    assert len(checks) == 2 * 32 + 1
    assert failed(checks) == []


def test_uninverted_msb_fails():
    segments = logic.main_schedule()
    table = synthetic(segments, ready_at=9e-6, steered=lambda code: (code & 0b11111) - 16)
    names = failed(logic.judge_trim(table, segments, STEP, OFFSET))
    assert "code 0: output offset" in names
    assert sum(name.endswith("output change") for name in names) == 16


@pytest.mark.parametrize("step", [-STEP, 2 * STEP, 0.5 * STEP])
def test_wrong_step_or_sign_fails(step):
    segments = logic.main_schedule()
    table = synthetic(segments, ready_at=9e-6, step=step)
    names = failed(logic.judge_trim(table, segments, STEP, OFFSET))
    assert sum(name.endswith("output change") for name in names) >= 30


def test_swapped_selects_fail():
    segments = logic.main_schedule()

    def swap(time, segment):
        if segment.role == "code":
            return {"sel0": 1 - ideal_pins(segment, True)["sel0"]}

    table = synthetic(segments, ready_at=9e-6, pin_override=swap)
    names = failed(logic.judge_trim(table, segments, STEP, OFFSET))
    assert sum(name.endswith("selects") for name in names) == 32


# POWER-DOWN
def test_power_down_of_a_correct_design_passes():
    segments = logic.main_schedule()
    checks = logic.judge_power_down(synthetic(segments, ready_at=9e-6), segments, PD_SUPPLY)
    assert len(checks) == 12 * 21
    assert failed(checks) == []


def test_glitch_in_power_down_fails():
    segments = logic.main_schedule()

    def glitch(time, segment):
        if 4.0e-6 <= time < 4.05e-6:
            return {"selb2": 0}

    names = failed(logic.judge_power_down(synthetic(segments, ready_at=9e-6, pin_override=glitch), segments, PD_SUPPLY))
    assert names == ["power-down at 4.0 us, trim pins 10000: selb2 high"]


@pytest.mark.parametrize("supply", [2 * PD_SUPPLY, 0.5 * PD_SUPPLY])
def test_power_down_supply_off_fails(supply):
    segments = logic.main_schedule()
    names = failed(logic.judge_power_down(synthetic(segments, ready_at=9e-6, pd_supply=supply), segments, PD_SUPPLY))
    assert len(names) == 12
    assert all(name.endswith("supply current") for name in names)


# CLAMP RELEASE
def test_release_after_ready_passes():
    segments = logic.ready_schedule()
    table = synthetic(segments, ready_at=11e-6)
    checks, delay = logic.judge_release(table, 3e-6, segments[-1].end, "late")
    assert failed(checks) == []
    assert delay == pytest.approx(5e-9, abs=SAMPLE)


def test_release_before_ready_fails():
    segments = logic.ready_schedule()
    table = synthetic(segments, ready_at=11e-6, release_delay=-1e-6)
    names = failed(logic.judge_release(table, 3e-6, segments[-1].end, "late")[0])
    assert "late, before ready: clamp high" in names
    assert "late: clamp released after ready" in names


def test_slow_release_fails():
    segments = logic.ready_schedule()
    table = synthetic(segments, ready_at=11e-6, release_delay=500e-9)
    names = failed(logic.judge_release(table, 3e-6, segments[-1].end, "late")[0])
    assert names == ["late: clamp released after ready", "late: clamp_b released after ready"]


def test_no_ready_keeps_the_clamps():
    segments = logic.ready_schedule()
    checks, delay = logic.judge_release(synthetic(segments), 3e-6, segments[-1].end, "never")
    assert failed(checks) == []
    assert delay is None

    def released(time, segment):
        if time > 6e-6 and not segment.pd:
            return {"clamp": 0, "clamp_b": 1}

    table = synthetic(segments, pin_override=released)
    assert failed(logic.judge_release(table, 3e-6, segments[-1].end, "never")[0]) == [
        "never, before ready: clamp high", "never, before ready: clamp_b low"]


def test_enable_follows_pd():
    segments = logic.ready_schedule()
    assert failed(logic.judge_enable(synthetic(segments), 3e-6, segments[-1].end)) == []

    def stuck(time, segment):
        return {"en_b": 1}

    names = failed(logic.judge_enable(synthetic(segments, pin_override=stuck), 3e-6, segments[-1].end))
    assert names == ["en_b follows pd", "enabled: en_b low"]


# MODEL PARAMETERS
MODEL_TEXT = """
(* units="A", desc="trim step" *) parameter real trim_step = -48.5n;
(* units="A", desc="offset" *) parameter real offset_at_code_zero = 2.5e-8 from [-1:1];
// parameter real trim_step = 1;
(* units="A" *) parameter real supply_current_pd = 0.38u;
(* units="s" *) parameter real wake_time = 2 * 0.3e-6;
"""


def test_model_parameters_are_read():
    found = logic.model_parameters(MODEL_TEXT, ("trim_step", "offset_at_code_zero", "supply_current_pd"))
    assert found["trim_step"] == pytest.approx(-48.5e-9)
    assert found["offset_at_code_zero"] == pytest.approx(25e-9)
    assert found["supply_current_pd"] == pytest.approx(0.38e-6)


def test_missing_or_computed_parameter_is_refused():
    with pytest.raises(logic.BenchError):
        logic.model_parameters(MODEL_TEXT, ("trim_step", "ready_level"))
    with pytest.raises(logic.BenchError):
        logic.model_parameters(MODEL_TEXT, ("wake_time",))


# RESET TEST OUTPUT
def test_reset_counts_are_read():
    assert logic.read_reset((CASES / "logic_reset_good.txt").read_text(), 0) == (0, 0, 0)
    assert logic.read_reset((CASES / "logic_reset_failed.txt").read_text(), 1) == (3, 0, 3)


@pytest.mark.parametrize("text, returncode", [
    ("", 0),
    ("cases = 4098\n", 0),
    ((CASES / "logic_reset_good.txt").read_text(), 1),
    ((CASES / "logic_reset_failed.txt").read_text(), 0),
    ((CASES / "logic_reset_good.txt").read_text() * 2, 0),
])
def test_bad_reset_output_is_refused(text, returncode):
    with pytest.raises(logic.BenchError):
        logic.read_reset(text, returncode)


# AMBIENT-LOOP PHASES
READY_AT = 5.2e-6  # pd falls at 5 us in the loop's schedule


def segment_of(segments, role, index=0):
    return [segment for segment in segments if segment.role == role][index]


def test_phases_of_a_correct_design_pass():
    segments = logic.alc_schedule()
    checks = logic.judge_alc(synthetic(segments, ready_at=READY_AT), segments, "loop")
    assert failed(checks) == []
    wake = [check.name for check in checks if "at 5.00 us" in check.name]
    assert "loop at 5.00 us (alc_en 1, alc_track 0, ready 0): pre high" in wake
    assert "loop at 5.00 us (alc_en 1, alc_track 0, ready 0): trk low" in wake


def test_phases_stay_off_with_the_loop_disabled():
    segments = logic.main_schedule()
    checks = logic.judge_alc(synthetic(segments, ready_at=9e-6), segments, "off")
    assert failed(checks) == []
    assert {check.name.rsplit(": ", 1)[1] for check in checks} == {
        "alc_on low", "alc_on_b high", "pre low", "pre_b high", "trk low", "trk_b high"}


def test_precharge_ends_at_the_first_tracking_phase_only():
    segments = logic.alc_schedule()
    phases = logic.alc_phases(synthetic(segments, ready_at=READY_AT), segments)
    precharged = [(segment.role, ready) for _, _, segment, ready, levels in phases if levels["pre"]]
    assert precharged == [("wake", False), ("wake", True), ("precharge", True), ("wake", False)]


def test_tracking_before_ready_fails():
    segments = logic.ready_schedule()
    table = synthetic(segments, ready_at=11e-6, phases=Phases(ready_gated=False))
    names = failed(logic.judge_alc(table, segments, "late"))
    assert "late at 3.00 us (alc_en 1, alc_track 1, ready 0): trk low" in names
    assert "late at 3.00 us (alc_en 1, alc_track 1, ready 0): pre high" in names


def test_tracking_with_the_loop_disabled_fails():
    segments = logic.alc_schedule()
    off = segment_of(segments, "off")

    def track(time, segment):
        if segment is off:
            return {"trk": 1, "trk_b": 0}

    names = failed(logic.judge_alc(synthetic(segments, ready_at=READY_AT, pin_override=track), segments, "loop"))
    assert names == [f"loop at {off.start * 1e6:.2f} us (alc_en 0, alc_track 1, ready 1): {pin}"
                     for pin in ("trk low", "trk_b high")]


def test_missing_precharge_fails():
    segments = logic.alc_schedule()
    table = synthetic(segments, ready_at=READY_AT, phases=Phases(precharge=False))
    names = failed(logic.judge_alc(table, segments, "loop"))
    precharge = segment_of(segments, "precharge").start
    assert "loop at 5.00 us (alc_en 1, alc_track 0, ready 0): pre high" in names
    assert f"loop at {precharge * 1e6:.2f} us (alc_en 1, alc_track 0, ready 1): pre high" in names


def test_phase_left_on_in_power_down_fails():
    segments = logic.alc_schedule()

    def glitch(time, segment):
        if 3.6e-6 <= time < 3.7e-6:
            return {"trk": 1}

    names = failed(logic.judge_power_down(synthetic(segments, ready_at=READY_AT, pin_override=glitch), segments,
                                          PD_SUPPLY))
    assert names == ["power-down at 3.5 us, trim pins 10000: trk low"]


# BREAK-BEFORE-MAKE GAPS
def edge_table(edges, end=300e-9, step=0.1e-9, ramp=0.2e-9):
    """pre, pre_b, trk and trk_b from their starting level and edge times."""
    count = int(round(end / step))
    time = [index * step for index in range(count + 1)]
    table = {"time": time}
    for pin, (level, moments) in edges.items():
        values = []
        for moment in time:
            now = level
            for edge in moments:
                if moment >= edge + ramp:
                    now = 1 - now
                elif moment > edge:
                    now = now + (1 - 2 * now) * (moment - edge) / ramp
                    break
            values.append(now * VDD)
        table[pin] = values
    return table


def transitions(pre_fall, trk_rise, trk_fall, pre_rise, pre_b_lag=0.0):
    return edge_table({"pre": (1, [pre_fall, pre_rise]), "pre_b": (0, [pre_fall + pre_b_lag, pre_rise]),
                       "trk": (0, [trk_rise, trk_fall]), "trk_b": (1, [trk_rise, trk_fall])})


def test_gaps_are_measured_both_ways():
    make, brk = logic.gaps(transitions(50e-9, 54e-9, 150e-9, 155e-9))
    assert make == [pytest.approx(4e-9, abs=0.05e-9)]
    assert brk == [pytest.approx(5e-9, abs=0.05e-9)]
    assert failed(logic.judge_gaps(transitions(50e-9, 54e-9, 150e-9, 155e-9), "bench", 3e-9)) == []


@pytest.mark.parametrize("edges, name", [
    ((50e-9, 52e-9, 150e-9, 155e-9), "bench: gap pre to trk"),
    ((50e-9, 54e-9, 150e-9, 152e-9), "bench: gap trk to pre"),
])
def test_short_gap_fails(edges, name):
    assert failed(logic.judge_gaps(transitions(*edges), "bench", 3e-9)) == [name]


def test_overlap_fails():
    names = failed(logic.judge_gaps(transitions(54e-9, 50e-9, 150e-9, 155e-9), "bench", 3e-9))
    assert names == ["bench: pre and trk never high together", "bench: gap pre to trk"]


def test_late_complement_shortens_the_gap():
    make, _ = logic.gaps(transitions(50e-9, 54e-9, 150e-9, 155e-9, pre_b_lag=3e-9))
    assert make == [pytest.approx(1e-9, abs=0.05e-9)]


# AMBIENT LOOP THROUGH THE MODEL
PARAMETERS = {"gain_dc": 1.0, "alc_tau_s": 2e-6, "alc_droop_a_per_s": 0.0, "alc_residual_a": 20e-9,
              logic.STEP_PARAMETER: STEP}


def loop_output(segments, tau=2e-6, acquire=True):
    track = segment_of(segments, "track")
    hold = segment_of(segments, "hold")
    off = segment_of(segments, "off")
    start = track.start + LOGIC_DELAY + GAP + SAMPLE
    lit = OFFSET + 2 * logic.AMBIENT
    residual = PARAMETERS["alc_residual_a"]

    def output(time):
        if time < logic.AMBIENT_AT:
            return OFFSET
        if time < start:
            return lit
        if time < hold.end:
            elapsed = min(time, track.end) - start
            return residual + (lit - residual) * math.exp(-elapsed / tau) if acquire else lit
        return lit if off.start + 1e-6 <= time < off.end else residual
    return output


def test_ambient_loop_passes():
    segments = logic.alc_schedule()
    table = synthetic(segments, ready_at=READY_AT, output=loop_output(segments))
    checks, tau = logic.judge_ambient(table, segments, PARAMETERS)
    assert failed(checks) == []
    assert tau == pytest.approx(2e-6, rel=0.01)


def test_slow_acquisition_fails():
    segments = logic.alc_schedule()
    table = synthetic(segments, ready_at=READY_AT, output=loop_output(segments, tau=4e-6))
    names = failed(logic.judge_ambient(table, segments, PARAMETERS)[0])
    assert "ambient: acquisition time constant" in names


def test_loop_that_never_acquires_fails():
    segments = logic.alc_schedule()
    table = synthetic(segments, ready_at=READY_AT, output=loop_output(segments, acquire=False))
    names = failed(logic.judge_ambient(table, segments, PARAMETERS)[0])
    assert "ambient: acquired to the residual" in names
    assert "ambient: first-order acquisition" in names


# GATE-LEVEL RUN
def test_gate_level_run_without_header_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(logic.BenchError, match="SIGNOFF_HEADER"):
        logic.gate_gaps(tmp_path)


def test_gate_level_run_with_a_wrong_kit_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(logic, "KIT_CELLS", tmp_path / "nokit" / "sg13g2_stdcell.spice")
    with pytest.raises(logic.BenchError, match="nokit"):
        logic.gate_gaps(tmp_path)
    assert not (tmp_path / "logic_gaps.sp").exists()
