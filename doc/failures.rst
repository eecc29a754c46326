Design failures
===============

Short notes on what failed during design, why, and what was changed. Each names the bench or run that showed it.

Operating point lands in the clamped or half-precharged state
-------------------------------------------------------------

The first zin, gain, cmrr, noise, psrr and loops runs at tt (``signoff sim ... --corner tt``) read the macro
with both inputs clamped to vss: 293 ohm of input impedance, no current gain and a CMRR of 11 dB. A plain ``.op``
of the whole macro picked a state with ready low. With the later sial_bias it picked a state with the precharge
half on (vbp at 0.59 V instead of 0.71 V, 278 uA of supply), and with a timeout added to the precharge it picked
a dead reference with the kick asserted. The transient benches were never affected. The AC benches and the trim
bench now find their operating point with ngspice's transient power-up (``optran``), as the macro powers up on
silicon. The timeout was taken out again. Making the enabled DC point unique is work on sial_bias.

A second operating point in one circuit is dead
-----------------------------------------------

After the first ``ac`` run, a second one in the same circuit (after ``alter``) read 1.66 Mohm at inn. ngspice
reused the previous solution instead of powering up again and landed in a dead state. Every case of an AC bench
is now a fresh circuit: ``alterparam`` and ``reset``, then ``optran`` again.

Photocurrent missing from the power-up
--------------------------------------

With 10 uA of DC photocurrent the zin and gain benches read exactly the dark figures. ngspice's transient
power-up used the photocurrent source's transient value, which a source given only by ``dc`` does not set. The
photocurrent sources of the AC benches now carry a constant PWL beside their DC value, and the lit cases read
16.8 ohm and 8.3 MHz at tt.

Power-up fails at some corners
------------------------------

