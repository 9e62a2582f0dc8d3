Bias sources and bias nodes
===========================

cgm_bias and casc_bias give the core and the followers their bias: vb1 for
the input pair's gates, vb2 for the cascodes, vbf for the follower gates and
nbias for the sinks. This note covers how vb2 and vbf are driven within a
few tenths of a volt of the lowest supply, the headroom of every bias current
source, the impedance of the three bias nodes at f2 - f1, the stability of
the two driven loops, and the start-up window that every bench applies to
the reference current.

Driven cascode and follower bias
--------------------------------

At 1.08 V vb2 and vbf sit 0.10 to 0.22 V under the supply (0.960 and 0.974
V at slow_hot), so a pmos current source feeding either node cannot keep its
vds above vdsat. In the
first circuit xcasc_source ran 73 mV and xfol_source 30 mV under vdsat at
slow_hot, the icasc ratio fell from 2.93 to 2.55, and vb2 and vbf followed
the supply.

Both nodes are therefore driven by a pmos pass device whose gate is set by
a loop, and every current source feeds a node well under the supply.

casc_bias sets vb2 so that the pair's M1 drain sits at half of the load
drain. A load replica holds two fingers of each pair device, xcasc_top1 and
xcasc_top2 on vb2 over xcasc_bottom1 and xcasc_bottom2 on vb1, under
xcasc_load1 to xcasc_load4, an eighth of a side's load drawn as four series
segments of the core's load unit. The replica drain (top) therefore
follows the core's drains over trim, corner and temperature. Two equal rhigh
halves, xcasc_upper and xcasc_lower, divide top to tap. The pmos sense pair
xcasc_sense (gate on mid, the replica's M1 drain) and xcasc_ref (gate on tap)
shares the tail current icasc from xcasc_source in cgm_bias. The sense side
is mirrored by xcasc_drive into xcasc_mirror, which opens xcasc_pass and
pushes vb2 up. The reference side is mirrored four times by xcasc_pull, which
pulls vb2 down. The loop settles where mid equals tap, so M1 and M2 share the
room above vss in the divider's ratio, whatever the threshold voltages. For
the loop-gain measurement the loops bench breaks the loop at the gate of
xcasc_sense (node mid_gate), described under Loop stability.

The diode loads of the sense pair (xcasc_diode and xcasc_dump) and their
mirrors are 1.5 um long. At 4 um their vgs left the sense pair 95 and 81 mV
under vdsat at fast_hot.

The follower bias in cgm_bias drives vbf from xfol_pass in the same way,
around the replica follower xfol_sense over xfol_res. The replica takes its
current from below, and the part of xfol_source's current that it does not
take turns through the common-gate device xfol_turn into xfol_diode, so
xfol_drive opens xfol_pass through xfol_mirror.

The vb1 replica's cascode xrep_cascode takes its gate from vb2, so cgm_bias
has vb2 as a port.

The table gives vb2 and the drains from ``make operating-point`` (records in
``doc/operating_point.rst`` and ``runs/op``), with top and mid taken as the
sums of the replica devices' vds.

.. list-table::
   :header-rows: 1

   * - corner
     - vb2 (V)
     - M1 drain in the core (V)
     - mid (V)
     - top (V)
     - mid / top
     - pass and pull current (uA)
   * - tt
     - 1.013
     - 0.383
     - 0.383
     - 0.781
     - 0.490
     - 25.1
   * - fast_cold
     - 1.056
     - 0.448
     - 0.447
     - 0.903
     - 0.495
     - 28.9
   * - fast_hot
     - 0.862
     - 0.294
     - 0.293
     - 0.597
     - 0.491
     - 31.4
   * - slow_cold
     - 1.018
     - 0.343
     - 0.343
     - 0.739
     - 0.464
     - 16.1
   * - slow_hot
     - 0.960
     - 0.314
     - 0.313
     - 0.656
     - 0.477
     - 21.6

The replica's M1 drain agrees with the core's within 1 mV. mid stays under
half of top by 1 to 7 %, most at slow_cold, because the sense pair's two
halves run at unequal currents at the loop's finite gain.

The IIP3 figures and the supply table of earlier versions of this section
were taken with an earlier vb2 loop (a sense stack that turned its surplus
into xcasc_pass) and have not been rerun on the circuit above.

With that earlier loop, M1 kept 0.159 V above vdsat at slow_hot and M2
0.104 V. The table gives ``signoff sim signoff/daunt.toml iip3 --corner
CORNER --samples 0`` from that time, against the limit of -5 dBm.

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3 (dBm)
     - at the drains (dBm)
   * - tt
     - 5.84
     - 15.10
   * - slow_hot
     - 1.29
     - 3.33
   * - fast_hot_low_bcs (ff, 1.08 V, 85 C, bcs)
     - -1.59
     - -1.23

Headroom of the current sources
-------------------------------

The pmos cascodes of cgm_bias take their common gate, pcascode, from a
cascode finger run as a diode (xpcasc_diode) under a resistor from vdd
(xpcasc_res), fed by four trim units from tdiode. The diode matches the
cascodes in density and in its source-to-well voltage, so every pmos mirror
device sits at the resistor's drop, about 0.25 V at typical. That drop is
the reference current times rppd, which grows at hot and with bcs passives
as the mirror's vdsat does. The gate was first a resistor tap referred to
vss, so at 1.32 V the cascodes took the extra supply and the diode-side
cascodes left saturation (xref_pcasc 0.151 V under vdsat at fast_cold). The
cascodes were shortened from 0.5 to 0.25 um at the same width, which lowers
their vdsat for the diode-side pairs.

The table gives vds - vdsat in volts from ``make operating-point`` at each
corner (``doc/operating_point.rst`` at tt, ``runs/op`` at the others).

.. list-table::
   :header-rows: 1

   * - devices
     - feeds
     - tt
     - fast_cold
     - fast_hot
     - slow_cold
     - slow_hot
   * - xref_mirror, xref_mcasc
     - ngate
     - 0.089, 0.227
     - 0.120, 0.372
     - 0.088, 0.113
     - 0.052, 0.138
     - 0.055, 0.082
   * - xref_pdiode, xref_pcasc
     - pgate
     - 0.086, 0.097
     - 0.113, 0.070
     - 0.083, -0.014
     - 0.053, 0.225
     - 0.056, 0.107
   * - xcn_source, xcn_pcasc
     - vcn
     - 0.116, 0.101
     - 0.145, 0.256
     - 0.108, -0.086
     - 0.075, 0.083
     - 0.081, -0.051
   * - xtrim_sum, xtrim_scasc
     - psum
     - 0.095, 0.089
     - 0.120, 0.065
     - 0.094, -0.024
     - 0.062, 0.217
     - 0.067, 0.096
   * - xrep_source, xrep_pcasc
     - vb1
     - 0.098, 0.218
     - 0.126, 0.367
     - 0.099, 0.093
     - 0.060, 0.133
     - 0.066, 0.069
   * - xsink_source, xsink_pcasc
     - nbias
     - 0.091, 0.361
     - 0.122, 0.510
     - 0.090, 0.215
     - 0.055, 0.290
     - 0.058, 0.209
   * - xref_wide, xref_wcasc
     - pgate
     - 0.076, 0.203
     - 0.081, 0.383
     - 0.096, 0.038
     - 0.051, 0.142
     - 0.074, 0.034
   * - xref_diode1, xref_dcasc
     - ngate
     - 0.108, 0.129
     - 0.105, 0.131
     - 0.121, -0.020
     - 0.089, 0.264
     - 0.110, 0.118
   * - xrep_diode1, xrep_cascode
     - vb1
     - 0.183, 0.027
     - 0.241, -0.056
     - 0.070, 0.026
     - 0.180, 0.146
     - 0.118, 0.111
   * - xcasc_sense, xcasc_ref
     - vb2 loop
     - 0.232, 0.247
     - 0.322, 0.330
     - 0.073, 0.084
     - 0.233, 0.284
     - 0.120, 0.150
   * - xfol_diode
     - vbf loop
     - 0.180
     - 0.175
     - 0.073
     - 0.277
     - 0.172

xref_res was lengthened from 23.85 to 24.2 um. With pcascode referred to vdd
the uncascoded outputs of pgate and psum (xfol_source, xtrim_feed,
xcasc_source) gained about 2 % of current, because the diode-side mirror
device runs at 0.25 V in place of 0.35 V, and the pair current at typical
rose from 1.104 to 1.118 mA. At 24.2 um the reference reads 62.21 uA against
63.43 uA, the pair current 1.107 mA, vb1 0.588 V and the supply current
5.801 mA (``make operating-point``, ``runs/op/tt.txt``).

Every device meant to saturate keeps 50 mV above vdsat at the five corners,
except five cascodes, which the records list under each block's table with
their reason. Four of them sit between a diode's drain and its own gate, so
the cascode's vds is the diode's vgs less the diode's vds, and the two
margins can only share what the diode's vgs leaves over both saturation
voltages:

- xref_pcasc and xtrim_scasc at fast_hot (-0.014 and -0.024 V). At ff, 1.08
  V and 85 C the mirror's vsg is 0.42 V, and the pairs have 69 and 70 mV of
  margin to share where 100 mV is needed. Four times wider cascodes (and
  pcascode's diode with them) raise that to 90 mV. Denser mirror devices
  gain vsg faster than vdsat (13 mV more for a 6 by 1.2 um finger than for 6
  by 0.85 um at fast_hot, in a sweep of the lone device), but every output
  gives up the extra vdsat, and the vb1 branch holds only 69 mV at slow_hot.
- xref_dcasc at fast_hot (-0.020 V). Its margin and the diodes' add to 0.10
  V, and vcn, which it shares with xref_wcasc, sets the split.
- xrep_cascode at tt, fast_cold and fast_hot (0.027, -0.056 and 0.026 V).
  Its source follows M1's drain, which casc_bias now holds at half of the
  replica drain, so its vds is about vb1 less M1's drain (0.561 V against
  0.448 V at fast_cold).

xref_wcasc is the fifth (0.038 V at fast_hot, 0.034 V at slow_hot). It
shares pgate to degen with xref_wide, and the pair has 108 to 134 mV of
margin at 85 C, but vcn sets the split, and xref_wide holds only 51 mV at
slow_cold. A wider xcn_diode with a longer xcn_rbot steepens vcn's fall with
temperature by a few millivolts, and eight times the width left the
reference in its zero-current state at slow_cold in the operating point.

A diode-side cascode under its margin moves its diode's vds, and with it the
current that the diode mirrors. xrep_cascode is the one whose diode sets a
core current, so its cost was measured against an ideal cascode, a voltage
source in its place that holds the replica drain at M1's drain (one
operating point a corner, iterated to 0.5 mV, copies of the circuit outside
the project). The replica with the real cascode runs at a lower vds, so vb1
and the pair current read higher:

