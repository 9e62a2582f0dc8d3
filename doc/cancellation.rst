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
lna_core alone at typical (tt, 1.2 V, 27 C). vb1, vb2 (1.015 V, its value in
the whole IP at the default code since the headroom split, Cascode headroom)
and the supply are ideal sources, so they are stiff at f2 - f1 and at 2f, and each
drain carries 80 fF for the buffer input. The tones are -30 dBm each at 1.00
and 1.02 GHz from the fixture's port and 11 nH source inductors at Q = 10.
IIP3 is taken at the drains, referred to the available port power, with the
port's centre floating as specified and with it grounded. The records below
were made on commit c2db49c, the final circuit.

.. list-table:: IIP3 at the drains, worse side, ``runs/cancellation/tt.txt``
   :header-rows: 1

   * - vb1 (V)
     - current per side (mA)
     - floating port (dBm)
     - grounded centre (dBm)
   * - 0.550
     - 0.739
     - 4.22
     - 4.76
   * - 0.570
     - 0.919
     - 8.07
     - 9.18
   * - 0.580
     - 1.019
     - 11.74
     - 13.25
   * - 0.585
     - 1.071
     - 16.19
     - 13.22
   * - 0.590
     - 1.125
     - 13.48
     - 10.97
   * - 0.610
     - 1.359
     - 4.76
     - 4.47
   * - 0.630
     - 1.619
     - -0.94
     - -0.99

The IM3 cancels at vb1 = 0.585 V with the port floating, at 1.07 mA per
side, where the whole IP sets vb1 to 0.588 V at the default code
(``runs/trim/tt.txt``). With the centre grounded the peak is lower and lies
between 0.580 and 0.585 V. With M1 60 mV above vdsat (vb2 at 0.855 V, the
fixed drop that the headroom split replaced) the floating peak was only
10.25 dBm at 0.963 mA, because M1's output-conductance terms grow near
saturation (Section III of the same paper). Near the peak the two IM3
products split, because each product crosses zero at its own bias. The
split comes from the even-order terms, which reach each product through the
common-mode and bias impedances at f2 - f1 and 2f.

Prediction of Section IV
------------------------

``tools/coefficients.tcl`` fits the drain current of one input device and
evaluates equation (8) with 1 + A in place of its 2. A = 0.83 is the ratio
of the schematic core at typical, which the records of this section use
(0.835 from ``signoff sim signoff/daunt.toml ac --corner tt --samples 0
--schematic``). The sign change of the predicted product depends on the
drain voltages and on how the width is taken, as the table shows.

.. list-table:: Predicted sign change of IM3 at typical
   :header-rows: 1

   * - M1 and M2 vds (V)
     - width
     - vgs (V)
     - current per side (mA)
     - record or command
   * - 0.30 and 0.35
     - rescaled to a matched input
     - 0.595
     - 1.02
     - ``runs/coefficients/tt.txt`` (``make coefficients``)
   * - 0.25 and 0.53 (operating point)
     - rescaled to a matched input (60.0 um)
     - 0.587
     - 0.98
     - ``runs/coefficients/tt_operating.txt`` (``make prediction``)
   * - 0.25 and 0.53 (operating point)
     - 60 um, as drawn
     - 0.586
     - 0.98
     - ``runs/coefficients/tt_drawn.txt`` (``make prediction``)

On the circuit with the fixed drop under M1 (commit a9908cb, vb2 at
0.855 V) the simulated peaks lay at vgs 0.579 V grounded and 0.584 V
floating, the sources sitting 1 mV above ground. With the nominal
drain voltages the expression lies 11 to 16 mV high. At the drain voltages
of the operating point (M1 at 0.249 V and M2 at 0.531 V, Operating point,
section lna_core) it lies 2.5 mV above the floating peak and 7.5 mV above
the grounded one, and its 0.98 mA per side is within 2 % of the floating
peak (0.963 mA). The matched width there comes out at the drawn 60 um, so
the rescaled and fixed-width rows agree. On the earlier circuit, with vb2 at
0.960 V and the drains at 0.34 and 0.445 V, the same expression lay 29 to
34 mV high, and the fixed-width form furthest off, because its input was no
longer matched.