The first whole run failed to power up the loops bench at slow_cold and one cmrr sample at tt ('Transient op
failed, timestep too small') with a 2 us supply ramp in ``optran``. A 4 us ramp with a 10 ns step ran both. zin at
fast_hot still failed with it after the vcg shift was changed, and the startup bench stopped at slow_cold at
vdd = 0.81 V, where ready was high on a dead bias (design review, case 25). Two causes sat in sial_bias. At the
end of the precharge the park devices closed while the gate switches were still open and pulled pgate and vcg
towards vdd, and the start-up took a leaking loop for a running one. The parks now follow a delayed ``park``
signal and the start-up senses a copy of xma1. The next whole run powered up every bench at every corner and
every sample.

Wide PMOS fingers
-----------------

The mirror's PMOS units were first drawn as two 12.5 um fingers, beyond the 10 um width for which the kit's
model is stated. They now use three fingers of 8.3 um; func at tt moved from 0.9984 to 0.9986.

Offset after trim, attempt 1
----------------------------

The trim bench over 30 samples at tt left 90.3 nA on one sample, because two raw offsets (-821 and +826 nA) lie
outside the +-775 nA trim range. The input sinks dominate the raw offset. In a scratch copy we drew each input
sink unit at twice the width and length (w=8.5u l=4u in two fingers, four times the area, width set so that the
supply current stays near nominal). The raw offset sigma fell from about 400 to 220 nA and every sample trimmed
to 29.5 nA or less. The same whole run missed zin at fast_hot (25.9 ohm with 10 uA), lowered the aux-loop margin
at slow_cold to 47.7 degrees, and lost one cmrr sample to a failed power-up. The change was not taken. The next
attempt must keep the input node's capacitance and the M3 quiescent current where they are.

Narrow layout fingers moved the sink currents
---------------------------------------------

The first drawing split every matched device with an odd finger count into twice as many fingers of half
the width, so that each of its two mirrored rows held one half. With the drawn sial_core the zin bench read
28.4 ohm on the lit input at tt against 16.6 ohm on the schematic (``signoff sim`` with the drawn core, 10 uA of
light). Removing every extracted capacitor left 27.5 ohm, so the wiring was not the cause. The 2.5 um fingers of
the input and sp sinks sit at another threshold than the 5 um units of the vbn diode, so the sinks carried
another current and M3 kept less of it. The drawing now keeps the schematic's finger width and splits an odd
finger count unevenly over the two rows; the lit figure is 16.7 ohm.

KLayout ends with status 0 on SystemExit
----------------------------------------

A layout script stopped by ``SystemExit`` (a port with no device) wrote no GDS, and ``klayout -zz -r`` still
returned 0. The drawing script now catches every failure, prints it and leaves through ``os._exit(1)``.

Overshoot and margins with M3 at 32 uA
--------------------------------------

With M3 raised to 32 uA at the first cut's density, func read 15.2 % overshoot on the 10 ns step at tt and the
loops bench 45.6 and 46.7 degrees, because gm3 rose and moved the shunt crossing from 6.0 to 7.3 MHz. M3 is
now 20u/6.25u (W/L 3.2), which brings gm3 back. A faster NMOS mirror (10u/10u) then showed 14.8 % at the
output: M3n itself overshot 17.6 %, slewing on the 5 uA sp sink. The sp sink is now 10 uA (four degenerated
pairs), with M2 at 12u/0.5u and IB1 at 25 uA, and the overshoot is 7.6 % at tt on the schematic.

Flipped-voltage-follower output mirror
--------------------------------------

A low-input-impedance NMOS mirror held M5's drain near 0.43 V, but its mirror device then sat in triode
(0.44 V against a Vdsat of 0.50 V), and func gain went to 1.05 and 1.21 with the lit CMRR at 39.3 and 26.6 dB.
With a 4:1 current span over light and corners and the kit's low-Vt NMOS there is no room for the follower
at 1.08 V. It was dropped; the plain mirror with a diode resistor took its place.

Lit CMRR, attempts
------------------

The lit CMRR (cmrr bench, 30 samples at tt) was 35.3 dB in the first cut. M3 at 32 uA with 11u/11u NMOS
mirrors gave 40.5 dB with plain input sinks and 39.2 dB after the sinks were degenerated. A split of the
error in a scratch copy of the bench showed a 0.9 % difference in NMOS mirror gain between the lit and the
dark side (each diode at its own Vgs, both copies at 0.6 V). An rhigh of about 170 ohm under each diode
cancels it, and the worst sample is 41.95 dB. A 3 um long resistor over-corrects (40.3 dB nominal), and
8u/8u mirrors failed to power up in one sample. The 43 dB aim is still missed, set by the shunt-loop term.

Trim step against the old nominal supply
----------------------------------------

After the sinks changed, the worst trimmed sample was 81.8 nA, because the trim procedure still scaled its
step by a 168 uA nominal supply and took the step as 1.27 times too large. The nominal now comes from the
tt trim run with no mismatch (224.7 uA for the merged design), and the worst sample is 30.0 nA.

Power-up step of the trim bench
-------------------------------

At ff devices and bcs passives, sample 23 stopped on 'timestep too small' during the 10 ns power-up with the
degenerated sinks; a supply-ramp transient and a 5 ns power-up of the same sample ran through. The trim
bench now falls back to 5 ns only after that error and prints the step it used.

Degenerated sinks and the line currents
---------------------------------------

With an rhigh unit under every vbn device, the vbp feed fell 1.9 % and the vbn diode 0.6 %, because the
added drop changed each stack's Vds. xpf and xnfeed were re-trimmed (4.91u and 1.91u).

Startup bench setup
-------------------

A plain ``.op`` inside the startup bench stopped at fast_hot and left the row with no value, so it lives in
its own bench outside CI (plain_op). ngspice takes a transient's first point from a source's dc value, so the
ramps started at full supply until the dc values were held at zero. ``reset`` drops the save list, so the
device currents read zero in the second case until the save was repeated after each reset.

Bias range, three attempts
--------------------------

The Vgs/R reference spans 0.453 to 1.699 of tt over every process, passives and temperature end at 1.08 and
1.32 V (``make bias-range``), against the 0.75 to 1.4 aim. Attempt 1 changed the density of xma1 (w=2u to
5u with xr1 resized): at best 0.49 to 1.74, and some sizes left the reference dead at a crossing. Attempt 2
put a triode NMOS in series with xr1: dead states and the wrong tt current. Attempt 3 summed a current free
of rhigh from a second loop with a triode NMOS as its resistor, in four variants: the band was met under
optran (0.756 to 1.394 at best), but a supply ramp found a second, runaway state near 28 uA at sf, wcs,
-20 C, 1.32 V, and feeding the triode gate from the summed current ran away even at tt. None was taken.

Attempt 4 added an NMOS current whose gate sits at a fraction k of Vgs(xma1) (k from 0.4 to 0.7, in a deck of
the reference loop alone swept over the 60 combinations). At best it gave 0.647 to 1.735 of tt, because that
current rises exponentially with temperature and so also lifts ss/bcs at 85 C, the high end. The same sweep
of the present loop gives 0.455 to 1.700, as ``make bias-range`` does, and shows why no Vgs/R loop on rhigh fits.
bcs against wcs alone spans 1.79 to 2.20 in current at fixed process and temperature, because the
weak-inversion Vgs is only 0.13 to 0.29 V and the current goes as R to the power -1.3 to -1.7. A voltage built
from an NMOS or PMOS Vgs with a PTAT part, once its slope cancels rhigh's temperature coefficient (about
-2300 ppm/K), keeps a process spread near +-15 %. rhigh alone spans 2.12 over passives and temperature, so a
band of 0.7 to 1.5 (2.14) leaves almost nothing for the voltage unless it follows rhigh's temperature
coefficient, and then only about +-12.5 % for its process spread. The band needs a current share that does not
depend on rhigh, without the runaway state of attempt 3, or a bias trim. Nothing was taken.

