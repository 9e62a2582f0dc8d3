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

At 1.08 V and 85 C vb2 sits 75 mV and vbf 130 mV under the supply, so a pmos
current source feeding either node cannot keep its vds above vdsat. In the
first circuit xcasc_source ran 73 mV and xfol_source 30 mV under vdsat at
slow_hot, the icasc ratio fell from 2.93 to 2.55, and vb2 and vbf followed
the supply.

Both nodes are now driven by a pmos pass device in triode whose gate is set
by a loop, and every current source feeds a node at 0.66 to 0.76 V instead.
In casc_bias the sense stack (xcasc_top on xcasc_bottom, both gates on vb2)
takes icasc from below. Whatever part of icasc the stack does not take flows
through the common-gate device xcasc_turn into xcasc_diode, and xcasc_drive
mirrors it into xcasc_mirror, which opens xcasc_pass. The loop settles where
the stack takes all of icasc except about 2 uA, close to the self-biased
stack of the first circuit, which took all of it, so vb2 keeps its value at
typical (0.957 V against 0.958 V). xcasc_turn has its gate on the stack's
middle node, which holds the top device at 0.37 to 0.46 V of vds over the CI
corners, close to the vds of M2 in the core. xcasc_load is the loop's only
pull-down. xcasc_kick lifts vb2 from icasc while the stack is still off and
is cut off once the loop runs. The follower bias in cgm_bias works the same
way around the replica follower xfol_sense and xfol_res. The replica now
runs at 0.37 V of vds rather than as a diode, so xfol_res was shortened from
20.4 to 19.3 um to keep the follower output at 0.350 V at typical.

The vb1 replica's cascode xrep_cascode takes its gate from vb2, which was
the icasc net before, so cgm_bias has vb2 as a port.

The table gives the bias at ss, 85 C and wcs passives against the supply,
from ``tclsh tools/operating_point.tcl devices --process ss --res wcs --cap
wcs --temp 85 --vdd V`` on the first circuit and on this one.

.. list-table::
   :header-rows: 1

   * - supply (V)
     - vb2, first (V)
     - vb2 (V)
     - vbf, first (V)
     - vbf (V)
     - M1 drain, first (V)
     - M1 drain (V)
   * - 1.08
     - 0.971
     - 1.005
     - 0.920
     - 0.951
     - 0.325
     - 0.351
   * - 1.20
     - 1.004
     - 1.009
     - 0.940
     - 0.952
     - 0.360
     - 0.362
   * - 1.32
     - 1.012
     - 1.011
     - 0.948
     - 0.954
     - 0.373
     - 0.370

M1's drain still rises by 19 mV over the supply range, because M2's vgs
falls with its own vds at 0.13 um. At slow_hot M1 now keeps 0.159 V above
vdsat (0.134 V before), and M2 keeps 0.104 V (0.143 V before), so the
two-tone test at 1.08 V and 85 C loses some IIP3 to M2. The table gives
``signoff sim signoff/daunt.toml iip3 --corner CORNER --samples 0`` (and
the crossings configuration for fast_hot_low_bcs) on the first circuit and on
this one, against the limit of -5 dBm, both with the core extracted with
capacitance only. The figures with wire resistance are in the README.

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3, first (dBm)
     - IIP3 (dBm)
     - at the drains, first (dBm)
     - at the drains (dBm)
   * - tt
     - 5.80
     - 5.84
     - 14.26
     - 15.10
   * - slow_hot
     - 1.77
     - 1.29
     - 5.20
     - 3.33
   * - fast_hot_low_bcs (ff, 1.08 V, 85 C, bcs)
     - -0.28
     - -1.59
     - 0.46
     - -1.23

At typical the two IM3 products now read 5.84 and 6.10 dBm (5.80 and 5.87
dBm before).

Headroom of the current sources
-------------------------------

Every mirror output of cgm_bias and its cascode keeps at least 50 mV of vds
above vdsat at slow_hot and slow_cold. The column vds - vdsat of
``runs/op/slow_hot.txt`` and ``runs/op/slow_cold.txt`` (``make
operating-point``) reads it directly. To make room for both the source and
its cascode at 1.08 V, the pmos cascode gate tap was raised from 0.25 to
0.34 V at 85 C, the cascodes were made as wide as their sources, the devices
on pgate were shortened from 1 to 0.85 um, and the cascodes of vb1 and psum,
whose drains sit highest, take cntop, 15 mV above the tap.

.. list-table::
   :header-rows: 1

   * - device
     - feeds
     - slow_hot (V)
     - slow_cold (V)
   * - xref_mirror, xref_mcasc
     - ngate
     - 0.053, 0.071
     - 0.128, 0.052
   * - xref_pdiode, xref_pcasc
     - pgate
     - 0.053, 0.097
     - 0.129, 0.139
   * - xcn_source
     - vcn
     - 0.083
     - 0.155
   * - xtrim_feed
     - tgate
     - 0.250
     - 0.195
   * - xtrim_sum, xtrim_scasc
     - psum
     - 0.053, 0.100
     - 0.130, 0.140
   * - xrep_source, xrep_pcasc
     - vb1
     - 0.052, 0.074
     - 0.128, 0.056
   * - xcasc_source
     - icasc
     - 0.141
     - 0.187
   * - xfol_source
     - ffeed
     - 0.198
     - 0.233
   * - xsink_source, xsink_pcasc
     - nbias
     - 0.055, 0.198
     - 0.130, 0.205
   * - xref_wide
     - reference
     - 0.077
     - 0.053