The expression keeps only the resistive drain current, sweeps M2 with its
bulk at its source (so its body effect is left out), and ignores the gate
capacitances and the even-order memory. It locates the cancellation only as
well as the drain voltages are known, so the bias of the core is set from
the simulated sweep and the trim covers the rest.

Common-mode return at the inputs
--------------------------------

With the port's centre floating, the second-order common-mode currents of the
pair at 2f and f1 + f2 have no path but the source inductors and the pair
itself, whose common-mode transconductance is only (1 - A) gm. The voltage
they build mixes back into IM3. Without a return (``runs/cancellation/
tt_without_shunts.txt``, the shunts left out and the inductors at 40 nH) IIP3
at the drains with the floating port stays between 2.31 and 3.89 dBm from
vb1 = 0.55 to 0.61 V and falls to -1.33 dBm at 0.63 V, so the cancellation
is hidden, while the grounded centre shows it (10.37 dBm at 0.575 V).

The core holds a 2 pF cap_cmim from each input to vss (``xcsa``,
``xcsb``), about 40 ohm at 2 GHz. The off-chip source inductors resonate
them, and 11 nH gave the best S11 at typical when the shunts were added
(-16.2 dB on the circuit of that attempt). With the shunts the floating port
shows the cancellation, at 16.19 dBm against 13.25 dBm for the grounded
centre (``runs/cancellation/tt.txt``, vb2 at 1.015 V). With vb2 at 0.855 V
the same pair of figures was 10.25 and 12.88 dBm, and on an earlier circuit
with vb2 at 0.960 V 14.08 and 18.05 dBm.

Attempts
--------

The cancellation and the common-mode return were settled in three recorded
attempts on circuits before the final one. The figures of each attempt
belong to the circuit of that attempt unless they are marked as the final
circuit's.

Attempt 1, the shunt value. Each value was resonated with the input
capacitance that 40 nH had resonated alone (0.63 pF), and IIP3 was taken at
the drains with the floating port. ``make shunt-scan``
(``runs/cancellation/shunt_scan.txt``) repeats the scan on the final circuit,
each shunt on a copy of the core under ``build/shunt_scan/``, with vb1 from
0.570 to 0.600 V in 5 mV steps. Every row of the final circuit peaks at
0.580 or 0.585 V. The last column is the scan on the earlier circuit with
vb2 at 0.960 V, at vb1 = 0.590 V, where it peaked.

.. list-table:: IIP3 at the drains, floating port
   :header-rows: 1

   * - shunt (pF)
     - source inductor (nH)
     - final circuit, peak (dBm)
     - final circuit, vb1 at the peak (V)
     - earlier circuit, 0.590 V (dBm)
   * - 1
     - 15.5
     - 7.23
     - 0.580
     - 9.65
   * - 2
     - 9.6
     - 10.19
     - 0.585
     - 14.53
   * - 2
     - 11
     - 10.25
     - 0.585
     - 14.08
   * - 2
     - 12.5
     - 10.25
     - 0.585
     - 14.50
   * - 3
     - 6.97
     - 11.96
     - 0.585
     - 18.67
   * - 4
     - 5.47
     - 13.19
     - 0.585
     - 18.69

On the earlier circuit 3 pF gained 4.6 dB at the drains, but the whole IP
was limited by the follower buffer (5.92 dBm at the outputs against
14.49 dBm at the drains, in the iip3 bench at typical), so the outputs would
have gained little. A larger shunt needs a smaller inductor, whose loss
resistance at Q = 10 is smaller and noisier, and narrows the match. 2 pF was
kept. It cost 0.30 to 0.33 dB of noise figure at every corner on that
circuit (3.58, 4.13, 3.28 and 3.12 dB at tt, slow_hot, slow_cold and
fast_cold against 3.28, 3.80, 2.99 and 2.86 dB before, noise bench). On the
final circuit 3 pF gains 1.7 dB and 4 pF 2.9 dB over 2 pF at the drains,
and the inductor moves the drain IIP3 by at most 0.06 dB from 9.6 to
12.5 nH (under 0.5 dB on the earlier circuit). The larger shunts were not
run on the whole IP of the final circuit.

