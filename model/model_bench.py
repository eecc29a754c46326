"""Model bench: transistor runs set the Verilog-A model's parameters, then the model with the 10 pF
photodiode is compared with the transistors on bandwidth and on the ambient loop's acquisition time."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import deck_retry  # noqa: E402
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "sial_front.va"
PHOTODIODE_F = 10e-12
LIGHT_A = 10e-6
MARK = "modelbench"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|could not find|undefined parameter|too (few|many) parameters|"
                    r"no such vector|measure .* failed|singular matrix|out of bounds", re.I)

# Every operating point comes from powering up in a fresh circuit, because a plain op of the macro
# can land in a state that the powered-up macro never reaches.
POWER_UP = "optran 1 0 0 {step}n 8u 4u"

# Since the ambient-loop phases joined the control logic, the 10 ns power-up of the macro stops on
# 'timestep too small', so every deck powers up in 5 ns steps, and in 2 ns steps only after such a
# failure.
POWER_UP_STEPS_NS = (5, 2)

# AMBIENT LOOP
# Wake-up into tracking in the dark, then the ambient as a step while tracking, then a hold.
AMBIENT_A = 10e-6
PD_FALL_S = 1e-6
TRACK_S = 3e-6
STEP_S = 7e-6
HOLD_S = 17e-6
END_S = 19e-6
WINDOW_S = 1e-6

# A droop of a few nA per 100 us cannot be read in this short run beside the settling after the hold
# edge, so it is taken from the alc_hold bench (droop_signed_na over its 100 us hold with 10 uA held), run
# with signoff sim on the working tree on top of commit 836db96. These must be taken again whenever
# sial_alc changes.
HOLD_DROOP_A_PER_S = {
    "tt": 5.341e-5,
    "slow_cold": 4.295e-5,
    "fast_hot": -6.165e-5,
    "fast_cold_wcs": 5.029e-5,
    "typical_hot_wcs": -3.36e-6,
}

# the two parameters whose names the interface fixes get their unit when printed
PRINTED = {"trim_step": "trim_step_a", "offset_at_code_zero": "offset_at_code_zero_a"}

CODES = {-1: (1, 1, 1, 1, 1), 0: (0, 0, 0, 0, 0), 1: (0, 0, 0, 0, 1)}

# DECKS
MACRO = """\
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track {top}
"""

MODEL_TOP = """\
.subckt sial_front_macro vdd vss inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track
xctrl vdd vss pd trim4 trim3 trim2 trim1 trim0 ready alc_en alc_track en en_b clamp clamp_b
+ sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 alc_on alc_on_b pre pre_b trk trk_b sial_ctrl
nmodel vdd vss inp inn outp outn en en_b clamp clamp_b sel4 sel3 sel2 sel1 sel0
+ selb4 selb3 selb2 selb1 selb0 ready alc_on alc_on_b pre pre_b trk trk_b sial_front_fitted
.ends sial_front_macro
"""

STIFF_CONTROL = """\
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0 dm=1 cm=0
iph inn inp dc 0 ac {{dm}}
icmp 0 inp dc 0 ac {{cm}}
icmn 0 inn dc 0 ac {{cm}}
.control
set num_threads=1
save v(inp) v(inn) i(vlp) i(vln)
{power_up}
ac dec 40 10k 100meg
wrdata stiff_dm.txt v(inp) v(inn) i(vlp) i(vln)
alterparam dm=0
alterparam cm=1
reset
{power_up}
ac dec 40 10k 100meg
wrdata stiff_cm.txt v(inp) v(inn) i(vlp) i(vln)
.endc
"""

SOURCE_CONTROL = """\
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0 light=0 dm=1 single=0
iph inn inp dc {{light}} pwl(0 {{light}} 1 {{light}}) ac {{dm}}
iacp 0 inp dc 0 ac {{single}}
.control
set num_threads=1
{osdi}
save v(inp) i(vlp) i(vln) i(vsup)

* DIFFERENTIAL GAIN WITH THE PHOTODIODE
{power_up}
ac dec 40 10k 100meg
wrdata {prefix}_gain.txt i(vlp) i(vln)

