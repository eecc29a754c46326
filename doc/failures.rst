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