Ready replica cascode
---------------------

A cascode between sense and the ready replica, its gate on a diode standing on an rhigh unit at 0.25 V, held
the replica's drain near the input sinks' level (design review case 41). Fed from the zero-TC loop it stopped
the slow_cold wake run on 'timestep too small' at outp, because that loop only starts during the precharge.
Fed from pgate it ran, but the replica then reaches 90 % later: ready moved from 0.175 to 0.457 us after pd
at tt and wake-up from 1.03 to 1.68 us (1.70 us at fast_hot, 1.77 us at slow_cold), which leaves too little of
the 2 us row for the crossings. It was not taken.

No-start-up fault that crashed
------------------------------

The first no-start-up patch tied alive high, which also removed the only pull on sense. With the reference
dead, sense floated near 0.38 V and ready was high, the clamps released the inputs with no DC path, and the
run stopped at inp, which signoff counts as no catch. The patch now removes only the kick follower.

With only the kick follower removed, the reference at slow_cold still started during the 10 us ramp, from
leakage, once vdd reached about 0.92 V, and then snapped from 10 % to 90 % of its current in under 60 ns. The
startup bench's 20 ns maximum step spanned that edge, the Newton iteration went to NaN on every retry
(reported at inp), and the run stopped. Maximum steps from 5 to 30 ns other than 20 and 40 ns ran through, as
did method=trap, so this is numerical and not a floating node. The bench now steps at most 10 ns in all three
transients. The clean figures are unchanged to the fourth digit, and the faulted macro misses the row at tt
(5.585 us) and at slow_cold (no start from the enable edge). At fast_hot leakage starts the loop within
0.48 us, so the row is met there.

Wire coupling in the drawn core
-------------------------------

The first extracted core took the aux margin at slow_cold from 55 to 46 degrees (loops bench). gp coupled
46 fF to gn and 37 fF to inn, because their Metal4 columns ran side by side at 0.6 um pitch over the whole
block; removing the gp and gn capacitors alone restored 54 degrees. The drawing now keeps each side's nets
apart by the shared nets in every channel and column, at a wider pitch, and the margin is 49 degrees.

Power-up of the extracted blocks
--------------------------------

With sial_core and sial_mirror extracted, one cmrr sample at tt (sample 15) stopped on 'Transient op failed,
timestep too small' in the lit power-up, and the loops bench did the same once at slow_cold. A 5 ns power-up
step cured that sample but broke the zin and gain benches at slow_cold in the CI run of 2026-12-24, so the
step size only moved the failure. Every simulation now runs with ngspice's ``rshunt=1e12``, a 1 Tohm path
from each node to ground, and each of those cases runs through at 10 ns and at 5 ns with its figures
unchanged to the fourth digit (zin at slow_cold 13.6504 against 13.6502 ohm). The power-up step is 10 ns.

Verilog-A filters in OpenVAF
----------------------------

The first model used ``laplace_nd`` for the input impedance and the current gain, and OpenVAF crashed on it
(a small test model did the same). Every filter is now a cascade of internal state nodes with ``ddt``, each
holding a current as 1 V per uA so that the voltage tolerance stays near 1 pA. OpenVAF also refused a
``(* units ... *)`` attribute after the parameter declaration, and one without a comma between its two
entries. The attribute now comes before the ``parameter`` keyword, with a comma.

Model fit against the transistors
---------------------------------

- With ``iph ... dc {light}`` the ``optran`` power-up ignored the light, so the 10 uA point of the model bench
  read the dark offset (28.96 nA against 24.99 nA). The source now has ``dc {light} pwl(0 {light} 1 {light})``,
  as the gain bench has.
- A form with three zeros and four poles fitted the common-mode impedance only to 7.9 %, and the model read
  11.21 ohm at 100 kHz against 11.63 ohm. The transistors have a pole-zero doublet near 0.28 and 0.38 MHz in
  the common mode. With the doublet added to the common-mode impedance the model reads 11.60 ohm.
- The model's power-down current read 0.0188 uA against 0.0169 uA at tt, because the leakage of the logic and
  the pin drivers was counted once in the parameter and again in the model bench. A run of the logic alone is
  now taken off the parameter.