* INP ALONE AT 100 KHZ
alterparam dm=0
alterparam single=1
reset
{power_up}
ac lin 1 100k 100k
let zin_value = mag(v(inp))
echo "{mark} zin_ohm = $&zin_value"
alterparam dm=1
alterparam single=0
{cases}
.endc
"""

CASE = """
alterparam b4={b4}
alterparam b3={b3}
alterparam b2={b2}
alterparam b1={b1}
alterparam b0={b0}
alterparam light={light}
reset
{power_up}
op
let output_value = i(vlp) - i(vln)
let supply_value = -i(vsup)
let input_value = v(inp)
echo "{mark} {name}_output_a = $&output_value"
echo "{mark} {name}_supply_a = $&supply_value"
echo "{mark} {name}_input_v = $&input_value"
"""

LOGIC = """\
* SIAL-Front model bench, supply current of the logic and the bench's pin drivers
.include {header}
.include {netlist}
.include {root}/benches/lib/pin_driver.sp
.include {root}/benches/lib/pins_static.sp
.include {root}/benches/lib/alc_off.sp
.include {root}/benches/lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=1 ready_high=0
vsup vdd 0 {{vdd}}
vready ready 0 {{ready_high*vdd}}
xctrl vdd 0 pd trim4 trim3 trim2 trim1 trim0 ready alc_en alc_track en en_b clamp clamp_b
+ sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 alc_on alc_on_b pre pre_b trk trk_b sial_ctrl
.control
set num_threads=1
op
let supply_value = -i(vsup)
echo "{mark} logic_pd_a = $&supply_value"
alterparam pd_level=0
alterparam ready_high=1
reset
op
let supply_value = -i(vsup)
echo "{mark} logic_on_a = $&supply_value"
.endc
.end
"""

WAKE_CONTROL = """\
.param b4=0 b3=0 b2=0 b1=0 b0=0

* POWER-DOWN UNTIL 5 US, LIGHT THROUGHOUT
vpd spd 0 pwl(0 {{vdd}} 5u {{vdd}} 5.01u 0)
xdrivepd spd pd vdd 0 pin_driver
iph inn inp pwl(0 0 0.2u 10u)

.control
set num_threads=1
{osdi}
save v(pd) v(vdd) v(vsup) i(vlp) i(vln) i(vsup) v({ready})
tran 5n 35u 0 20n

meas tran idd_pd avg i(vsup) from=3u to=5u
meas tran idd_on avg i(vsup) from=11u to=12u
let pd_share = v(pd) / v(vdd)
meas tran t_pd when pd_share = 0.5 fall=1
let ready_share = v({ready}) / v(vdd)
meas tran t_ready when ready_share = 0.5 rise=1
meas tran final avg i(vlp) from=33u to=35u
meas tran final_n avg i(vln) from=33u to=35u
let iout = i(vlp) - i(vln)
let target = final - final_n
let error = abs(iout - target) / abs(target)
meas tran t_settled when error = 0.01 cross=last
let pd_supply = -idd_pd
let on_supply = -idd_on
let ready_time = t_ready - t_pd
let wake_time = t_settled - t_pd
echo "{mark} supply_pd_a = $&pd_supply"
echo "{mark} supply_on_a = $&on_supply"
echo "{mark} ready_s = $&ready_time"
echo "{mark} wake_s = $&wake_time"
.endc
"""

# The supply, its ramp for the solver retries, the retry mark and the pin edges in 1 ns segments are those
# of benches/alc_acquire.sp.
AMBIENT = """\
* SIAL-Front model bench, ambient loop of the {name}
{includes}{card}.param b4=0 b3=0 b2=0 b1=0 b0=0
.param supply_start=1
vsup vsup 0 pwl(0 {{supply_start*vdd}} 0.5u {{vdd}})
rsup vsup vdd 0.5

* PINS AND LIGHT
vpd spd 0 pwl(0 {{vdd}} {pd_edge})
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {{vdd}}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0 {track_edge} {hold_edge})
xdrivetrack strack alc_track vdd 0 pin_driver
iph inn inp pwl(0 0 {step:.6g} 0 {step_edge:.6g} {ambient:.6g})

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track {top}

