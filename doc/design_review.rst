Design review
=============

The plan of DAUNT was reviewed once before any design work. Each finding below
is a case that was worked through the plan and failed, the fix that the design
carries, and the test or run that covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - A supply ramp in the shared fixture gives .op, .ac and .noise the
       unpowered circuit, and a 1 us ramp leaves the two-tone window at 24 to
       84 mV of supply.
     - high
     - ``bench/fixture.spice`` has two supply forms. ``supply_fixed`` feeds the
       ac, noise, iip3 and sweep benches from the operating point,
       ``supply_ramp`` feeds function, current and startup with ``uic``.
     - Every operating-point bench writes the reference current, and its post
       script (``tools/bias.tcl``) prints no figure outside the start-up
       window. Tests ``bias-*`` and ``release-*``.
   * - R2
     - IM3 at -30 dBm is about 15 uV, under the default transient error, and
       uneven wrdata samples spoil a plain DFT.
     - high
     - Two-tone benches run a fixed step with ``vntol=1n`` and
       ``abstol=1p``, linearize onto a grid of that step, and repeat the run
       with one tone as a floor check that must lie 20 dB under the reported
       product. The step was 1 ps at first and is now 5 ps, because 2, 5 and
       10 ps read IIP3 within 0.015 dB of each other at typical with the floor
       48 to 50 dB under the product.
     - Floor check in ``tools/iip3.tcl`` and ``tools/im3_slope.tcl`` at every
       corner, tests ``iip3-floor-*``, the ``im3_slope`` row.
   * - R3
     - An instance ``temp=16.85`` puts the port resistors at 317 K, which
       reads the noise figure about 0.2 dB low.
     - medium
     - The noise bench reads the circuit temperature back from a port resistor
       and sets ``dtemp = 16.85 - T`` on both.
     - Tests ``nf-port-deck`` and ``nf-port-290k``, a 100 ohm resistor on the
       fixture's own port at 85 C reads 3.01 dB and 290 K.
   * - R4
     - One bias net fed the cascode stack and the follower mirror diode, so
       vb2 fell to 0.45 V and M1 left saturation.
     - medium
     - cgm_bias has separate outputs ``vb1``, ``icasc``, ``vbf`` and ``nbias``.
     - The operating-point table in ``doc/operating_point.rst`` records vb2
       and every branch current at typical.
   * - R5
     - Equation (8) of the reference weights G300, G120 and G210 for A = 1,
       which puts the chosen overdrive on the strong-inversion side at
       A = 0.85.
     - medium
     - ``tools/nonlinearity.tcl`` uses 1 + A in place of 2, with A from the
       ac bench.
     - Tests ``equation-a-one`` and ``equation-a-half``, where A = 1 gives equation (8) exactly and
       A = 0.5 differs.
   * - R6
     - At slow_hot a DC-coupled follower sits near 0.12 V, so its sink leaves
       saturation on the two-tone peaks.
     - high
     - The followers are AC-coupled through cap_cmim and biased from
       ``vbf``.
     - The ac, iip3 and function rows at slow_hot, and the operating point of
       every device at each corner in ``runs/op/`` and
       ``doc/operating_point.rst``.
   * - R7
     - Settling to the final value reads a reference stuck at zero, or a
       start-up that never turns off, as started.
     - high
     - ``tools/startup.tcl`` counts from the end of the ramp to the last entry
       of the reference into its window of 10 % about the design value, and
       prints nothing when it never stays there.
     - The startup row at every corner and tests ``startup-*``. The planted
       fault ``signoff/faults/startup.patch`` ties the injector's gate to the
       trim diode, so it never fires and the reference starts from the ramp
       alone, 1.149 us late at slow_cold. A reference stuck at zero prints no
       figure, which signoff counts as a crash rather than a catch, so the
       planted slip is one that starts late.
   * - R8
     - With untrimmed cascode bias, code 111 drives M1's vds to about 50 mV
       and code 000 drives vb2 to the rail.
     - high
     - casc_bias is self-biased and fed by the trimmed ``icasc``.
     - ``runs/trim/tt.txt`` records vb2 and M1's vds at all eight codes.
   * - R9
     - The two-tone window never checks that the bias has settled, and a 1 %
       gain drift reads as an IIP3 near -2 dBm.
     - medium
     - The post script fails when the mean supply current moves more than
       0.1 % between the first and the last 10 ns of the record.
     - Tests ``iip3-drift-*``, and the iip3 and sweep benches at every corner.
   * - R10
     - M2 keeps only 0.11 V above vdsat at slow_hot on the signal trough.
     - high
     - Headroom is budgeted at slow_hot and slow_cold with the signal peaks,
       with M1 at vdsat + 0.15 V.
     - As R6.
   * - R11
     - The noise budget under-counted the follower and its sink and scaled
       device noise by 358/300, so the worst corner reached 4.6 dB.
     - high
     - RL and the follower's gm were chosen against the noise row first.
     - The nf row at every corner, and ``runs/noise/slow_hot.txt`` with the
       contributions at slow_hot.
   * - R12
     - About 23 two-tone runs of up to 7 minutes each did not fit the CI
       budget.
     - high
     - Two-tone benches start from the operating point and record 60 ns after
       20 ns of settling. Circuit faults are aimed at the short benches.
     - ``runs/cpu/tt.txt`` records the CPU time of each bench at typical.