- The gain compression taken from the 10 kHz AC gain against one lit DC point came out at -7 per A, because
  the AC-against-DC difference is as large as the effect. It is now taken from DC points at 0, 5 and 10 uA,
  and reads +8.1 per A at tt.

Logic bench
-----------

- A stand-in model written while the real one was not ready left inp with no DC path. ngspice then ran for
  10 minutes and took 6.7 GB on 'singular matrix' before the run was stopped. The bench deck now carries
  ``rshunt=1e12`` as every other deck does.
- The first run with the real model wrote an 86 MB table (227,000 time points), because ngspice takes about
  3000 steps per us once the clamps release (the model's 1 mohm port resistance against the 10 pF
  photodiode). The trim windows were shortened from 2 us to 1 us.
- The bench's own tests found two faults in it: the crossing search counted crossings before its start time,
  and the trim checks read the pins exactly on a window edge. Both are fixed, the second with a 20 ns guard.

OpenROAD flow of sial_ctrl
--------------------------

- The first timing script printed 0.0000 ns for every slack, because ``sta::worst_slack_cmd`` returns
  seconds. It now uses ``worst_slack -max`` and ``-min``.
- A 75 x 75 um block stopped at the stock power grid (PDN-0185, no room for the TopMetal1 straps). The block
  is 140 x 140 um with a 100 um core for 15 cells, a size set by the stock grid.

Transistor trim record at code 15
---------------------------------

The first ``make records`` run stopped at code 15 of the transistor trim points (records/trim_codes.sp,
tt) with 'Transient op failed, timestep too small' at outp in the 10 ns power-up. The record now powers up
in 5 ns steps at every code, as the trim bench already does after such a failure, and the seven codes read
within 1.5 nA of the model.

Trim at the process ends, rerun
-------------------------------

``make trim-process`` on the current design (commit 0014524, 27 C, 1.2 V, 30 samples each) gave a worst
trimmed offset of 98.5 nA with ff devices and bcs passives and 53.0 nA with ss devices and wcs passives,
against 63.1 nA and 34.9 nA on the earlier cut. The trim procedure scales the 50 nA step by the supply
current, which reads 244 to 275 uA at ff/bcs against 224.7 uA nominal, while the DAC's l=10u units move
further than that, so samples far from code 0 are left with up to about 8 nA per code. No fix was built then.
The row was met at tt. The ladder DAC closed the case later (see "Trim DAC on a ladder of vbp units").

Ready chatter at fast devices in the cold
-----------------------------------------

At ff devices, wcs passives, -20 C and 1.32 V the macro never powered up. In the wake bench (``signoff sim``
of a configuration with that combination) ready toggled every few tens of ns from 0.3 us after the pd edge,
the supply current swung between 15 and 390 uA, and the run stopped on 'timestep too small' at outp near
10 us. The startup bench ran for 13 minutes and stopped the same way. Two faults acted together:

- The ready detector had no memory. The end of the precharge disturbed pgate and vbn, sense rose again, and
  the precharge restarted.
- The start-up detector was marginal there. The reference runs at 0.66 of tt, while the rail-held pull-up on
  dead (one 0.15/20 um PMOS with its gate at vss) grows at fast devices and 1.32 V, so dead sat at 0.5 V and
  every disturbance raised kick. A latch reset by kick chattered just the same.

ready is now a latch set by the replica and cleared only by en_b, so the precharge runs once per wake-up, and
the pull-up is four such devices in series. dead now settles at 0.06 V there. The wake bench powers up at that
combination in 1.17 us and the startup bench settles in 0.5 us.

A switched copy of the vbn diode was also tried, so that vbn would land on its level without overshoot. The
sinks then read 103 % at ready instead of 191 %, but ready came 0.2 us later, the output spike at the clamp
release grew from 1.29 to 2.41 times the final value at tt, and the fast_hot wake run stopped on 'timestep
too small' at outp at the release. The sp sinks pull sp down more slowly without the overshoot. It was taken
out again.

Wake-up step setting at fast_hot
--------------------------------

Before the ready latch, the fast_hot wake-up with 10 uA stopped on 'timestep too small' for some maximum steps
of the wake bench. With the latch, copies of the wake bench with maximum steps of 5, 10, 20 and 40 ns all ran
through at fast_hot (``signoff sim ... wake --corner fast_hot`` in copies under build/, commit ffdd72b), with
wake-up from 0.979 to 0.994 us and the output peak at 1.32 to 1.47 times its final value.

Trim DAC on a ladder of vbp units
---------------------------------

The DAC's sources are now one ladder in which every device is a vbp unit (10u/2u) on vbp, so its step keeps
the ratio to the vbp diode that the offsets keep. Each ladder node splits its current between a bit leg and
the rest of the ladder, and the last node ends in a leg whose 25 nA goes to vss.

