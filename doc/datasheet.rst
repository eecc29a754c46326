SIAL-Front datasheet
====================

SIAL-Front is a fully differential current buffer for the photodiode of a wearable optical heart-rate
sensor, built as a hard macro on IHP SG13G2. It holds both terminals of a 10 pF photodiode at about 0.25 V
with an input impedance below 25 ohm and no compensation capacitor, and hands the photocurrent with unity
gain to a next stage whose two inputs sit at 0.6 V. A power-down pin brings it to a defined quiescent state,
and a signed 5-bit trim code cancels its output offset.

The buffer is the double negative-feedback current buffer. An auxiliary amplifier drives the gate of each
common-gate input device, and a shunt-shunt loop through a folded level shifter drains the signal current
into a PMOS common-source device (M3), whose copies feed cross-coupled NMOS output mirrors.

Block diagram
-------------

::

     trim4..trim0   pd
          |         |     +-----------+   en, en_b, clamp, clamp_b    ready
          +---------+---->| sial_ctrl |-----------------------+----------+
                          +-----+-----+   sel, selb            |          |
                                |                        +-----+-----+    |
                                |                        | sial_bias |----+--- vbn, vbp, vcg, ref
                                v                        +-----------+
     inp o----+------+----> sial_dac  (trim current into inp or inn)
              |      |
            10 pF    +----> sial_aux  (inp, ref, inn -> gp, gn)
       (photodiode)  |           | gp, gn
              |      +----> sial_core  (M1 inputs, IB1, folded M2, sinks, clamps)
              |      |           | sp, sn
     inn o----+------+----> sial_mirror (M3 on inp and inn, M4, M5, NMOS mirrors) ----> outp, outn

sial_core and sial_mirror are drawn and extracted. sial_aux, sial_bias and sial_dac are transistor
schematics, and sial_ctrl is RTL mapped onto the kit's standard cells.

.. image:: sial_core_layout.png
   :width: 40%

The drawn core (sial_core, 103.0 x 397.3 um) as written by ``make layout`` and drawn by layout/render.py.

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

Electrical characteristics
--------------------------

The table below is generated from the sign-off run named beneath it. The corners are tt (1.2 V, 27 C),
slow_cold (ss devices, wcs passives, 1.08 V, -20 C) and fast_hot (ff devices, bcs passives, 1.32 V, 85 C).
Mismatch rows are 30 fixed-seed samples at tt. Every transistor figure comes from the whole macro with
sial_core and sial_mirror simulated from their extracted layout (capacitance only) and the other blocks from
their schematics, including the rows whose limit names the schematic. zin, gain and cmrr are taken dark and
with 10 uA of DC photocurrent, and Min, Typ and Max cover both.

.. BEGIN GENERATED TABLE

.. END GENERATED TABLE

Power-down and wake-up
----------------------

With pd high, sial_ctrl holds en low and clamp high. The bias lines are switched off, inp and inn are
shorted to vss and to each other, sp and sn are pulled to vdd so that no output current flows, and every
trim select rests at code -16 whatever the trim pins hold. The supply current is then leakage.

When pd falls, the reference starts through its kick path and the bias lines charge. sial_bias raises ready
once a replica of the input sinks conducts, and only then does sial_ctrl release the input clamps, so the
photocurrent cannot charge the photodiode while the sinks are off. The output settles to 1 % within the
wake-up time in the table.

.. image:: curves/wake.png

Trim
----

The DAC steers binary-weighted currents (25 nA to 400 nA at the nominal bias) into inp or inn, so no source
is ever switched off and the step is the same in both directions. At code c it adds (50 c + 25) nA to
I(inp) - I(inn), and its step follows the die's bias current.

The trim procedure (trim/sial_trim.py) needs one measurement: the differential output offset at code 0 and
the supply current, both at 27 C and 1.2 V, dark. It scales the 50 nA step by the supply current against
its nominal value, rounds the code that cancels the offset, and clips it to -16 and 15. A supply current
outside half to twice nominal means a dead or broken bias, and no code is picked.

The trim transfer below is the model over all 32 codes at each corner, with seven codes of the whole macro on
transistors at tt, from ``make records`` (records/run_records.py, results in records/results.rst).

.. image:: ../records/trim.png

.. code-block:: none

   $ cat tests/cases/trim_good.txt
   offset_na = 312.5
   supply_ua = 221.5
   $ python3 trim/sial_trim.py tests/cases/trim_good.txt
   code = -6
   predicted_na = 16.8

Behavioural model
-----------------

model/sial_front.va is a Verilog-A model of the macro for OpenVAF, with the same pins as the analog part of
the macro seen from sial_ctrl. Each input is a differential and a common-mode impedance whose rise with
frequency follows the loops. The differential current gain has its poles and zeros, the common-mode input
current reaches the output through a rising path, the offset follows the trim code, and the supply current,
power-down, wake-up, ready and the clamps are included. The model bench of the sign-off run fits the
parameters at each corner from transistor runs with a stiff drive and no photodiode, and then compares the
model with the 10 pF photodiode against the transistors.

The main parameters at tt, from ``signoff sim signoff/sial_front.toml model --corner tt`` run by
``make records`` on commit 43030db (extracted core and mirror):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - Meaning
   * - zin_dm_ohm
     - 3.84 ohm
     - differential-mode impedance of each input at low frequency
   * - zin_dm_zero_hz
     - 42.1 kHz
     - where the differential impedance starts to rise
   * - zin_cm_ohm
     - 4.23 ohm
     - common-mode impedance of each input at low frequency
   * - gain_dc
     - 0.99918
     - (I(outp) - I(outn)) over (I(inp) - I(inn))
   * - gain_pole_hz, gain_pole_q
     - 8.90 MHz, 0.50
     - low pole pair of the current gain
   * - gain_zero_hz
     - 24.1 MHz
     - real zero of the current gain
   * - cm_to_dm_at_100khz
     - -9.83e-5
     - differential output over the common-mode current into each input
   * - offset_at_code_zero, trim_step
     - 24.99 nA, 50.09 nA
     - offset at code 0 and step per code, no mismatch
   * - supply_current_a, supply_current_pd_a
     - 223.1 uA, 15.1 nA
     - supply current enabled and in power-down, without the logic
   * - bias_rise_s, signal_settle_s
     - 77.8 ns, 183 ns
     - wake-up time constants of the bias and of the signal path

In that run the model's bandwidth with the photodiode was 11.010 MHz against 11.012 MHz for the transistors,
its Zin at 100 kHz 11.60 ohm against 11.63 ohm, and its wake-up 1.033 us against 1.036 us. The model is a
small-signal model about the dark operating point, and the photocurrent enters only through one compression
term. Its noise is not modelled.

Control logic
-------------

sial_ctrl is combinational and is mapped onto the kit's standard cells (15 cells). It drives en and en_b
from pd, releases the clamps on (not pd) and ready, and sets the trim selects from the code with the MSB
inverted. In power-down every output rests at a fixed level whatever the trim pins hold. The block goes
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
