Cascode headroom
================

The room on each drain is its DC level less both saturation voltages,
vdd - I RL - vdsat1 - vdsat2. casc_bias shares it between the input device
M1 and the cascode M2 by setting vb2. M1 needs room for the cancellation of
the pair's third-order terms, which at typical lies near 0.39 V of vds, and
M2 needs room for the two-tone swing on its drain and 50 mV above vdsat at
the trough. The iip3 bench prints that margin as ``cascode_margin_v``, the
least value of v(drp) - v(d1a) - vdsat and v(drn) - v(d1b) - vdsat over the
recorded 60 ns. The extracted core's devices carry no schematic names, so
vdsat is read from the replica xcasc_top1 in casc_bias, one cascode finger at
the pair's current density and gate voltage.

The constant-gm bias holds gm RL, so the load drop I RL rises with
temperature, and at fast_hot (ff, 1.08 V, 85 C, bcs) the pair carries 1.43 mA
against 1.10 mA at typical. The room at fast_hot is then about 0.15 V above
both saturation voltages, less than a two-tone swing near 80 mV and 50 mV of
margin, so no split of it meets the row cascode_margin there. It stays in
``signoff/pending`` with its best figure.

Headroom split
--------------

casc_bias holds M1's drain at half of the drain's DC level. A load replica
(two fingers of M1 and of M2 under an eighth of a side's load) reproduces the
drain level at node top, an rhigh divider halves it, and a pmos sense pair
compares the replica's M1 drain with that half. The pair's two sides push vb2
up through the pmos pass and pull it down through xcasc_pull, so the loop has
no fixed pull-down. A ratio sets no threshold, so the split follows the room
over process, temperature and trim, where a device's vgs would not.

.. list-table:: Margins above vdsat on the schematic, default trim code (``make operating-point``, ``runs/op/``, commit fb2f236)
   :header-rows: 1

   * - corner
     - M1 vds - vdsat (V)
     - M2 vds - vdsat (V)
     - vb2 (V)
   * - tt
     - 0.200
     - 0.209
     - 1.015
   * - slow_hot
     - 0.124
     - 0.149
     - 0.961
   * - slow_cold
     - 0.188
     - 0.237
     - 1.019
   * - fast_cold
     - 0.272
     - 0.274
     - 1.058
   * - fast_hot
     - 0.080
     - 0.082
     - 0.864

The trim moves M1's drain by half of the load drop's change, about 11 mV a
code at typical (``tools/operating_point.tcl trim``), in the direction that
keeps the pair near its cancellation: a lower vb1 lowers the current and
raises M1's vds.

Attempts for the split
~~~~~~~~~~~~~~~~~~~~~~

The fixed drop under M1 (below) held M1 60 mV above vdsat at every corner and
gave the drains 7.32 dBm at typical. Three bias laws were tried in its place,
each on the extracted core with the iip3 bench at the default code
(``signoff sim signoff/daunt.toml iip3 --corner CORNER --samples 0``).

1. vb2 from a load replica, with M2's vds held at the vsg of a pmos in weak
   inversion (commit d94f186). At typical the drains read 13.14 dBm and the
   port 9.06 dBm, with the two IM3 sidebands within 0.7 dB of each other and
   the cascode margin 0.120 V. The pmos vsg falls with temperature and at ff,
   so M2 got 0.044 V above vdsat at fast_hot and 0.312 V at slow_cold. At
   fast_hot the port read 0.84 dBm and the cascode margin -0.027 V, both worse
   than the fixed drop (2.28 dBm and 0.013 V).

2. The same sense device fed a forced current from the constant-gm bias, in
   strong inversion, where its vsg varies less over temperature (operating
   point only). Its vsg of about 0.65 V took M2's vds to 0.60 to 0.70 V and
   left M1 in triode at every corner, 0.11 V under vdsat at typical. A level
   shift of 0.3 V from a resistor would bring back the temperature drift of
   attempt 1, so this law was dropped.

3. The ratio described above (commit 5f38fc9, with a pass in saturation and
   the push-pull output added in 3b50c79). Port and drains at the five corners:
   9.27 and 13.40 dBm at typical, 3.95 and 5.03 at slow_hot, 7.37 and 12.06
   at slow_cold, 13.51 and 12.38 at fast_cold, 2.05 and 2.21 dBm at
   fast_hot. The cascode margin at the trough reads 0.133, 0.070, 0.160,
   0.197 and 0.0075 V. This is the circuit kept. On the final circuit, with
   the bias cascodes of R25 and the gain switch in place (``make
   corners-record``, ``runs/corners/iip3.txt``, commit fb2f236), port and
   drains read 9.35 and 13.22 dBm at typical, 4.40 and 5.64 at slow_hot,
   7.54 and 12.39 at slow_cold, 13.78 and 12.60 at fast_cold, 2.59 and
   2.76 dBm at fast_hot, with cascode margins of 0.130, 0.071, 0.156,
   0.196 and 0.011 V.

At typical the two IM3 sidebands at the drains now lie within 0.9 dB of each
other (-101.5 and -102.4 dBV), where the fixed drop left 3 to 4 dB between
them. The drains' IIP3 over the trim range has its maximum at offset -1,
next to the default (``make trim-report``, ``runs/trim_report/tt.txt``).

Fixed drop under M1
-------------------

The design before the split held M1 60 mV above vdsat at every corner with a
sense stack of an M2 copy on a narrow M1 copy fed by a trimmed current. The
attempts below moved M1's spare margin to M2 for the cascode margin at
fast_hot. They are kept for their figures, all on the circuit of that time.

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

Trim centre under the fixed drop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With M1 60 mV above vdsat, the drains' IIP3 at typical falls monotonically
across the trim range, from 8.39 dBm at pin code 100 (offset -4, the lowest
vb1) to 6.34 dBm at 011 (offset +3), 7.40 dBm at the default 000
(``signoff sim signoff/daunt.toml iip3 --corner tt --at trim_code=...``,
5 ps step). Fewer fixed trim units move the whole range down: with 9 fixed
units in place of 13 the default reads 8.40 dBm at the drains, with 7 units
7.82 dBm and with 5 units 5.77 dBm, so the drains' peak lies near offset -4.
The noise figure at slow_hot forbids that centre. It rises by about 0.1 dB a
code as vb1 falls (figures of the circuit before the follower rework, which
later took the default to 4.24 dB): 4.28 dB at the default, 4.36 and 4.46 dB one and two codes
lower, and 4.69 dB at offset -4 (``signoff sim signoff/daunt.toml noise
--corner slow_hot --at trim_code=...``). The range was therefore left where
it was, with the drains' peak at its lower end. The headroom split above
brought the peak inside the range.