Ladder step read across the MSB
-------------------------------

The first ladder's head was cut to 5.83 units so that the trim bench read a 50.3 nA step at tt, but that
step was taken between codes 0 and -1, where the MSB crosses over. The MSB leg takes about 0.3 % more than
its half of the node current, which adds about 5 nA at that crossing, so every other step was near 45 nA and
the 30 mismatch samples read 0.88 to 0.95 of the predicted step (worst trimmed sample 69.9 nA at ff/bcs). The
head went back to 5.25 units, and the trim bench now reads the step between code 0 and a positive code.

With the ladder, the trim bench at the two corners of ``make trim-process`` (commit eb9fe7a, 30 samples
each, 27 C, 1.2 V) leaves a worst trimmed offset of
36.1 nA at ff/bcs and 25.1 nA at ss/wcs. The step read between code 0 and a positive code is 0.94 to 1.01
of the step that the trim procedure takes from the supply current, 0.98 on average at ff/bcs and 0.99 at
ss/wcs. The offset row at tt (30 samples, same commit) is 37.3 nA, against 27.8 nA with the earlier DAC.

Core bias window
----------------

The core was widened so that it holds from about 0.7 to 1.5 of its tt bias (M3 at about twice the W/L and a
lower overdrive, M1 at 20 uA). Points are from zin, func, startup, loops and gain on copies with the reference
resistor scaled, extracted core, 85 C and 1.08 V.

- A wider M3 at the same gate area (30u/4.5u, schematic, fs at 0.71 of tt) gave an aux margin of 42.3 degrees,
  a shunt margin of 46.5 degrees and 12.1 % overshoot, because gm3 over the sp capacitance rose and the shunt
  loop crossed higher. At 1.2 times the area (33u/4.95u) the same point read 48.2 and 52.1 degrees and 8.7 %.
- M1 back at 15 uA with the wide M3 (same point) gave 41.0 and 42.1 degrees and 17.6 % overshoot, because less
  gm1 lowers the input-node pole. M1 stays at 20 uA.
- On the extracted core the low end loses about 7 degrees of aux margin against the schematic (41.3 degrees at
  fs and 44.0 at ff/wcs, both at 0.70 of tt). The cause is not found, and the case is listed.
- With M3 at l=4.95u the wake bench at slow_cold stopped on 'timestep too small' at outp just after the enable
  edge, on both the schematic and the extraction, and func at ss/typical/85 C did the same with the 30u/4.5u
  sizes. M3 at l=5u with the same W/L runs through (wake-up 1.04 us). The root is not found.
- The supply at tt rose to 238.2 uA with the ladder DAC and the start-up changes, so the trim procedure's
  nominal supply was taken again from the tt trim run with no mismatch.

Plain operating point and early ready
-------------------------------------

- A plain ``.op`` at tt landed at 0.77 uA of reference current with ready, sense, waiting and precharge_b at
  mid-rail. With precharge_b half on and park low, the vbn precharge's gate switch and its park carried
  0.66 uA from vdd into pgate. The vbn precharge source now has its own switched diode, so no switch sits on
  pgate, and the plain op lands on the powered-up state at tt, fast_hot and four far combinations. At
  slow_cold it still fails: source stepping stops near 0.94 V of supply, where ready rises and the clamps
  release.
- On slow supply ramps ready was set at 0.31 V (10 us) and 0.22 V (100 us) at tt, because below threshold dead
  stayed low and sense floated low. A supply detector, a tap at 5/8 of vdd against a copy of the zero-TC NMOS,
  now clears the latch. Its first pull-up, a 0.15/8 um PMOS, lost to the comparator near 0.4 V (ready at
  0.417 V at tt); a 1 Mohm rhigh pull-up gives 0.763 V at tt and 0.690 V at fast_hot (startup bench,
  ready_supply_v). A tap at 5/9 left ready low at ss/bcs/85 C/1.08 V, where the zero-TC Vgs is largest.
- Since the vbn precharge moved to its own diode, the reference at tt starts from leakage 2.95 us after the
  enable edge when the kick follower is left out, so the no-start-up fault no longer fails the startup row at
  tt. At slow_cold it still never starts (settle 10 us), so the row fails there.

Power-up of the trim bench and the model fit at the new corners
---------------------------------------------------------------

- The first clean-clone CI run with five corners (commit a02bbb2) left the offset row unmeasured, because trim
  sample 23 at tt stopped on 'Transient op failed, timestep too small' at outp in both the 10 ns and the 5 ns
  power-up. Run again by hand with the same header and netlist, it powers up in 2 ns steps (worst trimmed
  offset of that sample 4.0 nA), so the trim bench now tries 2 ns after 5 ns.
