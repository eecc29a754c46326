"""Fitting of the Verilog-A model's parameters to transistor simulations of SIAL-Front."""

import math
import re

import numpy as np

TWO_PI = 2 * math.pi

# Frequencies are scaled by this before the least-squares fit, so the polynomial columns stay near 1.
FIT_SCALE_HZ = 1e6


class FitError(Exception):
    """A simulation result that is missing, garbled or cannot be fitted."""


# READING NGSPICE OUTPUT

def read_table(path, columns, least, what):
    """The number rows of an ngspice wrdata file, each with the given count of columns, all finite."""
    try:
        text = open(path).read()
    except OSError as error:
        raise FitError(f"no simulation result {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise FitError(f"{path}:{number}: not a number row") from error
        if len(values) != columns:
            raise FitError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < least:
        raise FitError(f"{path}: {len(rows)} rows, too few for {what}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return data


def read_wrdata(path, vectors):
    """Frequency and one complex column per vector from an ngspice wrdata file of an AC run."""
    data = read_table(path, 3 * vectors, 10, "a fit")
    frequency = data[:, 0]
    for vector in range(1, vectors):
        if not np.allclose(data[:, 3 * vector], frequency, rtol=1e-9):
            raise FitError(f"{path}: the frequency columns disagree")
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies do not rise")
    columns = [data[:, 3 * vector + 1] + 1j * data[:, 3 * vector + 2] for vector in range(vectors)]
    return frequency, columns


def read_transient(path, vectors):
    """Time and one real column per vector from an ngspice wrdata file of a transient."""
    data = read_table(path, 2 * vectors, 20, "a transient")
    time = data[:, 0]
    for vector in range(1, vectors):
        if not np.array_equal(data[:, 2 * vector], time):
            raise FitError(f"{path}: the time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise FitError(f"{path}: time does not rise")
    return time, [data[:, 2 * vector + 1] for vector in range(vectors)]


def read_figures(text, prefix, names):
    """Values printed as 'PREFIX name = value'; every name must appear exactly once and be finite."""
    found = {}
    pattern = re.compile(rf"^\s*{re.escape(prefix)}\s+(\w+)\s*=\s*(\S+)\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name in found:
            raise FitError(f"figure {name} printed twice")
        try:
            value = float(word)
        except ValueError as error:
            raise FitError(f"figure {name} is not a number: {word}") from error
        if not math.isfinite(value):
            raise FitError(f"figure {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"figures not printed: {', '.join(missing)}")
    return found


# RATIONAL FIT

def fit_rational(frequency, response, zeros=3, poles=4, iterations=40):
    """Real polynomials N, D (ascending powers of s / (2 pi FIT_SCALE_HZ), D(0) = 1) with N/D near response.

    Sanathanan-Koerner iteration on the relative error."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.shape != response.shape or len(frequency) < zeros + poles + 2:
        raise FitError("too few points for the rational fit")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise FitError("the response has a zero or a value that is not finite")
    s = 1j * frequency / FIT_SCALE_HZ
    weight = 1 / np.abs(response)
    denominator = np.ones_like(response)
    numerator = None
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * (weight / denominator)[:, None]
        target = response * weight / denominator
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        den = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(den[::-1], s)
    return numerator, den


def evaluate_polynomials(numerator, denominator, frequency):
    s = 1j * np.asarray(frequency, float) / FIT_SCALE_HZ
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


# SECTIONS OF THE MODEL

def _pair(roots):
    """Natural frequency (Hz) and signed Q of (1 - s/r1)(1 - s/r2), roots in rad/s."""
    first, second = roots
    product = (first * second).real
    total = (first + second).real
    if product <= 0:
        raise FitError("a root pair has opposite signs and no natural frequency")
    omega = math.sqrt(product)
    if total == 0:
        raise FitError("a root pair on the imaginary axis")
    return omega / TWO_PI, float(-omega / total)


def _pole_pairs(poles):
    """Four poles (rad/s) as two (Hz, Q) pairs, the lower first; real poles pair from the lowest up."""
    pairs, real = _split_roots(poles)
    if any(r >= 0 for r in real) or any(p[0].real >= 0 for p in pairs):
        raise FitError("the fit has a pole in the right half plane")
    real = sorted(real, key=abs)
    while real:
        pairs.append((complex(real[0]), complex(real[1])))
        real = real[2:]
    return sorted((_pair(pair) for pair in pairs), key=lambda item: item[0])


def _zero_and_pair(zeros):
    """Three zeros (rad/s) as one real zero and a pair (Hz, signed Q)."""
    pairs, real = _split_roots(zeros)
    if any(r == 0 for r in real):
        raise FitError("a zero at DC")
    if pairs:
        return real[0], _pair(pairs[0])
    # Two of three real zeros share a sign and make the pair. When all three do, the lowest stays single.
    left = sorted((r for r in real if r < 0), key=abs)
    right = sorted((r for r in real if r > 0), key=abs)
    group, other = (left, right) if len(left) >= 2 else (right, left)
    if not other:
        other, group = group[:1], group[1:]
    return other[0], _pair((complex(group[0]), complex(group[1])))


def _roots(coefficients):
    return np.roots(coefficients[::-1]) * TWO_PI * FIT_SCALE_HZ


def _split_roots(roots):
    """Complex roots as conjugate pairs and real roots, in the units given."""
    roots = np.asarray(roots, complex)
    real = sorted(r.real for r in roots if abs(r.imag) <= 1e-9 * max(abs(r), 1.0))
    upper = [r for r in roots if r.imag > 1e-9 * max(abs(r), 1.0)]
    return [(r, r.conjugate()) for r in upper], real


def to_sections(numerator, denominator):
    """The model's form: dc * (1 + s/wz)(zero pair) / ((low pole pair)(high pole pair)), and with one
    zero and one pole more, the doublet (1 + s/wdz) / (1 + s/wdp) as well.

    Returns a dict with dc, zero_hz (negative for a right-half-plane zero), zero_pair_hz, zero_pair_q,
    pole_hz, pole_q, high_pole_hz, high_pole_q, and doublet_zero_hz, doublet_pole_hz for the doublet."""
    numerator = np.asarray(numerator, float)
    denominator = np.asarray(denominator, float)
    if (len(numerator), len(denominator)) not in ((4, 5), (5, 6)):
        raise FitError("the model's sections need three zeros and four poles, or four and five")
    if numerator[0] == 0 or not np.all(np.isfinite(numerator)) or not np.all(np.isfinite(denominator)):
        raise FitError("the fit has no DC value")
    if numerator[-1] == 0 or denominator[-1] == 0:
        raise FitError("the fit lost its highest power")
    poles = list(_roots(denominator))
    zeros = list(_roots(numerator))
    sections = {"dc": float(numerator[0])}

    # DOUBLET
    if len(poles) == 5:
        _, real_poles = _split_roots(poles)
        _, real_zeros = _split_roots(zeros)
        if not real_zeros:
            raise FitError("no real zero for the doublet")
        pole = min(real_poles, key=abs)
        zero = min(real_zeros, key=lambda r: abs(math.log(abs(r) / abs(pole))))
        if pole >= 0:
            raise FitError("the fit has a pole in the right half plane")
        poles.pop(int(np.argmin([abs(p - pole) for p in poles])))
        zeros.pop(int(np.argmin([abs(z - zero) for z in zeros])))
        sections["doublet_zero_hz"] = float(-zero / TWO_PI)
        sections["doublet_pole_hz"] = float(-pole / TWO_PI)

    low, high = _pole_pairs(poles)
    single, (pair_hz, pair_q) = _zero_and_pair(zeros)
    sections.update({
        "zero_hz": float(-single / TWO_PI),
        "zero_pair_hz": pair_hz,
        "zero_pair_q": pair_q,
        "pole_hz": low[0],
        "pole_q": low[1],
        "high_pole_hz": high[0],
        "high_pole_q": high[1],
    })
    return sections


def evaluate_sections(sections, frequency):
    """The model's transfer at the given frequencies, as sial_front.va computes it."""
    s = TWO_PI * 1j * np.asarray(frequency, float)

    def pair(hz, q):
        omega = TWO_PI * hz
        return 1 + s / (omega * q) + (s / omega) ** 2

    zero = 1 + s / (TWO_PI * sections["zero_hz"])
    if "doublet_pole_hz" in sections:
        zero = zero * (1 + s / (TWO_PI * sections["doublet_zero_hz"])) / (1 + s / (TWO_PI * sections["doublet_pole_hz"]))
    return (sections["dc"] * zero * pair(sections["zero_pair_hz"], sections["zero_pair_q"])
            / (pair(sections["pole_hz"], sections["pole_q"]) * pair(sections["high_pole_hz"], sections["high_pole_q"])))


def fit_sections(frequency, response, doublet=False):
    """Sections of the model fitted to a response, and the largest relative error of the fit."""
    numerator, denominator = fit_rational(frequency, response, *((4, 5) if doublet else (3, 4)))
    sections = to_sections(numerator, denominator)
    error = np.max(np.abs(evaluate_sections(sections, frequency) / response - 1))
    return sections, float(error)


def fit_sections_with_doublet(frequency, response, top_hz=50e6):
    """fit_sections with the doublet, or, where that fit puts a pole in the right half plane, the plain
    form with the doublet's zero on its pole, so that it cancels. Where the plain form does the same over
    the whole sweep, it is fitted up to top_hz, below the near-cancelling pair that causes it."""
    try:
        return fit_sections(frequency, response, doublet=True)
    except FitError as failure:
        if "right half plane" not in str(failure):
            raise
    try:
        sections, error = fit_sections(frequency, response)
    except FitError as failure:
        if "right half plane" not in str(failure):
            raise
        frequency = np.asarray(frequency, float)
        chosen = frequency <= top_hz
        sections, error = fit_sections(frequency[chosen], np.asarray(response)[chosen])
    sections["doublet_zero_hz"] = sections["doublet_pole_hz"] = sections["pole_hz"]
    return sections, error


def fit_cm_path(frequency, response, top_hz=10e6):
    """Signed value at 100 kHz and pole (Hz) of k (s / w100) / (1 + s / wc), the model's common-mode
    path, fitted to the common-mode to differential transfer up to top_hz."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if not np.all(np.isfinite(response)):
        raise FitError("the common-mode transfer has a value that is not finite")
    chosen = frequency <= top_hz
    if np.count_nonzero(chosen) < 5:
        raise FitError("too few points for the common-mode path")
    frequency, response = frequency[chosen], response[chosen]
    scale = np.max(np.abs(response))
    if scale == 0:
        raise FitError("the common-mode transfer is exactly zero")
    weight = 1 / np.maximum(np.abs(response), 1e-3 * scale)
    best = None
    for pole in np.logspace(4, 10, 601):
        shape = 1j * frequency / 1e5 / (1 + 1j * frequency / pole)
        shape_w, response_w = shape * weight, response * weight
        k = float(np.real(np.vdot(shape_w, response_w)) / np.vdot(shape_w, shape_w).real)
        residual = float(np.sum(np.abs(k * shape_w - response_w) ** 2))
        if best is None or residual < best[0]:
            best = (residual, k, pole)
    _, k, pole = best
    # the model states k as the signed magnitude at 100 kHz
    return k / math.sqrt(1 + (1e5 / pole) ** 2), float(pole)


# FIGURES

def bandwidth(frequency, magnitude):
    """-3 dB frequency of a response normalised to its first point, interpolated at the first fall."""
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if len(frequency) < 2 or not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise FitError("no response to read a bandwidth from")
    normalised = magnitude / magnitude[0]
    level = 1 / math.sqrt(2)
    below = np.nonzero(normalised < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the response does not fall through -3 dB")
    k = below[0]
    fraction = (normalised[k - 1] - level) / (normalised[k - 1] - normalised[k])
    return float(frequency[k - 1] + fraction * (frequency[k] - frequency[k - 1]))


def photodiode_response(gain, impedance_dm, frequency, capacitance):
    """Gain with a capacitive source across the inputs: the source's current divides between the
    capacitor and the inputs' differential impedance, 2 Zdm."""
    s = TWO_PI * 1j * np.asarray(frequency, float)
    return gain / (1 + s * capacitance * 2 * impedance_dm)


def error_pct(model, transistor):
    if transistor == 0 or not math.isfinite(model) or not math.isfinite(transistor):
        raise FitError("no transistor figure to compare with")
    return 100 * abs(model - transistor) / abs(transistor)


def trim_figures(offset_by_code):
    """Offset at code 0 and the step per code from offsets at codes -1, 0 and 1 (A)."""
    for code in (-1, 0, 1):
        if code not in offset_by_code:
            raise FitError(f"no offset at code {code}")
    return offset_by_code[0], 0.5 * (offset_by_code[1] - offset_by_code[-1])


def compression(dark_output, half_output, full_output, light):
    """Relative fall of the large-signal gain per ampere, k in output = 2 g I (1 - k |I|), from the
    differential outputs with no light, half the light and the full photocurrent light into inp."""
    if light <= 0:
        raise FitError("no light step to read the compression from")
    half = (half_output - dark_output) / light
    full = (full_output - dark_output) / (2 * light)
    if half <= 0 or full <= 0:
        raise FitError("the output does not follow the light")
    return 2 * (half - full) / (light * (2 * half - full))


def settle_time(bias_rise, ready_level, signal_settle, accuracy=0.01, points=20000):
    """Time from enable until the model's signal state stays within accuracy of 1: the bias state
    rises as 1 - exp(-t / bias_rise), and after it passes ready_level the signal state follows it
    with the lag signal_settle."""
    ready = bias_rise * math.log(1 / (1 - ready_level))
    end = ready + 30 * (bias_rise + signal_settle)
    time = np.linspace(ready, end, points)
    step = time[1] - time[0]
    signal = np.zeros_like(time)
    for k in range(1, points):
        bias = 1 - math.exp(-time[k] / bias_rise)
        # exact step for a lag driven by a target held over the step
        decay = math.exp(-step / signal_settle)
        signal[k] = bias + (signal[k - 1] - bias) * decay
    outside = np.nonzero(np.abs(signal - 1) > accuracy)[0]
    return float(time[outside[-1] + 1]) if len(outside) else float(ready)


def fit_wake(ready_time, wake_time, ready_level):
    """bias_rise_s and signal_settle_s that give the transistors' ready and settling times."""
    if not 0 < ready_time < wake_time:
        raise FitError(f"ready at {ready_time} s and settled at {wake_time} s cannot be fitted")
    bias_rise = ready_time / math.log(1 / (1 - ready_level))
    if settle_time(bias_rise, ready_level, 1e-12 * bias_rise) > wake_time:
        raise FitError("the bias state alone settles later than the transistors")
    low, high = 1e-6 * wake_time, wake_time
    for _ in range(60):
        middle = math.sqrt(low * high)
        if settle_time(bias_rise, ready_level, middle) > wake_time:
            high = middle
        else:
            low = middle
    return bias_rise, math.sqrt(low * high)


# AMBIENT LOOP

def acquisition_time_constant(time, current, grid=301, iterations=60):
    """Time constant (s) of an output current settling as a + b exp(-(t - t0) / tau) from the first
    sample, such as the ambient loop's acquisition. The record must hold several time constants."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape:
        raise FitError("the acquisition needs one current for each time")
    if len(time) < 20:
        raise FitError(f"{len(time)} points, too few for an acquisition")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise FitError("the acquisition has a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise through the acquisition")
    elapsed = time - time[0]
    span = elapsed[-1]

    def solve(tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
        residual = current - basis @ coefficients
        return float(residual @ residual), coefficients

    # coarse logarithmic search, then a golden-section search around the best point
    candidates = span * np.logspace(-3, 0, grid)
    costs = [solve(tau)[0] for tau in candidates]
    best = int(np.argmin(costs))
    if best in (0, grid - 1):
        raise FitError("no time constant inside the record")
    low, high = math.log(candidates[best - 1]), math.log(candidates[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(iterations):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(first))[0] < solve(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp(0.5 * (low + high))
    cost, (_, step) = solve(tau)

    if step == 0 or abs(step) <= 1e-9 * np.max(np.abs(current)):
        raise FitError("the current does not move")
    if tau > span / 3:
        raise FitError(f"the record of {span:.3g} s does not hold three time constants of {tau:.3g} s")
    if math.sqrt(cost / len(time)) > 0.02 * abs(step):
        raise FitError("the current does not settle as a first-order acquisition")
    return tau


def window_mean(time, values, start, end):
    """Time average over start..end by the trapezoid rule, both ends interpolated, for uneven steps."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if not time[0] <= start < end <= time[-1]:
        raise FitError(f"the window {start:.4g} to {end:.4g} s is not inside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (end - start))


def phase_distance(time, current, start, end, ambient, final_span, floor):
    """Times of an ambient phase, the output's distance from its final value (the mean over the phase's last
    final_span) and the acquisition's tolerance, 1 % of the ambient's output (2 ambient) or floor."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    final = window_mean(time, current, end - final_span, end)
    tolerance = max(0.02 * abs(ambient), floor)
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 20:
        raise FitError("too few points in the ambient phase")
    return time[chosen], np.abs(current[chosen] - final), tolerance


def acquisition_time(time, current, start, end, ambient, final_span=1e-6, floor=20e-9):
    """Time from start until the output stays within 1 % of the ambient's output (2 ambient), or floor if
    that is larger, of its final value, the mean over the phase's last final_span. An output that is
    still outside at the end gets the whole phase, so a loop that does not acquire cannot pass."""
    phase_time, distance, tolerance = phase_distance(time, current, start, end, ambient, final_span, floor)
    outside = np.nonzero(distance > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(phase_time) - 1:
        return float(end - start)
    # the tolerance crossing between the last sample outside and the next one
    fraction = (distance[last] - tolerance) / (distance[last] - distance[last + 1])
    return float(phase_time[last] + fraction * (phase_time[last + 1] - phase_time[last]) - start)


def fit_acquisition(time, current, start, end, ambient, final_span=1e-6, floor=20e-9):
    """First-order time constant of an ambient phase from start to end, and the largest relative error of
    that fit. The logarithm of the output's distance from its final value is fitted by a straight line from
    the largest distance down to the acquisition's tolerance, each sample weighted by the time it stands
    for. Every decade of the acquisition then counts alike, so the acquisition time comes out close even
    where the decay starts slewed or rings."""
    phase_time, distance, tolerance = phase_distance(time, current, start, end, ambient, final_span, floor)
    if np.max(distance[phase_time >= end - final_span]) > tolerance:
        raise FitError("the output is not settled at the end of the ambient phase")
    peak = int(np.argmax(distance))
    if distance[peak] < math.e * tolerance:
        raise FitError("the step of the output is too small for a time constant")
    # the settled end makes sure that the output comes inside its tolerance after the peak
    inside = peak + int(np.argmax(distance[peak:] <= tolerance))
    fitted_time = phase_time[peak:inside]
    fitted = np.log(distance[peak:inside])
    if len(fitted_time) < 10:
        raise FitError("too few points in the acquisition for a time constant")
    elapsed = fitted_time - fitted_time[0]
    slope, intercept = np.polyfit(elapsed, fitted, 1, w=np.sqrt(np.gradient(fitted_time)))
    if slope >= 0:
        raise FitError("the output does not settle")
    if -1 / slope > (end - start) / 3:
        raise FitError(f"the phase of {end - start:.3g} s does not hold three time constants of {-1 / slope:.3g} s")
    error = np.max(np.abs(np.exp(fitted - intercept - slope * elapsed) - 1))
    return float(-1 / slope), float(error)
