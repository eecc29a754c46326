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
# The ambient-loop curves keep their runs and their commit stamp in a folder of their own, so that they can be
# run and redrawn alone (--only alc) without touching the runs or the stamp of the other curves.
ALC_RUNS = RUNS / "alc"

# benches, corners, mismatch samples, run folder
SIMULATIONS = {
    "main": [(["curve_gain"], corner, 0, RUNS / f"curve_gain_{corner}") for corner in CORNERS] +
            [(["curve_wake"], corner, 0, RUNS / f"curve_wake_{corner}") for corner in CORNERS] +
            [(["curve_cmrr"], "tt", 30, RUNS / "curve_cmrr_tt")],
    "alc": [(["curve_alc_acquire", "curve_alc_hold"], ",".join(CORNERS), 0, ALC_RUNS / "sim")],
}
STAMPS = {"main": RUNS, "alc": ALC_RUNS}
# what a new run depends on besides its commit: a change here that is not committed is named in the stamp
SOURCES = ["cells", "benches", "signoff", "doc/curves/curves.toml", "doc/curves/gain_curve.sp",
           "doc/curves/wake_curve.sp", "doc/curves/cmrr_curve.sp", "doc/curves/alc_acquire_curve.sp",
           "doc/curves/alc_hold_curve.sp"]


def simulate(benches, corners, samples, out):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corners, "--samples", str(samples), "-j", "2",
               "--out", str(out)]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise RuntimeError(f"{', '.join(benches)} at {corners} failed")


def stamp(group, new_runs):
    """The commit that the group's runs were simulated on, with a note when the simulated files differed from it."""
    folder = STAMPS[group]
    said = simulated_commit(folder, new_runs)
    if new_runs:
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                                 capture_output=True, text=True).stdout.split("\n")
        changed = [line[3:] for line in changed if line.strip()]
        if changed:
            said = f"{said.split()[0]} plus uncommitted changes to {len(changed)} files"
            (folder / "commit.txt").write_text(said)
    return said


def table(bench, corner, name, sample=None, runs=None):
    folder = (runs or RUNS / f"{bench}_{corner}") / "spec" / bench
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


def printed(bench, corner, runs):
    """The figures that a command bench printed into its command.log, by name (the last of each name)."""
    found = {}
    for line in (runs / "spec" / bench / corner / "command.log").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            found[name] = float(value)
    return found


def retries(bench, runs):
    """Words for the corners at which deck_retry.py needed another solver setting, or an empty string."""
    used = [(corner, int(printed(bench, corner, runs)["solver_setting"])) for corner in CORNERS]
    used = [f"{corner} setting {index}" for corner, index in used if index]
    return f"; solver retry: {', '.join(used)}" if used else ""


def shade_phases(axes, phases):
    """Grey bands for the phases with the ambient loop tracking, and a label for each phase at the top."""
    for start, end, label, tracking in phases:
        if tracking:
            axes.axvspan(start, end, color="0.92", zorder=0)
        axes.text((start + end) / 2, 0.97, label, transform=axes.get_xaxis_transform(), ha="center", va="top",
                  fontsize=6.5, color="0.3")


# start, end (us), label, tracking
ACQUIRE_PHASES = [(0, 5, "pd high", False), (5, 8, "wake-up", False), (8, 20, "track, 0.1 uA", True),
                  (20, 25, "hold", False), (25, 37, "track, 10 uA", True), (37, 40, "hold", False)]
# track phase: start, end (us), name of the printed acquisition time, of the final value, tolerance (nA)
ACQUIRE_TRACKS = [(8, 20, "acquire_wake_us", "final_wake_na", 20),
                  (25, 37, "acquire_hold_us", "final_hold_na", 200)]