- The model bench at typical_hot_wcs stopped in the same run: the common-mode impedance fit put a pole in the
  right half plane with and without the doublet, from a nearly cancelling pair near 90 to 100 MHz at the top of
  the sweep. The fit now falls back to the plain form up to 50 MHz in that case, and the model row reads
  0.05 % there.
- The same run also showed the dac_msb_short fault as "fails without the fault too", only because of the
  trim sample above. The next run caught all four faults.
- Earlier, at fast_cold_wcs, the model bench had stopped in its stiff-drive power-up at 10 ns steps, and its
  common-mode doublet fit had put a pole in the right half plane. A 5 ns retry and the fit without the
  doublet were added then (``signoff sim ... model --corner fast_cold_wcs``, 0.042 %).
- In ``make crossings`` the startup bench at ff devices, bcs passives, -20 C and 1.08 V stopped at the clamp
  release of its 100 ns ramp. Run again in 2 ns steps it powers up, but vbn overshoots to 1.05 V against
  0.43 V final during the precharge. Not mended; listed under crossings.

Power-up with the ambient-loop control logic
--------------------------------------------

Once sial_ctrl gained the ambient-loop phases (a kit latch and two lines of ten delay cells), the 10 ns
power-up (``optran``) of every AC bench stopped on 'Transient op failed, timestep too small' at outp at tt, even
with sial_alc taken out of the netlist. The old sial_ctrl powered up in 10 s. Taking out either the latch or the
delay lines alone did not help, and neither did a 100 ohm load in place of 10 ohm. In 5 ns steps every case
powered up (zin at tt in 24 s against 10 s), so every power-up in the benches, the trim bench and the model
bench now starts at 5 ns. The lines were then cut to three delay cells (below), and the 10 ns step was not
tried again.

Solver stops at the ambient-loop phase edges
--------------------------------------------

With alc_en high, the transients of the ambient-loop benches stopped on 'timestep too small' at outp at
pin edges (pd falling, alc_track rising or falling). In every dump of the last steps only the pin driver's first
inverter had begun to switch, so the stop is in the linear solve, not in the circuit's response.

- With the delay lines at ten cells the ppg_cycle transient stopped at the first alc_track edge, and with three
  or none it ran past it, so the lines were cut to three cells (a gap of 1.23 ns at tt at gate level). The logic
  bench's co-simulation bridges now switch in 0.2 ns, because with 2 ns edges the phases overlapped across the
  shorter gap.
- The stops then moved between edges as the solver settings changed. At tt we tried abstol and vntol, method=trap,
  maxord=2, a 2 ns step, 100 ns edges on alc_track, pivot thresholds and KLU. Some ran one transient through,
  none ran every edge of alc_acquire, alc_hold and ppg_cycle, and which edge stopped changed from setting to
  setting. Taking the kit latch out of the netlist, or driving alc_track through 1 kohm without the inverters,
  ran the hold transient's first edge, but neither is the product or a bench the project accepts.
- The ambient-loop transient benches therefore run through benches/deck_retry.py, which runs the deck again
  with the next solver setting only after a stop on the time step and prints the setting used
  (``solver_setting``), and the residual bench does the same inside its session. The cause is not found, and
  the retries are listed in signoff/pending as ``alc_solver_retries``.
