SIAL-Front datasheet
====================

SIAL-Front is a fully differential current buffer for the photodiode of a wearable optical heart-rate
sensor, built as a hard macro on IHP SG13G2. It holds both terminals of a 10 pF photodiode at about 0.25 V
with an input impedance below 25 ohm and no compensation capacitor, and hands the photocurrent with unity
gain to a next stage whose two inputs sit at 0.6 V. A power-down pin brings it to a defined quiescent state,
and a signed 5-bit trim code cancels its output offset. An ambient-light cancellation loop can take up to
10 uA of ambient photocurrent during an ambient phase and hold it while the LED is on, so that only the LED's
light reaches the outputs.

The buffer is the double negative-feedback current buffer. An auxiliary amplifier drives the gate of each
common-gate input device, and a shunt-shunt loop through a folded level shifter drains the signal current
into a PMOS common-source device (M3), whose copies feed cross-coupled NMOS output mirrors.

Block diagram
-------------

::

     trim4..trim0  pd  alc_en alc_track
          |        |     |      |     +-----------+  en, clamp, sel, selb       ready
          +--------+-----+------+---->| sial_ctrl |---------------------+---------+
                                      +-----+-----+  alc_on, pre, trk   |         |
                                            |                     +-----+-----+   |
                                            |                     | sial_bias |---+--- vbn, vbp, vcg, ref
                                            |                     +-----------+
     inp o----+------+----> sial_aux  (inp, ref, inn -> gp, gn)
              |      |           | gp, gn
            10 pF    +----> sial_core  (M1 inputs, IB1, folded M2, sinks, clamps)
       (photodiode)  |           | sp, sn
              |      +----> sial_mirror (M3 on inp and inn, M4, M5, NMOS mirrors) --+--> outp, outn
              |      |           | sp, sn                                           |
     inn o----+------+----> sial_alc (held source at inn, sink at inp, senses sp - sn)
                                                              sial_dac (trim) ------+

sial_core and sial_mirror are drawn and extracted. sial_alc is drawn, and the macro's benches simulate its
schematic with the wiring capacitance of its extraction. sial_aux, sial_bias and sial_dac are transistor
schematics, and sial_ctrl is RTL mapped onto the kit's standard cells.

.. image:: sial_core_layout.png
   :width: 40%

The drawn core (sial_core, 108.0 x 400.5 um) as written by ``make layout`` and drawn by layout/render.py.

.. image:: sial_alc_layout.png
   :width: 40%

The drawn ambient-light cancellation block (sial_alc, 178.9 x 270.3 um), drawn by layout/draw_alc.py.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground
   * - inp, inn
     - analog input
     - photodiode terminals, held at about 0.25 V
   * - outp, outn
     - analog output
     - output currents into the next stage, which holds both pins at 0.6 V
   * - pd
     - digital input
     - power-down, active high, CMOS levels of vdd
   * - trim4..trim0
     - digital input
     - signed two's-complement trim code c from -16 to 15
   * - alc_en
     - digital input
     - ambient-light cancellation on, active high; low turns the loop off, but the sink at inp still leaks when hot
   * - alc_track
     - digital input
     - high during the ambient phase, low to hold the ambient current

Currents are positive into inp and inn and positive out of outp and outn into the load. A photocurrent I
that enters inp and leaves inn gives I(outp) - I(outn) = 2I.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - Photodiode capacitance across inp and inn
     -
     - 10
     -
     - pF
   * - Photocurrent, DC and signal
     - 0
     -
     - 10
     - uA
   * - Next-stage input level at outp and outn
     -
     - 0.6
     -
     - V
   * - Next-stage input capacitance, each output
     -
     - 1
     -
     - pF

Each row of the electrical characteristics holds at the corners in its Corners column (tt alone for the
mismatch rows), except the aux-loop phase margin, which misses 45 degrees at typical_hot_wcs and is listed as
open. The lit CMRR falls where the bias is low, and at fast_cold_wcs and typical_hot_wcs it is below 40 dB.
Without mismatch and with 10 uA of DC photocurrent it reads 38.1 dB at fast_cold_wcs and 36.9 dB at
typical_hot_wcs (cmrr bench, ``signoff sim`` of signoff/sial_front_range.toml on commit 12fae24, extracted
core and mirror).

