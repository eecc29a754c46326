import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(4, 8, 161)

GAIN = {
    "dc": 0.9992, "zero_hz": -30e6, "zero_pair_hz": 80e6, "zero_pair_q": -0.4,
    "pole_hz": 9e6, "pole_q": 0.55, "high_pole_hz": 150e6, "high_pole_q": 0.7,
}
IMPEDANCE_DM = {
    "dc": 4.0, "zero_hz": 40e3, "zero_pair_hz": 25e6, "zero_pair_q": 0.5,
    "pole_hz": 14e6, "pole_q": 0.43, "high_pole_hz": 140e6, "high_pole_q": 0.7,
}
IMPEDANCE_CM = dict(IMPEDANCE_DM, dc=4.3, zero_hz=33e3, doublet_zero_hz=380e3, doublet_pole_hz=280e3,
                    zero_pair_hz=12e6, zero_pair_q=1.0, pole_hz=15e6, pole_q=0.9, high_pole_hz=60e6, high_pole_q=0.46)


def assert_sections(found, expected, tolerance=2e-3):
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=tolerance), name


# RATIONAL FIT
@pytest.mark.parametrize("expected", [GAIN, IMPEDANCE_DM], ids=["gain", "impedance"])
def test_fit_recovers_known_sections(expected):
    response = fit.evaluate_sections(expected, FREQUENCY)
    sections, error = fit.fit_sections(FREQUENCY, response)
    assert error < 1e-6
    assert_sections(sections, expected)


def test_fit_recovers_doublet():
    response = fit.evaluate_sections(IMPEDANCE_CM, FREQUENCY)
    sections, error = fit.fit_sections(FREQUENCY, response, doublet=True)
    assert error < 1e-6
    assert_sections(sections, IMPEDANCE_CM)


def test_right_half_plane_zero_keeps_its_sign():
    left = dict(GAIN, zero_hz=30e6)
    sections, _ = fit.fit_sections(FREQUENCY, fit.evaluate_sections(left, FREQUENCY))
    assert sections["zero_hz"] == pytest.approx(30e6, rel=2e-3)
    sections, _ = fit.fit_sections(FREQUENCY, fit.evaluate_sections(GAIN, FREQUENCY))
    assert sections["zero_hz"] == pytest.approx(-30e6, rel=2e-3)


def test_unstable_fit_fails():
    # (1 - s/w) in the denominator: a right-half-plane pole
    numerator = np.array([1.0, 0.1, 0.01, 0.001])
    denominator = np.array([1.0, -0.5, 0.3, 0.05, 0.002])
    with pytest.raises(fit.FitError):
        fit.to_sections(numerator, denominator)