.. list-table::
   :header-rows: 1

   * - corner
     - xrep_cascode vds - vdsat (V)
     - vb1 (mV over ideal)
     - pair current (% over ideal)
   * - tt
     - 0.027
     - 1.1
     - 1.06
   * - fast_cold
     - -0.056
     - 1.9
     - 1.82
   * - fast_hot
     - 0.026
     - 0.7
     - 0.55
   * - slow_cold
     - 0.146
     - 0.4
     - 0.46
   * - slow_hot
     - 0.111
     - 0.3
     - 0.28

At slow_cold and slow_hot, where the cascode is saturated, the replica drain
still sits 4 to 5 mV under M1's drain, which accounts for the 0.3 to 0.5 %
that remains. Beyond that, the edge costs the pair about 0.6 % at tt and
1.4 % at fast_cold.

The devices meant for triode or off are listed under each block's table in
the same records. xcn_pcasc is among them. It feeds vcn within a cascode's
vsg of its own gate, so it leaves saturation at 1.08 V and 85 C (-0.086 V at
fast_hot), while xcn_source under it keeps 0.108 V. It stays, because with
an uncascoded feed the loop has a second operating point with pgate near 0.2
V. The operating-point tool prints any other device of cgm_bias or casc_bias
under 50 mV, and at the five corners it prints none.