Review of the first circuit
---------------------------

The first complete circuit was reviewed on its netlists, benches and records,
with single benches run in a scratch copy, an independent two-tone bench and
the crossings of the supply, temperature and passive ranges.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R13
     - The trim did not reach the cancellation. Over the whole trim range
       IIP3 moved by 0.4 dB with the floating port, and the two IM3 sides
       differed by 2.8 dB at the drains.
     - high
     - The cancellation was found on the core alone with ideal bias and a
       grounded or terminated common mode (vb1 = 0.585 to 0.590 V at
       typical), and the prediction of the coefficient tool was rebuilt at
       the drawn width and at the operating point's drain voltages
       (``doc/cancellation.rst``). vb1, vb2 and vbf were made stiff at
       f2 - f1 (``doc/bias_sources.rst``).
     - ``make cancellation`` and ``make prediction`` (records under
       ``runs/cancellation/`` and ``runs/coefficients/``), and ``make
       trim-report`` with the largest IIP3 inside the code range
       (``runs/trim_report/tt.txt``).
   * - R14
     - With the floating port, common-mode currents at 2f and f1 + f2 built
       a common-mode voltage at the inputs that set IIP3. Grounding the
       port's centre added 2.4 to 2.6 dB at the outputs.
     - high
     - A 2 pF cap_cmim from each input to vss inside the core, resonated by
       11 nH source inductors. It costs 0.30 to 0.33 dB of noise figure. The
       port stays as specified.
     - ``make port-gap`` (``runs/port_gap/tt.txt``): the floating port now
       reads 0.29 dB better than the grounded centre on the core extracted
       with wire resistance (5.49 against 5.19 dBm).
       The change was reviewed once more (C1 to C14 below).
   * - R15
     - The buffer costs IIP3, 1.5 to 5 dB between the drains and the
       outputs.
     - high
     - Not fixed yet. The buffer is reworked later. With the common-mode
       return in place it sets the IIP3 of the whole IP (5.49 dBm at the
       outputs against 12.97 dBm at the drains at typical,
       ``runs/port_gap/tt.txt``).
     - The iip3 bench prints ``iip3_drain_dbm`` beside ``iip3_dbm`` at every
       corner. Test ``iip3-drain-*``.
   * - R16
     - xcasc_source and xfol_source were in triode at ss and 1.08 V, so vb2
       and vbf followed the supply.
     - medium
     - vb2 and vbf are driven by pmos pass devices in triode under small
       loops, so the current sources feed nodes at 0.66 to 0.76 V. Every
       mirror source keeps at least 52 mV above vdsat at slow_hot and
       128 mV at slow_cold (``doc/bias_sources.rst``). xref_wcasc keeps
       30 mV at slow_hot, which is left as it is.
     - ``runs/op/slow_hot.txt`` and ``runs/op/slow_cold.txt`` (``make
       operating-point``), column vds - vdsat. The new loops were reviewed
       once more (B1 to B8 below).
   * - R17
     - The bias gate keyed its window on process and temperature only, so at
       a crossing where transistors and passives swap corners no bench
       printed a figure.
     - medium
     - The window follows process, rppd corner, temperature and supply,
       fitted to 81 operating points within 1.05 % (``tools/bias.tcl``,
       ``tools/reference_fit.tcl``).
     - ``runs/crossings/record.txt`` (``make crossings``), where every
       crossing prints its figures, and the swapped-passives tests in
       ``tests/bias.test``.

Review of the common-mode return
--------------------------------

