Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan.
They worked cases by hand and with a half-circuit pole model, and reported faults with a failing case. The plan
was then changed, and no limit of the specification was eased. The tables below keep each finding, its fix and
the bench that now covers it. Where that bench is still to come, the row says so.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a source-follower level shifter, the shunt loop's dominant pole sits on the drain of M1 with only
       parasitic capacitance. The loop crosses at tens of MHz while the 10 pF photodiode puts a pole near 3 MHz in
       its path, so the closed loop has right-half-plane poles near 10 MHz. The AC magnitude still looks clean.
     - serious
     - Folded PMOS common-gate level shifter (M2). The fold node X is low impedance, and the dominant pole moves
       to sp, which carries the M3/M4/M5 gates (about 4 pF a side). No compensation capacitor. Loops are judged
       by margin and step, never by a magnitude plot alone.
     - loops bench (Tian injection at gp/gn and at sp/sn), func bench with 10 ns edges, every corner
   * - 2
     - A constant-gm reference scales every current by 1/(mu R^2): 0.42 of nominal at slow_cold, so M3 cuts
       off at full-scale light, and 2.9 at fast_hot, where the sinks and IB1 leave saturation.
     - serious
     - Vgs/R reference with an rhigh resistor, whose current stays within about 0.85 to 1.25 of nominal.
     - startup bench prints the reference resistor voltage at every corner; func at every corner
   * - 3
     - pd falls at slow_cold with 10 uA of light. The inputs are released while the bias is still starting, so
       the light charges the photodiode by 0.7 V or more and settling takes 2.4 to 6.6 us.
     - serious
     - inp and inn stay clamped to vss and to each other until sial_bias raises ready; sial_ctrl releases the
       clamps on (not pd) and ready; the reference start is kicked.
     - wake bench with 10 uA of light at every corner, printing the peak of abs(v(inp) - v(inn)), v(vbn) and
       the ready time beside wake_us; logic bench (sial_ctrl around the model) with ready on time, ready late
       and ready never rising
   * - 4
     - 30 mismatch samples at tt with 70 um2 NMOS and 40 um2 PMOS units give a CMRR sigma near 0.46 %, so the
       worst of 30 sits near 39 dB.
     - serious
     - Size for 0.2 % per device: about 125 um2 per PMOS unit and 100 um2 per NMOS unit at Vov 0.4 V.
     - cmrr bench over 30 samples at tt
   * - 5
     - M3 carries only A'/(1 + A') of the signal and its copies drain at 0.6 V against its 0.25 V, so the gain
       is 0.973, below function_typical.
     - serious
     - The shunt loop integrates through 100 kHz, so the error falls to about 1/(2 A'^2); the copies' size
       carries the channel-length correction found at tt.
     - func at tt, which also prints the M3, M4 and M5 drain voltages
   * - 6
     - A single-input Zin reads about (Zdm + Zcm)/2. With a CMFB that holds gp and gn together the aux CM gain is
       below 1, Zcm is near 46 ohm and the reading near 24 ohm at slow_cold.
     - minor, serious once the shunt gain moves
     - The aux amplifier keeps a CM gain through its ref input, and Zcm is budgeted beside Zdm (see 12).
     - zin bench, printing each input alone, every corner
   * - 7
     - At the sf crossing and 1.08 V the aux PMOS inputs need abs(Vgs) of Vgs1 + 0.1 V while the tail needs
       0.15 V; the window is 37 mV and empty for Vgs1 above 0.39 V.
     - minor
     - Vgs1 at most 0.35 V at tt; the aux input headroom is printed at every corner.
     - the crossing runs outside CI, planned with the corner work (not run yet)
   * - 8
     - A mismatch sample that lands in the reference's zero-current state shows both outputs near 0, keeps code
       0 and passes the offset row. Two ngspice runs for the two measurements may also draw different mismatch.
     - minor, can hide a serious one
     - Both measurements in one ngspice session with alterparam and reset; the bench prints the reference
       current and v(inp), and the trim procedure refuses a supply current far from nominal, so the bench exits
       non-zero on a dead bias.
     - trim bench over 30 samples; trim procedure tests; a planted fault without the start-up branch is still
       to come (listed in signoff/pending)

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With an aux DM gain near 10 the outer loop crosses near 20 MHz, above the amplifier's own pole at 15 MHz,
       and keeps 28 degrees (20 degrees at slow_cold, where a gain of gm times rhigh grows). Every pole was still
       in the left half plane.
     - serious
     - Aux DM gain of 3.5 to 4 set by a ratio of like devices, GBW of at least 80 MHz.
     - loops bench at every corner (stability_aux, stability_shunt)
   * - 10
     - At slow_cold the 3.5 to 8 pF of sink gates on vbn charge from a 2 uA diode in 1 to 2 us. A ready taken
       from the reference core opens the clamps while the sinks are off; waiting for vbn gives 1.5 to 2.8 us.
     - serious
     - vbn, vbp and vcg are precharged with tens of uA until a replica sink on vbn reaches 90 % of its current,
       and ready comes from that replica.
     - wake bench at every corner, printing v(vbn), the ready time and the peak of abs(v(inp) - v(inn))
   * - 11
     - NMOS mirror units of 170 um2 at Vov 0.3 V put a 3.9 MHz pole in half of each output path, and the
       schematic bandwidth falls to about 3.45 MHz.
     - minor
     - 100 um2 units at Vov 0.4 V, with M5's headroom checked at 1.08 V.
     - gain bench at every corner on the schematic; the extracted bandwidth comes with the layout
   * - 12
     - A resistive CMFB that drives the whole composite-cascode load makes it a diode for common mode, so the aux
       CM gain is at most about 1.5.
     - minor
     - Split load, with the CMFB driving about a fifth of the load current, for a CM gain of at least 2.
     - zin bench, each input alone, every corner
   * - 13
     - IB1 sized for low noise needs Vov near 0.3 V in its 0.3 V of headroom, and at 1.25 of nominal current it
       enters triode at fast_hot.
     - minor
     - IB1 at Vov 0.2 V; the noise total stays under the stretch row.
     - noise bench; the operating-point print of IB1 against its Vdsat comes with the corner work

Second review
-------------

Three more cases were found later by reading the plan and the specification. Nothing was simulated for them
before they were filed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The AC benches carried no DC photocurrent. With 10 uA into inp, that side's M3 falls from 17 to 7 uA, the
       shunt-loop gain drops to 0.64 and Zin rises to about 31 ohm. The two loops then cross at 3.5 and 6.1 MHz,
       which costs CMRR even with perfect matching.
     - serious
     - zin, gain and cmrr each run dark and with 10 uA of DC photocurrent, and every case is judged.
     - zin, gain and cmrr benches (each prints both cases under the row's figure)
   * - 15
     - ss transistors with bcs resistors and ff transistors with wcs resistors move a Vgs/R reference to about
       1.45 and 0.7 of nominal, which both sign-off corners hide.
     - serious
     - Run the crossings ss/bcs and ff/wcs at both temperatures and ff at 85 C and 1.08 V, and redo the M3,
       headroom and wake-up budgets over that range.
     - crossing runs outside CI, planned with the corner work (listed in signoff/pending)
   * - 16
     - The DAC step follows the die's bias. A die at 1.2 of nominal bias has a 60 nA step, and a +500 nA offset
       trimmed with a fixed 50 nA step leaves -100 nA.
     - serious
     - The trim procedure scales the step by the die's supply current against nominal.
     - trim procedure tests (the 1.2 times case); trim samples at ff/bcs and ss/wcs are listed in
       signoff/pending

First transistor cut
--------------------

Building the blocks on transistors showed where the plan did not hold, and the changed plan went to one more
fresh reviewer, who simulated the whole macro at the CI corners and at the sf and ff/wcs crossings with 10 uA of
light. Their findings (19 to 23) and the builders' own (17, 18, 24 to 27) are below. Figures come from
``signoff run signoff/sial_front.toml`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The aux load as planned cannot give both gains. Each input shares the tail with two others, so a diode
       load caps the CM gain near A_dm/3 (about 1.25), and a current-source load makes the DM gain gm times R.
     - serious
     - The fixed part of each load is a sink plus a diode whose source is shared with the other side's diode,
       so it loads gp and gn only differentially. DM gain is a current ratio (3.69 at tt), CM gain comes from
       the CMFB part (3.25 at tt). Its linear DM range is about +-5 mV.
     - zin and loops benches at every corner
   * - 18
     - In this kit M1 at 15 uA in weak inversion has Vgs1 near 0.26 V, so gp and gn sit at 0.51 V at tt (0.42
       to 0.60 V over corners), not at the planned 0.55 to 0.6 V.
     - minor
     - The aux output level was set to match; the input nodes sit within 18 mV of ref at every corner.
     - func and zin benches at every corner
   * - 19
     - fast_hot with 10 uA of DC photocurrent: on the side where M3 falls to about 10 uA, M2 leaves saturation
       (0.12 V against 0.19 V), the shunt loop's gain collapses, and Zin at inp is 28.6 ohm (27.7 ohm at the sf
       crossing, 85 C). The gap between X and sp does not scale with the supply, and the plan only checked
       slow_cold at 1.08 V.
     - serious
     - X moved 40 mV closer to vdd through the vcg shift (xrb in sial_bias), and the bias start-up was
       reworked. zin at fast_hot with 10 uA is now 21.9 ohm, met but with little margin. A lasting fix lets X
       follow sp (vcg from a replica of M3 at its least current) or narrows M3's current swing.
     - zin bench with 10 uA at every corner
   * - 20
     - CMRR with 10 uA of DC photocurrent and no mismatch is 36.8 dB at tt (36.3 dB at fast_hot, 30.2 dB at
       the sf crossing), 96 dB dark. The two sides' M3 gm differ by 1.8 times, so their shunt loops miss
       different fractions of a common-mode current at 100 kHz. The matching budget leaves this out.
     - serious
     - Open. Candidates: a higher shunt-loop unity-gain frequency (less M3 to M5 gate area, rechecking both
       margins) or a smaller relative swing of M3's current.
     - cmrr bench, dark and lit, 30 samples (listed in signoff/pending)
   * - 21
     - ff transistors with wcs passives at 85 C and 1.08 V put the bias at 0.47 of tt. Dark Zin is 38 ohm, and
       with 10 uA M3p cuts off and Zin is above 1 kohm. ss with bcs gives 1.69 of tt. This confirms case 15.
     - serious
     - Open. A reference whose off-diagonal corners keep M3 at 14 uA or more (for example a Vgs plus PTAT mix
       against rhigh), kept as a crossing row.
     - crossing runs, planned with the corner work (listed in signoff/pending)
   * - 22
     - A 10 uA step with 10 ns edges overshoots 6.7 / 11.5 % at tt and 11.5 / 17.6 % at slow_cold, because sp
       slews on its 5.2 uA sink. A raw peak-to-peak gain would read 1.18 at tt.
     - minor
     - func.gain is taken from the settled plateaus and the overshoot is printed beside it. A faster sp
       pull-down is left for the corner work.
     - func bench at every corner (overshoot_pct)
   * - 23
     - fast_hot wake-up with 10 uA of light stopped with 'timestep too small' at node en in three of five step
       settings tried by the reviewer.
     - minor
     - The CI wake bench ran at every corner with its own step settings. The stiff node is still to be found.
     - wake bench at every corner
   * - 24
     - A plain ``.op`` of the whole macro lands in wrong states: the ready detector half switched with the
       precharge on, or the reference dead with its kick asserted. AC benches built on such a point read 293 ohm
       of input impedance.
     - serious
     - Every AC bench and the trim bench take their operating point from a transient power-up (ngspice optran)
       in a fresh circuit for each case. sial_bias now has no DC state with the kick on and the reference dead,
       and no half-on precharge (the vbn precharge only sources), so a plain ``.op`` lands right at tt. At
       slow_cold and fast_hot a plain ``.op`` does not converge at all (listed).
     - zin, gain, cmrr, loops, noise, psrr and trim benches
   * - 25
     - slow_cold, 10 us supply ramp: ready rises for about 2 us while vdd is 0.62 to 0.82 V and vbn is still
       0.04 V, so the clamps open on a dead bias, and the startup bench stops with 'timestep too small'.
     - serious
     - The start-up now senses a copy of xma1, which conducts only when the loop regulates, so kick stays on
       and ready low on a dead or starved loop; the precharge switches close in order. ready still rises early
       below 0.35 V and once at 0.47 V on a 100 us ramp at fast_hot (listed).
     - startup bench at every corner (settles by the end of the ramp); ramp runs outside CI
   * - 26
     - The raw output offset over 30 samples at tt spans -825 to +872 nA, wider than the +-775 nA trim range,
       so one sample keeps 77 nA after trim against the 60 nA row.
     - serious
     - Open. Input sink units at four times the area trimmed every sample to 29.5 nA but missed zin at
       fast_hot (design failures, "Offset after trim, attempt 1"); the next attempt must keep the input node as it is.
     - trim bench over 30 samples (listed in signoff/pending)
   * - 27
     - The supply current is 168 uA at tt, against the plan's 160 uA, because the aux bias unit and the sp sink
       pairs were added.
     - minor
     - None needed: 202 uW against the 300 uW row.
     - wake bench (power_uw)

Revision after the first transistor cut
---------------------------------------

The revised budgets of the architecture went to one fresh reviewer before any work was done, who worked by hand
from the first cut's figures. The cases keep the numbers of that review. The fixes below are the ones built;
where a case is still open, the row says so and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - tt with 10 uA of DC light, no mismatch: with M3 at 26 uA the loop term alone leaves 40.9 dB of CMRR
       with 5 MHz mirrors, against a 46 dB aim. Degenerating M3 or the NMOS mirrors does not help.
     - serious
     - M3 at 32 uA. The NMOS mirrors became 11u/11u, because the lit CMRR was set mostly by their Vov
       (6u/16u 39.5 dB, 10u/10u 44.6 dB, 20u/5u 41.0 dB, nominal). A 170 ohm rhigh under each mirror diode
       cancels the 0.9 % gain difference between the lit and the dark side, and the row is met over 30
       samples. The mirror pole is near 7 MHz, not the 15 MHz of the budget, and the 43 dB aim is missed
       (listed as cmrr_aim); the rest of the error is the shunt-loop term and the two mirror poles.
     - cmrr bench, dark and lit, 30 samples
   * - 29
     - Bias range: rhigh spans 0.655 to 1.391 of tt, so a PTAT-led reference leaves the band.
     - serious
     - Open after three attempts: the Vgs/R reference spans 0.453 (ff, wcs, 85 C, 1.08 V) to 1.699 (ss, bcs,
       85 C, 1.32 V) of tt. The kit's rhigh sheet alone is +-25 % over passives, which leaves about +-6 %
       for the voltage. Density trials of xma1 (w=2u to 5u), a series triode NMOS, and four variants that
       sum a current free of rhigh (band met under optran, but a second, runaway state at sf, wcs, -20 C,
       1.32 V) were not taken.
     - startup bench prints bias_ratio at every corner; ``make bias-range`` over 63 combinations
   * - 30
     - ff, wcs, 85 C with 10 uA of light at bias 0.7: Zin 27 to 31 ohm.
     - serious
     - M3 at 32 uA. Open at the ff/wcs crossing while the bias range (29) is open.
     - zin bench at the CI corners; ``make crossings``
   * - 31
     - Degenerated input sinks on the shared vbn line carry another current than the diode asks for.
     - serious
     - Every device on vbn stands on the same rhigh unit at its own current (bias diode, vbp feed, ready
       replica, sp sinks and input sinks), so each ratio is one of like units. Raw offset sigma 225 nA,
       worst after trim 30 nA over 30 samples at tt.
     - trim bench (30 samples); wake bench prints sink_at_ready_pct
   * - 32
     - ss, bcs, -20 C, 1.08 V, bias 1.4 and 10 uA: the lit-side copy carries 27 uA and M5 leaves saturation.
     - minor
     - func prints every current source's Vds against the model's own vdss, M5 among them.
     - func bench at the CI corners; ``make crossings`` (ss_bcs_cold)
   * - 33
     - Budgets took rhigh as +-25 %, leaving out its temperature coefficient.
     - minor
     - Budgets and the bias sweep use the combined spread.
     - as 29

Closing the corners
-------------------

These cases were found while the revision was built, and by one more fresh reviewer who read the changed plan
(currents, degenerated vbn devices, the broken-out CMFB loop, the drawn cores) and worked by hand. Figures are
from ``signoff run signoff/sial_front.toml`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - M3 at 32 uA with the first cut's density: 15 % overshoot on a 10 ns step at tt and margins of 45.6
       and 46.7 degrees, because gm3 rose and the shunt loop crossed at 7.3 MHz. A faster NMOS mirror then
       showed M3 itself overshooting, slewing on the 5 uA sp sink.
     - serious
     - M3 at W/L 3.2 (20u/6.25u), sp sink 10 uA (four degenerated pairs), M2 12u/0.5u at 10 uA, IB1 25 uA.
     - func (overshoot_pct) and loops benches at every corner
   * - 35
     - The aux amplifier's CMFB loop inside the macro never reaches unity gain (at most -9 dB at tt), so it
       has no crossing and no phase margin to print.
     - minor
     - None needed: a loop below unity gain at every frequency cannot oscillate. The loops bench prints its
       peak gain, and prints a margin under pm_aux_deg if it ever crosses. The sense midpoint and the CMFB
       gates are separate ports of sial_aux, joined at the top level, so the bench can break the loop.
     - loops bench (cmfb_peak_loop_gain_dark_db, _lit_db)
   * - 36
     - Drawn sial_core with fingers at half the schematic's width: lit Zin 28.4 ohm against 16.6 ohm on the
       schematic at tt, from the sinks' threshold shift (design failures notes, "Narrow layout fingers moved
       the sink currents").
     - serious
     - Fingers keep the schematic's width.
     - zin bench on the extracted core at every corner
   * - 37
     - The zero-TC loop current (ref and the vcg shift) follows 1/rhigh by design and spans 0.57 to 2.08 of tt.
     - minor
     - Not a bias current of the signal path: ref and the shift use its product with rhigh. The sweep judges
       the band on the reference loop current and prints both.
     - ``make bias-range``
   * - 38
     - The first no-start-up fault tied alive high, which left sense floating and ready high with a dead
       reference; the clamps released and the enable-edge run stopped on 'timestep too small' at inp, a crash
       rather than a failed row.
     - minor
     - The fault now removes the kick follower only. ready depends on alive to stay low with a dead
       reference; this is recorded, not changed.
     - startup row under the no_startup fault: 5.58 us at tt against 5 us; the slow_cold run stops on
       'timestep too small' at inp, so signoff does not count the catch yet (listed)
   * - 39
     - ss, bcs, 85 C, 1.08 V, bias 1.69, 10 uA (reviewer, by hand): the unlit M3 carries about 64 uA, sp falls
       to about 0.1 V and the sp sink and the copies M4 and M5 leave saturation.
     - serious
     - Open while the bias range (29) is open.
     - ``make crossings`` (ss_bcs_hot)
   * - 40
     - ff, wcs, 85 C, 1.08 V, bias 0.453 (reviewer, by hand): Zin about 57 ohm lit and 32 ohm dark; the sp
       sink carries 4.5 uA, so slewing returns, and wake-up stretches to about 1.7 us.
     - serious
     - Open while the bias range (29) is open.
     - ``make crossings`` (ff_wcs_hot)
   * - 41
     - The ready replica's drains sit higher than the input sinks', so at the hot ss/bcs end it can report
       90 % while the input sinks, at 0.25 V with 0.11 V of source drop, are at the edge of saturation
       (reviewer, by hand).
     - serious
     - Open (listed as ready_replica_headroom). The fix is to hold the replica's drain at ref.
     - wake bench prints sink_at_ready_pct (197 % at tt: vbn overshoots during precharge)
   * - 42
     - The trim step does not follow the supply current over process: 1.30 of tt at ff/bcs against a supply
       of 1.16, so the worst trimmed sample at ff/bcs, 27 C, 1.2 V is 63.1 nA. The DAC's l=10u PMOS units
       do not track the 10u/2u vbp diode.
     - minor
     - Fixed. The DAC is a ladder of vbp units on vbp, and the worst trimmed samples are 36.1 nA at ff/bcs
       and 25.1 nA at ss/wcs, where the measured step is 0.94 to 1.01 of the procedure's.
     - ``make trim-process``
   * - 43
     - The supply is 224.7 uA at tt (269.6 uW), above the plan's 220 uA, because IB1 and the sp sink grew.
     - minor
     - None needed against the 300 uW row.
     - wake bench (power_uw)

The whole operating range
-------------------------

These cases came from running the shortest benches at every combination of process, passives, temperature
and supply, and from the work on them. Figures are from ``signoff sim`` runs at the named combination unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - ff devices, wcs passives, -20 C, 1.32 V: the macro never powers up. ready chatters after the precharge
       ends, the supply swings between 15 and 390 uA, and the wake and startup runs stop on 'timestep too
       small'. The ready detector had no memory, and the dead pull-up grew to half the reference current
       there, so every disturbance raised kick.
     - serious
     - ready is a latch set by the replica and cleared only by en_b, so the precharge runs once per wake-up.
       The dead pull-up is four long PMOS in series. Wake-up 1.17 us, start-up 0.29 us there.
     - wake and startup benches at the CI corner fast_cold_wcs; ``make crossings``
   * - 52
     - The startup bench stopped on 'timestep too small' at inp at ss/typical/85 C, fs/bcs/-20 C,
       sf/typical/-20 C and ss/bcs/-20 C (1.08 V), so the startup row was not measured there.
     - serious
     - The same latch. The startup row now settles in 0.18 to 0.26 us at these four and wake-up takes 1.02 to
       1.70 us.
     - ``make crossings`` (startup and func at every combination)
   * - 53
     - A switched copy of the vbn diode during the precharge (tried with the latch) removed the vbn overshoot,
       but delayed ready and grew the output spike at the clamp release from 1.29 to 2.41 times the final
       value at tt; the fast_hot wake run stopped at the release.
     - minor
     - Not taken. vbn keeps its 20 uA precharge source alone.
     - wake bench (wake_peak_ratio) at every corner
   * - 54
     - ff devices, wcs passives, -20 C, 1.32 V, model bench: the stiff-drive power-up stops on 'timestep too
       small' at 10 ns steps, and the common-mode impedance fit puts a near-cancelling pole and zero in the right
       half plane near 90 MHz.
     - minor
     - The model bench powers up in 5 ns steps after such a failure, and falls back to the fit without the
       doublet (its zero placed on its pole) where the doublet fit is unstable, and to that fit below 50 MHz
       where it is unstable over the whole sweep (typical_hot_wcs). The fallbacks have their own tests.
     - model bench at fast_cold_wcs; tests/test_model_fit.py
   * - 55
     - The core held its rows only from about 0.85 to 1.05 of its tt bias at the hot combinations: below, the
       lit M3 starves and Zin rises; above, sp falls until the sp sink leaves saturation on the side that
       carries I0 + I.
     - serious
     - M3 at about twice the W/L and a lower overdrive (two 33.3u/5u units a side, 1.33 times the gate area),
       M1 at 20 uA with a sixth IB1 unit and a tenth input-sink unit. The high end now holds at 1.5 of tt. At
       0.7 of tt Zin and gain hold, but the aux margin on the extracted core is 41 to 44 degrees and the
       overshoot 10.3 to 12.6 %. Open at the low end.
     - ``make bias-window`` (doc/crossings.rst); ``make crossings``
   * - 56
     - The reference spans 0.453 to 1.699 of tt over every combination, outside the core's window at both ends
       (ff devices with wcs passives hot, ss devices with bcs passives).
     - serious
     - Open after four attempts (design failures notes, "Bias range, three attempts"). rhigh alone spans 2.12
       over passives and temperature, so the band needs a current share free of rhigh or a bias trim.
     - ``make bias-range``; ``make crossings``
   * - 57
     - A plain op of the enabled macro landed at 0.77 uA with the start-up logic at mid-rail, because the vbn
       precharge's gate switch and park fed pgate from vdd when both were half on.
     - minor
     - The vbn precharge source has its own switched diode, so nothing switches on pgate. The plain op lands on
       the powered-up state at tt, fast_hot and four far combinations; at slow_cold source stepping still stops
       at the clamp release (listed as dc_operating_point).
     - plain_op bench outside CI (scripts/bias_range.py writes its configuration)
   * - 58
     - With ready latched, a set at 0.3 V of supply on a slow ramp would skip the precharge for good; the
       detector set ready at 0.31 V (10 us ramp) and 0.22 V (100 us ramp) at tt.
     - serious
     - A supply detector clears the latch below about 5/8 of vdd against a zero-TC Vgs; ready rises at 0.76 V
       at tt and 0.69 V at fast_hot.
     - startup bench (ready_supply_v) at every corner
   * - 59
     - The trim DAC's l=10u units moved 1.31 and 0.84 of tt at ff/bcs and ss/wcs while the offsets and the
       supply moved 1.17 and 0.92, so the worst trimmed offsets there were 98.5 and 53.0 nA.
     - serious
     - The DAC is a ladder of vbp units on vbp; its step moves 1.163 and 0.916 of tt, within 1.5 % of the
       trim procedure's supply-ratio prediction. Worst trimmed offsets 36.1 and 25.1 nA (ladder alone).
     - ``make trim-process``; the trim bench prints step_measured_na beside step_predicted_na
   * - 60
     - With the vbn precharge off pgate, the reference at tt starts from leakage 2.95 us after the enable edge
       without its kick follower, so the no-start-up fault passes the startup row at tt.
     - minor
     - None in the design: the kick is still needed, because at slow_cold the reference without it never
       starts and the row fails there.
     - the no_startup fault in CI (startup row, every corner)

Review of the changed plan
--------------------------

One fresh reviewer read the specification and a summary of the changes above (the wider core, the ready
latch with its supply detector, the vbn precharge diode, the DAC ladder and the extra CI corner), worked by
hand arithmetic and small numerical models with assumed device parameters, and ran no circuit simulation.
The cases below are the faults it reported, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 61
     - The core's window (0.7 to 1.5 of tt) does not cover the reference's spread (0.453 to 1.699). At 0.453,
       85 C, the reviewer's model gives 27 to 56 ohm of dark Zin, the lit M3 keeps 4.5 uA, and peaking of 0.7
       to 1.5 dB.
     - serious
     - Open, as cases 55 and 56. The combinations stay rows of the crossing table and are listed.
     - ``make crossings`` (ff_wcs_85_1v08, ss_bcs_85_1v08)
   * - 62
     - The CI corners never reach the ends of the spread: they pair fast devices with bcs and slow with wcs,
       where the reference's errors partly cancel, and the new corner exercises start-up, not the bias ends.
     - serious
     - The worst hot combination of the crossing table becomes a CI corner beside fast_cold_wcs.
     - ``signoff run signoff/sial_front.toml`` at its five corners
   * - 63
     - With M3 at 1.44 times the gm/I for 1.33 times the area, the copies' mismatch grows by 1.25; with an
       assumed A_VT of 3.5 to 5 mV um the worst of 30 CMRR samples falls below 40 dB with a probability of 30
       to 89 %.
     - serious (assumed matching)
     - None changed: the transistors with the kit's mismatch give 41.73 dB in the worst of 30 lit samples at
       tt, against 41.58 dB before. The margin is thin and the aim of 43 dB stays listed.
     - cmrr bench, 30 samples at tt
   * - 64
     - The raw offset sigma may exceed the 286 nA that the +-775 nA trim reach allows for 30 samples at 90 %
       confidence, with IB1 and the copies taking 195 to 272 nA by assumed matching.
     - serious (assumed matching)
     - None changed: the trim bench reads a raw sigma of 283 nA and a worst trimmed sample of 32.6 nA over 30
       samples at tt. The sigma is above the 250 nA aim and is listed with it.
     - trim bench, 30 samples at tt
   * - 65
     - ready rises at 0.69 to 0.76 V of supply, 0.3 V below the lowest specified supply, so on a slow ramp the
       one precharge is spent before the core has headroom, and a sag between 0.76 and 1.08 V does not clear
       the latch. A tap at half of vdd was suggested.
     - minor
     - Not changed: a lower tap (5/9) already left ready low at ss devices, bcs passives, 85 C and 1.08 V,
       where the zero-TC Vgs is largest, so half of vdd would fail there too. Listed as ready_low_supply.
     - startup bench (ready_supply_v)
   * - 66
     - The resistor-scaled window sweep moves each sink's degeneration drop with the factor, which the real
       corners do not, so a sink out of saturation there may be an artefact.
     - minor
     - The crossings run the true combinations; the window table is read beside them.
     - ``make crossings``
   * - 67
     - The plan departs from the specification's current split (about 125 uA) without saying so: 234 uA, with
       40 uA in the input devices and 64 uA in the shunt devices.
     - minor
     - Recorded here and in the datasheet's supply figures. The binding row is the 300 uW at tt.
     - wake bench (power_uw) at tt
   * - 68
     - Light during wake-up at a low-bias corner: the lit input is unregulated until the bias reaches about 0.69
       of its final value at 0.453 of tt.
     - open risk
     - The wake bench, which keeps 10 uA of light through the wake-up, was run at ff devices, wcs passives,
       85 C and 1.08 V and at ss/bcs/85 C.
     - wake bench at those combinations (doc/crossings.rst)

Ambient-light cancellation
--------------------------

The ambient loop's plan was reviewed before it was filed, and cases 44 to 50 below are that review's. The
circuit chosen for sial_alc then went to one more fresh reviewer, who read only the specification, the plan and
the chosen circuit, worked by hand and with single-device ngspice runs on the kit's models, and found cases 76
to 83. Cases 69 to 75 belong to the plan's own review of the operating-range work. Figures are from ``signoff
sim`` runs and the sign-off run of the ambient benches at the named corner, made on commit a64b41e and the
bench changes that follow it in this landing, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - 10 uA of ambient held by a sink at inp and a source at inn on two hold capacitors: the loop senses only
       sp - sn, fixes their sum, and lets their split drift. A 13.4/6.6 uA split puts 3.4 uA of common-mode
       current into both inputs and starves the lit M3 at low bias.
     - serious
     - One held PMOS source at inn (xmem). A replica on the same gate at 1:8 feeds an NMOS mirror whose
       output xsink sinks at inp, so the loop holds one degree of freedom. The common-mode current left with
       10 uA held is 0.074 uA at tt and at most 0.205 uA at the five CI corners.
     - alc_acquire bench (alc_cm_ua, row alc_common_mode); the planted fault alc_sink_half.patch
   * - 45
     - slow_cold, 0.1 uA of ambient, first ambient phase after wake-up: the memory gm falls, the crossing drops
       to 21 to 32 kHz and the hold node slews from the rail, 11 to 17 us against 10 us.
     - serious
     - A standing current of about 2.4 uA in xmem with a matching fixed sink (xfixn) and source (xfixp), and a
       precharge that puts the hold node on a diode copy of xmem at its standing current. Acquisition from
       wake-up with 0.1 uA: 5.5 us at tt, 7.7 us at slow_cold, 8.6 us at typical_hot_wcs.
     - alc_acquire bench (acquire_wake_us, row alc_acquire)
   * - 46
     - alc_sampled_noise at tt: the loop freezes every noise inside its bandwidth, so the front end, the
       sense stage and kT/C add up to 2.8 nA against a 1 nA aim.
     - serious
     - The aim is 2.5 nA input-referred at tt, estimated from .noise of the tracking loop plus kT/C. Not met:
       the estimate is 11.0 nA, because the sense pair runs at 0.63 uA a side (about 15 uS, not the 90 uS of
       the budget). Listed as alc_sampled_noise.
     - alc_noise bench (row alc_sampled_noise)
   * - 47
     - alc_residual over 30 samples: the sense stage's offset reaches the outputs as gm3 x Vos, 400 nA sigma
       with 10 um2 input devices.
     - serious
     - Input devices of 100 um2 each (xsensep, xsensen). The trim DAC acts at the outputs, after the sensed
       point, and the code is picked in hold.
     - alc_residual bench, 30 samples at tt (row alc_residual)
   * - 48
     - ppg_cycle at fast_hot: a 0.5 % aim at every corner is tighter than the charge gain there, and cutting the
       integral at the pulse end loses 0.84 %.
     - serious
     - The charge is taken against the held output just before the pulse and integrated to 0.5 us past its
       end. 0.5 % at tt, the function row's tolerance elsewhere. 1.0014 at tt, 0.9948 to 1.0155 at the other
       CI corners.
     - ppg_cycle bench (rows ppg_cycle_typical, ppg_cycle)
   * - 49
     - CI time: five corners bring the run near 30 minutes before the ALC rows, and a mismatch run of them at
       every corner would pass it.
     - minor
     - The residual's 30 samples run at tt only, with the three ambient levels as steps in one transient.
     - the CI log's time per configuration
   * - 50
     - Hold capacitor area: sized from the noise aim with the sink's gm, the sink's capacitor is 41 pF.
     - minor
     - One held gate. The capacitor is 5 pF of cap_cmim (58 x 58 um), half the plan's, for acquisition speed
       at the block's current; its kT/C is part of the noise estimate.
     - alc_noise bench
   * - 76
     - Acquisition with Rm of 20 kOhm and a 1:6 single-stage transconductor: the memory gm is 16 to 17 uS at
       1.1 uA and 28 to 45 uS at 11 uA, the crossing 31 to 88 kHz, and the 0.83 uA output slews the 0.3 to
       0.41 V gate step in 3.6 to 5 us. A tanh model gives 12 to 31 us to 1 %.
     - serious
     - Standing current 2.4 uA with Rm near 10 kOhm (eight 82 kOhm rhigh units), and a Miller integrator
       whose second stage drives the hold node. Crossing 163 kHz dark and 279 kHz with 10 uA at tt (85 to
       354 kHz over the CI corners), acquisition 5.5 us from wake-up and 3.1 us from a hold at tt, at most
       8.6 us at the five CI corners.
     - alc_ac bench (crossing_dark_khz, crossing_lit_khz); alc_acquire bench
   * - 77
     - The single-stage transconductor's DC gain (35 to 180) leaves gm3 x dh / A at the output, 0.41 to
       0.86 uA between 0.1 and 10 uA of ambient, which one trim code cannot cancel.
     - serious
     - The Miller integrator's two stages give a loop gain of about 150 to 320 at 1 kHz and an integrator
       below that. At tt with no mismatch the held output reads -15.9, -12.5 and -8.1 nA at 0.1, 1 and
       10 uA of ambient.
     - alc_residual bench (residual at 0.1, 1 and 10 uA)
   * - 78
     - Droop: an off pull-up and the switch's NMOS at Vgs = 0 leak 10 to 500 times the 10 pA budget into a
       plain hold node.
     - serious
     - The hold node is driven by the second stage, so leakage matters only on the Miller node (trip), which
       moves by millivolts. The sampling switch is a T whose middle node sits on a replica of trip's level
       in hold. The second stage's input device is 4 um2, because a 128 um2 one leaked 24 pA at fast_hot
       through its gate. Droop over 100 us with 10 uA held: 5.3 nA at tt, at most 6.2 nA (fast_hot).
     - alc_hold bench (droop_na, row alc_droop)
   * - 79
     - The precharge from an Is/4 diode takes about 20 us, and at wake-up the balancing sources run while the
       memory device is still off, a 2 uA error for about 15 us.
     - serious
     - The precharge puts the hold node on a diode copy of one xmem finger at Is/8 and the Miller node on the
       replica of its own level, so both sides of the capacitor start at the tracking point for the standing
       current. sial_ctrl holds the precharge from alc_on rising until the first ambient phase after ready.
     - alc_acquire bench (acquire from wake-up); logic bench (precharge during wake-up)
   * - 80
     - Power at tt with 10 uA held has no margin against 300 uW on the present core.
     - serious
     - The replica runs at 1:8. The block still takes about 9.8 uA of its own, and the macro reads 312.6 uW
       with 10 uA held at tt (299.6 uW tracking in the dark). The core must give back about 10 uA; listed as
       alc_power.
     - alc_hold bench (alc_power_uw, row alc_power)
   * - 81
     - A long switch's charge injection depends on the held level, about 40 nA of output spread.
     - minor
     - The inner switch of the T is 0.5 um wide at minimum length. Dummies were tried and left out, because an
       on dummy leaked 2 to 3 pA at fast_hot.
     - alc_residual bench (residual at 0.1, 1 and 10 uA)
   * - 82
     - With the trim DAC at the outputs its whole 775 nA reaches the loads as common mode, 387.5 nA into each
       output, where the core rejected it at the inputs.
     - minor
     - Stated in the datasheet. The next stage holds both outputs at 0.6 V and takes it.
     - datasheet, trim section
   * - 83
     - The mirror that makes the sink at inp has its diode near 0.45 V and its output at 0.25 V, a 5 to 11 %
       error, so 0.5 to 1.1 uA of common-mode current at 10 uA held.
     - minor
     - Long (4 um) degenerated mirror devices. The common-mode current with 10 uA held is 0.074 uA at tt.
       The planted fault alc_sink_half.patch (four of the sink's eight units) raises it to 1.51 uA.
     - alc_acquire bench (alc_cm_ua, row alc_common_mode)