def alc_acquire_curves(run):
    runs = ALC_RUNS / "sim"
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, height_ratios=(1.2, 1))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        data = table("curve_alc_acquire", corner, "alc_acquire.txt", runs=runs)
        figures = printed("curve_alc_acquire", corner, runs)
        time_us = data[:, 0] * 1e6
        top.plot(time_us, data[:, 1], color=colour, linewidth=0.9,
                 label=f"{corner}: {figures['acquire_wake_us']:.1f} us, {figures['acquire_hold_us']:.1f} us")
        # distance from the phase's final value, in each track phase
        for start, end, acquired, final, tolerance in ACQUIRE_TRACKS:
            inside = (time_us >= start) & (time_us <= end)
            distance = np.abs(data[inside, 1] * 1e3 - figures[final])
            bottom.semilogy(time_us[inside], np.maximum(distance, 0.1), color=colour, linewidth=0.8)
            bottom.plot([start + figures[acquired]], [tolerance], "o", color=colour, markersize=3.5)
    for (start, end, acquired, final, tolerance), words in zip(ACQUIRE_TRACKS, ("20 nA", "1 %, 200 nA")):
        bottom.hlines(tolerance, start, end, color="0.4", linewidth=0.8, linestyle=":")
        bottom.text(end - 0.2, tolerance * 1.3, words, ha="right", va="bottom", fontsize=6.5, color="0.3")
    bottom.text(20.3, 0.3, "dots: acquisition\ntime", fontsize=6.5, color="0.3")
    top.annotate("ambient 0.1 to 10 uA", xy=(22, 12), xytext=(10.5, 12), fontsize=6.5, color="0.3",
                 va="center", arrowprops=dict(arrowstyle="->", color="0.4", linewidth=0.6))
    top.set_ylabel("I(outp) - I(outn) (uA)")
    top.set_ylim(-36, 30)
    top.set_title("Ambient loop: acquisition from wake-up (0.1 uA) and from a hold (10 uA)", fontsize=10)
    top.legend(fontsize=6.5, loc="lower right", title="acquisition, from wake-up and from hold", title_fontsize=6.5)
    top.grid(True, linewidth=0.3)
    shade_phases(top, ACQUIRE_PHASES)
    bottom.set_ylabel("|output - final| (nA)")
    bottom.set_ylim(0.1, 3e4)
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, 40)
    bottom.grid(True, which="major", linewidth=0.3)
    for start, end, label, tracking in ACQUIRE_PHASES:
        if tracking:
            bottom.axvspan(start, end, color="0.92", zorder=0)
    finish(figure, top, "alc_acquire.png", run + retries("curve_alc_acquire", runs))


def alc_hold_curves(run):
    runs = ALC_RUNS / "sim"
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, height_ratios=(1, 1.2))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        data = table("curve_alc_hold", corner, "alc_hold.txt", runs=runs)
        figures = printed("curve_alc_hold", corner, runs)
        time_us = data[:, 0] * 1e6
        top.plot(time_us, data[:, 1], color=colour, linewidth=0.8, label=corner)
        # the end of tracking, the step into hold at 34 us, and the hold until the LED starts
        held = (time_us >= 28) & (time_us <= 138.5)
        bottom.plot(time_us[held], data[held, 1] * 1e3, color=colour, linewidth=0.9)
        for start, value in ((35, figures["held_output_na"]), (135, figures["held_end_na"])):
            bottom.hlines(value, start, start + 1, color="k", linewidth=3)
        bottom.text(141, figures["held_end_na"], f"droop {figures['droop_na']:.1f} nA", color=colour,
                    fontsize=7, va="center")
    top.set_ylabel("I(outp) - I(outn) (uA)")
    top.set_ylim(-36, 30)
    top.set_title("Ambient loop in hold: 10 uA held for 100 us, then 0 to 10 uA of LED", fontsize=10)
    top.legend(fontsize=6.5, loc="lower center", ncol=3)
    top.grid(True, linewidth=0.3)
    shade_phases(top, [(0, 5, "", False), (8, 34, "track", True),
                       (34, 139, "hold, 10 uA held", False), (139, 179, "hold, LED 0 to 10 uA", False)])
    top.annotate("ambient 0 to 10 uA", xy=(18.5, 12), xytext=(40, 12), fontsize=6.5, color="0.3",
                 va="center", arrowprops=dict(arrowstyle="->", color="0.4", linewidth=0.6))
    bottom.set_ylabel("output near and in hold (nA)")
    bottom.text(1, 0.5, "black marks:\n1 us averages\nthat the droop\ncompares", fontsize=6.5, color="0.3",
                va="center", transform=bottom.get_xaxis_transform())
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, 179)
    bottom.grid(True, linewidth=0.3)
    bottom.axvspan(8, 34, color="0.92", zorder=0)
    finish(figure, top, "alc_hold.png", run + retries("curve_alc_hold", runs))

DRAWINGS = {"main": [gain_curves, zin_curves, cmrr_curves, wake_curves],
            "alc": [alc_acquire_curves, alc_hold_curves]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot-only", action="store_true", help="draw from the runs already in build/curves")
    parser.add_argument("--only", choices=sorted(SIMULATIONS), action="append",
                        help="only this group of curves: main (gain, zin, cmrr, wake) or alc (ambient loop)")
    arguments = parser.parse_args()
    groups = arguments.only or list(SIMULATIONS)
    for group in groups:
        simulated = stamp(group, not arguments.plot_only)
        if not arguments.plot_only:
            for benches, corners, samples, out in SIMULATIONS[group]:
                simulate(benches, corners, samples, out)
        how = f"draw_curves.py --only {group}" if arguments.only else "make curves"
        # the commit's hash and any note of uncommitted files, without its subject, so the stamp fits
        commit, _, rest = simulated.partition(" ")
        note = rest[rest.index("plus"):] if rest.startswith("plus") else ""
        run = f"{how} (signoff sim {CONFIG}) on commit {commit} {note}".rstrip()
        for draw in DRAWINGS[group]:
            draw(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