Attempt 2, the inductor and the port gap on the whole IP. With 11 nH and the
shunts, the iip3 bench at typical gave 5.92 dBm with the floating port and
5.57 dBm with the centre grounded (``make port-gap`` on the circuit of that
attempt), so the floating port no longer cost IIP3. Before the change the
grounded centre was about 2.5 dB better. On the final circuit, with the core
extracted with wire resistance, ``make port-gap`` (``runs/port_gap/tt.txt``,
commit 5b977db, the same circuit as a9908cb) gives 6.09 dBm
floating and 5.85 dBm grounded, a gap of 0.25 dB in favour of the floating
port, with 7.32 and 7.20 dBm at the drains.

Attempt 3, the trim and the bias nodes. vb1, vb2 and vbf were made stiff at
f2 - f1 (Bias sources and bias nodes), and the whole IP was run at all eight
trim codes (``make trim-report``, the core extracted with wire resistance,
the other blocks as schematic). The noise figure is the small-signal .noise
result of the noise bench. The table below is the circuit of that attempt,
with vb2 at 0.960 V and the codes read as unsigned, 100 being the default.

.. list-table:: Trim report at typical, earlier circuit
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

On that circuit the cancellation of the core lay inside the range, where
IIP3 at the drains peaked at code 011 (14.47 dBm), next to the default code
100 (12.97 dBm), and the trim spanned it from both sides. With the core
extracted with capacitance only, before the layout's wire resistance was
extracted and lowered (Layout of the input core, section Wire resistance),
the peak lay at code 100 itself (15.10 dBm), so the series resistance of the
inputs moves the cancellation by about 5 mV of vb1. The default stayed at
100: code 011 would have cost 0.08 dB of noise figure at typical, and
slow_hot kept only 0.16 dB to its limit at code 100.

IIP3 at the port moved by 4.7 dB over the range on that circuit, but its
largest value lay at code 000 and not inside the range. Below the core's own
cancellation the core's IM3 takes the opposite sign to the follower's, and
the two partly cancel at the outputs. A scratch run on the core extracted
with capacitance only, with the fixed trim leg cut from 13 to 9 units, put
that maximum near 11 to 12 units, 0.56 V of vb1 (10.43 dBm at 11 units,
9.19 dBm at 13 units, 7.11 dBm at 15 units, ``signoff sim signoff/daunt.toml
iip3 --corner tt --samples 0 --at trim_code=0,2,4,6`` in a copy of the tree).
Centring the trim there would have lowered the input pair's current by a
quarter and cost noise figure. At code 000 the noise figure was 4.54 dB at
slow_hot on that core, over the limit of 4.5 dB, and 4.42 dB at code 001
(``signoff sim signoff/daunt.toml noise --corner slow_hot,tt --samples 0
--at trim_code=0,1,2,4``). The default code therefore stayed at the core's
cancellation.

The two-tone runs at code 000 first failed their floor check (19.8 dB, at
least 20 dB needed) with 20 ns of settling. The benches now settle for 40 ns
(Design failures).

On the final circuit the pins carry a signed offset from the default code,
which is 000 (vb1 = 0.5989 V), and the follower buffer has been reworked.
``make trim-report`` (``runs/trim_report/tt.txt``, commit 421b65f, the same
circuit as a9908cb) gives the following.

.. list-table:: Trim report at typical, final circuit
   :header-rows: 1

   * - pin code
     - offset
     - IIP3 at the port (dBm)
     - IIP3 at the drains (dBm)
     - NF (dB)
   * - 100
     - -4
     - 7.33
     - 8.02
     - 4.10
   * - 111
     - -1
     - 6.35
     - 7.55
     - 3.80
   * - 000 (default)
     - 0
     - 6.09
     - 7.32
     - 3.72
   * - 011
     - +3
     - 5.27
     - 6.42
     - 3.52

IIP3 at the port and at the drains rises toward the lowest code, so in the
whole IP with the extracted core the cancellation lies at or below
vb1 = 0.5775 V (offset -4, ``runs/trim/tt.txt``), while the core alone
with ideal bias peaks at 0.585 V (section Core alone). Both peaks stand in
``signoff/pending``, and the reasons for keeping the range are given in
Cascode headroom, section Trim centre after the change.