def test_garbled_response_fails():
    response = fit.evaluate_sections(GAIN, FREQUENCY)
    response[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_sections(FREQUENCY, response)
    with pytest.raises(fit.FitError):
        fit.fit_sections(FREQUENCY[:5], response[:5])


# POLE PAIRS AND ZEROS, BOTH ORDERS
@pytest.mark.parametrize("order", [[1, 2, 3, 4], [4, 3, 2, 1], [3, 1, 4, 2]])
def test_real_poles_pair_lowest_first(order):
    values = {1: -2e6, 2: -5e6, 3: -40e6, 4: -90e6}
    poles = [2 * math.pi * values[k] for k in order]
    low, high = fit._pole_pairs(poles)
    assert low[0] == pytest.approx(math.sqrt(2e6 * 5e6))
    assert high[0] == pytest.approx(math.sqrt(40e6 * 90e6))
    assert low[1] > 0 and high[1] > 0


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_lowest_zero_stays_single(order):
    values = [-40e3, -20e6, -30e6]
    single, pair = fit._zero_and_pair([2 * math.pi * values[k] for k in order])
    assert single == pytest.approx(2 * math.pi * -40e3)
    assert pair[0] == pytest.approx(math.sqrt(20e6 * 30e6))
    assert pair[1] > 0


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_zero_of_other_sign_stays_single(order):
    values = [-24e6, 37e6, 218e6]
    single, pair = fit._zero_and_pair([2 * math.pi * values[k] for k in order])
    assert single == pytest.approx(2 * math.pi * -24e6)
    assert pair[0] == pytest.approx(math.sqrt(37e6 * 218e6))
    assert pair[1] < 0


# BANDWIDTH AND THE PHOTODIODE
def test_bandwidth_of_single_pole():
    frequency = np.logspace(4, 8, 401)
    response = np.abs(1 / (1 + 1j * frequency / 7e6))
    assert fit.bandwidth(frequency, response) == pytest.approx(7e6, rel=2e-3)
    assert fit.bandwidth(frequency, 3 * response) == pytest.approx(7e6, rel=2e-3)


def test_bandwidth_takes_first_fall():
    frequency = np.logspace(4, 8, 401)
    notch = np.abs(1 / (1 + 1j * frequency / 2e6)) + np.where(frequency > 20e6, 1.0, 0.0)
    assert fit.bandwidth(frequency, notch) == pytest.approx(2e6, rel=2e-3)


def test_bandwidth_without_fall_fails():
    with pytest.raises(fit.FitError):
        fit.bandwidth(FREQUENCY, np.ones_like(FREQUENCY))
    with pytest.raises(fit.FitError):
        fit.bandwidth(FREQUENCY, np.full_like(FREQUENCY, np.nan))


def test_photodiode_pole_from_impedance():
    # 10 pF across 2 x 5 ohm: one pole at 1 / (2 pi 10 pF 10 ohm)
    frequency = np.logspace(6, 11, 501)
    response = fit.photodiode_response(np.ones_like(frequency), np.full_like(frequency, 5.0), frequency, 10e-12)
    expected = 1 / (2 * math.pi * 10e-12 * 10.0)
    assert fit.bandwidth(frequency, np.abs(response)) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("model, transistor, expected", [(11.0, 10.0, 10.0), (9.0, 10.0, 10.0), (10.0, 11.0, 100 / 11)])
def test_error_both_ways(model, transistor, expected):
    assert fit.error_pct(model, transistor) == pytest.approx(expected)


def test_error_without_transistor_figure_fails():
    with pytest.raises(fit.FitError):
        fit.error_pct(10.0, 0.0)
    with pytest.raises(fit.FitError):
        fit.error_pct(math.nan, 10.0)


# COMMON-MODE PATH
@pytest.mark.parametrize("value", [-1e-4, 3e-3])
def test_common_mode_path(value):
    pole = 3.7e6
    k = value * math.sqrt(1 + (1e5 / pole) ** 2)
    response = k * 1j * FREQUENCY / 1e5 / (1 + 1j * FREQUENCY / pole)
    at_100k, found_pole = fit.fit_cm_path(FREQUENCY, response)
    assert at_100k == pytest.approx(value, rel=0.01)
    assert found_pole == pytest.approx(pole, rel=0.03)


def test_common_mode_path_of_zeros_fails():
    with pytest.raises(fit.FitError):
        fit.fit_cm_path(FREQUENCY, np.zeros_like(FREQUENCY, dtype=complex))


# TRIM, COMPRESSION AND WAKE-UP
def test_trim_step_and_sign():
    assert fit.trim_figures({-1: -25e-9, 0: 25e-9, 1: 75e-9}) == pytest.approx((25e-9, 50e-9))
    assert fit.trim_figures({-1: 75e-9, 0: 25e-9, 1: -25e-9}) == pytest.approx((25e-9, -50e-9))
    with pytest.raises(fit.FitError):
        fit.trim_figures({0: 25e-9, 1: 75e-9})


@pytest.mark.parametrize("k", [2000.0, -500.0])
def test_compression(k):
    gain, offset, light = 0.999, 25e-9, 10e-6

    def output(current):
        return 2 * gain * current * (1 - k * current) + offset

    found = fit.compression(output(0), output(light / 2), output(light), light)
    assert found == pytest.approx(k, rel=1e-6)


def test_compression_without_light_fails():
    with pytest.raises(fit.FitError):
        fit.compression(0.0, 0.0, 0.0, 10e-6)
    with pytest.raises(fit.FitError):
        fit.compression(0.0, 1e-5, 2e-5, 0.0)


def test_wake_fit_recovers_time_constants():
    bias_rise, signal_settle, level = 80e-9, 180e-9, 0.9
    ready = bias_rise * math.log(10)
    settled = fit.settle_time(bias_rise, level, signal_settle)
    assert settled > ready + 4 * signal_settle
    found_rise, found_settle = fit.fit_wake(ready, settled, level)
    assert found_rise == pytest.approx(bias_rise, rel=1e-9)
    assert found_settle == pytest.approx(signal_settle, rel=2e-3)


def test_wake_out_of_order_fails():
    with pytest.raises(fit.FitError):
        fit.fit_wake(1e-6, 0.5e-6, 0.9)
    with pytest.raises(fit.FitError):
        fit.fit_wake(0.0, 1e-6, 0.9)


# READING SIMULATION RESULTS
def test_read_wrdata():
    frequency, (single, double) = fit.read_wrdata(CASES / "model_ac_good.txt", 2)
    assert len(frequency) == 17
    assert np.allclose(single, 1 / (1 + 1j * frequency / 1e6))
    assert np.allclose(double, 2 * single)


@pytest.mark.parametrize("name", ["model_ac_garbled.txt", "model_ac_nan.txt", "model_ac_short.txt",
                                  "model_ac_truncated.txt", "model_ac_empty.txt", "model_ac_absent.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / name, 2)


def test_wrong_vector_count_fails():
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / "model_ac_good.txt", 3)


NAMES = ["zin_ohm", "code_zero_output_a", "lit_output_a"]


def test_read_figures():
    figures = fit.read_figures((CASES / "model_figures_good.txt").read_text(), "modelbench", NAMES)
    assert figures == {"zin_ohm": 11.6295, "code_zero_output_a": 2.49921e-08, "lit_output_a": 2.001e-05}


@pytest.mark.parametrize("name", ["model_figures_missing.txt", "model_figures_empty_value.txt",
                                  "model_figures_twice.txt", "model_figures_nan.txt"])
def test_bad_figures_fail(name):
    with pytest.raises(fit.FitError):
        fit.read_figures((CASES / name).read_text(), "modelbench", NAMES)


# DOUBLET FALLBACK
def near_cancelling_right_pair(frequency, zero_hz=97e6, pole_hz=89e6):
    s = 2j * math.pi * np.asarray(frequency, float)
    return (1 - s / (2 * math.pi * zero_hz)) / (1 - s / (2 * math.pi * pole_hz))


def test_doublet_fit_falls_back_to_a_cancelled_doublet():
    # a nearly cancelling right-half-plane pair near 90 MHz, as the common-mode impedance gave at ff
    # devices, wcs passives, -20 C and 1.32 V
    response = fit.evaluate_sections(IMPEDANCE_CM, FREQUENCY) * near_cancelling_right_pair(FREQUENCY)
    with pytest.raises(fit.FitError, match="right half plane"):
        fit.fit_sections(FREQUENCY, response, doublet=True)
    sections, error = fit.fit_sections_with_doublet(FREQUENCY, response)
    assert error < 0.15
    assert sections["doublet_zero_hz"] == sections["doublet_pole_hz"] == sections["pole_hz"]
    assert sections["dc"] == pytest.approx(IMPEDANCE_CM["dc"], rel=0.05)


def test_doublet_fit_falls_back_to_the_band_below_the_pair(monkeypatch):
    # where the plain form is unstable over the whole sweep too, as the common-mode impedance was at tt
    # devices, wcs passives, 85 C and 1.08 V, the plain form is fitted up to top_hz only
    response = fit.evaluate_sections(IMPEDANCE_CM, FREQUENCY)
    plain_fit = fit.fit_sections
    bands = []

    def unstable_over_the_sweep(frequency, data, doublet=False):
        bands.append((doublet, float(np.max(frequency))))
        if np.max(frequency) > 50e6:
            raise fit.FitError("the fit has a pole in the right half plane")
        return plain_fit(frequency, data, doublet)

    monkeypatch.setattr(fit, "fit_sections", unstable_over_the_sweep)
    sections, error = fit.fit_sections_with_doublet(FREQUENCY, response, top_hz=50e6)
    assert bands[:2] == [(True, 1e8), (False, 1e8)]
    assert len(bands) == 3 and not bands[2][0] and 40e6 < bands[2][1] <= 50e6
    assert sections["doublet_zero_hz"] == sections["doublet_pole_hz"] == sections["pole_hz"]
    assert sections["dc"] == pytest.approx(IMPEDANCE_CM["dc"], rel=0.05)
    assert error < 0.15


def test_doublet_fit_keeps_a_good_doublet():
    response = fit.evaluate_sections(IMPEDANCE_CM, FREQUENCY)
    sections, error = fit.fit_sections_with_doublet(FREQUENCY, response)
    assert error < 1e-6
    assert_sections(sections, IMPEDANCE_CM)


def test_doublet_fit_passes_other_failures_on():
    with pytest.raises(fit.FitError, match="not finite|no DC|finite"):
        fit.fit_sections_with_doublet(FREQUENCY, np.full(FREQUENCY.shape, np.nan, complex))


# AMBIENT-LOOP ACQUISITION
def acquisition(tau=2e-6, start=10e-6, final=25e-9, span=16e-6, points=400):
    # uneven steps, as a transient gives them
    elapsed = span * np.linspace(0, 1, points) ** 1.5
    return elapsed + 9e-6, final + (start - final) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("start, final", [(10e-6, 25e-9), (-3e-6, 1e-6)], ids=["falling", "rising"])
def test_acquisition_time_constant(start, final):
    time, current = acquisition(start=start, final=final)
    assert fit.acquisition_time_constant(time, current) == pytest.approx(2e-6, rel=1e-3)


def test_acquisition_time_constant_with_noise():
    time, current = acquisition(tau=1e-6)
    current = current + np.random.default_rng(7).normal(0, 2e-9, current.shape)
    assert fit.acquisition_time_constant(time, current) == pytest.approx(1e-6, rel=0.01)


def test_growing_current_fails():
    time, _ = acquisition()
    elapsed = time - time[0]
    with pytest.raises(fit.FitError):
        fit.acquisition_time_constant(time, 25e-9 + 1e-9 * np.exp(elapsed / 2e-6))


def test_acquisition_longer_than_the_record_fails():
    time, current = acquisition(tau=8e-6)
    with pytest.raises(fit.FitError, match="three time constants|no time constant"):
        fit.acquisition_time_constant(time, current)


@pytest.mark.parametrize("case", ["nan", "lengths", "few", "backwards", "flat"])
def test_garbled_acquisition_fails(case):
    time, current = acquisition()
    if case == "nan":
        current[100] = np.nan
    elif case == "lengths":
        current = current[:-1]
    elif case == "few":
        time, current = time[:10], current[:10]
    elif case == "backwards":
        time[200], time[201] = time[201], time[200]
    else:
        current = np.full_like(current, 25e-9)
    with pytest.raises(fit.FitError):
        fit.acquisition_time_constant(time, current)


# AMBIENT PHASE, AS THE MODEL BENCH READS IT
def ambient_phase(tau=0.7e-6, ambient=10e-6, residual=-8e-9, start=7e-6, end=17e-6, points=4000, lag=50e-9):
    """Output after a step of ambient at start: a fast rise with the lag, then a first-order acquisition."""
    time = np.concatenate([np.linspace(0, start, 200, endpoint=False),
                           start + (end - start) * np.linspace(0, 1, points) ** 1.5])
    elapsed = np.maximum(time - start, 0)
    rise = 1 - np.exp(-elapsed / lag)
    return time, residual + 2 * ambient * rise * np.exp(-elapsed / tau)


def test_read_transient(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    rows = np.column_stack([time, np.sin(time * 1e7), time, np.cos(time * 1e7)])
    path = tmp_path / "ambient.txt"
    np.savetxt(path, rows)
    found_time, (first, second) = fit.read_transient(path, 2)
    assert np.allclose(found_time, time)
    assert np.allclose(first, np.sin(time * 1e7)) and np.allclose(second, np.cos(time * 1e7))


@pytest.mark.parametrize("case", ["absent", "garbled", "columns", "nan", "short", "backwards", "times"])
def test_bad_transient_fails(tmp_path, case):
    time = np.linspace(0, 1e-6, 50)
    rows = np.column_stack([time, time, time, time])
    if case == "nan":
        rows[10, 1] = np.nan
    elif case == "short":
        rows = rows[:5]
    elif case == "backwards":
        rows[[20, 21], 0] = rows[[21, 20], 0]
        rows[[20, 21], 2] = rows[[21, 20], 2]
    elif case == "times":
        rows[30, 2] *= 1.01
    elif case == "columns":
        rows = rows[:, :3]
    path = tmp_path / "ambient.txt"
    if case != "absent":
        np.savetxt(path, rows)
    if case == "garbled":
        path.write_text(path.read_text().replace("e", "x", 3))
    with pytest.raises(fit.FitError):
        fit.read_transient(path, 2)


def test_window_mean_on_uneven_steps():
    time = np.array([0, 0.1, 0.5, 0.6, 2.0, 3.0])
    ramp = 4 * time + 1
    assert fit.window_mean(time, ramp, 0.3, 2.5) == pytest.approx(4 * 1.4 + 1)
    with pytest.raises(fit.FitError):
        fit.window_mean(time, ramp, 2.5, 3.5)
    with pytest.raises(fit.FitError):
        fit.window_mean(time, ramp, 1.0, 1.0)


@pytest.mark.parametrize("ambient, tolerance", [(10e-6, 200e-9), (0.5e-6, 20e-9)], ids=["two_percent", "floor"])
def test_acquisition_time_follows_the_tolerance(ambient, tolerance):
    tau, lag = 0.7e-6, 50e-9
    time, output = ambient_phase(tau=tau, ambient=ambient, lag=lag)
    # the lag's own term has died out long before the tolerance is reached
    expected = tau * math.log(2 * ambient / tolerance)
    assert fit.acquisition_time(time, output, 7e-6, 17e-6, ambient) == pytest.approx(expected, rel=0.01)


def test_acquisition_time_of_a_loop_that_does_not_settle():
    time, output = ambient_phase()
    output = output + 1e-6 * np.sin(2 * math.pi * time / 2e-6)
    assert fit.acquisition_time(time, output, 7e-6, 17e-6, 10e-6) == pytest.approx(10e-6)


def test_time_constant_of_a_first_order_acquisition():
    time, output = ambient_phase(tau=0.7e-6, lag=30e-9)
    tau, error = fit.fit_acquisition(time, output, 7e-6, 17e-6, 10e-6)
    assert tau == pytest.approx(0.7e-6, rel=0.02)
    assert error < 0.1


@pytest.mark.parametrize("start, final", [(20e-6, -8e-9), (-6e-6, 30e-9)], ids=["falling", "rising"])
def test_time_constant_either_way(start, final):
    time = 7e-6 + 10e-6 * np.linspace(0, 1, 3000) ** 1.5
    output = final + (start - final) * np.exp(-(time - 7e-6) / 1.1e-6)
    tau, error = fit.fit_acquisition(time, output, 7e-6, 17e-6, 10e-6)
    assert tau == pytest.approx(1.1e-6, rel=0.01)
    assert error < 0.01


def test_slewed_start_gives_the_acquisition_time():
    # a fall at half the loop's initial slope down to half the step, then the loop's own 0.6 us
    time, output = ambient_phase(tau=0.6e-6, lag=30e-9)
    elapsed = time - 7e-6
    slewed = np.where((elapsed > 0) & (elapsed < 0.6e-6), 20e-6 - 10e-6 * elapsed / 0.6e-6, output)
    slewed = np.where(elapsed >= 0.6e-6, -8e-9 + 10e-6 * np.exp(-(elapsed - 0.6e-6) / 0.6e-6), slewed)
    tau, error = fit.fit_acquisition(time, slewed, 7e-6, 17e-6, 10e-6)
    assert 0.6e-6 < tau < 0.8e-6
    # a first-order model with this time constant settles close to the slewed one
    acquired = fit.acquisition_time(time, slewed, 7e-6, 17e-6, 10e-6)
    assert tau * math.log(20e-6 / 200e-9) == pytest.approx(acquired, rel=0.1)
    assert error > 0.05


def test_acquisition_fit_with_a_settling_baseline():
    # the dark wake-up still settles, more slowly, when the ambient steps
    time, output = ambient_phase(tau=0.7e-6)
    output = output - 100e-9 * np.exp(-(time - 7e-6) / 1.2e-6)
    tau, _ = fit.fit_acquisition(time, output, 7e-6, 17e-6, 10e-6)
    assert tau == pytest.approx(0.7e-6, rel=0.05)


@pytest.mark.parametrize("case", ["short_phase", "few_points", "small_step", "flat", "ringing"])
def test_acquisition_fit_fails(case):
    time, output = ambient_phase(tau=0.7e-6)
    end = 17e-6
    ambient = 10e-6
    if case == "short_phase":
        time, output = ambient_phase(tau=3e-6)
        end = 12e-6
    elif case == "few_points":
        end = 7.001e-6
    elif case == "small_step":
        ambient = 1e-3
    elif case == "flat":
        output = np.full_like(time, 25e-9)
    else:
        output = output + 1e-6 * np.sin(2 * math.pi * time / 2e-6)
    with pytest.raises(fit.FitError):
        fit.fit_acquisition(time, output, 7e-6, end, ambient)
