Crossings
=========

The CI corners pair slow devices with slow passives and fast with fast. The crossings below pair them the
other ways, and run outside CI with ``make crossings`` (scripts/crossings.py), which runs the zin, gain,
loops, startup and func benches through ``signoff sim crossings/sial_front_crossings.toml`` with no
mismatch, three corners at a time. Each bench runs dark and with 10 uA of light, and the worst case counts.
The supply is 1.08 V except at ff_cold (1.32 V), and the passives are typical except where the name says bcs
or wcs.

The table was made by that run on 2026-12-24, on the drawn and extracted sial_core and sial_mirror of the
commit that added this page, before the power-up step of the AC benches went from 10 to 5 ns. Rows that the
specification states at tt only (function_typical, power) are left out. The last five columns are the aims of
the revision: lit Zin at most 22 ohm, bias within 0.75 to 1.4 of tt, M2 at 1.5 times its Vdsat, M5 in
saturation, and at most 10 % overshoot on a 10 ns light step.

Every miss is listed under ``crossings`` in signoff/pending, and none is kept as a CI corner yet, because none
is mended. Most follow from the bias range, which the Vgs/R reference cannot hold (design review, case 29):

- ff devices with wcs passives at 85 C leave the bias at 0.453 of tt. M3 keeps about 4 uA with light, lit Zin
  is 63 ohm, the sp sink slews (24.8 % overshoot) and both loop margins fall under 45 degrees.
- ss devices with bcs passives leave the bias near 1.7 of tt. The unlit M3 then needs so much Vsg that sp
  falls to where the sp sink and the copies leave saturation (design review, case 39): Zin is 35 and 85 ohm,
  and the func gain at 85 C is 0.84. At -20 C the func bench did not run to its end.
- ss at 85 C and 1.08 V, with the bias at 1.17, already misses Zin on the unlit side (29.5 ohm) for the same
  headroom reason, and fs at 85 C reaches 24.9 ohm lit.
- The overshoot aim is missed at every hot crossing with slow or skewed devices (10.4 to 14.2 %).

.. include:: crossings_table.rst
