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

The table gives vds - vdsat in volts from ``tclsh tools/operating_point.tcl
devices`` at each corner (``make operating-point`` writes the same records
under ``runs/op``).

.. list-table::
   :header-rows: 1

   * - device
     - feeds
     - tt
     - fast_cold
     - fast_hot
     - slow_cold
     - slow_hot
   * - xref_mirror, xref_mcasc
     - ngate
     - 0.090, 0.224
     - 0.121, 0.370
     - 0.089, 0.111
     - 0.052, 0.136
     - 0.056, 0.080
   * - xref_pdiode, xref_pcasc
     - pgate
     - 0.087, 0.096
     - 0.114, 0.069
     - 0.084, -0.015
     - 0.054, 0.224
     - 0.057, 0.106
   * - xcn_source, xcn_pcasc
     - vcn
     - 0.117, 0.095
     - 0.146, 0.250
     - 0.108, -0.090
     - 0.076, 0.079
     - 0.082, -0.056
   * - xtrim_sum, xtrim_scasc
     - psum
     - 0.096, 0.088
     - 0.121, 0.064
     - 0.095, -0.025
     - 0.063, 0.216
     - 0.068, 0.095
   * - xrep_source, xrep_pcasc
     - vb1
     - 0.099, 0.215
     - 0.128, 0.364
     - 0.100, 0.090
     - 0.061, 0.130
     - 0.067, 0.066
   * - xsink_source, xsink_pcasc
     - nbias
     - 0.092, 0.358
     - 0.123, 0.507
     - 0.091, 0.212
     - 0.055, 0.288
     - 0.059, 0.206
   * - xref_wide
     - reference
     - 0.078
     - 0.083
     - 0.099
     - 0.053
     - 0.076

At typical the reference current stays at 63.43 uA and vb1 moves from 0.588
to 0.591 V. The uncascoded outputs of pgate and psum (xfol_source,
xtrim_feed, xcasc_source) gain about 2 % of current, because the diode-side
mirror device now runs at 0.25 V in place of 0.35 V, so vbf rises from 0.941
to 0.951 V and the supply current from 5.81 to 5.90 mA.

The diode-side cascodes still sit under vdsat at fast_hot (xref_pcasc 15 mV,
xtrim_scasc 25 mV). On the diode side the cascode's vsd is the mirror's vsg
less the mirror's vsd, and at ff, 1.08 V and 85 C the mirror's vsg is 0.42 V
against two saturation voltages of about 0.18 V each, so the pair has 70 mV
to share where 100 mV is needed. Longer mirror devices (1.3 um) raise that
to 85 mV and cost the vb1 cascode its margin at slow_hot.

The devices meant for triode or off are listed under each block's table in
the operating-point records. Beside them, these run with less than 50 mV:

- xref_dcasc and xref_wcasc at fast_hot (-0.023 and 0.034 V) and xref_wcasc
  at slow_hot (0.030 V), because vcn, set from the tap of xcn_rbot, sits
  high against ngate and pgate at the low supply.
- xcn_pcasc at fast_hot and slow_hot, for the same vcn.
- xrep_cascode at tt, fast_cold and fast_hot (0.034, -0.051 and 0.033 V),
  because vb2 now holds M1's drain, and with it the replica drain, within
  vdsat of vb1.
- xfol_diode at fast_hot (0.036 V), a diode in weak inversion.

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

With pcascode referred to vdd the patched copy no longer fails the row
cleanly. At slow_cold its fast ramp starts the reference at 3.2 us, 2.2 us
after the ramp, but the slow ramp stops with "Timestep too small" at
101.5 us, where the reference snaps on near the top of the ramp, so the run
gives no figure. Small changes to pcascode's node move that stop, and a run
with an unused device on the node ended cleanly, so the stop is a matter of
the solver at the snap. Before the change the snap also came at about 84 us
with ngate charged to 0.6 V, and the run ended cleanly. At tt the fault
reads 0.069 us, and read 0 us before, so the row is met there either way.
This is open: the fault must be caught again before the change is merged.

Note that a slip which holds the reference at zero, such as the injector's
drain on ngate in place of pgate, leaves the startup row with no figure at
tt, slow_cold and fast_cold (2.7 nA at tt after the fast ramp). signoff
counts a run that gives no figure as an error rather than as a caught fault,
so the planted fault is the one that still prints a late start-up time.