The common-mode shunts of R14 change the core's architecture, so they were
reviewed once more by a reviewer who was given only the specification and
the change with its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Finding
     - Severity
     - Response
     - Test or run
   * - C1
     - The IIP3 gain comes from a peak about 20 mV wide in vb1. Nothing
       showed that the bias puts vb1 on it at other corners, trim codes or
       under mismatch.
     - high
     - The trim covers the peak at typical with the default code at or next
       to the best. The core-alone sweep was run at typical only.
     - ``runs/trim_report/tt.txt``, the iip3 row at every corner and over
       eight mismatch samples at typical on the extracted core (``make
       test``). The core-alone sweep at the other corners was not run.
   * - C2
     - Noise figure rises by about 0.3 dB, leaving a small margin at
       slow_hot once the core is extracted.
     - high
     - The shunts sit beside the input buses of the drawn core. The
       extracted core reads 4.17 dB at slow_hot.
     - The nf row at every corner on the extracted core (``make test``) and
       at the crossings (``runs/crossings/``).
   * - C3
     - The shunts return to on-chip vss while the inductors and the port
       return to board ground, so bond wires sit in the match and in the 2f
       loop.
     - high
     - Not modelled. The specification's bench has no package or pad ring,
       and none is drawn yet.
     - Not run.
   * - C4
     - An IIP3 of 14 dBm at the drains puts IM3 about 88 dB under the tones,
       near the simulator's floor.
     - medium
     - The two-tone benches check their floor against a one-tone run and
       refuse a margin under 20 dB.
     - ``floor_margin_db`` (49.8 dB at typical, ``runs/port_gap/tt.txt``)
       and the im3_slope row (``make test``).
   * - C5
     - A shunt scan and the vb1 sweep disagreed at 2 pF and vb1 = 0.590 V.
     - medium
     - The scan was repeated with the present sweep script, and the runs
       state the inductor, drain load and bias. From 9.6 to 12.5 nH the
       drain IIP3 moves by under 0.5 dB. Unequal inductors were not run.
     - ``runs/cancellation/shunt_scan.txt``.
   * - C6
     - The least common-mode real part (0.16 ohm) hides the conductance
       behind the shunt susceptance, and an ac sweep cannot prove the
       floating common mode stable.
     - medium
     - The supply-ramp benches (function, startup) run the whole IP in a
       transient with the floating port and settle at every corner. A
       common-mode kick and a pole-zero run were not made.
     - The function and startup rows at every corner (``make test``).
   * - C7
     - The shunt was sized on drain IIP3, while the buffer limits the whole
       IP.
     - medium
     - Agreed. 2 pF was kept against 3 pF for the noise margin. A scan on
       the whole IP waits for the reworked buffer.
     - ``doc/cancellation.rst``, attempt 1.
   * - C8
     - The match is now set by the MIM and the inductor, and the MIM's own
       corners were not run against the MOS corners.
     - low
     - The crossings run the capacitor and resistor corners against the MOS
       corners. Inductor tolerance was not run.
     - ``runs/crossings/`` (S11 at each crossing).
   * - C9
     - Each input pad carries 2 pF of MIM, which sees what the pad's ESD
       clamp lets through.
     - medium
     - Not built. The IP has no pad ring or ESD devices yet.
     - Not run.
   * - C10
     - The shunts must be drawn mirrored with one shared vss point.
     - medium
     - Drawn mirrored, with their bottom plates joined on vss by a Metal5
       bridge between them (``doc/layout.rst``).
     - The lna_core configuration: DRC and LVS pass, with xcsa and xcsb in
       the match.
   * - C11
     - Neither the expression of Section IV nor the planned model includes
       the 2f common-mode termination.
     - medium
     - The bias is set from the simulated sweep, and the expression's
       agreement is given in ``doc/cancellation.rst``. The model is not
       built yet.
     - ``runs/coefficients/tt_operating.txt`` against
       ``runs/cancellation/tt.txt``. The model row stays pending.
   * - C12
     - A fixed-Q inductor model could move the sources' DC level with its
       value.
     - medium
     - The fixture's inductor has a fixed 1 ohm DC resistance apart from its
       Q, so the sources sit about 1 mV above ground for every value.
     - ``bench/fixture.spice`` (source_inductor).
   * - C13
     - A balun with an inductive common mode at 2 GHz can cancel part of the
       shunt.
     - low
     - Not run. The specification's port is floating.
     - Not run.
   * - C14
     - The comment gave the shunt alone at 2 GHz, and every bench must take
       the inductor from one place.
     - low
     - The comment now gives 56 ohm with the 11 nH beside it. Every bench
       takes the inductor from ``source_inductor`` in the fixture.
     - ``bench/fixture.spice``.

Review of the driven bias
-------------------------

