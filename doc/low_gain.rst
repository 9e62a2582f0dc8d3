Low-gain mode
=============

The pin lg switches a differential shunt across the drains drp and drn of
lna_core. With lg high the shunt carries part of the signal current that
would otherwise flow in the loads, so the gain falls by about 10 dB. The
input pair and its cascodes keep their operating point and their input
impedance, so S11 and the real part of the input impedance do not change. The
shunt is the block gain_switch, which the top cell daunt_lna connects to the
core's drains. lna_core and its layout are unchanged.

.. code-block:: text

    drp ──┤├── gcp ──/\/\── gsp ──┬── xgswa, xgswb ──┬── gsn ──/\/\── gcn ──┤├── drn
         xgcp          xgrp       │        │         │      xgrn          xgcn
                                xgkp      gsg       xgkn
                                 │         │         │
                                vss   xggate to lg  vss

Pins
----

====  =================  ==============================================
pin   direction          function
====  =================  ==============================================
lg    static CMOS input  high: low gain. Low or open: high gain, the
                         specified mode
====  =================  ==============================================

lg drives the switch gate through xggate and the keeper gates directly, so
no logic is added. xlg_pull, a 0.15u/10u nmos with its gate on vdd, pulls an
open pin to vss and draws about 2.3 uA from a driver that holds the pin high.

Switch
------

The drains sit at 0.72 V at 1.08 V, where an nmos switch with its gate on lg
would hardly conduct. The shunt is therefore AC-coupled by two cap_cmim
capacitors, whose bottom plates face the switch, and the switch terminals
sit at vss. Each side has 95 ohm of rppd at the load resistors' width in
series, so the gain step follows the ratio of two rppd values over the
corners. The switch is two 15 um halves with drain and source exchanged, so
that each side carries the same diffusion. Its on-resistance of 21 ohm is
under a tenth of the shunt, because the switch's share of the shunt sets the
low-gain IIP3 (``doc/design_failures.rst``). The switch gate is fed through
20 kohm of rppd, so that at RF it follows the common mode of the terminals
and vgs stays constant.

The keepers xgkp and xgkn hold the switch terminals at vss while lg is high,
against about 8 uA from xgbp and xgbn, 100 kohm of rhigh from each drain to
its terminal. With lg low the keepers are off and these resistors hold the
terminals at the drains' DC level, so the switch sits near -0.75 V of vgs
and stays off at the negative peaks of a large drain swing. They lie across
the shunt, so they add no load to the drains in high gain. The terminals
first floated with lg low, and the review of the block found that leakage
and the charge of the last lg edge would take them to or below vss, where
the off switch would conduct first (``doc/design_review.rst``, G1).

========  ========================  ======================================
device    size                      role
========  ========================  ======================================
xgcp      cap_cmim 34u x 34u        1.73 pF coupling from drp (xgcn, drn)
xgrp      rppd 4u x 1.2u            95 ohm series resistor (xgrn)
xgbp      rhigh 0.5u x 37u          100 kohm terminal bias from drp (xgbn)
xgswa     nmos 15u/0.13u, ng=3      switch half (xgswb, terminals exchanged)
xggate    rppd 0.5u x 40u           20 kohm gate feed
xgkp      nmos 0.15u/0.13u          keeper of gsp (xgkn, gsn)
xlg_pull  nmos 0.15u/10u            pull-down of lg
========  ========================  ======================================

Results
-------

The figures come from ``make lowgain-record`` on commit 03b38a0, whose run
folders are under ``build/lowgain_record/run/spec/BENCH/CORNER`` and whose
output is ``runs/lowgain/record.txt``. Every block is extracted from its
drawing, lna_core with wire resistance and capacitance and the other four,
gain_switch among them, with wire capacitance and their fingers merged
(``doc/layout.rst``, section Netlists for simulation). The lowgain bench
runs .ac and .noise, the lowgain_iip3 bench two tones at 1.00 and 1.02 GHz
at -30 and -20 dBm each with a floor check, and the lowgain_settle bench a
transient in which lg rises at 0.2 us and falls at 2.2 us. The gain step is
the high-gain gain less the low-gain gain at the same corner, both from the
lowgain bench.