Beyond the five sign-off corners, the zin, gain, loops, startup and func benches were run on the extracted
core at all 48 combinations of process (tt, ss, ff, sf, fs), passives (typical, bcs, wcs) and temperature (-20
and 85 C) at 1.08 V, and of ff, sf and fs at 1.32 V (``make crossings`` on commit ef8554c, doc/crossings.rst).
Where the reference current falls below about 0.9 of tt (wcs passives, or ff and fs devices at 85 C), the
aux-loop phase margin falls to 38.3 to 44.1 degrees against 45, and at ff or fs devices with wcs passives at
85 C the input impedance reaches 26.5 to 45.1 ohm against 25. The function, bandwidth, peaking, shunt-margin
and start-up rows hold at every combination where the benches ran through; six combinations left some benches
without a figure on a numerical power-up failure.

Electrical characteristics
--------------------------

The table below is generated from the sign-off run named beneath it. The corners are tt (1.2 V, 27 C),
slow_cold (ss devices, wcs passives, 1.08 V, -20 C), fast_hot (ff devices, bcs passives, 1.32 V, 85 C),
fast_cold_wcs (ff devices, wcs passives, 1.32 V, -20 C) and typical_hot_wcs (tt devices, wcs passives, 1.08 V,
85 C).
Mismatch rows are 30 fixed-seed samples at tt. Every transistor figure comes from the whole macro with
sial_core and sial_mirror simulated from their extracted layout (capacitance only) and the other blocks from
their schematics, including the rows whose limit names the schematic. zin, gain and cmrr are taken dark and
with 10 uA of DC photocurrent, and Min, Typ and Max cover both.

.. BEGIN GENERATED TABLE

.. Generated by doc/datasheet_table.py from sign-off runs' spec/values.csv; do not edit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Corners
     - Source
   * - Input impedance at 100 kHz, each input, extracted core
     - 7.11
     - 7.381 to 10.05
     - 22.88
     - ohm
     - at most 25
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Current-gain -3 dB bandwidth, 10 pF source, extracted core
     - 8.543
     - 11.52 to 11.99
     - 13.06
     - MHz
     - at least 3
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Current-gain peaking, 10 pF source, extracted core
     - -3.474e-06
     - -2.606e-06 to -1.737e-06
     - 0
     - dB
     - at most 1
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Common-mode input current to differential output at 100 kHz, least over mismatch, schematic
     - 42.11
     - 49.93 (median)
     - 83.85
     - dB
     - at least 40
     - tt mismatch
     - transistors, extracted core and mirror
   * - Differential output offset current after trim, 27 C and 1.2 V, largest over mismatch, schematic
     - 1.546
     - 14.81 (median)
     - 30.88
     - nA
     - at most 60
     - tt mismatch
     - transistors, extracted core and mirror
   * - Enable to output settled within 1 %
     - 0.8008
     - 1.187
     - 1.566
     - us
     - at most 2
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Supply current in power-down
     - 0.6482
     - 
     - 0.6482
     - uA
     - at most 2
     - fast_hot
     - transistors, extracted core and mirror
   * - Supply power, active
     - 287.9
     - 287.9
     - 287.9
     - uW
     - at most 300
     - tt
     - transistors, extracted core and mirror
   * - Input-referred current noise at 100 kHz, from .noise (stretch)
     - 3.712
     - 4.516
     - 4.838
     - pA/rtHz
     - at most 5
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Differential output current for 10 mV supply ripple at 1 MHz, largest over mismatch, schematic (stretch)
     - 4.805
     - 5.168 (median)
     - 5.464
     - nA
     - at most 30
     - tt mismatch
     - transistors, extracted core and mirror
   * - Whole macro with its logic, 0 to 10 uA photocurrent at 100 kHz: output over input current
     - 1.001
     - 1.001
     - 1.001
     - 
     - at least 0.98, at most 1.02
     - tt
     - transistors, extracted core and mirror
   * - Whole macro with its logic, 0 to 10 uA photocurrent at 100 kHz: output over input current
     - 0.9948
     - 1.001
     - 1.015
     - 
     - at least 0.95, at most 1.05
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Phase margin of the auxiliary-amplifier loop, 10 pF source
     - 42.59
     - 48.44 to 99.35
     - 107.9
     - deg
     - at least 45
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Phase margin of the shunt loop, 10 pF source
     - 51.22
     - 55.57 to 78.8
     - 80.6
     - deg
     - at least 45
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Reference current within 2 % of final after a 10 us supply ramp
     - 0.1452
     - 0.1606
     - 0.2077
     - us
     - at most 5
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Verilog-A model against the transistors on -3 dB bandwidth
     - 0.009
     - 0.021
     - 0.07
     - %
     - at most 15
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - model against extracted core
   * - Checks failed by the self-checking bench
     - 0
     - 0
     - 0
     - 
     - at most 0
     - none, listed at tt
     - RTL with the model
   * - Unknown outputs in power-down, Icarus
     - 0
     - 0
     - 0
     - 
     - at most 0
     - none, listed at tt
     - RTL, Icarus
   * - Worst setup slack, slow and fast corners
     - 5.171
     - 5.171
     - 5.171
     - ns
     - at least 0
     - none, listed at tt
     - routed netlist
   * - Worst hold slack, slow and fast corners
     - 0.143
     - 0.143
     - 0.143
     - ns
     - at least 0
     - none, listed at tt
     - routed netlist
   * - Routing and DRC violations after detailed routing
     - 0
     - 0
     - 0
     - 
     - at most 0
     - none, listed at tt
     - routed layout