The pass devices and loops that now drive vb2 and vbf change the bias
architecture, so they were reviewed by a reviewer who was given only the
specification and the change with its note. The review was made by reading
and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Finding
     - Severity
     - Response
     - Test or run
   * - B1
     - The vb2 loop may cross over near f2 - f1 with little phase margin,
       because its non-dominant poles sit at nodes carrying 1.5 to 4 uA.
       vb2 reads 543 ohm at 20 MHz, above its capacitors alone.
     - high
     - The loops bench measures both loop gains in the whole IP by
       Middlebrook's double injection at the pass gates. The vb2 loop crosses
       over at 15.1 MHz with 67.9 degrees of margin at typical and at
       21.7 MHz with 65.7 degrees at fast_cold; the vbf loop crosses over at
       1.3 to 2.9 MHz with at least 90.9 degrees. The suggested change of
       xcasc_drive was not needed and was not made. The project's row
       loop_margin holds the smaller margin to at least 45 degrees.
     - The loop_margin row at every corner (``make test``), the table in
       ``doc/bias_sources.rst`` (``signoff sim signoff/daunt.toml loops
       --corner C`` for each of the four corners) and ``tests/loop_margin.test``.
   * - B2
     - The startup row judges only the reference current, while vb1, vb2
       and vbf now carry 15.6 pF each and are pulled down by 4 to 12 uA.
     - high
     - The startup bench now records vb1, vb2 and vbf, and
       ``tools/startup.tcl`` gives the last time after the end of either
       ramp at which one of them lies more than 10 mV from its final value.
       The project's row bias_settle holds it to the 1 us of the start-up
       requirement. It reads 0.053, 0.333, 0.297 and 0.015 us at tt,
       slow_hot, slow_cold and fast_cold (``signoff sim
       signoff/daunt.toml startup --corner C``).
     - The bias_settle row at every corner (``make test``) and tests
       ``startup-bias-*`` in ``tests/bias.test``.
   * - B3
     - The kick device lifts vb2 only to a threshold under the supply, which
       may leave little start margin at ss, -20 C and 1.08 V.
     - medium
     - Both ramps start at slow_cold and at the crossings ss, -20 C, 1.08 V
       and 1.32 V with bcs passives, and the function row, a tone after a
       supply ramp, is met at every corner. A start with mid forced to
       icasc was not run.
     - The startup and function rows at every corner (``make test``) and
       ``runs/crossings/record.txt``.
   * - B4
     - The wider xcn_pcasc in triode might bring back the reference's second
       operating point near pgate = 0.2 V.
     - medium
     - An operating point seeded at pgate = 0.2 V and ngate = 0.9 V settles
       on the normal point at the four CI corners (the ac bench with those
       two values in a copy of ``bench/nodeset.spice``, ``signoff sim
       signoff/daunt.toml ac --corner tt,slow_hot,slow_cold,fast_cold
       --samples 0``). A DC sweep that counts the solutions was not run.
     - That run, and the reference-current gate of every bench.
   * - B5
     - The pass and cascode margins are shown only at 85 C, and not at the
       crossings.
     - medium
     - At the seven crossings every specification row is met and every
       bench prints its figures, the loop margin included. Two project
       figures miss there: cascode_margin at fast_hot (0.013 V, pending),
       and the supply current at ff, 1.32 V, 85 C (7.54 mA against the
       7.5 mA that the specification holds at 1.2 V and 27 C, listed in
       ``signoff/pending``). The margins vdd - vb2 and vdd - vbf at the
       crossings were not tabulated.
     - ``runs/crossings/record.txt``.
   * - B6
     - No row of the specification gets better, while the MIM area grows
       from 4,824 to 31,104 um2.
     - low
     - The decoupling was kept. IIP3 at the drains gains 0.8 dB at typical,
       and IIP3 at the port lost 0.5 dB at slow_hot with M2's smaller
       margin. A sweep of IIP3 against the number of MIM cells was not run.
     - ``doc/bias_sources.rst``.
   * - B7
     - The noise figure was not rerun after the change.
     - low
     - The nf row was run at every corner on this circuit.
     - ``signoff run signoff/daunt.toml -j 6``: 3.81, 4.34, 3.52 and
       3.36 dB at tt, slow_hot, slow_cold and fast_cold, with the core
       extracted with wire resistance.
   * - B8
     - The note and two comments claimed more than the circuit does.
     - low
     - The kick's comment now says that it lifts vb2 to within a threshold
       of icasc, and the note gives the stack's condition as it is.
     - ``circuit/casc_bias.spice``, ``doc/bias_sources.rst``.

Review of the drawn core
------------------------

The drawn and extracted core was reviewed on its netlists, benches and
records, with one independent two-tone bench and a few application cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R18
     - The cascode M2 runs out of headroom at hot corners with a low supply
       (0.104 V above vdsat at slow_hot, in triode at ff, 1.08 V, 85 C),
       while M1 keeps about 0.15 V that its drain hardly uses.
     - high
     - xcasc_bottom is 0.8 um wide, so d1a sits 60 mV above M1's vdsat at
       every corner and the rest goes to M2. At fast_hot the drains sit only
       0.147 V above both saturation voltages, so M2 keeps 12 mV at the
       two-tone trough, not 50 mV. Shorter loads would reach it but take the
       noise figure at slow_hot over its limit, and a wider M2 gains 3 mV.
       The row stays in ``signoff/pending`` with that figure. The least IIP3
       over the corners rose from -1.91 to 1.45 dBm (fast_hot).
     - ``cascode_margin_v`` printed by the iip3 bench and the project row
       cascode_margin at every corner, tests ``iip3-margins-*``,
       ``doc/headroom.rst``.
   * - R19
     - The noise figure depends on the gate-resistance model by more than
       its margin (rfmode=1 adds about 40 ohm a device).
     - medium
     - ``doc/gate_resistance.rst`` states what the sign-off figure holds
       (the model's 1.67 ohm rint, the extracted wiring, not the finger poly,
       about 0.04 dB). The input pair's gate take-off now drops to its bus on
       Metal2 with five cuts, 9.60 to 5.47 ohm, 0.03 dB of noise figure. The
       coil at Q = 10 (R22) gave another 0.09 dB.
     - ``make nf-rfmode``, ``runs/nf_rfmode/slow_hot.txt`` on commit
       a9908cb: 4.57 dB with rfmode=1 on the schematic core, 3.99 dB with
       rfmode=0, 4.24 dB on the extracted core.
   * - R20
     - CI does not run the corner where IIP3 binds (ff, 1.08 V, 85 C, bcs).
     - medium
     - The lock holds the fifth corner fast_hot and every row runs there.
       The crossings configuration uses it in place of its own copy.
     - Every row at fast_hot in ``signoff run signoff/daunt.toml``.
   * - R21
     - The trim pins have no untrimmed state, and pins at 000 give the
       lowest vb1.
     - medium
     - The pins carry a signed offset: xpin_invp and xpin_invn invert the top
       bit inside cgm_bias, so 000 gives the legs' code 100, and a weak
       pull-down (xpin_pull2, 1, 0) holds an open pin at 0. The fixture
       drives 000 by default.
     - ``make open-pins``, ``runs/open_pins/slow_hot.txt``: the same noise
       figure and start-up with the pins driven to 000 and left open.
   * - R22
     - Records and the fixture drift from the circuit, and the coil's Q is
       8.7, not 10.
     - low
     - The coil's parallel loss is (wL)^2 / (wL/10 - 1), so Q is 9.99 at
       1 GHz with its 1 ohm DC resistance. Each record rerun here names the
       commit it ran on.
     - ``bench/fixture.spice``, the records under ``runs/``.

