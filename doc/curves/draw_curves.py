import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
from run_stamp import simulated_commit  # noqa: E402

HERE = Path(__file__).resolve().parent
CONFIG = "doc/curves/curves.toml"
RUNS = ROOT / "build" / "curves"
CORNERS = ("tt", "slow_cold", "fast_hot")

# bench, corner, mismatch samples
SIMULATIONS = [("curve_gain", corner, 0) for corner in CORNERS] + \
              [("curve_wake", corner, 0) for corner in CORNERS] + \
              [("curve_cmrr", "tt", 30)]


def simulate(bench, corner, samples):
    out = RUNS / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "-j", "2", "--out", str(out)]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise RuntimeError(f"{bench} at {corner} failed")


def table(bench, corner, name, sample=None):
    folder = RUNS / f"{bench}_{corner}" / "spec" / bench
    folder = folder / (f"{corner}_sample_{sample}" if sample else corner)
    path = folder / name
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds no usable curve")
    return data


def finish(figure, axes, name, run):
    figure.text(0.01, 0.01, run, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(HERE / name, dpi=100)
    plt.close(figure)
    print(f"wrote doc/curves/{name}")


def frequency_curves(kind, plot, ylabel, title):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        for light, style in (("dark", "-"), ("lit", "--")):
            data = table("curve_gain", corner, f"{kind}_{light}.txt")
            plot(axes, data[:, 0], data[:, 1], style, color=colour,
                 label=f"{corner}, {'dark' if light == 'dark' else '10 uA'}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    return figure, axes


def gain_curves(run):
    def plot(axes, frequency, gain, *style, **keys):
        axes.semilogx(frequency, 20 * np.log10(gain), *style, **keys)
    figure, axes = frequency_curves("gain", plot, "current gain (dB)",
                                    "Differential current gain, 10 pF photodiode, extracted core")
    axes.set_ylim(-20, 3)
    axes.axhline(-3, color="0.6", linewidth=0.6)
    finish(figure, axes, "gain.png", run)


def zin_curves(run):
    def plot(axes, frequency, impedance, *style, **keys):
        axes.loglog(frequency, impedance, *style, **keys)
    figure, axes = frequency_curves("zin", plot, "|Zin| of inp (ohm)",
                                    "Input impedance of one input, extracted core")
    axes.axhline(25, color="0.6", linewidth=0.6)
    finish(figure, axes, "zin.png", run)


def cmrr_curves(run):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    curves = [table("curve_cmrr", "tt", "cmrr_lit.txt", sample) for sample in range(1, 31)]
    for data in curves:
        axes.semilogx(data[:, 0], data[:, 1], color="C0", linewidth=0.5, alpha=0.6)
    worst = np.min(np.array([data[:, 1] for data in curves]), axis=0)
    axes.semilogx(curves[0][:, 0], worst, color="C3", label="least of 30 samples")
    axes.axhline(40, color="0.6", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("CMRR (dB)")
    axes.set_title("CMRR with 10 uA, 30 mismatch samples at tt")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, axes, "cmrr.png", run)


def wake_curves(run):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        data = table("curve_wake", corner, "wake.txt")
        time_us = data[:, 0] * 1e6
        top.plot(time_us, data[:, 1], color=colour, label=corner)
        bottom.plot(time_us, data[:, 3], color=colour, linestyle="--", linewidth=0.8)
        bottom.plot(time_us, data[:, 4], color=colour, linewidth=0.8)
    top.set_ylabel("I(outp) - I(outn) (uA)")
    top.set_title("Wake-up from pd falling at 5 us with 10 uA, extracted core")
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)
    bottom.set_ylabel("pd (dashed), ready (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    bottom.set_xlim(4.5, 8)
    finish(figure, top, "wake.png", run)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot-only", action="store_true", help="draw from the runs already in build/curves")
    arguments = parser.parse_args()
    simulated = simulated_commit(RUNS, not arguments.plot_only)
    if not arguments.plot_only:
        for bench, corner, samples in SIMULATIONS:
            simulate(bench, corner, samples)

    run = f"make curves (signoff sim {CONFIG}) on commit {simulated}"
    gain_curves(run)
    zin_curves(run)
    cmrr_curves(run)
    wake_curves(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