=============================  ===========  ======  ========  =========  =========  ========
figure                         limit        tt      slow_hot  slow_cold  fast_cold  fast_hot
=============================  ===========  ======  ========  =========  =========  ========
gain step (dB)                 8 to 12      9.81    9.98      10.08      9.35       9.15
gain with lg high (dB)                      3.55    2.91      2.89       4.27       3.78
S11, 0.8 to 1.2 GHz (dB)       at most -8   -16.7   -15.8     -15.9      -14.7      -15.3
least Re(Zin) to 10 GHz (ohm)  above 0      0.573   0.537     0.527      0.621      0.646
Re(Zin) at 1 GHz, diff (ohm)                62.5    60.8      61.0       62.8       63.8
IIP3, -30 dBm tones (dBm)      at least 5   13.26   6.46      7.59       12.76      7.38
IIP3, -20 dBm tones (dBm)                   12.83   6.17      7.29       13.18      6.84
noise figure (dB)                           7.52    8.37      7.33       6.70       7.79
bias settling after lg (us)    at most 1    0       0         0          0          0
largest bias excursion (mV)                 5.61    4.02      3.93       6.64       3.98
=============================  ===========  ======  ========  =========  =========  ========

The bias nodes vb1, vb2 and vbf move by at most 6.6 mV when lg changes,
because the shunt carries no DC current and the keepers draw only the 8 uA
of the terminal bias resistors, so the settling figure is zero at every
corner. The noise figure is a small-signal .noise result with the port at
290 K. It rises with lg high because the shunt takes signal current from
the loads while the input pair's noise stays.

The rows lowgain_step, lowgain_s11, lowgain_stability, lowgain_iip3 and
lowgain_settle in ``signoff/daunt.toml`` hold these figures at every corner.
Every row of the specification is judged with lg low.

Open items
----------

The architecture's pin table asks at least +8 dBm of IIP3 from -20 dBm tones
at every corner. That is met at tt and fast_cold (6.17 dBm at slow_hot,
7.29 dBm at slow_cold and 6.84 dBm at fast_hot), and no row holds it. The
-30 dBm figure that row lowgain_iip3 holds is met with at least 1.4 dB to
spare.

With lg low the switch's junctions and the capacitors' bottom plates load
the drains, so the high-gain figures move. At typical they change as
follows. The before column is commit d94f186 without gain_switch, run in a
copy of that commit, and the after column is commit 7e3d820. Both come from
``signoff sim signoff/daunt.toml ac noise function iip3 --corner tt
--samples 0`` (after: run folders build/lowgain/hg_acnoise and
build/lowgain/hg_heavy).

=============================  ========  =======  ========
figure                         before    after    change
=============================  ========  =======  ========
gain, ac (dB)                  14.649    14.363   -0.286
gain, function (dB)            14.639    14.377   -0.262
S11, worst (dB)                -16.874   -16.895  -0.021
least Re(Zin) (ohm)            0.5720    0.5725   +0.0005
noise figure (dB)              3.695     3.728    +0.033
IIP3 at the port (dBm)         9.056     9.024    -0.032
IIP3 at the drains (dBm)       13.138    12.614   -0.524
cascode margin (V)             0.1203    0.1229   +0.0026
=============================  ========  =======  ========

The gain falls by about 0.006 dB for every micron of switch and by about
0.1 dB for the two bottom plates, so a wider switch buys low-gain IIP3 with
high gain.

Model parameters
----------------

A low-gain parameter set of the Verilog-A model needs, at each corner, the
low-gain gain and input resistance from the lowgain bench and the IIP3 from
the lowgain_iip3 bench at -30 dBm, as given in the Results table above.