The following run with less by design. xcasc_pass and xfol_pass are in
triode at 1.08 V, and their loops set their gates. xcasc_bottom is the M1
copy, whose drop sets M1's vds. xcn_pcasc drives vcn, which sits within a
cascode's vsg of the tap, so it is in triode at 1.08 V while xcn_source
keeps 83 mV. xref_wcasc keeps 30 mV at slow_hot, because pgate lies only
0.36 V above degen there and xref_wide, the reference's own device, takes the
larger share. The cascodes on the diode side of each mirror (xref_pcasc,
xtrim_scasc) enter triode at 1.2 and 1.32 V, since the diode's gate rises
with the supply while the cascode source does not. The cascodes of the
outputs stay saturated there.

Bias node impedance
-------------------

The core's even-order current at f2 - f1 reaches vb2 through the cascodes'
gates, and vb1 and vbf through the gate resistors. Each of the three nodes
now carries two cap_cmim of 7.8 pF (the kit's cell stops at 8 pF), 31,100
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
whole IP from 1 kHz to 10 GHz, with the same fixture as the ac bench. Each
loop is broken at the gate of its pass device by a zero-volt source in
series with it. The blocks hold no such source, because LVS of a drawn block
would refuse it. The bench is a command (``tools/loops.tcl``) that copies the
netlist of the run into its run folder, moves the gate of xcasc_pass (in
casc_bias) and of xfol_pass (in cgm_bias) to a new node (amp_gate and
famp_gate) with the probe (vcasc_probe and vfol_probe) between, and runs
``bench/loops.spice`` on that copy. It fails when either instance or
subcircuit is missing. The loop gain is found by
Middlebrook's double injection, one ac run with a voltage in the probe and
one with a current into the gate side, combined as T = (Tv Ti - 1) / (Tv +
Ti + 2). The result does not depend on the ratio of the mirror's impedance
to the gate's, which is not small near crossover. ``tools/loop_margin.tcl``
finds the one frequency at which abs(T) falls through 1 and takes the phase
margin there. A sweep with no crossing, or more than one, gives no figure.
The row loop_margin requires at least 45 degrees for the smaller of the two
margins at every corner.

The table gives ``signoff sim signoff/daunt.toml loops --corner
tt,slow_hot,slow_cold,fast_cold --samples 0``.

.. list-table::
   :header-rows: 1

   * - corner
     - vb2 crossover (MHz)
     - vb2 margin (deg)
     - vbf crossover (MHz)
     - vbf margin (deg)
   * - tt
     - 15.1
     - 67.9
     - 2.00
     - 91.4
   * - slow_hot
     - 5.27
     - 94.6
     - 1.27
     - 93.2
   * - slow_cold
     - 10.1
     - 81.5
     - 1.58
     - 93.6
   * - fast_cold
     - 21.7
     - 65.7
     - 2.94
     - 90.9

The vb2 loop is the faster of the two and has the least margin at
fast_cold, where its crossover lies near f2 - f1. Its phase lag there is
what lifts vb2's impedance above that of its capacitors alone at 20 MHz.
The vbf loop has under half the low-frequency gain of the vb2 loop (25 dB
against 32 dB at typical) and crosses over below 3 MHz.

Settling of the bias nodes
--------------------------

The startup row judges the reference current alone, while vb1, vb2 and vbf
each carry 15.6 pF and are pulled down by 4 to 12 uA. The startup bench
therefore also records the three nodes, and ``tools/startup.tcl`` gives
bias_settle_us, the last time after the end of either ramp at which one of
them lies more than 10 mV from its value at the end of the record. The
project's row bias_settle holds it to the 1 us of the start-up requirement.

.. list-table:: bias_settle_us, ``signoff sim signoff/daunt.toml startup --corner C``
   :header-rows: 1

   * - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 0.053
     - 0.333
     - 0.297
     - 0.015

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
until the reference runs, so the injector never fires. The reference then
starts from the supply ramp alone, which takes 0 us at tt, slow_hot and
fast_cold but 1.149 us at slow_cold, so the startup row fails there with a
figure (``signoff sim signoff/daunt.toml startup --corner
tt,slow_hot,slow_cold,fast_cold --samples 0`` on a patched copy).

Note that a slip which holds the reference at zero, such as the injector's
drain on ngate in place of pgate, leaves the startup row with no figure at
tt, slow_cold and fast_cold (2.7 nA at tt after the fast ramp). signoff
counts a run that gives no figure as an error rather than as a caught fault,
so the planted fault is the one that still prints a late start-up time.