Run: signoff run of signoff/sial_front.toml and signoff/sial_front_range.toml inside .ci/run, in a clean clone of commit 35a0634 on 2026-12-25.

.. END GENERATED TABLE

Power-down and wake-up
----------------------

With pd high, sial_ctrl holds en low and clamp high. The bias lines are switched off, inp and inn are
shorted to vss and to each other, sp and sn are pulled to vdd so that no output current flows, and every
trim select rests at code -16 whatever the trim pins hold. The supply current is then leakage.

When pd falls, the reference starts through its kick path and the bias lines charge. sial_bias raises ready
once a replica of the input sinks conducts, and only then does sial_ctrl release the input clamps, so the
photocurrent cannot charge the photodiode while the sinks are off. ready is latched until pd rises again, so
the precharge of the bias lines runs once per wake-up. A supply detector holds the latch clear while vdd
is below about 0.7 V (0.76 V at tt and 0.69 V at fast_hot on a 10 us ramp). The output settles to 1 % within
the wake-up time in the table.

When the clamps release with light on, the differential output current overshoots before the shunt loops
take the photocurrent. sp and sn start from vdd and fall on their sinks, so the copies M4 and M5 conduct
while the input nodes are still rising. The peak of I(outp) - I(outn) between the pd edge and settling is
1.50 times its final value at tt, 2.02 at slow_cold, 1.08 at fast_hot, 1.79 at fast_cold_wcs and 1.21 at
typical_hot_wcs with 10 uA of light (wake bench, wake_peak_ratio, clean-clone CI run of commit 12fae24). The
spike falls inside the wake-up time, which is measured to 1 % settling, so a receiver should not sample the
outputs before it has passed.

.. image:: curves/wake.png

Trim
----

The DAC steers binary-weighted currents (25 nA to 400 nA at the nominal bias) into outp or outn, so no source
is ever switched off and the step is the same in both directions. At code c it adds (50 c + 25) nA to
I(outp) - I(outn), which is the same as adding it to I(inp) - I(inn), and its step follows the die's bias
current. It acts after the shunt-device gates that the ambient loop senses, so the loop cannot cancel it. Its
775 nA leave the macro as common mode, 387.5 nA into each output, which the next stage takes at 0.6 V. The weights come from a ladder in which every
device is a vbp unit (10u/2u) on vbp, so the step keeps its ratio to the bias lines over process.