- In the first clean-clone CI run with the retries (commit a64b41e) the alc_hold bench at slow_cold stopped at
  the pd edge with all eight settings. With the supply ramped up in power-down it ran, and alc_acquire at
  slow_cold then stopped with every setting where it had run with the supply at vdd from the start. Each
  setting is now tried with both starts (the decks' supply_start), and pd falls at 5 us in every ambient
  bench, as in the wake bench.
- The clean-clone CI run of commit e506b9e failed on sial_front because sample 26 of alc_residual stopped at
  an alc_track edge with all 32 attempts of the residual bench's session.
- We then ran the residual cycle (43 us, code 0) by hand at tt on mismatch samples. With the defaults none of 8
  samples ran through, and abstol, vntol or pivrel changed alone ran 0 to 2 of the same 8. Every stop came 0.3
  to 5 ns into a 10 ns pin ramp, and sample 18 at code 1 stopped at 20.0003 us with every setting. The
  accepted steps before a stop were 1 and 2 ns long, so the step that failed was the one across the pin
  driver's switching, and after it no shorter step converged, down to 2.5e-20 s, also with itl4 at 40. The
  stop always names outp, the first node of the circuit that a solution can move, which suggests that the
  solve failed everywhere rather than at that node. We did not find why the shorter steps never converge.
- Feeding the supply through 1 mOhm ran 10 of 14 samples, and a 2 ns maximum step ran sample 18. Giving each
  10 ns pin ramp in 1 ns segments, the same ramp with a breakpoint every nanosecond, ran all 14 samples
  through with the defaults on 1 mOhm, and the 8 samples above through on the 0.5 ohm supply. The ambient
  decks keep 0.5 ohm and now write their pin edges that way.
- With the segmented ramps, alc_acquire, alc_hold and ppg_cycle ran at tt, slow_cold and fast_hot with the
  first setting except ppg_cycle at tt, which stopped at 5.1498 us on the first three settings, where the
  ready latch in sial_bias flips during the wake-up, also with itl4 at 1000. Breakpoints every 0.25 ns over
  the wake-up ran it through with the first setting but took 134 s against 52 s for the run with the fourth
  setting, so that case is left to the retries.

Ambient-loop power and sampled noise, three attempts each
---------------------------------------------------------

Each attempt changed a copy of cells/sial_alc.sp in a clone of commit c64e7cd and ran signoff sim of the
ambient benches there; none of them is in the product. The landed block reads 312.6 uW with 10 uA held and
10.76 nA of sampled noise at tt (CI run of commit 35a0634).

- Power 1, half the standing current (the fixed source and sink four units in series): 311.4 uW, acquisition
  at slow_cold 8.79 us from wake-up.
- Power 2, also half the hold stage's current (six vbn units, its trip reference twice as wide): 310.8 uW,
  acquisition 8.88 us at slow_cold, but a 77 % overshoot of the acquisition from a hold at fast_hot, and
  62.0 degrees of loop margin there with 10 uA.
- Power 3, also half the sense tail (eight vbp units): 309.4 uW, and the acquisition from wake-up at
  slow_cold takes 10.7 us against 10 us.
- The held ambient itself costs 10 uA plus its 1:8 replica from the supply, about 13.5 uW at 1.2 V, and the
  core draws 287.9 uW, so 300 uW with 10 uA held is out of reach unless the core gives back current. The
  row stays listed with 312.6 uW, the landed block's figure.
- Noise 1, four times the sense tail (one vbp unit, about 2.5 uA a side): 17.1 nA, because the loop's
  bandwidth grows with the pair's gm and the noise frozen into a hold grows with it; 320.2 uW.
- Noise 2, as 1 with 20 pF of hold capacitor to keep the crossing: 16.3 nA.
- Noise 3, 2 pF of cap_cmim from hold to vdd, which cuts the hold node's noise above 1 MHz (62 % of it in the
  .noise breakdown): 8.47 nA, with the loop margin at fast_hot down to 61.8 degrees with 10 uA against the
  60 degree aim. Power 3 above also read 9.35 nA with its narrower loop. Noise 3 is the best figure and the
  next step, once the margin at the range corners and the drawn block allow it.
- The power-up of alc_ac at fast_hot stopped on 'timestep too small' in noise 1 and 2 and power 1, so those
  attempts have no margin figure.

Precharge level of the memory gate
----------------------------------

The acquisition curves (doc/curves, working tree on commit 836db96) show the output at -5.2 uA at tt, -3.2 uA
at slow_cold and -7.8 uA at fast_hot from the wake-up until the first ambient phase, where it should sit near
zero. Node voltages of the block alone (benches/alc_cell.sp) put the memory device near twice its standing
current during the precharge. The hold stage stays on while pre connects hold to the level node, so the
difference between xstage's current and its vbn sink flows into the level diode, which carries only Is/8.
Turning the hold stage off while pre is high, or a level branch that is stiff against that difference, is
the fix we expect; neither is made yet, and the item is listed as alc_precharge_level. The acquisition row
is met with the error, which the first ambient phase takes out.

Device currents on the extracted ambient block
----------------------------------------------

When sial_alc was first drawn, signoff/sial_front.toml simulated its extraction. alc_acquire then printed a
common-mode current and a memory current of exactly 0 at all five corners, because it reads them with
``@n.xdut.xalc.xmem.nsg13_lv_pmos[ids]`` and the extracted netlist names its devices X0, X1 and so on. A zero
common-mode current would have met its row and hidden the planted half sink. The macro's benches went back
to the schematic of sial_alc, which now carries the extraction's wiring capacitance as its estimates, and
alc_acquire fails when the memory current reads below 1 uA.

Start-up bench after the ambient block's wiring loads
-----------------------------------------------------

When sial_alc's wire-load estimates took the extraction's values (hold 158 fF, trip 99 fF, tail 58 fF), the
startup bench at slow_cold in the clean-clone CI run of commit d2bfcc0 stopped on 'timestep too small' at inp,
at 248 ns in the 100 ns supply ramp and at 47 ns in the enable-edge run, with alc_en low. It is the stop
the bench's comment already describes for 20 ns steps. Run by hand with the same netlist, both ran through
with 2 ns steps, so those two transients now step at most 2 ns. The start-up row reads 0.145 to 0.199 us at
tt, slow_cold and fast_hot and 0.184 to 0.208 us at the range corners with that bench (signoff sim of the
working tree), as before.

