Verilog-A model of the RF path
==============================

``model/daunt_lna.va`` describes DAUNT from its input pins to its outputs as a
differential input admittance, a voltage gain with a cubic term and an output
resistance, with one set of these for each gain mode. The instance parameter
``low_gain`` selects the set, as the lg pin selects the mode. It is
continuous-time only and compiles with OpenVAF (``make model`` writes
``build/model/daunt_lna.osdi``). Every parameter is set on the instance, so
one netlist can hold the model fitted at several corners.

Equations
---------

With the differential pin voltage ``vin = V(inp) - V(inn)``, the model is:

.. code-block:: text

   I(inp, inn)   = vin / rin + cin * d(vin)/dt
   vcore         = gain * (vin - polarity * 4/3 * vin^3 / vip3^2)
   I(outp, outn) = (V(outp, outn) - vcore) / rout

For two equal tones of amplitude ``vin`` at the pins, the products at
2f1 - f2 and 2f2 - f1 reach the tones' level when ``vin`` equals ``vip3``, so
``vip3`` is the input intercept as a differential peak voltage at the pins.
The common mode of the inputs and outputs is left to the circuit around the
model (the source inductors and the mixer loads of the fixture).

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - unit
     - meaning
   * - ``gain``
     - V/V
     - gain from the pins to ``vcore``, unloaded
   * - ``rin``, ``cin``
     - ohm, F
     - differential input resistance and capacitance at the pins
   * - ``rout``
     - ohm
     - differential output resistance
   * - ``vip3``
     - V
     - input intercept, differential peak voltage at the pins
   * - ``polarity``
     - 1 or -1
     - 1 for a compressing cubic term, -1 for an expanding one
   * - ``low_gain``
     - 0 or 1
     - 1 selects the low-gain set: ``gain_low``, ``rin_low``, ``cin_low``,
       ``rout_low``, ``vip3_low`` and ``polarity_low``, with the meanings
       above

Fitting
-------

The model bench (``signoff sim signoff/daunt.toml model``) runs
``tools/model.tcl`` once at each corner. It simulates the transistors of the
five blocks (the extracted lna_core, and cgm_bias, casc_bias, sf_buffer and
gain_switch as configured in ``signoff/daunt.toml``) in the fixture of the
other benches: the supply of the corner, the trim pins at the fixture's
default code, the 11 nH source inductors, the 100 ohm port with its centre
floating, and the estimated mixer load on each output. It does so twice,
with lg low and with lg high, each in its own folder, and fits one set of
parameters in each mode. The fit is ``tools/model_fit.tcl``.

.. list-table:: Runs and fitted parameters, in each mode
   :header-rows: 1

   * - deck
     - analysis
     - parameters
   * - ``bench/model_ac.spice``
     - ac at 1 GHz
     - ``rin`` and ``cin`` from the admittance at the pins, ``rout`` from the
       real part of the output impedance with the source quiet, and ``gain``
       from the loaded gain H as ``|H| |Zload + rout| / |Zload|``
   * - ``bench/model_fit.spice``
     - two tones at 1.00 and 1.02 GHz, -25 dBm available power each, on a
       10 ps grid
     - ``vip3`` and ``polarity`` from the products against the tones
   * - ``bench/model_twotone.spice``
     - the same two tones at -30 dBm each, on the iip3 bench's 5 ps grid
     - none: the transistors' IIP3 that the model is judged against
   * - ``bench/model_va.spice``
     - ac at 1 GHz and the two tones at -30 dBm
     - none: the model's gain and IIP3

For two tones of amplitude A at the pins, the model's core gives products
that stand (A / vip3)^2 under the tones at the outputs, so the fit takes
``vip3 = A sqrt(tone / IM3)`` from the pin and output voltages of the
-25 dBm run, on the side with the larger product, as the iip3 bench takes
IIP3. A compressing cubic puts the product 180 degrees from
``2 theta1 - theta2`` of the output tones, and ``polarity`` is 1 when the
product lies nearer to 180 than to 0 degrees. The distance from 180 degrees
is printed as ``cubic_phase_deg``. The fit runs 5 dB above the checked
level, so the check at -30 dBm is a different run, at a level where the
products stand 10 dB lower. The intercept holds for the source impedance of
the fixture (the 100 ohm port and the 11 nH source inductors).