The trim procedure (trim/sial_trim.py) needs one measurement: the differential output offset at code 0 and
the supply current, both at 27 C and 1.2 V, dark. It scales the 50 nA step by the supply current against
its nominal value, rounds the code that cancels the offset, and clips it to -16 and 15. A supply current
outside half to twice nominal means a dead or broken bias, and no code is picked. A chip that uses the ambient
loop is trimmed in hold after an ambient phase with the LED off, against the nominal supply of that mode.

The trim transfer below is the model over all 32 codes at each corner, with seven codes of the whole macro on
transistors at tt, from ``make records`` (records/run_records.py, results in records/results.rst).

.. image:: ../records/trim.png

.. code-block:: none

   $ cat tests/cases/trim_good.txt
   offset_na = 312.5
   supply_ua = 231.2
   $ python3 trim/sial_trim.py tests/cases/trim_good.txt
   code = -6
   predicted_na = 21.3

Ambient-light cancellation
--------------------------

In a PPG cycle the host's timing engine holds alc_en high, raises alc_track for an ambient phase with the LED
off, and lowers it to hold while the LED is on. While tracking, a sense stage on sp - sn drives a Miller
integrator whose output is the gate of a PMOS source at inn. A 1:8 replica on the same gate feeds an NMOS
mirror that sinks the same current at inp, so one held gate takes the ambient photocurrent off the shunt
devices M3 until sp and sn return to their dark values. In hold the gate keeps its voltage on a 5 pF cap_cmim,
the ambient stays cancelled, and only the LED's light reaches the outputs. The ambient may be 0 to 10 uA, with
up to 10 uA of LED on top.

- The memory device carries a standing current of about 2.4 uA at tt, balanced by a fixed sink at inn and a
  fixed source at inp, so the loop keeps its gain at the smallest ambient.
- When alc_on rises (pd falling with alc_en high, or alc_en rising while enabled), sial_ctrl precharges the
  hold node to the memory gate's level at the standing current until the first ambient phase after ready. An
  ambient phase before ready has no effect.
- The sampling switch is a T whose middle node sits in hold on a replica of the integrator's input level, so
  the switch next to that node holds millivolts.
- With pd high the block carries no current. With alc_en low its loop is off, but the mirrored sink at inp
  still leaks from inp, little at 27 C and much more when hot, so the dark offset at a fixed trim code moves
  with temperature. A hold lasts only while pd stays low.
- The trim DAC acts at the outputs, after the sensed point, so a chip that uses the loop is trimmed in hold.

The loop, broken at the memory gate, crosses at 163 kHz dark and 279 kHz with 10 uA at tt with 91 and 93
degrees of margin, and at 84 to 353 kHz with at least 70.6 degrees over the five CI corners (alc_ac bench,
CI run of commit 35a0634). The ambient phase settles to 1 % of the ambient's output, or 20 nA, within the
times below, and a 100 us hold with 10 uA held moves the output by the droop below. With 10 uA held the macro
draws 312.6 uW at tt, above the specification's 300 uW limit, and the sampled-noise estimate is 10.8 nA against
the 2.5 nA aim. Both are listed as open.

.. BEGIN GENERATED AMBIENT TABLE

