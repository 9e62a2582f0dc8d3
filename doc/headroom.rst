Cascode headroom
================

The cascode M2 must stay at least 50 mV above vdsat at the trough of the
-30 dBm two-tone swing on its drain, at every corner of the lock. The iip3
bench prints that margin as ``cascode_margin_v``, the least value of
v(drp) - v(d1a) - vdsat and v(drn) - v(d1b) - vdsat over the recorded 60 ns.
The extracted core's devices carry no schematic names, so vdsat is read from
the replica xcasc_top in casc_bias, one cascode finger at the pair's current
density and gate voltage. On the schematic core the replica's vdsat lies
within 7 mV of M2's at the five corners, and above it at fast_hot
(0.2205 against 0.2242 V before the change, 0.2227 against 0.2178 V after).

The budget is the drain's DC level less both saturation voltages,
vdd - I RL - vdsat1 - vdsat2, shared between M1 and M2 by vb2. The
constant-gm bias holds gm RL, so the load drop I RL rises with temperature,
and at fast_hot (ff, 1.08 V, 85 C, bcs) the pair carries 1.43 mA against
1.10 mA at typical. The two-tone swing per drain is about 86 mV at typical
(0.262 V of DC margin, 0.176 V at the trough).

.. list-table:: Operating point of the schematic core before the change, trim default (scratch op deck through ``signoff sim --schematic``)
   :header-rows: 1

   * - corner
     - drp (V)
     - M1 vds - vdsat (V)
     - M2 vds - vdsat (V)
     - budget (V)
   * - tt
     - 0.782
     - 0.150
     - 0.262
     - 0.413
   * - slow_hot
     - 0.649
     - 0.159
     - 0.104
     - 0.264
   * - slow_cold
     - 0.740
     - 0.136
     - 0.291
     - 0.428
   * - fast_cold
     - 0.906
     - 0.147
     - 0.400
     - 0.549
   * - fast_hot
     - 0.585
     - 0.156
     - -0.011
     - 0.147

At fast_hot the whole budget is 0.147 V, so M2 can't keep 50 mV above vdsat
under a swing near 90 mV while M1 stays saturated. The row cascode_margin
stays in ``signoff/pending`` with its best figure, 0.013 V at fast_hot on
the final circuit (``make corners-record``, ``runs/corners/iip3.txt``).

Attempts
--------

1. xcasc_bottom widened from 0.49 to 0.7 um, which lowers d1a and moves M1's
   spare margin to M2 at every corner. Two-tone runs on the extracted core
   (scratch configuration, 5 ps step): cascode_margin_v -0.011 V at
   fast_hot and 0.090 V at slow_hot. IIP3 at the port 4.57, 2.17, 2.52, 5.76
   and 0.83 dBm at tt, slow_hot, slow_cold, fast_cold and fast_hot, against
   5.48, 1.05, 3.37, 7.12 and -1.91 dBm before.

2. xcasc_bottom at 0.8 um, which leaves M1 60 mV above vdsat at every corner
   (0.058 V at fast_hot). cascode_margin_v 0.012 V at fast_hot and 0.113 V at
   slow_hot. IIP3 at the port 4.01, 2.05, 2.02, 5.11 and 1.45 dBm, and at the
   drains 7.40, 4.59, 6.91, 8.46 and 2.26 dBm. This is the circuit kept,
   because the least IIP3 over the corners rises from -1.91 to 1.45 dBm.

3. The loads shortened from 5.5 to 4.9 um (375 to 334 ohm) on top of
   attempt 2, for 50 mV more budget at fast_hot. M2's DC margin there rises
   to 0.138 V (schematic op), enough for about 50 mV at the trough, but the
   noise figure at slow_hot rises by 0.23 dB on the schematic core
   (4.05 to 4.28 dB), which takes the extracted core's 4.34 dB over the
   4.5 dB limit. At 4.5 um the rise is 0.39 dB. The loads were kept.

A wider cascode does not help. Doubling M2 to 120 um (schematic op at
fast_hot, xcasc_bottom 0.8 um) gives a budget of 0.152 V against 0.149 V,
because vdsat in moderate inversion falls only slowly with the inversion
coefficient. What is left is a bias law whose pair current rises less with
temperature than constant gm, which would move gain, match and the
cancellation together.

Trim centre after the change
----------------------------

With M1 60 mV above vdsat, the drains' IIP3 at typical falls monotonically
across the trim range, from 8.39 dBm at pin code 100 (offset -4, the lowest
vb1) to 6.34 dBm at 011 (offset +3), 7.40 dBm at the default 000
(``signoff sim signoff/daunt.toml iip3 --corner tt --at trim_code=...``,
5 ps step). Fewer fixed trim units move the whole range down: with 9 fixed
units in place of 13 the default reads 8.40 dBm at the drains, with 7 units
7.82 dBm and with 5 units 5.77 dBm, so the drains' peak lies near offset -4.
The noise figure at slow_hot forbids that centre. It rises by about 0.1 dB a
code as vb1 falls: 4.28 dB at the default, 4.36 and 4.46 dB one and two codes
lower, and 4.69 dB at offset -4 (``signoff sim signoff/daunt.toml noise
--corner slow_hot --at trim_code=...``). The range was therefore left where
it is, with the drains' peak at its lower end, and the row trim_drain_peak
stands in ``signoff/pending``.
