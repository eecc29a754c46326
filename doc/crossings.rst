Crossings
=========

The CI corners pair slow devices with slow passives and fast with fast, which brings the reference current
back near its tt value. The operating range is every combination of process (tt, ss, ff, sf, fs), passives
(typical, bcs, wcs) and temperature (-20 and 85 C) at 1.08 V, and the fast and skewed processes at 1.32 V as
well, 48 combinations in all. ``make crossings`` (scripts/crossings.py) runs the zin, gain, loops, startup
and func benches at each through ``signoff sim`` with no mismatch, on the drawn and extracted sial_core and
sial_mirror, three combinations at a time. Each bench runs dark and with 10 uA of light, and the worst case
counts. ``make bias-window`` (scripts/bias_window.py) measures how far the core's bias may move before it
fails, with the reference resistor scaled in copies of the netlist.

We run both once on the design of commit ef8554c; the tables below were written by those runs. Two CI corners
of the project's own come from them: fast_cold_wcs (ff, wcs, -20 C, 1.32 V), where the macro never powered up
before ready was latched, and typical_hot_wcs (tt, wcs, 85 C, 1.08 V), the worst hot combination whose bias
(0.67 of tt) lies inside the core's window.

Results
-------

The macro powers up and ready settles at every combination where the startup and func benches ran through,
and ss devices with bcs passives at 85 C and 1.08 V, which missed Zin by 60 ohm and the function row before the core was
widened, now meet every row. What is still missed:

- The aux-loop margin misses 45 degrees at 14 combinations, all with the bias below about 0.9 of tt: 38.3 to
  39.4 degrees at ff/wcs/85 C and fs/wcs/85 C, 41.3 at tt/wcs/85 C, and 42.3 to 44.1 at the other hot or
  fast combinations. The extracted core loses about 7 degrees there against the schematic.
- Zin misses 25 ohm where the reference falls furthest: 45.1 ohm at ff/wcs/85 C and 1.08 V (bias 0.453),
  40.6 ohm at 1.32 V, and 29.6 and 26.5 ohm at fs/wcs/85 C.
- At six combinations a bench did not give a figure, because a 10 ns power-up step stopped on 'timestep too
  small': every AC bench and the startup bench at ff/bcs/-20 C/1.08 V, the startup bench at ff/wcs/-20 C/1.08 V,
  the loops bench at sf/bcs/85 C, sf/wcs/85 C (and the startup bench there) and fs/wcs/-20 C/1.32 V, and the
  zin and gain benches at sf/wcs/-20 C/1.32 V. At ff/bcs/-20 C the 100 ns supply ramp of the startup bench, run again in
  2 ns steps, powers the macro up with ready at 0.27 us, but vbn overshoots to 1.05 V (0.43 V final) during
  the precharge, so the clamp release is violent there. The other cases were not run again.
- The overshoot aim (10 % on a 10 ns light step) is missed where the bias is low; the table gives each value.

These misses are listed under ``crossings`` and ``sial_front:spec:stability_aux`` in signoff/pending. The
reference (0.453 to 1.699 of tt) is the root of most of them, and no reference on rhigh alone can be narrower
(design failures notes, "Bias range, three attempts").

.. include:: crossings_table.rst

Bias window
-----------

Each point scales the reference resistor by 1/b and prints the startup bench's bias ratio beside zin and
func. A point holds when Zin is at most 22 ohm dark and lit, the func gain lies within 0.95 to 1.05, and every
current source that func prints is at or above its Vdsat. Scaling only the reference resistor also scales
every degeneration drop with b, which the real corners do not, so the headroom figures at large b are
pessimistic (design review, case 66).

- The high end holds at 1.69 of tt at ss devices with bcs passives, 85 C, and at 1.32 of tt at fast_hot. At
  ss with typical passives and at slow_cold the first miss above the window is the headroom of a current
  source (0.96 and 0.79 of its Vdsat at 1.47 and 1.15 of tt).
- The low end is Zin: 21.4 ohm at 0.74 of tt at ss/85 C, 19.0 ohm at 0.62 of tt at slow_cold, 17.8 ohm at
  0.78 of tt at fs/85 C, and 19.2 ohm at 0.72 of tt at fast_hot, where the headroom then misses.
- At ff devices with wcs passives, 85 C, no point holds. Zin is 45 ohm at the combination's own bias (0.454)
  and 26 ohm at 0.61 of tt, and above that a current source leaves saturation.
- Some points give no func figure (gain 0 in the table), where the func transient stopped.

.. include:: bias_window_table.rst
