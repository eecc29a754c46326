# SIAL-Front

SIAL-Front is a hard macro for a wearable optical heart-rate chip on IHP SG13G2. It is a fully differential
current buffer that holds the two terminals of a 10 pF photodiode at about 0.25 V and hands the photocurrent, with
unity gain, to a next stage whose two inputs sit at 0.6 V. It is built on the double negative-feedback current
buffer: an auxiliary amplifier drives the gate of each common-gate input device, and a shunt-shunt loop through a
folded level shifter drains the signal current into a PMOS common-source device, whose copies feed cross-coupled
output mirrors. No compensation capacitor is used. The macro has a self-biased reference with start-up and a ready
flag, a signed 5-bit trim DAC at the outputs, a power-down pin, and an ambient-light cancellation loop that takes
the ambient photocurrent during an ambient phase and holds it while the LED is on.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
   trim4..trim0  pd  alc_en alc_track                ready
        |        |     |      |   +-----------+  en, clamp, sel  |
        +--------+-----+------+-->| sial_ctrl |------------------+----------------------+
                                  +-----+-----+  alc_on, pre, trk|                      |
                                        |                  +-----+-----+  vbn vbp vcg ref |
                                        |                  | sial_bias |------------------+
                                        |                  +-----------+                  |
   inp o---+-------+---> sial_aux (inp, ref, inn -> gp, gn) <-- ref, vbp -----------------+
           |       |                 | gp, gn                                             |
         10 pF     +---> sial_core: M1, IB1, folded M2, sinks, clamps <-------------------+
   (photo- |       |                 | sp, sn (M3 gates, about 4 pF each)                 |
   diode)  |       +---> sial_mirror: M3 (drains on inp, inn), M4, M5,                    |
           |       |     cross-coupled NMOS mirrors --------+------> outp, outn (0.6 V, 1 pF)
           |       |                 | sp, sn               |                             |
   inn o---+-------+---> sial_alc: held source at inn,      sial_dac (trim) <-- vbp -------+
                         mirrored sink at inp, sense of sp - sn, 5 pF hold <-- vbn, vbp ---+