Operating point read before an AC run
-------------------------------------

The first alc_ac bench read the hold node with ``op`` after the power-up and then ran ``ac`` in the same
circuit. The AC run powered up again from that solution and landed in a state with 46 kohm at inp, so the
ambient loop read a gain of 2000 from 10 kHz to 10 MHz. The bench now resets and powers up again between
the two, as every other AC bench does, and reads a crossing of 158 kHz and 77.7 degrees dark at tt.

Leakage into the hold stage
---------------------------

- A 128 um2 PMOS for the hold stage's input, shaped like the memory device so that its trip point would be the
  memory gate's level, leaked 13 pA at tt and 24 pA at fast_hot through its gate into the floating Miller node,
  17 nA of droop over 100 us at tt. A 4 um2 NMOS still leaked 19 pA. The stage is now a 4 um2 PMOS, and the
  precharge puts the hold node and the Miller node each on a diode copy of its own level.
- Dummies beside the inner sampling switch leaked 2 to 3 pA at fast_hot while on, and were left out.
- The first sense stage loaded its pair with an NMOS mirror. Its output must sit at the hold stage's trip
  point near vdd - 0.45 V, above the pair's source, so the currents are folded to a PMOS mirror.

Enable-edge start-up read at the supply ramp
--------------------------------------------

With the ambient-loop pins and logic in place, the startup bench read 5.17 us at tt, slow_cold and fast_hot
against the 5 us row, while the reference current settled 0.2 us after the enable edge. During the bench's
100 ns supply ramp pd lags vdd, and pd_share crossed 0.5 falling within that ramp, which the bench took as the
enable edge. The edge is now looked for after 1 us (``td=1u``), and the row reads 0.16 us at tt.

Model bench time-out
--------------------

In the clean-clone CI run of commit 12fae24 on 2026-12-26 the model bench stopped at signoff's 10-minute
time-out at both corners of sial_front_range, still in its transistor source run, and that configuration
ended SIGNOFF FAIL. Both configurations then ran side by side, so every run was slower. At the three
corners of sial_front the same bench took 8.2 to 8.8 minutes, and alone at fast_cold_wcs (``signoff sim``) it
took 8.3 minutes. The bench now has 30 minutes, like the ambient-loop command benches.

In the next clean-clone CI run, of commit ec8b0a2, the model bench ran through (about 20 minutes at each
corner of sial_front_range), but the planted fault dac_msb_short stopped at signoff's 60-minute time-out
after 26 of its 30 trim samples, and sial_front ended SIGNOFF FAIL. The fault reruns the samples two at a
time, 1.7 to 10 minutes each while other faults and other simulations ran beside them. sial_front.toml now
sets patience = 2, which doubles every time-out of that configuration.

CI over two hours
-----------------

CI's run of commit 449f650 did not end within its 7200 s: it was stopped while sial_front ran. In the
clean-clone runs on the 8-core development machine sial_front took 6845 s (commit 12fae24) and 8356 s
(commit ec8b0a2, with the fault above stopped at its time-out), where it had taken 2903 s on commit 35a0634
the day before with the same circuit and benches. The two whole-macro configurations started together, so
sial_front_range's eight runs halved the speed of sial_front's own rows for its first 2300 s; after them
sial_front's planted faults ran, and once the short ones had ended only the trim fault's two runs were left,
for about an hour, with six cores idle. Alone, one trim run took about 2 minutes at tt and 65 s with the fault
(``signoff sim``, trim bench, no mismatch). Shorter power-ups were tried on the trim bench and not taken:
with 6 us and 4 us in place of 8 us the offset at code 0 read 3.016 and 3.163 nA against 2.926 nA, and the
supply current 240.1 and 240.5 against 239.98 uA, so the figures depend on the power-up's length. CI now
starts the range configuration when sial_front reaches its faults, and runs the three drawn blocks beside
sial_front.

In the clean-clone run of that schedule (commit f9127f7) CI took 6156 s: sial_front's rows 3306 s and its
faults 2806 s, with sial_front_range done in 1103 s beside the faults. The trim fault's samples took 123 to
195 s each once the range runs had ended, and up to 560 s while all five faults and the eight range runs
shared the cores. Running the range configuration at nice 10 did not help: in the clean-clone run of commit
e2d2829 sial_front took 6642 s (its faults 3268 s) and sial_front_range 1399 s, so that change was taken back.