The follower buffer was reworked for R15 within its architecture: the
followers are twice as wide at the same current density of the vbf replica,
which lifts the outputs from 0.35 to 0.42 V and gives the nmos sinks the
headroom whose lack caused most of the distortion (``doc/buffer.rst``). IIP3
at the outputs now lies 0.2 to 2.8 dB under IIP3 at the drains (1.23 dB at
tt and 0.16 dB at fast_hot, the worst corner), the noise figure fell by 0.02
to 0.03 dB at every corner, and the sinks keep 0.111 V at the two-tone
trough at slow_cold (``make corners-record``, ``runs/corners/iip3.txt``; row
buffer_margin).

Review of the follower rework
-----------------------------

The change was reviewed once after it was built, with only the
specification, the circuit diff of sf_buffer and cgm_bias and the buffer's
document to hand. The review ran its own scratch decks of the buffer alone
(ideal drain drive, the kit's corner and mismatch libraries), which are not
kept. It found nothing blocking.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Finding
     - Severity
     - Action
     - Test or run
   * - F1
     - The buffer's own IM3 is worst at slow_cold (-81.6 dBc at 50 mV a
       tone on each drain, against -85.5 dBc at tt in the review's deck),
       and the rework's attempts did not run the whole IP there.
     - should fix
     - The iip3 bench runs at every corner and prints the drains' IIP3. At
       slow_cold the outputs lie 2.75 dB under the drains (4.14 against
       6.89 dBm) and at fast_cold 1.26 dB, so the buffer still costs most
       at slow_cold, which is not the worst corner of IIP3. The model's
       agreement was shown again at every corner (1.31 dB at most).
     - ``runs/corners/iip3.txt``, ``runs/model/record.txt``, and the sweep
       at slow_cold, ``signoff sim signoff/daunt.toml sweep --corner
       slow_cold --samples 0`` on commit 1eea5c9 (IM3 slope 3.09 dB/dB,
       IIP3 4.23, 4.14 and 3.78 dBm at -35, -30 and -25 dBm a tone; not
       committed as a record).
   * - F2
     - The output level falls at cold (0.340 V at slow_cold) and sits above
       the replica's source, whose density is 13 % under the followers'
       (9 to 25 mV over the corners in ``make operating-point``). The output common level moves by 72 mV/V with the
       supply, and its mismatch sigma is 9.4 mV in the review's deck.
     - should fix (document)
     - The datasheet gives the output level and the sinks' margin at every
       corner. The comments of xfol_sense and xfol_res state the offset.
     - ``make operating-point`` (``runs/op/``, fast_hot added), datasheet
       section Outputs.
   * - F3
     - The 1 pF coupling divider loses 0.41 dB more than before, because
       the wider follower's gate is larger. Each drain sees 109 fF in
       place of 64 fF.
     - note
     - Kept. The gain row keeps at least 3.1 dB of margin at every corner.
     - ac bench at the five corners (14.14 to 14.62 dB).
   * - F4
     - xfol_pass keeps only 50 to 60 mV of vsd with slow or skewed MOS and
       low rppd (res bcs) at 85 C and 1.08 V, where the vbf loop's DC gain
       falls to 9.8 dB, though it still regulates.
     - note
     - Not changed. The lock's corners pair ss with wcs passives, and those
       skewed pairings were not run in the project's benches.
     - The review's scratch operating point and loop-gain decks only.
   * - F5
     - The coupling corner (13.5 MHz) lies near the two-tone spacing
       (20 MHz), so the difference-frequency product reaches the follower
       gates, and IM3 at a narrower spacing will differ.
     - note
     - Not run. The Verilog-A model's cubic is memoryless and can't follow
       the spacing (Verilog-A model of the RF path, Limits of the model).
     - A two-tone at 2 MHz spacing at typical, not run.
   * - F6
     - The coupling capacitor's lower plate is not modelled, and the
       buffer is not drawn, so its placement on the drain is unchecked.
     - note
     - Left for the buffer's layout, which is not drawn.
     - None.
   * - F7
     - The output interface is not stated: common-mode range, the DC path
       that the load must give, output impedance, load range, offset and
       power-down.
     - should fix (document)
     - The datasheet's section Outputs gives the level and output
       resistance at each corner and the load's DC path. The offset was not
       run in the project's benches (1.9 mV sigma in the review's deck).
       There is no power-down.
     - ``runs/op/``, ``runs/model/record.txt``.
   * - F8
     - Comments of the follower bias quoted the earlier circuit (1 uA
       surplus, replica vds 0.37 V, the replica at the followers' density).
     - note
     - Comments of xfol_sense, xfol_res, xfol_turn and xfol_diode now give
       the operating point's values.
     - ``doc/operating_point.rst``.
   * - F9
     - The rework adds 0.10 mA a follower at typical, and the buffer's
       added area is not given.
     - note
     - The supply current row is judged at 1.2 V and 27 C at each process
       (6.58 mA at ff). At ff, 1.32 V and 85 C the crossings read 7.54 mA,
       listed in ``signoff/pending``. The device area of sf_buffer is
       counted by ``make area``.
     - ``runs/crossings/record.txt``, ``runs/area/record.txt``.
   * - F10
     - The rework's trough and operating-point tables came from scratch
       decks.
     - note
     - The iip3 bench prints buffer_margin_v, held by row buffer_margin at
       the slow corners, and the operating point is recorded at every
       corner.
     - ``runs/corners/iip3.txt``, ``runs/op/``.

Checked by the review with no finding: the vbf loop's phase margin (about
90 degrees at seven corners), start-up of vbf for 10 ns to 1 us ramps, body
effect (follower and replica at the same vsb), the sinks' DC headroom, the
signal current against the sink current (10 to 16 % at -30 dBm), one-tone
compression of the buffer alone and the gate bias resistors' noise.