.. Generated by doc/datasheet_table.py from sign-off runs' spec/values.csv; do not edit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Aim
     - Corners
     - Source
   * - Ambient phase to the output within 1 % of the ambient's output or 20 nA, 0.1 uA from wake-up and 10 uA from a hold
     - 1.672
     - 3.035 to 5.532
     - 8.598
     - us
     - at most 10
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Differential output change over a 100 us hold
     - 0.3359
     - 5.341
     - 6.165
     - nA
     - at most 10
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Common-mode current that the held source and sink put into each input
     - 0.05152
     - 0.07406
     - 0.2047
     - uA
     - at most 1
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Phase margin of the ambient loop, broken at the memory gate, dark and with 10 uA
     - 70.61
     - 90.52 to 93.33
     - 106.5
     - deg
     - at least 60
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Input impedance at 100 kHz, each input, in hold with 10 uA of LED, extracted core
     - 6.911
     - 7.224 to 10.11
     - 23.24
     - ohm
     - at most 25
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Current-gain -3 dB bandwidth in hold with 10 uA of LED, 10 pF source, extracted core
     - 8.398
     - 11.29
     - 12.21
     - MHz
     - at least 3
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Current-gain peaking in hold with 10 uA of LED, 10 pF source, extracted core
     - -1.737e-06
     - -1.737e-06
     - 0
     - dB
     - at most 1
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Whole macro in hold, 0 to 10 uA of LED at 100 kHz: output over input current
     - 0.9948
     - 1.001
     - 1.015
     - 
     - at least 0.95, at most 1.05
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - PPG cycle from power-down: LED pulse charge at the output over the photocharge
     - 0.9948
     - 1.001
     - 1.016
     - 
     - at least 0.95, at most 1.05
     - fast_cold_wcs, fast_hot, slow_cold, tt, typical_hot_wcs
     - transistors, extracted core and mirror
   * - Differential output in hold with the LED off, after trim in hold, ambient 0.1, 1 and 10 uA, largest over mismatch
     - 5.738
     - 16.63 (median)
     - 31.66
     - nA
     - at most 60
     - tt mismatch
     - transistors, extracted core and mirror
   * - Supply power with alc_en high, tracking in the dark and holding 10 uA
     - 299.6
     - 299.6 to 312.6
     - 312.6
     - uW
     - at most 300
     - tt
     - transistors, extracted core and mirror
   * - Supply current in power-down with alc_en high
     - 0.6491
     - 
     - 0.6491
     - uA
     - at most 2
     - fast_hot
     - transistors, extracted core and mirror
   * - Noise frozen into a hold, input-referred rms, an estimate from .noise of the tracking loop and kT/C
     - 10.76
     - 10.76
     - 10.76
     - nA
     - at most 2.5
     - tt
     - estimate from .noise and kT/C, extracted core and mirror
   * - PPG cycle from power-down: LED pulse charge at the output over the photocharge
     - 1.001
     - 1.001
     - 1.001
     - 
     - at least 0.995, at most 1.005
     - tt
     - transistors, extracted core and mirror

Run: signoff run of signoff/sial_front.toml and signoff/sial_front_range.toml inside .ci/run, in a clean clone of commit 35a0634 on 2026-12-25.

.. END GENERATED AMBIENT TABLE

The specification's rows name no mode, so the supply power and the power-down current with alc_en high and
the input impedance, bandwidth and peaking in hold are held to its limits. The other rows are the project's own
aims for the ambient loop. Where a row reads above its limit or aim, signoff/pending lists it with the reason.

The acquisition and hold curves under Curves below show the output through the ambient phases and through a
100 us hold at tt, slow_cold and fast_hot.

Behavioural model
-----------------

model/sial_front.va is a Verilog-A model of the macro for OpenVAF, with the same pins as the analog part of
the macro seen from sial_ctrl. Each input is a differential and a common-mode impedance whose rise with
frequency follows the loops. The differential current gain has its poles and zeros, the common-mode input
current reaches the output through a rising path, the offset follows the trim code, and the supply current,
power-down, wake-up, ready and the clamps are included. The model bench of the sign-off run fits the
parameters at each corner from transistor runs with a stiff drive and no photodiode, and then compares the
model with the 10 pF photodiode against the transistors.