The two-tone runs keep the iip3 bench's 40 ns of settling and its 50 ns
spectrum window, and are measured with the same code (``tools/twotone.tcl``).
The check runs on the iip3 bench's 5 ps grid, which against a 1 ps grid
moved the transistors' IIP3 at typical by 0.003 dB. The fit runs on a 10 ps
grid, at half the cost, because its products stand 10 dB higher and the
iip3 bench read IIP3 within 0.015 dB on 2, 5 and 10 ps grids. The model's two-tone run has
its floor run in the bench, and the transistors' floor is checked by the
iip3 bench at each corner. A failed compile or simulation, a missing or
garbled record, a product less than 140 dB under its tone, a reference
current outside its window or a supply drift over 0.1 % stops the bench
with no figure.

Agreement
---------

Row model_agreement bounds ``model.iip3_error_db``, the size of the model's
IIP3 minus the transistors', to 2 dB at every corner, and the project's row
model_agreement_low does the same for ``model.iip3_error_low_db`` in low gain.
Row model_gain holds the model's gain at 1 GHz to the specification's 11 dB. The figures below come from
``make model-record`` (``runs/model/record.txt``), with lna_core extracted with
wire resistance and the trim pins at the fixture's default code.

.. list-table:: Model against the transistors in high gain (lg low), ``make model-record``
   :header-rows: 1

   * - corner
     - model gain (dB)
     - rin (ohm)
     - cin (pF)
     - rout (ohm)
     - gain (V/V)
     - vip3 (V)
     - model IIP3 (dBm)
     - transistors' IIP3 (dBm)
     - model minus transistors (dB)
   * - tt
     - 14.37
     - 92.5
     - 1.193
     - 101.4
     - 5.502
     - 1.066
     - 8.19
     - 9.35
     - -1.16
   * - slow_hot
     - 13.98
     - 103.7
     - 1.294
     - 108.5
     - 5.276
     - 0.654
     - 3.47
     - 4.40
     - -0.93
   * - slow_cold
     - 14.07
     - 103.3
     - 1.284
     - 116.2
     - 5.352
     - 0.930
     - 6.55
     - 7.54
     - -0.99
   * - fast_cold
     - 14.58
     - 83.5
     - 1.095
     - 95.2
     - 5.617
     - 1.689
     - 12.65
     - 13.78
     - -1.13
   * - fast_hot
     - 13.86
     - 88.0
     - 1.114
     - 89.4
     - 5.157
     - 0.501
     - 1.85
     - 2.59
     - -0.74

.. list-table:: Model against the transistors in low gain (lg high), ``make model-record``
   :header-rows: 1

   * - corner
     - model gain (dB)
     - rin (ohm)
     - cin (pF)
     - rout (ohm)
     - gain (V/V)
     - vip3 (V)
     - model IIP3 (dBm)
     - transistors' IIP3 (dBm)
     - model minus transistors (dB)
   * - tt
     - 4.05
     - 91.1
     - 1.184
     - 96.7
     - 1.673
     - 1.841
     - 13.00
     - 12.83
     - +0.17
   * - slow_hot
     - 3.38
     - 102.0
     - 1.280
     - 102.1
     - 1.552
     - 0.963
     - 6.90
     - 6.97
     - -0.07
   * - slow_cold
     - 3.37
     - 102.2
     - 1.276
     - 108.9
     - 1.557
     - 1.128
     - 8.26
     - 8.34
     - -0.08
   * - fast_cold
     - 4.82
     - 82.4
     - 1.090
     - 92.0
     - 1.823
     - 1.496
     - 11.65
     - 11.54
     - +0.10
   * - fast_hot
     - 4.31
     - 85.9
     - 1.099
     - 86.4
     - 1.714
     - 0.957
     - 7.58
     - 7.71
     - -0.14

The gain column is the model's own, from its ac run, and lies within 0.001 dB
of the transistors' at every corner. The model reads IIP3 0.74 to 1.16 dB
under the transistors in high gain and within 0.17 dB of them in low gain,
where rows model_agreement and model_agreement_low allow 2 dB. The high-gain
model sits low because the transistors' products grow a little slower than
the cube of the level between -25 and -30 dBm near the cancellation (the
IM3 slope is 3.07 at typical, ``runs/sweep/tt.txt``). In low gain the fitted
cubic expands (``polarity`` -1) at tt and fast_cold and compresses at the
other corners, each within 20 degrees of the real axis.

The bench costs about 190 CPU-seconds a corner (user plus system, one thread
for each ngspice run), about 95 s in each mode, of which the check's
two-tone run at 5 ps takes about 60 s and the fit's at 10 ps about 30 s.

Fit attempts after the headroom split
-------------------------------------

The headroom split of casc_bias brought the cancellation back at the
default code, and the one-tone fit no longer held.