The crossings were rerun on the final circuit (``make crossings``,
``runs/crossings/record.txt``, commit 04c5511). Not checked in this review
or since: start-up under mismatch, blockers and P1dB, ESD and package, supply
rejection, antenna and density rules on the drawn core.

Review of the final circuit
---------------------------

The circuit that first met every row at five corners was reviewed on its
netlists, benches and records, with an independent two-tone bench on the
extracted core in which an ideal source held vb2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R23
     - The cancellation is not in use at the default code. The fixed drop
       under M1 held M1 60 mV above vdsat at every corner, the trimmed
       current that set it moved vb2 with vb1, and the drains' IIP3 at
       typical fell from 13.0 to 7.32 dBm and rose monotonically to the
       lowest code.
     - high
     - casc_bias holds M1's drain at half of a load replica's drain
       (``doc/headroom.rst``, Headroom split), after three recorded
       attempts. At typical the drains read 13.22 dBm and the port
       9.35 dBm at the default code, the drains' maximum over the trim
       lies at offset -1, next to the default, and the two IM3 sidebands
       lie within 1 dB of each other.
     - ``runs/trim_report/tt.txt`` (``make trim-report``),
       ``runs/corners/iip3.txt``, ``runs/cancellation/tt.txt`` at the
       default code's vb2.
   * - R24
     - Trim codes that break the specification's rows are offered without
       a word.
     - medium
     - ``make trim-report`` records at every code the noise figure at
       slow_hot and the cascode margin and IIP3 at fast_hot beside IIP3 and
       the noise figure at typical, and the datasheet states which codes
       hold every row.
     - ``runs/trim_report/tt.txt``, ``doc/datasheet.rst``.
   * - R25
     - pmos bias cascodes in cgm_bias leave saturation at the fast corners,
       because their gate tap is referred to vss while the diodes are
       referred to vdd.
     - low
     - The pmos cascodes take their gate, pcascode, from a cascode finger
       run as a diode under an rppd from vdd, so every pmos mirror device
       sits at that resistor's drop (about 0.25 V at typical) and
       xref_pcasc went from 0.151 V under vdsat to 0.069 V over at
       fast_cold. Five cascodes stay under 50 mV at some corner and are
       listed with their reason in the records (``doc/bias_sources.rst``,
       Headroom of the current sources): xref_pcasc and xtrim_scasc at
       fast_hot, xref_dcasc and xref_wcasc on vcn, and xrep_cascode, whose
       vds is vb1 less the pair's M1 drain and which costs up to 1.8 % of
       pair current at fast_cold against an ideal cascode. The start-up
       fault is still caught.
     - ``make operating-point``, ``runs/op/``, the records' lists of
       devices meant for triode and of devices under 50 mV.
   * - R26
     - Ideal 0 V sources stay in product blocks for the loop bench.
     - low
     - ``circuit/`` holds no ideal source. The loops bench is a command
       (``tools/loops.tcl``) that copies the netlist into its run folder
       and moves the gate of xcasc_sense and of xfol_pass behind its own
       probe, found by instance name, failing when either is missing.
     - ``tests/probe.test`` (the probe tool, and no independent source in
       ``circuit/``), the loop_margin row at five corners.

The smaller observations of that review were mended: ``doc/model.rst`` now
names the iip3 bench's 5 ps grid, the noise figures of the pending list and
of ``doc/headroom.rst`` are those of the present circuit or are marked as
figures of an earlier one, the crossings record leaves out the stretch row,
which holds at typical only (``tools/table.tcl --skip``), and the datasheet
quotes a compression point from a one-tone sweep that reaches it
(``make compression``).

Review of the headroom split
----------------------------

