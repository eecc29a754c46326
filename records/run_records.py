import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from run_stamp import simulated_commit  # noqa: E402

HERE = Path(__file__).resolve().parent
CONFIG = "records/records.toml"
RUNS = ROOT / "build" / "records"
CORNERS = ("tt", "slow_cold", "fast_hot")
VDD = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
MODEL_SOURCE = ROOT / "model" / "sial_front.va"
NOISE_POINTS_HZ = (1e3, 1e4, 1e5, 1e6, 1e7)
RUN = {"words": ""}


def simulate(bench, corner, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise RuntimeError(f"{bench} at {corner} failed")


def finish(figure, axes, name, which="major"):
    axes.grid(True, which=which, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, RUN["words"], fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(HERE / name, dpi=100)
    plt.close(figure)


def load(path, columns):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds no usable record")
    return data


# NOISE SPECTRUM FROM TRANSISTOR .NOISE
def noise_record(simulations):
    spectra = {}
    for corner in CORNERS:
        out = RUNS / f"noise_{corner}"
        if simulations:
            simulate("noise_spectrum", corner, out)
        spectra[corner] = load(out / "spec" / "noise_spectrum" / corner / "noise_spectrum.txt", 2)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, data in spectra.items():
        axes.loglog(data[:, 0], data[:, 1], label=corner)
    axes.axhline(5, color="0.6", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    axes.set_title("Input-referred photocurrent noise, .noise, extracted core")
    finish(figure, axes, "noise.png", which="both")

    rows = []
    for corner, data in spectra.items():
        values = [np.interp(np.log10(point), np.log10(data[:, 0]), data[:, 1]) for point in NOISE_POINTS_HZ]
        rows.append([corner] + [f"{value:.3g}" for value in values])
    header = ["Corner"] + [f"{point:.0e} Hz".replace("e+0", "e") for point in NOISE_POINTS_HZ]
    return table(header, rows)


# MODEL PARAMETERS FROM THE MODEL BENCH
def model_parameters(corner, simulations):
    out = RUNS / f"model_{corner}"
    if simulations:
        command = ["signoff", "sim", "signoff/sial_front.toml", "model", "--corner", corner, "-j", "1", "--out", str(out)]
        print(" ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            raise RuntimeError(f"model bench at {corner} failed")
    names = set(re.findall(r"parameter\s+real\s+(\w+)", MODEL_SOURCE.read_text()))
    renamed = {"trim_step_a": "trim_step", "offset_at_code_zero_a": "offset_at_code_zero"}
    parameters = {}
    for line in (out / "spec" / "model" / corner / "command.log").read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and renamed.get(match[1], match[1]) in names:
            parameters[renamed.get(match[1], match[1])] = float(match[2])
    if "trim_step" not in parameters or "gain_dc" not in parameters:
        raise RuntimeError(f"the model bench at {corner} printed no parameters")
    return parameters


def compile_model():
    osdi = RUNS / "sial_front.osdi"
    RUNS.mkdir(parents=True, exist_ok=True)
    if subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True).returncode != 0:
        raise RuntimeError("openvaf did not compile the model")
    return osdi


def model_run(name, osdi, parameters, vdd, pins, control):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    card = "\n".join([".model sial_front_fitted sial_front_model"] +
                     [f"+ {key}={value:.10g}" for key, value in parameters.items()])
    deck = MODEL_DECK.format(card=card, vdd=vdd, pins=pins, control=control, osdi=osdi,
                             lib=ROOT / "benches" / "lib")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"error|timestep too small|singular", result.stdout + result.stderr, re.I):
        raise RuntimeError(f"ngspice failed on the model run {name}")
    return folder


MODEL_DECK = """* SIAL-Front model record
.include {lib}/next_stage.sp
.include {lib}/photodiode.sp
{card}
.param light=0
vdd vdd 0 {vdd}
iph inn inp dc {{light}}
ven en 0 {vdd}
venb en_b 0 0
vclamp clamp 0 0
vclampb clamp_b 0 {vdd}
valcon alc_on 0 0
valconb alc_on_b 0 {vdd}
vpre pre 0 0
vpreb pre_b 0 {vdd}
vtrk trk 0 0
vtrkb trk_b 0 {vdd}
{pins}
rready ready 0 1meg
nmodel vdd 0 inp inn outp outn en en_b clamp clamp_b sel4 sel3 sel2 sel1 sel0
+ selb4 selb3 selb2 selb1 selb0 ready alc_on alc_on_b pre pre_b trk trk_b sial_front_fitted
.control
set num_threads=1
pre_osdi {osdi}
{control}
.endc
.end
"""


def select_sources(vdd):
    lines = [f".param s{bit}=0" for bit in range(5)]
    lines += [f"vsel{bit} sel{bit} 0 {{s{bit}*{vdd}}}" for bit in range(5)]
    lines += [f"vselb{bit} selb{bit} 0 {{(1-s{bit})*{vdd}}}" for bit in range(5)]
    return "\n".join(lines)


# TRIM TRANSFER, ALL 32 CODES ON THE MODEL
def trim_record(osdi, parameters_by_corner, transistor_points):
    curves = {}
    for corner, parameters in parameters_by_corner.items():
        control = []
        for code in range(-16, 16):
            selects = code + 16
            control += [f"alterparam s{bit}={(selects >> bit) & 1}" for bit in range(5)]
            control += ["reset", "op", "let offset = (i(vlp) - i(vln)) * 1e9", f'echo "code {code} $&offset"']
        folder = model_run(f"model_trim_{corner}", osdi, parameters, VDD[corner], select_sources(VDD[corner]),
                           "\n".join(control))
        found = re.findall(r"^code (-?\d+) (\S+)$", (folder / "run.log").read_text(), re.M)
        if len(found) != 32:
            raise RuntimeError(f"the trim record at {corner} gave {len(found)} of 32 codes")
        curves[corner] = np.array([[int(code), float(value)] for code, value in found])

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, data in curves.items():
        axes.plot(data[:, 0], data[:, 1], ".-", label=f"model, {corner}")
    if transistor_points:
        codes, values = zip(*sorted(transistor_points.items()))
        axes.plot(codes, values, "kx", label="transistors, tt")
    axes.set_xlabel("trim code c")
    axes.set_ylabel("I(outp) - I(outn) (nA)")
    axes.set_title("Trim transfer, dark, no mismatch")
    finish(figure, axes, "trim.png")

    rows = []
    for corner, data in curves.items():
        step = np.polyfit(data[:, 0], data[:, 1], 1)[0]
        steps = np.diff(data[:, 1])
        rows.append([corner, f"{data[0, 1]:.1f}", f"{data[16, 1]:.2f}", f"{data[-1, 1]:.1f}", f"{step:.2f}",
                     f"{steps.min():.2f} to {steps.max():.2f}"])
    words = table(["Corner", "Code -16 (nA)", "Code 0 (nA)", "Code 15 (nA)", "Fitted step (nA)", "Steps (nA)"], rows)
    if transistor_points:
        model_tt = dict(zip(curves["tt"][:, 0].astype(int), curves["tt"][:, 1]))
        rows = [[str(code), f"{value:.2f}", f"{model_tt[code]:.2f}", f"{model_tt[code] - value:+.2f}"]
                for code, value in sorted(transistor_points.items())]
        words += "\n" + table(["Code", "Transistors, tt (nA)", "Model, tt (nA)", "Model error (nA)"], rows)
    return words


# LINEARITY, 0 TO 10 UA ON THE MODEL
def linearity_record(osdi, parameters_by_corner):
    curves = {}
    for corner, parameters in parameters_by_corner.items():
        control = ["set wr_singlescale", "set wr_vecnames", "dc iph 0 10u 0.1u",
                   "let output_ua = (i(vlp) - i(vln)) * 1e6", "wrdata linearity.txt output_ua"]
        folder = model_run(f"model_linearity_{corner}", osdi, parameters, VDD[corner],
                           select_sources(VDD[corner]).replace(".param s4=0", ".param s4=1"), "\n".join(control))
        curves[corner] = load(folder / "linearity.txt", 2)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    rows = []
    for corner, data in curves.items():
        current = data[:, 0] * 1e6
        output = data[:, 1] - data[0, 1]
        line = output[-1] * current / current[-1]
        error = 100 * (output - line) / output[-1]
        axes.plot(current, error, label=corner)
        rows.append([corner, f"{output[-1] / (2 * current[-1]):.5f}", f"{np.max(np.abs(error)):.4f}"])
    axes.set_xlabel("photocurrent (uA)")
    axes.set_ylabel("deviation from end-point line (% of full scale)")
    axes.set_title("Output against photocurrent, model fitted to the transistors")
    finish(figure, axes, "linearity.png")
    return table(["Corner", "Gain at 10 uA", "Largest deviation (% of full scale)"], rows)


def transistor_trim_points(simulations):
    out = RUNS / "trim_codes_tt"
    if simulations:
        simulate("trim_codes", "tt", out)
    text = (out / "spec" / "trim_codes" / "tt" / "run.log").read_text()
    points = {}
    for sign, number, value in re.findall(r"offset_code_(m|p)(\d+)_na = (\S+)", text):
        points[(-1 if sign == "m" else 1) * int(number)] = float(value)
    if len(points) != 7:
        raise RuntimeError(f"the transistor trim run gave {len(points)} of 7 codes")
    return points


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--from-runs", action="store_true", help="redraw from the runs already in build/records")
    arguments = parser.parse_args()
    simulations = not arguments.from_runs

    run = f"make records on commit {simulated_commit(RUNS, simulations)}"
    RUN["words"] = run
    sections = []
    try:
        sections.append(("Noise spectrum", "Input-referred photocurrent noise (pA/rtHz) from transistor .noise, "
                         "1 kHz to 10 MHz, 10 points a decade, dark.", noise_record(simulations), "noise.png"))
    except RuntimeError as error:
        sections.append(("Noise spectrum", f"Failed: {error}", "", None))

    try:
        osdi = compile_model()
        parameters = {corner: model_parameters(corner, simulations) for corner in CORNERS}
    except RuntimeError as error:
        parameters = None
        for title in ("Trim transfer", "Linearity"):
            sections.append((title, f"Failed: {error}", "", None))
    if parameters:
        try:
            points = transistor_trim_points(simulations)
            sections.append(("Trim transfer", "Differential output offset against all 32 trim codes on the model, "
                             "with the parameters that the model bench took at each corner, dark and without "
                             "mismatch. The transistor points are the whole macro at tt.",
                             trim_record(osdi, parameters, points), "trim.png"))
        except RuntimeError as error:
            sections.append(("Trim transfer", f"Failed: {error}", "", None))
        try:
            sections.append(("Linearity", "Differential output current against a DC photocurrent from 0 to 10 uA "
                             "on the model, at code 0 with the parameters of each corner. The gain is half the "
                             "output at 10 uA over 10 uA, and the deviation is taken from the end-point line. The model's "
                             "compression is one quadratic term fitted to transistor DC points at 0, 5 and 10 uA, so "
                             "this record is as good as that fit.",
                             linearity_record(osdi, parameters), "linearity.png"))
        except RuntimeError as error:
            sections.append(("Linearity", f"Failed: {error}", "", None))

    text = [".. Generated by records/run_records.py (make records); do not edit.", "", "Long records", "============",
            "", f"Run: {run}.", ""]
    for title, words, body, picture in sections:
        text += [title, "-" * len(title), "", words, "", body]
        if picture:
            text += [f".. image:: {picture}", ""]
    (HERE / "results.rst").write_text("\n".join(text))
    print("wrote records/results.rst")
    return 1 if any(words.startswith("Failed") for _, words, _, _ in sections) else 0


if __name__ == "__main__":
    sys.exit(main())
