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
     - Two-tone benches run a fixed 1 ps step with ``vntol=1n`` and
       ``abstol=1p``, linearize onto a 1 ps grid, and repeat the run with one
       tone as a floor check that must lie 20 dB under the reported product.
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
       start-up fault is not built yet and stands in ``signoff/pending``.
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