The main parameters at tt, from the model bench of the CI run of commit d363518 (extracted core and mirror):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - Meaning
   * - zin_dm_ohm
     - 2.13 ohm
     - differential-mode impedance of each input at low frequency
   * - zin_dm_zero_hz
     - 32.1 kHz
     - where the differential impedance starts to rise
   * - zin_cm_ohm
     - 2.44 ohm
     - common-mode impedance of each input at low frequency
   * - gain_dc
     - 1.0014
     - (I(outp) - I(outn)) over (I(inp) - I(inn))
   * - gain_pole_hz, gain_pole_q
     - 9.43 MHz, 0.50
     - low pole pair of the current gain
   * - gain_zero_hz
     - 24.5 MHz
     - real zero of the current gain
   * - cm_to_dm_at_100khz
     - -8.38e-5
     - differential output over the common-mode current into each input
   * - offset_at_code_zero, trim_step
     - 27.67 nA, 52.32 nA
     - offset at code 0 and step per code, no mismatch
   * - supply_current_a, supply_current_pd_a
     - 238.2 uA, 16.2 nA
     - supply current enabled and in power-down, without the logic
   * - bias_rise_s, signal_settle_s
     - 101 ns, 248 ns
     - wake-up time constants of the bias and of the signal path

In that run the model's bandwidth with the photodiode was 12.476 MHz against 12.477 MHz for the transistors,
its Zin at 100 kHz 8.24 ohm against 8.26 ohm, and its wake-up 1.392 us against 1.395 us. The model is a
small-signal model about the dark operating point, and the photocurrent enters only through one compression
term. Its noise is not modelled.

The ambient loop is a held current that settles first-order while trk is high and drifts at a fixed slope in
hold. The model bench fits it at each corner from a transistor run with a 10 uA step of ambient while
tracking. In the CI run of commit 35a0634 at tt, alc_tau_s is 0.664 us, alc_residual_a -8.25 nA and
alc_supply_current_a 10.5 uA, and alc_droop_a_per_s (53.4 nA/ms) is the alc_hold bench's droop. The model
acquires the step in 3.10 us against 3.26 us for the transistors, and within 1.3 to 11.2 % of them at the
other four corners. One time constant covers a 10 uA step; smaller ambients settle more slowly in the
transistors, and the precharge error at wake-up is not modelled.

Control logic
-------------

sial_ctrl is combinational except for one kit latch and is mapped onto the kit's standard cells. It drives en
and en_b from pd, releases the clamps on (not pd) and ready, and sets the trim selects from the code with the
MSB inverted. For the ambient loop it drives alc_on from alc_en and pd, the precharge phase from alc_on rising
until the first ambient phase after ready (which the latch records), and the track phase from alc_on, ready and
alc_track, each phase delayed by a line of three delay cells on its rising edge so that the two never overlap.
In power-down every output rests at a fixed level whatever the trim pins hold. The block goes
through the kit's stock OpenROAD flow to a routed 140 x 140 um layout, timed against a 20 ns virtual clock
with 30 % input and output delays.

.. image:: sial_ctrl_layout.png
   :width: 30%

The routed control block, drawn by layout/render.py (``make flow-picture``).

Curves
------

Every curve is drawn by doc/curves/draw_curves.py (``make curves``), which runs the benches of
doc/curves/curves.toml through ``signoff sim`` and names its run and commit under each plot.

.. image:: curves/gain.png

.. image:: curves/zin.png

.. image:: curves/cmrr.png

.. image:: curves/alc_acquire.png

Acquisition of the ambient loop (doc/curves/alc_acquire_curve.sp, a copy of the alc_acquire bench): pd falls at
5 us with alc_en high, the first ambient phase takes 0.1 uA from the precharged hold node and the second takes
10 uA from the hold of the first, and the lower plot is the distance from each phase's final value, with a dot
at the acquisition time. Until the first ambient phase the output sits 3 to 8 uA below zero, the error of the
precharged level, which that phase takes out.

.. image:: curves/alc_hold.png

The ambient loop in hold (doc/curves/alc_hold_curve.sp, a copy of the alc_hold bench): 10 uA acquired from 18 us
is held from 34 us for 100 us before the LED adds 0 to 10 uA at 100 kHz. The lower plot shows the output in nA
around the hold, with the step into hold (up to 8 nA, at fast_hot) and the droop between the two 1 us averages
that the droop row compares.