Bias node impedance
-------------------

The figures in this section were taken with the earlier vb2 loop and have
not been rerun on the current casc_bias.

The core's even-order current at f2 - f1 reaches vb2 through the cascodes'
gates, and vb1 and vbf through the gate resistors. Each of the three nodes
then carried two cap_cmim of 7.8 pF (the kit's cell stops at 8 pF), 31,100
um\ :sup:`2` in all against 4,800 um\ :sup:`2` before, and vb2 and vbf are
driven by their loops. The table gives ``tclsh tools/bias_impedance.tcl``
at typical and at slow_hot (``--process ss --res wcs --cap wcs --vdd 1.08
--temp 85``), and the same tool on the first circuit's netlists
(``--circuit``).

.. list-table::
   :header-rows: 1

   * - node
     - 20 MHz, first (ohm)
     - 20 MHz (ohm)
     - 2 GHz, first (ohm)
     - 2 GHz (ohm)
     - 20 MHz at slow_hot, first (ohm)
     - 20 MHz at slow_hot (ohm)
   * - vb1
     - 614
     - 377
     - 29.6
     - 5.1
     - 664
     - 365
   * - vb2
     - 2397
     - 543
     - 29.1
     - 5.1
     - 2044
     - 493
   * - vbf
     - 2532
     - 507
     - 40.7
     - 5.2
     - 2389
     - 463

vb1's impedance at 20 MHz is set by the replica's own conductance as much as
by its capacitors. The loop of vb2 crosses over near f2 - f1, where vb2's
impedance rises above its value at 100 kHz by 8 % at typical and by 13 % at
fast_cold (564 to 609 and 429 to 483 ohm, the tool's peak column). vb1 and
vbf show no peak at the four CI corners.

Decoupling
----------

The table above was taken with 15.6 pF of cap_cmim on each node. Before the
bias blocks were drawn, the decoupling was sized again from what it must
hold, with the three nodes scaled together (``runs/decoupling/record.txt``).
From 13 units of 10u x 10u nmos capacitance down to one (about 15 pF to 1.2
pF a node), the IIP3 at typical moved by 0.1 dB and at fast_hot by 0.05 dB,
and the noise figure at typical not at all, because the core's
common-mode shunts already return the inputs' common mode. The loops' phase
margin falls as the capacitance shrinks, from 86 degrees to 65 degrees at
fast_cold with one unit, so the size is set by the loops with margin to
spare.

Each of vb1, vb2 and vbf now carries 300 um\ :sup:`2` of sg13_lv_nmos gate
(w = 150u, l = 2u in 15 fingers, about 3.5 to 3.7 pF), and nbias 200
um\ :sup:`2`. The gate sits on the node and drain, source and bulk on vss,
and every node sits above threshold at every corner. The short fingers keep
the channel's delay small at 1 and 2 GHz. A first cut with l = 10u held
only 0.8 pF at 1 GHz in the kit's RF parameter set. With the RF parameter
set on the four capacitors as a bound, the IIP3 reads 9.13 dBm at typical
(9.45 dBm without it), 4.28 dBm at slow_hot and 2.67 dBm at fast_hot, the
noise figure at slow_hot 4.29 dB and the gain 14.37 dB. The loops keep 75.5
degrees or more at the five corners. Gate leakage reaches about 0.3 uA a
node at fast_hot, which the loops supply, and the power-down switches take
every node to vss, so the capacitors hold no voltage when off. The six
cap_cmim of 7.8 pF took 31,104 um\ :sup:`2`. The nmos capacitors take 1,100
um\ :sup:`2` of gate.

The trim keeps vb1 within 0.5 mV of the first circuit at every code, so the
default code stays where the cancellation sweep put it (``runs/trim/tt.txt``,
``make trim``: 0.5916 V at code 100 against 0.5911 V). The supply current at
typical rose from 5.49 to 5.53 mA. At ff, 1.32 V and 85 C with bcs passives
it read 7.35 mA against 7.21 mA before, both with the core extracted with
capacitance only, under the 7.5 mA limit that is judged at 1.2 V and 27 C.
With wire resistance it reads 7.29 mA (``runs/crossings/record.txt``).

Loop stability
--------------

The loops bench measures the loop gain of the vb2 and vbf loops in the
whole IP from 1 kHz to 10 GHz, with the same fixture as the ac bench. The vb2
loop is broken at the gate of xcasc_sense and the vbf loop at the gate of
xfol_pass, each by a zero-volt source in series with the gate. The blocks
hold no such source, because LVS of a drawn block would refuse it. The bench
is a command (``tools/loops.tcl``) that copies the netlist of the run into
its run folder, moves the gate of xcasc_sense (in casc_bias) and of xfol_pass
(in cgm_bias) to a new node (mid_gate and famp_gate) with the probe
(vcasc_probe and vfol_probe) between, and runs ``bench/loops.spice`` on that
copy. It fails when either instance or subcircuit is missing. The loop gain
is found by Middlebrook's double injection, one ac run with a voltage in the
probe and one with a current into the gate side, combined as T = (Tv Ti - 1)
/ (Tv + Ti + 2). The result does not depend on the ratio of the impedances
on the two sides of the break. ``tools/loop_margin.tcl`` finds the one
frequency at which abs(T) falls through 1 and takes the phase margin there.
A sweep with no crossing, or more than one, gives no figure. The row
loop_margin requires at least 45 degrees for the smaller of the two margins
at every corner.

The table gives ``signoff sim signoff/daunt.toml loops --corner CORNER
--samples 0`` at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - vb2 crossover (MHz)
     - vb2 margin (deg)
     - vbf crossover (MHz)
     - vbf margin (deg)
   * - tt
     - 2.35
     - 89.4
     - 2.72
     - 85.8
   * - fast_cold
     - 3.26
     - 88.5
     - 4.10
     - 84.1
   * - fast_hot
     - 2.52
     - 89.2
     - 2.37
     - 86.3
   * - slow_cold
     - 1.12
     - 135.1
     - 2.30
     - 88.8
   * - slow_hot
     - 1.56
     - 101.8
     - 1.64
     - 89.3

Both loops cross over between 1 and 4.1 MHz, under f2 - f1. With the sense
diodes at 4 um the same bench read 87.0 degrees at 2.17 MHz at tt and 139.8
degrees at 0.93 MHz at slow_cold, so the shorter diodes moved neither much.

Settling of the bias nodes
--------------------------

The startup row judges the reference current alone, while vb1, vb2 and vbf
each carry their decoupling. The startup bench
therefore also records the three nodes, and ``tools/startup.tcl`` gives
bias_settle_us, the last time after the end of either ramp at which one of
them lies more than 10 mV from its value at the end of the record. The
project's row bias_settle holds it to the 1 us of the start-up requirement.

.. list-table:: ``signoff sim signoff/daunt.toml startup --corner CORNER --samples 0``
   :header-rows: 1

   * - corner
     - startup_us
     - bias_settle_us
   * - tt
     - 0
     - 0.243
   * - fast_cold
     - 0
     - 0.062
   * - fast_hot
     - 0
     - 0.077
   * - slow_cold
     - 0
     - 0.477
   * - slow_hot
     - 0
     - 0.517

Start-up window
---------------

The beta multiplier also has a zero-current solution, so every bench holds
its figures back unless the reference current lies within 10 % of its design
value at the run's corner. ``tools/bias.tcl`` takes the corner from
SIGNOFF_PROCESS, SIGNOFF_RES, SIGNOFF_TEMP and SIGNOFF_VDD, which signoff
sets in every run, and fails when one is missing. The design value is

.. math::

   I_{ref} = I_0(\mathrm{process}) \, k(\mathrm{res})
   \left(\frac{T}{300.15\ \mathrm{K}}\right)^{0.5592} e^{0.0413\,(V_{dd} - 1.2\ \mathrm{V})}

with I\ :sub:`0` of 63.91, 60.75 and 64.64 uA for tt, ss and ff, and k of 1
for typical, 0.8843 for wcs and 1.1475 for bcs rppd. The rppd corner moves
the reference far more than the MOS corner does, because xref_res sets the
reference current. The first window took ss to mean wcs and ff
to mean bcs, so at a crossing where they part, such as ss and -20 C with bcs
passives (63.4 uA against a window of 44.5 to 54.4 uA), no bench printed a
figure although the circuit worked. ``tools/reference_fit.tcl`` fits the
model to the operating points of all 81 combinations of MOS corner, rppd
corner, temperature and supply, and checks the constants held in
``tools/bias.tcl`` against them. The largest error is 1.05 %, and the table
of all 81 points is part of the crossings record (``make crossings``).

Start-up fault
--------------

The trim pins ramp with the supply in the startup bench (fixture subcircuit
trim_ramp), as a pad ring driven from the rail would, and both ramps start
at the four CI corners and at the seven crossings. The planted fault
``signoff/faults/startup.patch`` wires the injector's gate to tdiode, the
gate of the sense device, in place of the sense node. tdiode stays at zero
until the reference runs, so the injector never fires, and the reference
has to start from the supply ramp alone.

With pcascode referred to vdd the patched copy stopped giving a figure at
slow_cold. Its fast ramp never started the reference within the 3 us that
the record then ran past the ramp (22 nA at the end), and its slow ramp
stopped with "Timestep too small" at 101.5 us, where the reference snaps on
near the top of the ramp. The bench now runs the fast record 23 us past the
ramp and limits the slow record's step to 20 ns in place of 50 ns. Both are
changes to how long and how finely the bench looks, and neither limit moved.
On a patched copy at slow_cold the reference then starts 12.14 us after the
fast ramp and 1.57 us after the slow one, so the row fails there with
startup_us = 12.14, and at tt it is met at 0.069 us (``signoff sim
signoff/daunt.toml startup --corner CORNER --samples 0`` on the copy).
Without the patch every corner reads 0 us (table above). The longer records
take the startup bench at tt from 8.5 to 24 s of CPU.

Note that a slip which holds the reference at zero, such as the injector's
drain on ngate in place of pgate, left the startup row with no figure at
tt, slow_cold and fast_cold with the shorter fast record (2.7 nA at tt after
the fast ramp). signoff
counts a run that gives no figure as an error rather than as a caught fault,
so the planted fault is the one that still prints a late start-up time.