```

## Results

The figures below come from the two whole-macro configurations of the sign-off run made by `.ci/run` in a
clean clone on 2026-12-25 (signoff 1.6c, commit 35a0634). The datasheet's generated tables list every row
with its least, typical and greatest figure. signoff/sial_front.toml runs the
specification's corners tt, slow_cold and fast_hot with the mismatch rows (30 fixed-seed samples at tt), and
signoff/sial_front_range.toml runs two combinations of the operating range kept as corners of the project's
own, fast_cold_wcs (ff devices, wcs passives, 1.32 V, -20 C) and typical_hot_wcs (tt devices, wcs passives,
1.08 V, 85 C). "Where" is the corner of the worst figure. The specification's rows name no mode, so the supply
power and the power-down current with alc_en high and the input impedance in hold are held to its limits. The
other rows of the ambient loop (ambient phase, hold, common-mode current, ambient-loop margin, PPG cycle,
residual and sampled noise) are the project's own aims.

Every transistor figure comes from the whole macro with sial_core and sial_mirror simulated from their drawn
layout, extracted with capacitance only, and sial_aux, sial_bias, sial_dac, sial_alc and sial_ctrl (kit standard
cells) from their schematics. signoff words each status "on the schematic" while any block is undrawn, so the
rows whose limit says "extracted core" are met on the extracted core, and the rows whose limit says
"schematic" used the same extracted core. The model row compares the Verilog-A model with those transistors,
the logic rows run the RTL around the model, and the flow rows judge the routed control block. The sampled
noise is an estimate from .noise and kT/C.

| Row | Limit or aim | Worst | Where | Status |
|---|---|---|---|---|
| Input impedance at 100 kHz, each input, extracted core | at most 25 ohm | 22.9 ohm | typical_hot_wcs | met |
| Current-gain bandwidth, 10 pF source, extracted core | at least 3 MHz | 8.54 MHz | typical_hot_wcs | met |
| Current-gain peaking, extracted core | at most 1 dB | 0 dB | all | met |
| Enable to output settled within 1 % | at most 2 us | 1.57 us | typical_hot_wcs | met |
| Offset after trim, 27 C and 1.2 V, 30 samples | at most 60 nA | 30.9 nA | tt | met |
| Common-mode input current to differential output at 100 kHz, 30 samples | at least 40 dB | 42.1 dB | tt | met |
| Output for 10 mV of supply ripple at 1 MHz, 30 samples (stretch) | at most 30 nA | 5.46 nA | tt | met |
| Input-referred noise at 100 kHz (stretch) | at most 5 pA/rtHz | 4.84 pA/rtHz | fast_hot | met |
| Supply current in power-down | at most 2 uA | 0.648 uA | fast_hot | met |
| Supply power, active | at most 300 uW | 287.9 uW | tt | met |
| Phase margin of the aux loop | at least 45 deg | 47.9 deg (tt, slow_cold, fast_hot), 42.6 deg | typical_hot_wcs | met at the specification's corners, missed and listed at typical_hot_wcs |
| Phase margin of the shunt loop | at least 45 deg | 51.2 deg | typical_hot_wcs | met |
| Reference start-up after a 10 us supply ramp | at most 5 us | 0.21 us | typical_hot_wcs | met |
| Whole macro, output over input current | 0.95 to 1.05 | 1.0150 | fast_cold_wcs | met |
| Verilog-A model against the transistors on bandwidth | at most 15 % | 0.07 % | typical_hot_wcs | met |
| Ambient phase to 1 % (0.1 uA from wake-up, 10 uA from a hold) | at most 10 us | 8.60 us | typical_hot_wcs | met |
| Output change over a 100 us hold with 10 uA | at most 10 nA | 6.2 nA | fast_hot | met |
| Common-mode current of the held source and sink | at most 1 uA | 0.205 uA | fast_cold_wcs | met |
| Ambient-loop phase margin, broken at the memory gate | at least 60 deg | 70.6 deg | fast_hot | met |
| Input impedance in hold, 10 uA held and 10 uA of LED | at most 25 ohm | 23.2 ohm | typical_hot_wcs | met |
| PPG cycle, pulse charge over photocharge | 0.95 to 1.05 (0.995 to 1.005 at tt) | 1.0155 (1.0014 at tt) | fast_cold_wcs | met |
| Residual in hold after trim, ambient 0.1, 1 and 10 uA, 30 samples | at most 60 nA | 31.7 nA | tt | met |
| Power-down current with alc_en high | at most 2 uA | 0.649 uA | fast_hot | met |
| Supply power with alc_en high, 10 uA held | at most 300 uW | 312.6 uW | tt | missed, listed |
| Sampled noise frozen into a hold, estimate | at most 2.5 nA | 10.8 nA | tt | missed, listed |

The aux-loop margin is met at the specification's corners but misses 45 degrees at typical_hot_wcs, where the
reference runs at about two thirds of its tt current, and is listed under sial_front_range. With alc_en high
and 10 uA of ambient held the macro draws 312.6 uW at tt, above the specification's 300 uW, and the noise
frozen into a hold is estimated at 10.8 nA, above the project's 2.5 nA aim. Both are listed. Every other row is
met at the corners it runs at.

Outside CI, `make crossings` ran all 48 combinations of the operating range on commit ef8554c, before the
ambient loop, and `make bias-window` measured the window of bias that the core takes (doc/crossings.rst).
Neither was run again for this landing. Each open item is on `signoff/pending`, and doc/design_review.rst keeps
the review cases behind them.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V |
| inp, inn | input | photodiode anode and cathode, held at about 0.25 V |
| outp, outn | output | current into the next stage, which holds them at 0.6 V |
| pd | input | power-down, active high, CMOS levels |
| trim4..trim0 | input | signed two's-complement trim code c from -16 to 15 |
| alc_en | input | ambient-light cancellation on, active high; low turns the loop off, but the sink at inp still leaks when hot |
| alc_track | input | high during the ambient phase (the loop acquires), low to hold |

Currents are positive into inp and inn and positive out of outp and outn into the load. A photocurrent I that
enters inp and leaves inn gives I(outp) - I(outn) = 2I. The trim DAC adds (50 c + 25) nA to I(outp) - I(outn)
at the nominal bias, which is the same as adding it to I(inp) - I(inn), and its step follows the die's bias
current. It acts at the outputs so that the ambient loop, which cancels every differential current at the
inputs, leaves the trim alone.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sial_core | cells/sial_core.sp | M1 common-gate inputs, IB1 fold sources, M2 level shifters, degenerated sp and input sinks, clamps, power-down switches; drawn |
| sial_mirror | cells/sial_mirror.sp | M3 shunt devices, M4 and M5 copies, NMOS output mirrors with diode resistors; drawn |
| sial_aux | cells/sial_aux.sp | three-input auxiliary amplifier, composite-cascode split load, resistive CMFB |
| sial_bias | cells/sial_bias.sp | Vgs/R reference with start-up, bias lines with precharge, ready latch |
| sial_dac | cells/sial_dac.sp | steering trim DAC into outp and outn, a ladder of vbp units on vbp, 25 to 400 nA binary weights |
| sial_alc | cells/sial_alc.sp | ambient-light cancellation: held PMOS source at inn with its mirrored sink at inp, Miller-integrator sense of sp - sn, 5 pF hold capacitor, T sampling switch, precharge; drawn, simulated from its schematic |
| sial_ctrl | cells/sial_ctrl.sv, cells/sial_ctrl.sp | control logic; the SPICE netlist is generated from the RTL by scripts/ctrl_netlist.py |
| sial_front | cells/sial_front.sp | top level, wiring only |

Every cell is hand-written SPICE except cells/sial_ctrl.sp, which is generated. Every device on the vbn line
stands on the same rhigh unit at its own current (0.1 V at tt), which divides the input sinks' threshold
mismatch by about four. The trim procedure is
trim/sial_trim.py. It picks the code from one offset measurement at code 0, scaling the 50 nA step by the die's
supply current against nominal, and clips at -16 and 15. A chip that uses the ambient loop is trimmed in hold,
with the nominal supply of that mode (the alc_residual bench does so).

## Layout

sial_core and sial_mirror are drawn by layout/draw.py from the kit's PCells, with the device sizes read from
their schematics; `make layout` writes build/gds/ (never committed). Each matched group is drawn as two rows of
fingers, the second the mirror image of the first, so that every device of the group has its centroid at the
group's centre: M3, M4 and M5 of both sides, the NMOS output mirrors and their resistors, M1, IB1, M2, the sp
and input sinks and their resistors. Fingers keep the schematic's width, the rows end in dummies, substrate and
well ties sit every 25 um along each row, a substrate ring closes each block, and the two sides' nets are kept
apart in every routing channel.

sial_alc is drawn by layout/draw_alc.py with the row helpers of draw.py. The memory fingers stand on both
sides of their replica finger in one row (dummy, two fingers, tie, two fingers, replica, and the same
mirrored), their Rm units in the same order in the resistor row, and the mirrored sink's eight units around
its diode the same way. The sense pair is a common centroid over two rows, the loads are symmetric about a
tie, and the series stacks of vbn units share one row with a tie every eight units. The 5 pF hold capacitor
sits beside the resistor row, at least one row away from the switches. The other blocks are simulated from
their schematics.

The whole macro's benches still simulate sial_alc from its schematic, because the ambient benches read the
memory device's and the sinks' currents by instance name, which the extracted netlist does not keep. The
schematic carries the extraction's wiring capacitance of hold (158 fF), trip (99 fF) and tail (58 fF) as
estimates, and LVS compares the layout with a copy of the schematic without them, which `make layout` writes
to build/lvs.

| Block | Size | DRC | LVS |
|---|---|---|---|
| sial_core | 108.0 x 400.5 um | clean | match |
| sial_mirror | 123.7 x 119.7 um | clean | match |
| sial_alc | 178.9 x 270.3 um | clean | match |

The drawn blocks have their own configurations (signoff/sial_core.toml with the input-node level inside the
macro, signoff/sial_mirror.toml with the mirror ratio at 0.6 V, signoff/sial_alc.toml with the memory current
over eight replica currents, benches/alc_cell.sp), where DRC, LVS and extraction (capacitance only) are judged, and every bench of signoff/sial_front.toml simulates their extraction. rules/own_rules.py
measures LU.b and the wide-line spacing rules of the specification on the GDS (`make rules`).

![sial_mirror](doc/sial_mirror_layout.png)

## Model

model/sial_front.va is a Verilog-A model of the macro for OpenVAF, in continuous time only. It has the input
impedance of each input in differential and common mode, the differential current gain with its poles and
zeros, the common-mode path, the offset against the trim code with a step that follows the bias, the supply
current, power-down and wake-up, and the ready and clamp pins. Its defaults come from an earlier fit at tt. The
model bench sets every fitted parameter from the transistors at each corner and keeps the defaults of the
clamp, port and ready resistances, the output conductance, the bias fall time, the logic width and the
precharge time, which are not fitted. The ambient loop is a held current state: it settles first-order on the
differential input current while trk is high (alc_tau_s), keeps its value with a droop slope in hold, and
leaves alc_residual_a at the output. The hold is a smooth conductance driven by trk, because OpenVAF takes
continuous time only.

The model bench (model/model_bench.py, a command bench of signoff/sial_front.toml) takes the parameters at each
corner from transistor runs of the whole macro with a stiff current drive and no photodiode, then simulates
the model with the 10 pF photodiode and compares its -3 dB bandwidth with a transistor run that has the
photodiode (`bw_err_pct`). It prints every parameter it took, and the model's Zin, offset, trim step, wake-up
time and power-down current beside the transistors'. model/fit.py does the fitting and has its own tests.

For the ambient loop the bench runs one short transient of the transistors and of the model through the same
stimulus (wake-up, tracking in the dark, a 10 uA step of ambient while tracking, a hold). alc_tau_s is a
first-order fit to the step, alc_residual_a the output in hold, and alc_supply_current_a the supply in hold
less the loop-off supply and the held current. The droop is too slow to read in that run, so
alc_droop_a_per_s comes from a table of the alc_hold bench's signed droop at each corner, which must be taken
again when sial_alc changes. The bench prints both acquisition times and their difference
(`alc_acquire_err_pct`).

## Control logic

cells/sial_ctrl.sv is combinational except for one latch. alc_on is not pd and alc_en. The precharge phase pre
runs from alc_on rising until the first ambient phase after ready, which a kit latch (sg13g2_dlhrq_1) records,
and the track phase trk is alc_on, ready and alc_track. Each phase rises only after its request has passed a
line of three kit delay cells and falls with the request, so pre and trk never overlap and keep about 1 ns
apart at tt (1.23 and 2.61 ns at gate level in the logic bench). flow/dont_touch.tcl keeps the flow from
removing the delay cells and the latch. The logic bench (benches/logic.py) runs the RTL in ngspice through
d_cosim with Icarus around the model. It checks all 32 trim codes against the model's step and sign, the
forced levels in power-down for several trim patterns, and that the clamps release only after ready, also
with ready late and never rising. For the ambient loop it checks the six phase outputs against the intended
logic, the gaps at both transitions at gate level, the precharge during wake-up and every phase's level in
power-down. It also runs the Icarus reset test (benches/ctrl_reset_tb.sv), which holds
pd high with every other input unknown or floating and counts unknown outputs. flow/run_flow.py takes the
block through the kit's stock OpenROAD flow against a 20 ns virtual clock, times the routed block at the slow
and fast corners with a 5 % derate, and counts the violations after detailed routing.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy, and each must make its row fail.

| Patch | Slip | Caught by |
|---|---|---|
| swapped_outputs.patch | the mirror block's outputs wired to the opposite pins | function_typical (sial_front) |
| no_startup.patch | the reference's kick follower left out | startup (sial_front), at slow_cold, where the reference never starts without it |
| dac_msb_short.patch | the trim DAC's MSB leg tapped from the bit-3 node of its ladder | offset (sial_front) |
| msb_uninverted.patch | the MSB of the trim code left uninverted in sial_ctrl | logic_bench (sial_front) |
| alc_sink_half.patch | the mirrored sink at inp drawn with four of its eight units | alc_common_mode (sial_front) |
| dummies_on_signal_nets.patch | the drawn end dummies keep the signal nets of the device beside them | LVS (sial_mirror) |
| sparse_ties.patch | substrate and well ties every 250 um along a row | LU.b of rules/own_rules.py (sial_mirror) |

The short MSB also moves the model's parameters. In the model bench at tt on a patched copy of the ladder
DAC, the transistors' trim step read -179.13 nA and the offset at code 0 -208.88 nA, against 52.32 nA and
27.67 nA on the clean macro in the CI run of commit d363518, and the model followed them.

## Running

On a fresh machine with the tools below, from the project folder:

```
make func     # the main job: the whole macro's func bench at tt (signoff sim signoff/sial_front.toml func --corner tt)
make test     # the tests of the trim procedure, the model fit, the logic and flow readers, the own rules, and the check that sial_ctrl.sp matches its RTL
```

`make signoff` runs `signoff run` on signoff/sial_front.toml, every bench at the three corners of the
specification with the mismatch samples, and on signoff/sial_front_range.toml, the same benches at the two
combinations of the operating range kept as corners of the project's own. The second configuration carries
the project's copies of the specification's rows that hold at every corner, with the same limits, and not the
locked file, so the locked corners and mismatch rows do not run twice. The ambient loop's benches (alc_acquire,
alc_hold, alc_ac, alc_noise, ppg_cycle and the alc_residual command bench) run in both; their rows are in
signoff/sial_front.alc.toml and, where a row holds at one corner only, in signoff/sial_front.toml. The
transients among them give each pin edge in 1 ns segments, because a time step across the pin driver's
switching stopped ngspice, and run through benches/deck_retry.py, which runs a deck again with another solver
setting after a stop on the time step and prints the setting used.
`make layout` and `make rules` draw sial_core, sial_mirror and sial_alc and measure the own rules. Outside CI, `make crossings` runs the
zin, gain, loops, startup and func benches at the 48 combinations of the operating range (every process,
passives corner and temperature end at 1.08 V, and ff, sf and fs at 1.32 V) into doc/crossings_table.rst,
`make bias-window` runs zin, func and startup with the reference resistor scaled in copies of the netlist
under build/bias_window, `make bias-range` sweeps the reference over every process, passives, temperature
and supply end, and `make trim-process` runs the trim bench with ff/bcs and ss/wcs at 27 C and 1.2 V. `make model` compiles the Verilog-A model, `make logic` runs the logic bench,
`make ctrl-reset` the reset test alone, and `make flow` the OpenROAD flow into build/flow. `make records`
writes the long records into records/results.rst (the trim transfer over all 32 codes and the linearity
on the model, and the noise spectrum from transistor `.noise`), and `make curves` draws the datasheet's
curves into doc/curves/ (`make curves-alc` only the ambient loop's acquisition and hold).

The project needs ngspice 45 with the PSP OSDI models of the kit and d_cosim, the IHP SG13G2 kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys with `read_slang`, Icarus Verilog, OpenVAF, KLayout
with the kit's PCells, Python 3 with numpy, pytest and the klayout module (matplotlib for `make records` and
`make curves`), and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS
from `signoff run` means the macro is signed off; SIGNOFF OPEN means every failing item is on the pending list.

The AC benches and the trim bench take their operating point from a transient power-up (ngspice `optran`), in a
fresh circuit for each case, because a plain `.op` of the macro can land in a state that the powered-up macro never
reaches. signoff notes this under each such bench.

## CI

`.ci/run` installs make, patch, rsync, pytest, numpy and the klayout Python module where they are missing, runs
`make test`, draws the blocks (`make layout`), measures the own rules (`make rules`), then runs `signoff run` on
signoff/sial_mirror.toml, signoff/sial_core.toml, signoff/sial_alc.toml and signoff/sial_front.toml together.
It starts signoff/sial_front_range.toml once sial_front has moved on to its planted faults, which leave most
cores idle while the trim fault reruns its 30 samples two at a time (or when sial_front has ended, if it never
does). It then prints each configuration's log and time, and `signoff/pending`. In a clean clone with an empty
HOME on the 8-core development machine (commit f9127f7, 2026-12-26), sial_mirror, sial_core and sial_alc ended
SIGNOFF PASS in 127, 196 and 163 s, sial_front SIGNOFF OPEN after 6114 s (its rows 3306 s, its faults 2806 s)
with its two open rows listed and all five planted faults caught, and sial_front_range SIGNOFF OPEN after 1103 s
with its one open row listed; the whole run took 6156 s, under CI's 7200 s and far above the 30-minute aim.
The 5 ns power-ups, the mismatch samples of the CMRR, residual and trim benches, and the trim fault's 30 samples
take most of it. The same schedule with the range configuration at nice 10 took 6642 s for sial_front (commit
e2d2829), and was taken back. On 2026-12-25 the whole run of commit 35a0634, with the two whole-macro
configurations started together, took about 50 minutes on the same machine; on 2026-12-26 that schedule took
6845 and 8356 s for sial_front alone (commits 12fae24 and ec8b0a2), and CI's run of commit 449f650 did not end
within its 7200 s (design failures notes, "CI over two hours"). Every simulation runs with ngspice's
`rshunt=1e12`, because the extracted blocks otherwise stopped some power-ups on 'timestep too small' (design
failures notes, "Power-up of the extracted blocks").
