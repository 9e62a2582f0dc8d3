IM3 cancellation of the input core
==================================

The input pair is biased where the third-order terms of its drain current
cancel in the common-gate half circuit (Cheng et al., RF Circuit Linearity
Optimization Using a General Weak Nonlinearity Model, Section IV). This note
gives where that cancellation lies in sg13_lv, how far the expression of
that section agrees with the simulation, and what the core needs at its
inputs for the cancellation to show with the specified floating port.

Core alone
----------

``make cancellation`` runs ``tools/cancellation.tcl``, a characterisation of
lna_core alone at typical (tt, 1.2 V, 27 C). vb1, vb2 (0.855 V, its value in
the whole IP since M1's spare headroom went to M2, ``doc/headroom.rst``) and
the supply are ideal sources, so they are stiff at f2 - f1 and at 2f, and each
drain carries 80 fF for the buffer input. The tones are -30 dBm each at 1.00
and 1.02 GHz from the fixture's port and 11 nH source inductors at Q = 10.
IIP3 is taken at the drains, referred to the available port power, with the
port's centre floating as specified and with it grounded.

.. list-table:: IIP3 at the drains, worse side, ``runs/cancellation/tt.txt``
   :header-rows: 1

   * - vb1 (V)
     - current per side (mA)
     - floating port (dBm)
     - grounded centre (dBm)
   * - 0.550
     - 0.658
     - 3.97
     - 4.65
   * - 0.570
     - 0.823
     - 8.06
     - 10.04
   * - 0.580
     - 0.915
     - 10.16
     - 12.88
   * - 0.585
     - 0.963
     - 10.25
     - 11.40
   * - 0.590
     - 1.012
     - 9.57
     - 9.82
   * - 0.610
     - 1.224
     - 6.36
     - 6.15
   * - 0.630
     - 1.456
     - 4.06
     - 3.96

The IM3 cancels at vb1 = 0.580 V with the centre grounded and at 0.585 V
with it floating, at 0.92 to 0.96 mA per side. With M1 60 mV above vdsat the
peak is lower and wider than it was with vb2 at 0.960 V (14.08 dBm floating
at 1.09 mA), because M1's output-conductance terms grow near saturation
(Section III of the same paper). Near the peak the two IM3 products split,
because each product crosses zero at its own bias. The split comes from the
even-order terms, which reach each product through the common-mode and bias
impedances at f2 - f1 and 2f. The figures below this section that name
vb2 = 0.960 V belong to the circuit before the cascode change.

Prediction of Section IV
------------------------

``tools/coefficients.tcl`` fits the drain current of one input device and
evaluates equation (8) with 1 + A in place of its 2. The sign change of the
predicted product depends on the drain voltages and on how the width is
taken, as the table shows.

.. list-table:: Predicted sign change of IM3 at typical
   :header-rows: 1

   * - M1 and M2 vds (V)
     - width
     - vgs (V)
     - current per side (mA)
     - record (target)
   * - 0.30 and 0.35
     - rescaled to a matched input
     - 0.595
     - 1.02
     - ``runs/coefficients/tt.txt`` (``make coefficients``)
   * - 0.34 and 0.445 (operating point)
     - rescaled to a matched input
     - 0.618
     - 1.12
     - ``runs/coefficients/tt_operating.txt`` (``make prediction``)
   * - 0.34 and 0.445 (operating point)
     - 60 um, as drawn
     - 0.636
     - 1.74
     - ``runs/coefficients/tt_drawn.txt`` (``make prediction``)

Against the simulated peaks (vgs 0.584 V grounded and 0.589 V floating, the
sources sitting 1 mV above ground), the expression lies 6 to 11 mV high with
the nominal drain voltages and 29 to 34 mV high with those of the operating
point. In current per side, the matched-width prediction at the operating
point (1.12 mA) is within 3 % of the floating peak (1.09 mA). The fixed-width
form is furthest off, because at 60 um and 0.636 V the input is no longer
matched (gm1 (1 + A) Rs near 1.5), which the expression assumes.

The expression keeps only the resistive drain current, sweeps M2 with its
bulk at its source (so its body effect at 0.34 V is left out), and ignores the
gate capacitances and the even-order memory. It locates the cancellation to
within about 30 mV of vgs, which is the width of the peak, so the bias of the
core is set from the simulated sweep and the trim covers the rest.

Common-mode return at the inputs
--------------------------------

With the port's centre floating, the second-order common-mode currents of the
pair at 2f and f1 + f2 have no path but the source inductors and the pair
itself, whose common-mode transconductance is only (1 - A) gm. The voltage
they build mixes back into IM3. Without a return (``runs/cancellation/
tt_without_shunts.txt``, the shunts left out and the inductors at 40 nH) IIP3
at the drains stays between 3.4 and 3.8 dBm from vb1 = 0.55 to 0.61 V, so the
cancellation is hidden, while the grounded centre shows it (11.62 dBm at
0.580 V).

The core now holds a 2 pF cap_cmim from each input to vss (``xcsa``,
``xcsb``), about 40 ohm at 2 GHz. The off-chip source inductors resonate
them, and 11 nH gives the best S11 at typical (-16.2 dB). The floating port
then shows the cancellation, at 14.08 dBm against 18.05 dBm for the grounded
centre.

Attempts
--------

The cancellation and the common-mode return were settled in three recorded
attempts.

Attempt 1, the shunt value. Each value was resonated with the input
capacitance that 40 nH had resonated alone (0.63 pF), and IIP3 was taken at
the drains with the floating port (``runs/cancellation/shunt_scan.txt``).

.. list-table:: IIP3 at the drains at vb1 = 0.590 V, floating port
   :header-rows: 1

   * - shunt (pF)
     - source inductor (nH)
     - IIP3 (dBm)
   * - 1
     - 15.5
     - 9.65
   * - 2
     - 9.6
     - 14.53
   * - 2
     - 11
     - 14.08
   * - 2
     - 12.5
     - 14.50
   * - 3
     - 6.97
     - 18.67
   * - 4
     - 5.47
     - 18.69

3 pF gains 4.6 dB at the drains, but the whole IP is limited by the
follower buffer (5.92 dBm at the outputs against 14.49 dBm at the drains, in
the iip3 bench at typical on the circuit of that attempt), so the outputs
would gain little. A larger shunt
needs a smaller inductor, whose loss resistance at Q = 10 is smaller and
noisier, and narrows the match. 2 pF was kept. It costs 0.30 to 0.33 dB of
noise figure at every corner (3.58, 4.13, 3.28 and 3.12 dB at tt, slow_hot,
slow_cold and fast_cold against 3.28, 3.80, 2.99 and 2.86 dB before, noise
bench), which leaves 0.37 dB to the limit at slow_hot. The inductor value
moves the drain IIP3 by under 0.5 dB from 9.6 to 12.5 nH.

Attempt 2, the inductor and the port gap on the whole IP. With 11 nH and the
shunts, the iip3 bench at typical gave 5.92 dBm with the floating port and
5.57 dBm with the centre grounded (``make port-gap`` on the circuit of that
attempt), so the floating port no longer costs IIP3. Before the change the
grounded centre was about 2.5 dB better. On the final circuit, with the
stiff bias nodes of attempt 3, 40 ns of settling and the core extracted
with wire resistance, ``make port-gap`` (``runs/port_gap/tt.txt``) gives
5.49 dBm floating and 5.19 dBm grounded, a gap of 0.29 dB in favour of the
floating port, with 12.97 and 11.48 dBm at the drains.

Attempt 3, the trim and the bias nodes. vb1, vb2 and vbf were made stiff at
f2 - f1 (``doc/bias_sources.rst``), and the whole IP was run at all eight
trim codes (``make trim-report``, ``runs/trim_report/tt.txt``, the core
extracted with wire resistance, the other blocks as schematic). The noise
figure is the small-signal .noise result of the noise bench.

.. list-table:: Trim report at typical
   :header-rows: 1

   * - code
     - vb1 (V)
     - IIP3 at the port (dBm)
     - IIP3 at the drains (dBm)
     - NF (dB)
   * - 000
     - 0.5708
     - 8.29
     - 8.77
     - 4.19
   * - 001
     - 0.5763
     - 7.35
     - 10.42
     - 4.08
   * - 010
     - 0.5817
     - 6.62
     - 12.43
     - 3.98
   * - 011
     - 0.5868
     - 6.03
     - 14.47
     - 3.89
   * - 100 (default)
     - 0.5916
     - 5.49
     - 12.97
     - 3.81
   * - 101
     - 0.5963
     - 4.94
     - 10.50
     - 3.74
   * - 110
     - 0.6008
     - 4.33
     - 8.47
     - 3.67
   * - 111
     - 0.6051
     - 3.57
     - 6.59
     - 3.61

The cancellation of the core lies inside the range, where IIP3 at the
drains peaks at code 011 (14.47 dBm), next to the default code 100
(12.97 dBm), and the trim spans it from both sides. With the core extracted
with capacitance only, before the layout's wire resistance was extracted
and lowered (``doc/layout.rst``), the peak lay at code 100 itself
(15.10 dBm), so the series resistance of the inputs moves the cancellation
by about 5 mV of vb1. The default stays at 100: code 011 would cost 0.08 dB
of noise figure at typical, and slow_hot keeps only 0.16 dB to its limit
at code 100.

IIP3 at the port moves by 4.7 dB over the range, against 0.4 dB before
this work, but its largest value lies at code 000 and not inside the range.
Below the core's own cancellation the core's IM3 takes the opposite sign to
the follower's, and the two partly cancel at the outputs. A scratch run on
the core extracted with capacitance only, with the fixed trim leg cut from
13 to 9 units, put that maximum near 11 to 12 units, 0.56 V of vb1
(10.43 dBm at 11 units, 9.19 dBm at 13 units, 7.11 dBm at 15 units,
``signoff sim signoff/daunt.toml iip3 --corner tt --samples 0 --at
trim_code=0,2,4,6`` in a copy of the tree). Centring the trim there would
lower the input pair's current by a quarter and costs noise figure. At code
000 the noise figure was 4.54 dB at slow_hot on that core, over the limit of
4.5 dB, and 4.42 dB at code 001 (``signoff sim signoff/daunt.toml noise
--corner slow_hot,tt --samples 0 --at trim_code=0,1,2,4``); with wire
resistance it is higher still. The default code therefore stays at the
core's cancellation. The maximum of IIP3 at the port inside the code range
is not reached, and it stands in ``signoff/pending`` with its best figure,
until the follower is reworked (R15).

The two-tone runs at code 000 first failed their floor check (19.8 dB, at
least 20 dB needed) with 20 ns of settling. The benches now settle for 40 ns
(``doc/design_failures.rst``).