The change of casc_bias from a fixed drop under M1 to a load replica was
reviewed once before it was built further, by a reviewer who had only the
specification and a description of the change in its first form (attempt 1
of ``doc/headroom.rst``: M2's vds held at a pmos vsg) with its operating
points. The review worked by hand and ran no simulation. Its findings shaped
attempts 2 and 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Finding
     - Severity
     - Action
     - Test or run
   * - H1
     - At fast_hot the room above both saturation voltages is 0.148 V, so no
       split meets the cascode margin there.
     - high
     - Agreed. The row stays in ``signoff/pending`` with its best figure.
       Shorter loads or a flatter current over temperature would move gain,
       noise and the cancellation together (``doc/headroom.rst``).
     - cascode_margin at five corners in ``runs/corners/iip3.txt``.
   * - H2
     - M2's target should be its vdsat plus the swing plus 50 mV, not a
       fixed device voltage, or the trough margin fails wherever the swing
       is large.
     - high
     - The split is a ratio of the room, so both devices gain with it. The
       trough margin reads 0.130, 0.071, 0.156, 0.196 and 0.011 V at tt, slow_hot, slow_cold,
       fast_cold and fast_hot.
     - ``runs/corners/iip3.txt``.
   * - H3
     - The pmos vsg reference falls about 1.3 mV/K, so M1's margin swings
       from 0.09 to 0.33 V over the corners.
     - high
     - Attempt 3 has no threshold in the split. M1's margin now spans
       0.080 to 0.272 V, set by the room at each corner.
     - ``tools/operating_point.tcl devices`` at five corners,
       ``runs/op/``.
   * - H4
     - A one-finger replica has a current error of 5 to 13 % from
       mismatch, which lands on M2's vds.
     - high
     - The replica has two separately drawn fingers of M1 and of M2, and an
       error in node top is now shared by M1 and M2 in the divider's ratio.
       The iip3 bench's eight mismatch samples at typical draw every
       device, the replica's too, and read the cascode margin at 0.087 to
       0.139 V against 0.130 V without mismatch; no mismatch run was made
       at the hot corners.
     - the eight mismatch samples of the iip3 row at typical in
       ``signoff run signoff/daunt.toml``.
   * - H5
     - M1's vds moves with the trim by about 5 to 6 mV per percent of
       current.
     - medium
     - With the ratio, M1's drain moves by half of the load drop's change,
       about 11 mV a code at typical, toward the cancellation as vb1 falls.
       The drains' IIP3 peaks inside the range.
     - ``runs/trim_report/tt.txt``, ``runs/trim/tt.txt``.
   * - H6
     - A weak sink into 15.6 pF settles slowly after start-up.
     - medium
     - vb2 is pushed and pulled by the sense pair's two sides, with a tail of
       half the trim leg sum. vb1, vb2 and vbf settle within 10 mV in
       0.06 to 0.52 us after the end of a supply ramp.
     - bias_settle row at five corners.
   * - H7
     - With the reference off, vb2 drifts to vdd and the wake-up is slow.
     - medium
     - en switches the pass off, clamps vb2 to vss and opens the divider
       (``doc/power_down.rst``); the tone returns within 0.51 us.
     - off_current and wake_time rows at five corners.
   * - H8
     - The replica does not see the coil's DC resistance, the supply's IR
       drop or the drains' DC shift under signal.
     - medium
     - The fixture's coil has 1 ohm of DC resistance, which the replica does
       not copy; the replica and the loads share vdd in the top cell. The
       layout of the bias blocks is the next step and will place the
       replica's load beside the core's.
     - not run beyond the fixture.
   * - H9
     - Supply ripple above the loop's bandwidth lands on M2's vds.
     - medium-low
     - Not changed. Supply rejection is not a row of the specification.
     - not run.
   * - H10
     - The 16:1 resistor ratio from unequal geometry and self-heating.
     - low
     - The replica's load is 2 um wide against 4 um of RL, so the end
       resistance differs; the top node matches the drains within a few mV
       at five corners on the schematic. The drawn replica will use RL's
       unit segments.
     - ``tools/operating_point.tcl devices`` (top against drp).
   * - H11
     - The turn device may leave saturation at fast_hot, and vb2 sits near
       vdd at slow_cold.
     - low
     - The turn device is gone. At slow_cold vb2 sits 61 mV under the
       1.08 V supply, so the pass runs in triode there and the loop gain
       falls, which only slows the split at the corner with most room.
     - loop_margin and bias_settle rows at slow_cold.
   * - H12
     - Loop stability not yet shown.
     - low
     - The loops bench breaks the vb2 loop at the sense gate, where both the
       push and the pull path pass; its margin is 88.6 to 137.1 degrees, and
       the row, the smaller of the two loops, reads 84.0 to 88.8 degrees.
     - loop_margin row at five corners.

Review of the gain switch
-------------------------

The low-gain mode adds a block, gain_switch, across the drains, so it was
reviewed once by a reviewer who had only the specification and a
description of the block with its figures. The review worked by hand and
ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Finding
     - Severity
     - Action
     - Test or run
   * - G1
     - In high gain the switch terminals float. Leakage and the charge of
       the last lg edge take them to or below vss, where the off switch
       conducts on the negative peaks of a large drain swing, in a state
       that depends on history.
     - high
     - xgbp and xgbn (100 kohm of rhigh from each drain to its switch
       terminal) hold the terminals at the drains' DC level with lg low, so
       the switch sits near -0.75 V of vgs. With lg high the keepers hold
       the terminals about 30 mV above vss against their 8 uA. The high-gain
       gain at typical moved by 0.01 dB and the gain step by none.
     - ac and lowgain benches at typical, ``signoff run
       signoff/daunt.toml`` at five corners.
   * - G2
     - The state after power-up and after a supply dip is not shown.
     - medium
     - The bias resistors of G1 define it; the terminals follow the drains
       through them.
     - function and startup benches (supply ramp with lg low).
   * - G3
     - The high-gain cost of the block was run at typical only.
     - medium
     - Every row of the specification runs with the block in place at five
       corners in CI; the README's table holds the figures.
     - ``signoff run signoff/daunt.toml``.
   * - G4
     - Re(Zin) with 0.53 ohm least is weak evidence of stability, and says
       nothing of intermediate switch states.
     - medium
     - The row is the specification's and holds in both modes. Intermediate
       switch states and a .pz analysis were not run.
     - stability row, lowgain_stability row; not run for intermediate
       states.
   * - G5
     - The block is not drawn, so its drain wiring is an estimate.
     - medium
     - The block is drawn with the other bias and buffer blocks in the next
       step of the layout. Until then the low-gain figures are those of the
       extracted core with the block as schematic, as every figure says.
     - not run on a drawn block.
   * - G6
     - Low-gain IIP3 has 1.2 to 1.5 dB of margin and was not run at the
       crossings or the trim codes.
     - medium
     - Not run beyond the five corners of the lock.
     - lowgain_iip3 row at five corners.
   * - G7
     - The gain step depends on the capacitor and the rppd together and
       tilts over 0.8 to 1.2 GHz.
     - low
     - The step is held at 1 GHz by its row at five corners. Its tilt was
       not recorded.
     - lowgain_step row.
   * - G8
     - A settling time of 0 us cannot tell an undisturbed node from a
       measurement that never triggered.
     - low
     - ``tools/mode_settle.tcl`` has tests with known steps
       (``tests/mode_settle.test``). The peak deviation is not printed.
     - ``tests/mode_settle.test``.
   * - G9
     - Output glitches at lg edges.
     - low
     - Not run.
     - not run.
   * - G10
     - The keeper gates sit on lg with no series resistance, and lg must be
       a core-voltage signal.
     - low
     - The datasheet gives lg as a static 1.2 V CMOS input. Pad protection
       belongs to the pad ring.
     - ``doc/datasheet.rst``, Pins.
   * - G11
     - The 95 ohm rppd is under one square, so its contacts dominate its
       matching.
     - low
     - Not changed; the mismatch of the low-gain mode was not run.
     - not run.
   * - G12
     - The model has no low-gain mode.
     - low
     - The model carries a low-gain parameter set, fitted in low gain at
       every corner and held within 2 dB by row model_agreement_low.
     - ``runs/model/record.txt``.
   * - G13
     - Oxide stress across the switch with the bias resistors at 1.32 V.
     - low
     - Not run.
     - not run.

Review of the decoupling
------------------------

The bias decoupling moved from cap_cmim to nmos capacitors before the bias
blocks were drawn. The change was reviewed once by a reviewer who had only
the specification and a description of the change with its sizing runs.
The reviewer ran ngspice on decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Finding
     - Severity
     - Action
     - Test or run
   * - D1
     - The first cut's 10u long channels cannot follow 1 and 2 GHz. In the
       kit's RF parameter set w = 30u, l = 10u holds 0.83 pF with 93 ohm
       at 1 GHz against 3.86 pF at 20 MHz, and nbias's impedance at 1 GHz
       rose from 84 to about 317 ohm. The sizing runs used the quasi-static
       model and could not show it.
     - medium
     - The capacitors are drawn in 10u x 2u fingers, and the IIP3, noise
       and gain were rerun with the RF parameter set on all four as a
       bound: IIP3 9.13, 4.28 and 2.67 dBm at typical, slow_hot and
       fast_hot, NF 4.29 dB at slow_hot, gain 14.37 dB.
     - ``runs/decoupling/record.txt``.
   * - D2
     - The bias settling of 0 us at typical cannot show that the smaller
       capacitors settle no slower, because vb1 needs at least 10 ns to
       charge and the gates settle through 6 kohm and 2 pF.
     - low
     - The startup tool reports the time after the end of the supply ramp
       at which every node stays within 10 mV, so a node that settles
       within the ramp reads 0. The row bounds it at 1 us and the settling
       with the new capacitors reads 0.071 us at slow_cold.
     - bias_settle row at five corners.

Smaller observations: gate leakage reaches about 0.33 uA a capacitor at ff
and 85 C, which the loops supply and which stops in power-down; the IIP3
with the new capacitors was run at typical, slow_hot and fast_hot, and the
extracted IP is run at every corner by the sign-off; the capacitors are N+
outside a well and keep substrate ties within 20 um.

