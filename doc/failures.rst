Design failures
===============

Short notes on what failed during design, why, and what was changed. Each names the bench or run that showed it.

Operating point lands in the clamped state
------------------------------------------

The first zin, gain, cmrr, noise, psrr and loops runs at tt (``signoff sim ... --corner tt``) read the macro
with both inputs clamped to vss: 293 ohm of "input impedance", no current gain and a CMRR of 11 dB. The ready
flag of sial_bias is held by a latch, and a plain ``.op`` picks the state with ready low, so sial_ctrl keeps the
clamps closed. The transient benches (func, wake) were not affected, because the latch sets on the way up.