.control
set num_threads=1
{osdi}
* SOLVER SETTING
save i(vlp) i(vln) i(vsup)
tran 5n {end:.6g} 0 10n
let iout = i(vlp) - i(vln)
let isupply = -i(vsup)
wrdata ambient.txt iout isupply
let points = length(time)
echo "points = $&points"
.endc
.end
"""


def deck(folder, name, top, body, extra_includes=()):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], *extra_includes]
    includes += [ROOT / "benches" / "lib" / item for item in ("pin_driver.sp", "next_stage.sp")]
    text = f"* SIAL-Front model bench, {name}\n"
    text += "".join(f".include {path}\n" for path in includes)
    text += MACRO.format(top=top) + body + ".end\n"
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def run(folder, path):
    """One ngspice run on one thread; its log must hold no error."""
    log = folder / (path.stem + ".log")
    for line in path.read_text().splitlines():
        if line.startswith("wrdata "):
            (folder / line.split()[1]).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or bad:
        raise fit.FitError(f"ngspice failed on {path.name}: {(bad or ['exit status %d' % result.returncode])[0]}")
    return result.stdout


def run_powering_up(folder, name, body, includes):
    """Build and run a deck whose body takes power_up, with the finer power-up step after a stiff failure."""
    for step in POWER_UP_STEPS_NS:
        power_up = POWER_UP.format(step=step)
        try:
            return run(folder, deck(folder, name, "sial_front", body(power_up), includes))
        except fit.FitError as error:
            if "timestep too small" not in str(error).lower() or step == POWER_UP_STEPS_NS[-1]:
                raise
            print(f"{name}: power-up in {step} ns steps stopped, trying again in finer steps")


def pin_edge(start_s, rising):
    """A 10 ns pin ramp as pwl points 1 ns apart."""
    points = []
    for step in range(11):
        level = step / 10 if rising else 1 - step / 10
        points.append(f"{start_s + step * 1e-9:.9g} {{{level:.1f}*vdd}}")
    return " ".join(points)


def run_ambient(folder, name, top, includes, card="", osdi=""):
    """The ambient transient through the solver retries of the ambient benches; returns time, output,
    supply current and the setting that ran."""
    folder.mkdir(exist_ok=True)
    includes = [ROOT / "benches" / "lib" / item for item in ("pin_driver.sp", "next_stage.sp", "photodiode.sp",
                                                               "pins_static.sp")] + list(includes)
    path = folder / "ambient.sp"
    path.write_text(AMBIENT.format(
        name=name, includes="".join(f".include {item}\n" for item in includes), card=card, top=top, osdi=osdi,
        pd_edge=pin_edge(PD_FALL_S, False), track_edge=pin_edge(TRACK_S, True), hold_edge=pin_edge(HOLD_S, False),
        step=STEP_S, step_edge=STEP_S + 10e-9, ambient=AMBIENT_A, end=END_S))
    wave = folder / "ambient.txt"
    wave.unlink(missing_ok=True)
    try:
        setting, printed = deck_retry.run(path, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except deck_retry.BenchError as error:
        raise fit.FitError(f"ambient run of the {name}: {error}") from error
    time, (output, supply) = fit.read_transient(wave, 2)
    if dict(printed).get("points") != len(time):
        raise fit.FitError(f"ambient run of the {name}: {wave.name} does not hold the run's points")
    return time, output, supply, setting


def ambient_figures(time, output, supply):
    """Acquisition time and time constant of the step, and output and supply in hold."""
    hold_start = END_S - WINDOW_S
    tau, error = fit.fit_acquisition(time, output, STEP_S, HOLD_S, AMBIENT_A, WINDOW_S)
    return {
        "acquire_s": fit.acquisition_time(time, output, STEP_S, HOLD_S, AMBIENT_A, WINDOW_S),
        "tau_s": tau,
        "fit_error": error,
        "held_output_a": fit.window_mean(time, output, hold_start, END_S),
        "held_supply_a": fit.window_mean(time, supply, hold_start, END_S),
    }


def source_cases(power_up):
    cases = []
    for code, bits in CODES.items():
        name = {-1: "code_minus_one", 0: "code_zero", 1: "code_plus_one"}[code]
        cases.append(CASE.format(name=name, light=0, power_up=power_up, mark=MARK,
                                 **dict(zip(("b4", "b3", "b2", "b1", "b0"), bits))))
    cases.append(CASE.format(name="half_lit", light=LIGHT_A / 2, power_up=power_up, mark=MARK,
                             b4=0, b3=0, b2=0, b1=0, b0=0))
    cases.append(CASE.format(name="lit", light=LIGHT_A, power_up=power_up, mark=MARK,
                             b4=0, b3=0, b2=0, b1=0, b0=0))
    return "".join(cases)


def source_figures(folder, prefix, output):
    names = ["zin_ohm"] + [f"{case}_{kind}" for case in ("code_minus_one", "code_zero", "code_plus_one", "half_lit", "lit")
                           for kind in ("output_a", "supply_a", "input_v")]
    figures = fit.read_figures(output, MARK, names)
    frequency, (outp, outn) = fit.read_wrdata(folder / f"{prefix}_gain.txt", 2)
    figures["bw_hz"] = fit.bandwidth(frequency, np.abs(outp - outn) / 2)
    offset, step = fit.trim_figures({-1: figures["code_minus_one_output_a"], 0: figures["code_zero_output_a"],
                                     1: figures["code_plus_one_output_a"]})
    figures["offset_a"], figures["step_a"] = offset, step
    return figures


def model_card(parameters):
    lines = [".model sial_front_fitted sial_front_model"]
    lines += [f"+ {name}={value:.10g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    photodiode = ROOT / "benches" / "lib" / "photodiode.sp"
    static = [ROOT / "benches" / "lib" / "pins_static.sp", ROOT / "benches" / "lib" / "alc_off.sp",
              ROOT / "benches" / "lib" / "pd_static.sp"]
    wake_pins = [ROOT / "benches" / "lib" / "pins_static.sp", ROOT / "benches" / "lib" / "alc_off.sp"]

    # TRANSISTORS, STIFF DRIVE
    run_powering_up(folder, "stiff", lambda power_up: STIFF_CONTROL.format(power_up=power_up),
                    [ROOT / "cells" / "sial_front.sp", *static])
    frequency, (vp, vn, outp, outn) = fit.read_wrdata(folder / "stiff_dm.txt", 4)
    cm_frequency, (cm_vp, cm_vn, cm_outp, cm_outn) = fit.read_wrdata(folder / "stiff_cm.txt", 4)
    impedance_dm = (vp - vn) / 2
    gain = (outp - outn) / 2
    impedance_cm = (cm_vp + cm_vn) / 2
    cm_to_dm = cm_outp - cm_outn
    zdm, zdm_error = fit.fit_sections(frequency, impedance_dm)
    zcm, zcm_error = fit.fit_sections_with_doublet(cm_frequency, impedance_cm)
    gain_sections, gain_error = fit.fit_sections(frequency, gain)
    cm_at_100k, cm_pole = fit.fit_cm_path(cm_frequency, cm_to_dm)

    # TRANSISTORS, PHOTODIODE, TRIM CODES AND LIGHT
    def transistor_body(power_up):
        return SOURCE_CONTROL.format(osdi="", power_up=power_up, prefix="transistor", mark=MARK,
                                     cases=source_cases(power_up))
    output = run_powering_up(folder, "transistor_source", transistor_body,
                             [ROOT / "cells" / "sial_front.sp", photodiode, *static])
    transistor = source_figures(folder, "transistor", output)

    # TRANSISTORS, WAKE-UP
    body = WAKE_CONTROL.format(osdi="", ready="xdut.ready", mark=MARK)
    output = run(folder, deck(folder, "transistor_wake", "sial_front", body,
                              [ROOT / "cells" / "sial_front.sp", photodiode, *wake_pins]))
    wake = fit.read_figures(output, MARK, ["supply_pd_a", "supply_on_a", "ready_s", "wake_s"])

    # TRANSISTORS, AMBIENT LOOP
    time, output, supply, transistor_setting = run_ambient(folder / "ambient_transistor", "transistors",
                                                           "sial_front", [ROOT / "cells" / "sial_front.sp"])
    ambient = ambient_figures(time, output, supply)

    # LOGIC AND PIN DRIVERS
    # They stay outside the model but draw from the same supply in both benches, so their own
    # current is taken off the transistors' supply current.
    path = folder / "logic.sp"
    path.write_text(LOGIC.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                 root=ROOT, mark=MARK))
    logic = fit.read_figures(run(folder, path), MARK, ["logic_pd_a", "logic_on_a"])

    # PARAMETERS
    parameters = {}
    for prefix, sections in (("zin_dm", zdm), ("zin_cm", zcm), ("gain", gain_sections)):
        for key, value in sections.items():
            if key == "dc":
                key = {"zin_dm": "ohm", "zin_cm": "ohm", "gain": "dc"}[prefix]
            parameters[f"{prefix}_{key}"] = value
    parameters["gain_compression_per_a"] = fit.compression(
        transistor["code_zero_output_a"], transistor["half_lit_output_a"], transistor["lit_output_a"], LIGHT_A)
    parameters["cm_to_dm_at_100khz"] = cm_at_100k
    parameters["cm_to_dm_pole_hz"] = cm_pole
    parameters["offset_at_code_zero"] = transistor["offset_a"]
    parameters["trim_step"] = transistor["step_a"]
    parameters["input_level_v"] = transistor["code_zero_input_v"]
    parameters["supply_current_a"] = transistor["code_zero_supply_a"] - logic["logic_on_a"]
    parameters["supply_current_pd_a"] = wake["supply_pd_a"] - logic["logic_pd_a"]
    if parameters["supply_current_pd_a"] < 0:
        raise fit.FitError("the logic draws more than the whole macro in power-down")
    ready_level = 0.9
    parameters["ready_level"] = ready_level
    parameters["bias_rise_s"], parameters["signal_settle_s"] = fit.fit_wake(wake["ready_s"], wake["wake_s"],
                                                                            ready_level)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in HOLD_DROOP_A_PER_S:
        raise fit.FitError(f"no droop from the alc_hold bench for corner '{corner}'")
    parameters["alc_tau_s"] = ambient["tau_s"]
    parameters["alc_residual_a"] = ambient["held_output_a"]
    parameters["alc_droop_a_per_s"] = HOLD_DROOP_A_PER_S[corner]
    # Both supplies hold the logic and the pin drivers, and the model draws the held current itself.
    parameters["alc_supply_current_a"] = ambient["held_supply_a"] - transistor["code_zero_supply_a"] - AMBIENT_A
    if parameters["alc_supply_current_a"] < 0:
        raise fit.FitError("the ambient loop in hold draws less than the held current")

    # MODEL
    osdi = folder / "sial_front.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.exists():
        raise fit.FitError("openvaf did not compile the model")
    card = model_card(parameters)
    body = card + MODEL_TOP + SOURCE_CONTROL.format(osdi=f"pre_osdi {osdi}", power_up="", prefix="model", mark=MARK,
                                                    cases=source_cases(""))
    output = run(folder, deck(folder, "model_source", "sial_front_macro", body, [photodiode, *static]))
    model = source_figures(folder, "model", output)
    body = card + MODEL_TOP + WAKE_CONTROL.format(osdi=f"pre_osdi {osdi}", ready="xdut.ready", mark=MARK)
    output = run(folder, deck(folder, "model_wake", "sial_front_macro", body, [photodiode, *wake_pins]))
    model_wake = fit.read_figures(output, MARK, ["supply_pd_a", "supply_on_a", "ready_s", "wake_s"])
    time, output, supply, model_setting = run_ambient(folder / "ambient_model", "model", "sial_front_macro", [],
                                                      card=card + MODEL_TOP, osdi=f"pre_osdi {osdi}")
    model_ambient = ambient_figures(time, output, supply)

    # FIGURES
    print(f"bw_err_pct = {fit.error_pct(model['bw_hz'], transistor['bw_hz']):.3f}")
    print(f"bw_model_mhz = {model['bw_hz'] / 1e6:.4f}")
    print(f"bw_transistor_mhz = {transistor['bw_hz'] / 1e6:.4f}")
    print(f"zin_model_ohm = {model['zin_ohm']:.4f}")
    print(f"zin_transistor_ohm = {transistor['zin_ohm']:.4f}")
    print(f"trim_step_model_na = {model['step_a'] * 1e9:.4f}")
    print(f"trim_step_transistor_na = {transistor['step_a'] * 1e9:.4f}")
    print(f"offset_model_na = {model['offset_a'] * 1e9:.4f}")
    print(f"offset_transistor_na = {transistor['offset_a'] * 1e9:.4f}")
    print(f"wake_model_us = {model_wake['wake_s'] * 1e6:.4f}")
    print(f"wake_transistor_us = {wake['wake_s'] * 1e6:.4f}")
    print(f"ipd_model_ua = {model_wake['supply_pd_a'] * 1e6:.4f}")
    print(f"ipd_transistor_ua = {wake['supply_pd_a'] * 1e6:.4f}")
    print(f"logic_pd_ua = {logic['logic_pd_a'] * 1e6:.4f}")
    print(f"alc_acquire_err_pct = {fit.error_pct(model_ambient['acquire_s'], ambient['acquire_s']):.3f}")
    print(f"alc_acquire_model_us = {model_ambient['acquire_s'] * 1e6:.4f}")
    print(f"alc_acquire_transistor_us = {ambient['acquire_s'] * 1e6:.4f}")
    print(f"alc_tau_model_us = {model_ambient['tau_s'] * 1e6:.4f}")
    print(f"alc_residual_model_na = {model_ambient['held_output_a'] * 1e9:.4f}")
    print(f"alc_residual_transistor_na = {ambient['held_output_a'] * 1e9:.4f}")
    print(f"alc_supply_model_ua = {model_ambient['held_supply_a'] * 1e6:.4f}")
    print(f"alc_supply_transistor_ua = {ambient['held_supply_a'] * 1e6:.4f}")
    print(f"alc_solver_setting_transistor = {transistor_setting}")
    print(f"alc_solver_setting_model = {model_setting}")
    print(f"fit_error_zin_dm_pct = {100 * zdm_error:.3f}")
    print(f"fit_error_zin_cm_pct = {100 * zcm_error:.3f}")
    print(f"fit_error_gain_pct = {100 * gain_error:.3f}")
    print(f"fit_error_alc_pct = {100 * ambient['fit_error']:.3f}")
    for name, value in parameters.items():
        print(f"{PRINTED.get(name, name)} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except fit.FitError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