1. The one-tone fit referred to the generator (attempt 2 below), in both
   modes (``signoff sim signoff/daunt.toml model --corner tt`` and
   ``--corner fast_cold`` on commit 2bff1c8). In high gain the model read
   1.56 dB under the transistors at tt and 6.03 dB under at fast_cold, where
   the transistors read 13.30 dBm; in low gain 5.34 and 4.47 dB under. The
   fitted cubic stood 71 to 126 degrees from a pure compression. Near the
   cancellation the two-tone products no longer come from the term that
   compresses one tone: the gain at tt falls 1 dB at -9 dBm
   (``runs/compression/record.txt``), about 18 dB under the two-tone
   intercept, where a single cubic would put it 9.6 dB under.

2. The one-tone levels raised by 10 dB in low gain. The run was stopped
   before it ended when attempt 1 showed that high gain failed as well.

3. The cubic term from two tones 5 dB above the checked level, as
   described under Fitting (``signoff sim signoff/daunt.toml model`` at
   tt, fast_cold and fast_hot on commit 0c3a80e, then ``make
   model-record``). High gain 1.14, 1.10 and 0.74 dB, low gain 0.17, 0.10
   and 0.13 dB at those corners. This is the fit kept. It makes the model a
   description of the products rather than of compression, which the
   datasheet takes from the transistors (``make compression``).

Fit attempts before the headroom split
--------------------------------------

The follower rework changed the agreement, so the fit was tried again on
that circuit. Both attempts use the same runs and the same model.

1. Gain from the measured pins, the form used before the follower rework:
   the cubic term from the gain between the pins and the outputs at the
   measured pin amplitude of each level. The model bench (``signoff sim
   signoff/daunt.toml model --corner tt`` and ``--corner fast_cold`` on
   commit 04c5511, and the model bench of the clean-clone CI run on
   23c402e, the same circuit) read the model 1.97, 1.34, 0.62, 2.40 and
   1.94 dB under the transistors at tt, slow_hot, slow_cold, fast_cold and
   fast_hot, over the limit at fast_cold. The one-tone records show the
   cause at typical. From -30 to -20 dBm the pin voltage rises by 0.12 %
   against the source voltage, while the gain from the pins to the outputs
   falls by 0.35 % and the gain from the source by only 0.22 %. The input's
   own expansion cancels part of the core's compression in the two-tone
   test, which is referred to the port, and the model's linear input leaves
   it out.

2. Gain referred to the generator. On the same
   circuit (``signoff sim signoff/daunt.toml model --corner
   tt,slow_hot,slow_cold,fast_cold,fast_hot -j 3``, then ``make
   model-record`` on commit a9908cb) the model reads 0.79 dB under, 0.45
   and 0.47 dB over, 1.31 dB under and 0.63 dB over the transistors at the
   five corners, within the 2 dB of row model_agreement. This is the fit
   kept.

The 1.31 dB left at fast_cold comes with a cubic phase of 52 degrees, so
the compression of one tone there is largely a phase change. The model's
cubic is real and holds only the size of that term. One-tone compression
and two-tone products at 20 MHz spacing also part wherever second-order
products meet different impedances at 20 MHz and at DC, which a memoryless
cubic can't hold. That share was not separated further.

Planted fault
-------------

The model has no planted fault of its own. Rows model_agreement and
model_agreement_low compare it with the transistors in every run, and row
model_gain holds its fitted gain. An earlier planted fault shrank the
buffer's coupling capacitors in the schematic and was caught by model_gain.
Now that every block is simulated as drawn, a fault must change the drawing
too, and the stuck gain switch of ``signoff/faults/lg_tied.patch`` that
replaced it is judged by the gain row, because the model bench at five
corners in the fault's own run doubled the length of the sign-off run. When it
was judged by model_gain, in a run of the faults alone (``signoff run
signoff/daunt.toml --only faults``) on the drawing before the last rework of
cgm_bias's supply wiring, the model's gain fell to 3.0 to 4.4 dB at the five
corners and the row failed.

Limits of the model
-------------------

The model holds at 1 GHz and at small signal. It leaves out:

- the frequency response: gain and input admittance are fitted at 1 GHz only,
  and the model's gain is flat apart from its output resistance and load
- the output reactance and the reverse isolation
- the input's own nonlinearity as a separate term (``rin`` and ``cin`` are
  linear, and the cubic term carries it for the fixture's source impedance)
- the even-order terms and the common-mode paths, so any IM3 that arises from
  second-order mixing through the bias network or the common-mode shunts
- the phase of the cubic term, and the fifth and higher orders. Its cubic
  term is fitted to the two-tone products, so it compresses one tone far
  later than the transistors, whose compression point is in the datasheet
- noise, the supply current, start-up, power-down and the trim pins: the
  parameters are those of the fixture's default trim code with en high
- the transition between the gain modes: ``low_gain`` is a parameter, so a
  netlist holds one mode at a time
