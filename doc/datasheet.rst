DAUNT datasheet
===============

DAUNT is a differential low-noise amplifier IP for a receiver front end near
1 GHz on IHP SG13G2 at 1.2 V. The input stage is a common-gate pair whose
gates are cross-coupled to the opposite inputs through cap_cmim capacitors,
so each device sees (1 + A) times its input swing as vgs, with A near 0.8.
The input pair and its cascodes are biased in moderate inversion, where the
positive third-order transconductance term G300 cancels the
output-conductance and cross-modulation terms (Cheng et al., RF Circuit
Linearity Optimization Using a General Weak Nonlinearity Model, Section IV).
A constant-gm reference at the input pair's current density sets that bias,
and three trim pins move vb1 across the cancellation. The cascode bias holds
the input device's drain at half of the drain's DC level, so the input
device keeps the vds that the cancellation needs wherever the supply and
corner leave room. rppd loads and AC-coupled source followers complete the
amplifier, which drives an estimated mixer input on each output. The pin en
powers the IP down, and the pin lg selects a low-gain mode about 10 dB
under the specified gain.

.. code-block:: text

    vdd ──────┬────────────────┬──────────────────┬──────────────────┐
        ┌─────┴─────┐    ┌─────┴─────┐      ┌─────┴─────┐      ┌─────┴─────┐
     en │ cgm_bias  │icasc│ casc_bias │ vb2  │ lna_core  │ drp  │ sf_buffer │──► outp
    trim│ start-up  ├────►│ replica,  ├─────►│ M1 M2 Cc  ├──┬──►│ Cac, M3   │──► outn
    ───►│ trim legs │ vb1 │ split loop│      │ RL Rg Csh │ drn│ │ M4 sinks  │
        │ vbf loop  ├──┬─►└───────────┘  ┌──►          ├──┼──►│           │
        │           ├──┼─ vbf, nbias ────┼───┼──────────┼──┼──►│           │
        └─────┬─────┘  └─────────────────┘   └──┬────┬──┘  │   └─────┬─────┘
              │                       lg ──► gain_switch ◄─┘         │
    vss ──────┴─────────────────────────────────┼────┼───────────────┘
                                  port ── inp ─┘    └─ inn ── port
                                  (Ls from each input to vss, outside the core)

.. list-table:: Blocks
   :header-rows: 1

   * - block
     - contents
   * - lna_core
     - input pair M1 (60 um / 0.13 um, 16 fingers) and cascodes M2 of the
       same size, 1 pF cross-coupling capacitors Cc, 2 pF common-mode shunts
       Csh from each input to vss, 5.2 kohm gate resistors Rg from vb1,
       375 ohm rppd loads RL
   * - cgm_bias
     - constant-gm reference with start-up, the trim legs, the vb1 replica,
       the tail current icasc of the headroom loop, the driven follower bias
       vbf, the sink bias nbias, the pull-down and inverter of en
   * - casc_bias
     - load replica of two pair fingers, and the loop that holds the
       replica's M1 drain at half of its load's drain by driving vb2
   * - sf_buffer
     - 1 pF coupling into nmos followers M3, current sinks M4 from nbias
   * - gain_switch
     - the low-gain shunt across the drains: 1.73 pF and 95 ohm a side into
       a 21 ohm nmos switch on lg, with the pull-down of lg

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - function
   * - vdd
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - inp, inn
     - RF input
     - sources of the input pair, DC near 0 V. The external source inductors
       return the pair's bias current (about 1.1 mA a side at typical) to vss.
   * - outp, outn
     - RF output
     - follower outputs, DC near 0.42 V, each loaded by the mixer input
   * - trim2, trim1, trim0
     - static CMOS input
     - vb1 trim, a signed offset from the default code. Each pin has a weak
       pull-down, so open pins give the default.
   * - en
     - static CMOS input
     - high turns the IP on. Low or open turns it off, with a weak pull-down
       (``doc/power_down.rst``).
   * - lg
     - static CMOS input
     - high selects the low-gain mode. Low or open gives the specified
       high-gain mode, with a weak pull-down (``doc/low_gain.rst``).

The static inputs are 1.2 V CMOS levels, driven from the core supply. Their
pull-downs draw a few microamperes from a driver that holds a pin high.

There is no logic.

Modes
~~~~~

en and lg are static levels. A change of either while the supply is up is
allowed, and the tables below give the time it takes.

.. list-table:: Modes at typical (tt, 1.2 V, 27 C, default trim code)
   :header-rows: 1

   * - en
     - lg
     - mode
     - gain (dB)
     - NF (dB)
     - IIP3, -30 dBm tones (dBm)
     - supply current
   * - low or open
     - any
     - off
     - none
     - none
     - none
     - 0.39 uA
   * - high
     - low or open
     - high gain, the specified mode
     - 13.52
     - 3.83
     - 10.64
     - 5.78 mA
   * - high
     - high
     - low gain
     - 3.55
     - 7.52
     - 13.26
     - 5.78 mA

In low gain the switch's keepers draw about 16 uA more, under the supply
current's resolution here. The gain is from the pins to the outputs, the
noise figure is the small-signal .noise result, and IIP3 is referred to the
available power of the 100 ohm port, as in Results. The high-gain row comes
from the CI run that Results names, the low-gain row from ``make
lowgain-record`` (``runs/lowgain/record.txt``, commit 03b38a0).

.. list-table:: Power-down and wake-up at every corner (``make powerdown-record``, ``runs/powerdown/record.txt``, commit 03b38a0)
   :header-rows: 1

   * - corner
     - off current, en open (uA)
     - off current, en low (uA)
     - wake-up, first (us)
     - wake-up, second (us)
   * - tt
     - 0.289
     - 0.385
     - 0.21
     - 0.31
   * - slow_hot
     - 0.234
     - 0.338
     - 0.41
     - 0.41
   * - slow_cold
     - 0.123
     - 0.258
     - 0.31
     - 0.41
   * - fast_cold
     - 0.430
     - 0.507
     - 0.21
     - 0.21
   * - fast_hot
     - 1.646
     - 1.677
     - 0.31
     - 0.31

The off current is the mean supply current over the last 0.2 us of each off
window of a transient, with en left open through the supply ramp and driven
low later. The wake-up time runs from the rise of en, with the supply
steady, to the first 1 GHz tone burst at the outputs within 0.5 dB of its
final amplitude; the bench sends a burst every 100 ns, so the time can read
up to 100 ns late but never early. Rows off_current (at most 10 uA) and
wake_time (at most 2 us) hold both at every corner. ``doc/power_down.rst``
lists the switched nodes.

.. list-table:: Low-gain mode at every corner (``make lowgain-record``, ``runs/lowgain/record.txt``, commit 03b38a0)
   :header-rows: 1

   * - corner
     - gain (dB)
     - step under high gain (dB)
     - S11, 0.8 to 1.2 GHz (dB)
     - least Re(Zin) to 10 GHz (ohm)
     - IIP3, -30 dBm tones (dBm)
     - IIP3, -20 dBm tones (dBm)
     - NF (dB)
   * - tt
     - 3.55
     - 9.81
     - -16.7
     - 0.57
     - 13.26
     - 12.83
     - 7.52
   * - slow_hot
     - 2.91
     - 9.98
     - -15.8
     - 0.54
     - 6.46
     - 6.17
     - 8.37
   * - slow_cold
     - 2.89
     - 10.08
     - -15.9
     - 0.53
     - 7.59
     - 7.29
     - 7.33
   * - fast_cold
     - 4.27
     - 9.35
     - -14.7
     - 0.62
     - 12.76
     - 13.18
     - 6.70
   * - fast_hot
     - 3.78
     - 9.15
     - -15.3
     - 0.65
     - 7.38
     - 6.84
     - 7.79

Project rows hold the step at 8 to 12 dB, S11 at most -8 dB, Re(Zin) above
0 ohm and IIP3 from -30 dBm tones at least +5 dBm at every corner. From
-20 dBm tones IIP3 stays above +8 dBm at tt and fast_cold and reads 6.2, 7.3
and 6.8 dBm at slow_hot, slow_cold and fast_hot. A change of lg while the IP
runs moves vb1, vb2 and vbf by at most 6.6 mV, because the shunt carries no
DC current, so row lowgain_settle (10 mV within 1 us) reads 0 us at every
corner. ``doc/low_gain.rst`` describes the switch.

Outputs
~~~~~~~

Each output is an nmos source follower, AC-coupled from its drain through
1 pF, with an nmos sink to vss. The DC level follows the vbf replica, so it
moves with the reference current and the rppd corner. The load must give a
DC path to vss as the specified 1 kohm does: the followers push 0.34 to
0.48 mA into it, about a third of their current, and an AC-coupled load
would move the followers' bias and every figure below.

.. list-table:: Output levels and impedance
   :header-rows: 1

   * - corner
     - DC level (V)
     - sink vds - vdsat (V)
     - differential output resistance (ohm)
   * - tt
     - 0.419
     - 0.231
     - 100.9
   * - slow_hot
     - 0.422
     - 0.208
     - 108.0
   * - slow_cold
     - 0.341
     - 0.189
     - 114.5
   * - fast_cold
     - 0.414
     - 0.245
     - 94.5
   * - fast_hot
     - 0.478
     - 0.243
     - 89.3

The DC levels and sink margins come from ``make operating-point``
(``doc/operating_point.rst`` and ``runs/op/``), the output resistance from
the model bench's ac run (``make model-record``, ``runs/model/record.txt``,
commit 80a0a5e, every block extracted), the real part of the differential
output impedance at 1 GHz with the input quiet. The side-to-side DC offset
was not run in the project's benches. The review of the follower rework ran
the buffer alone over 20 mismatch seeds at typical in a scratch deck that is
not kept, and read a sigma of 1.9 mV between the outputs and 9.4 mV on their
common level.

Trim
----

The pins carry a signed offset in two's complement from the default code.
Inside cgm_bias the top bit is inverted (xpin_invp, xpin_invn), so pin code
000 sets the legs to internal code 100, and in general the internal code is
the pin code XOR 100. Each pin has a pull-down (xpin_pull2, xpin_pull1,
xpin_pull0) that draws about 2.3 uA at a high pin and holds a low pin at
about 0.2 Mohm to vss (a single device at tt in a scratch deck), so open
pins read 000. A driver of 1 kohm overrides it with about 2 mV.

In the table, vb1 comes from ``make trim`` (``runs/trim/tt.txt``, commit
f75b21a, tt, 1.2 V, 27 C). It is an operating point of the schematic, so it
leaves out the extraction. IIP3, the noise figure and the cascode margin come
from ``make trim-report`` (``runs/trim_report/tt.txt``, commit 8bc9c47) with
every block extracted from its drawing. The record marks that commit "with
changes" because the blocks' own configurations were being changed when it
ran. The circuits and layouts were those of the commit.

.. list-table:: Trim codes
   :header-rows: 1

   * - pin code
     - offset
     - internal code
     - vb1 (V)
     - IIP3 at the port, tt (dBm)
     - IIP3 at the drains, tt (dBm)
     - NF, tt (dB)
     - NF, slow_hot (dB)
     - cascode margin, fast_hot (V)
     - IIP3 at the port, fast_hot (dBm)
   * - 100
     - -4
     - 000
     - 0.5627
     - 9.61
     - 6.70
     - 4.26
     - 4.86
     - 0.099
     - 9.22
   * - 101
     - -3
     - 001
     - 0.5695
     - 12.49
     - 8.12
     - 4.14
     - 4.73
     - 0.081
     - 7.23
   * - 110
     - -2
     - 010
     - 0.5761
     - 13.84
     - 9.80
     - 4.03
     - 4.61
     - 0.063
     - 5.78
   * - 111
     - -1
     - 011
     - 0.5823
     - 10.98
     - 11.86
     - 3.93
     - 4.51
     - 0.045
     - 4.59
   * - 000 (default)
     - 0
     - 100
     - 0.5884
     - 9.15
     - 13.58
     - 3.85
     - 4.42
     - 0.028
     - 3.52
   * - 001
     - +1
     - 101
     - 0.5942
     - 7.92
     - 12.41
     - 3.77
     - 4.35
     - 0.012
     - 2.53
   * - 010
     - +2
     - 110
     - 0.5999
     - 6.97
     - 10.22
     - 3.70
     - 4.28
     - -0.004
     - 1.56
   * - 011
     - +3
     - 111
     - 0.6054
     - 6.17
     - 8.65
     - 3.64
     - 4.22
     - -0.019
     - 0.62

Codes 000 to 011 (offsets 0 to +3) hold every row of the specification
that the report runs. At offsets -1 to -4 the noise figure at slow_hot
passes 4.5 dB, at offset -1 by 0.01 dB. IIP3 stays above -5 dBm at fast_hot
at every code. The project's cascode margin at fast_hot holds only at
offsets -4 to -2, so no code holds it together with the noise figure. Rows
other than IIP3 and the noise figure were run at the default code only.

The noise figure in this table, as everywhere in this document, is the
small-signal result of ngspice's .noise analysis at 1 GHz. ngspice has no
periodic noise analysis, so the mixing of device noise by the large signal
is not included.

The drains' IIP3 at typical has its maximum at the default code and falls
on both sides, so the trim moves vb1 across the core's cancellation
(Cascode headroom, section Headroom split). The port peaks at offset -2,
where the follower buffer's own products partly cancel the drains'. A lower
vb1 raises the noise figure by about 0.1 dB a code.

Untrimmed state
~~~~~~~~~~~~~~~

Every specification row is judged at the default code, with the pins driven
to 000 through 1 kohm. ``make open-pins`` (``runs/open_pins/slow_hot.txt``,
commit 8bc9c47, every block extracted) runs the noise and startup benches at
slow_hot with the pins driven to 000 and with them left open. The record
marks the commit "with changes" for the blocks' own configurations, and the
circuits and layouts were those of the commit. Both states read the same:
noise figure 4.42 dB, start-up 0 us and bias settling 0.162 us after the end
of the ramp.

Application circuit
-------------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - source inductor
     - 11 nH from each input to vss, Q = 10 at 1 GHz with all of its loss,
       1 ohm of it DC
   * - source
     - 100 ohm differential port, centre floating
   * - load
     - 1 kohm in parallel with 150 fF from each output to vss (mixer input
       estimate)
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - trim pins
     - static levels of vss or vdd, or open

The source inductors resonate the input capacitance and the on-chip 2 pF
shunts near 1 GHz for the differential and the common mode. The shunts give
the inputs' common mode a return at 2f and f1 + f2, which the floating port
does not. Without it the cancellation does not show at the drains (IM3
cancellation of the input core, section Common-mode return at the inputs).

Results
-------

The rows below are the specification's, the project's own rows (bias_settle,
loop_margin, cascode_margin, buffer_margin, model_gain, model_agreement_low,
and the rows of the two modes) and the model's agreement. The corners are
those of the sign-off configuration:

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - MOS
     - supply (V)
     - temperature (C)
     - rppd and cap_cmim
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - slow_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - fast_cold
     - ff
     - 1.32
     - -20
     - bcs
   * - fast_hot
     - ff
     - 1.08
     - 85
     - bcs

Every figure is taken at the default trim code with every block extracted
from its drawing (``signoff run signoff/daunt.toml``): lna_core with wire
resistance and capacitance, and cgm_bias, casc_bias, sf_buffer and
gain_switch with wire capacitance and the fingers of each device merged
(Layout, section Netlists for simulation).
The supply current is taken at 1.2 V and 27 C at each process corner.

.. list-table:: Results at typical and at the worst corner
   :header-rows: 1

   * - row
     - limit
     - typical
     - worst (corner)
     - status
   * - gain at 1 GHz, pins to outputs (ac)
     - at least 11 dB
     - 13.52 dB
     - 13.07 dB (slow_hot)
     - met
   * - gain of a tone after a supply ramp (function)
     - at least 11 dB
     - 13.51 dB
     - 13.05 dB (slow_hot)
     - met
   * - S11, worst from 0.8 to 1.2 GHz
     - at most -8 dB
     - -17.0 dB
     - -14.9 dB (fast_cold)
     - met
   * - real part of the input impedance, differential and common mode, 10 MHz to 10 GHz
     - at least 0 ohm
     - 0.57 ohm
     - 0.53 ohm (slow_cold)
     - met
   * - noise figure at 1 GHz (.noise)
     - at most 4.5 dB
     - 3.83 dB
     - 4.40 dB (slow_hot)
     - met
   * - IIP3, -30 dBm tones at 1.00 and 1.02 GHz, at every corner
     - at least -5 dBm
     - 10.64 dBm
     - 3.64 dBm (fast_hot)
     - met
   * - IIP3 over 8 mismatch samples at tt
     - at least -5 dBm
     - 8.67 to 16.98 dBm
     - 8.67 dBm
     - met
   * - IIP3 at typical (stretch)
     - at least +2 dBm
     - 10.64 dBm
     - not applicable
     - met
   * - IM3 slope, -35 to -25 dBm (``make sweep-record``)
     - 2.7 to 3.3
     - 3.24
     - not applicable
     - met
   * - supply current, 1.2 V and 27 C
     - at most 7.5 mA
     - 5.78 mA
     - 6.64 mA (ff)
     - met
   * - start-up after 1 us and 100 us ramps
     - at most 1 us
     - 0 us
     - 0 us (tt, slow_hot, slow_cold, fast_cold, fast_hot)
     - met
   * - model IIP3 against the transistors, high gain
     - at most 2 dB
     - 1.01 dB
     - 1.01 dB (tt)
     - met
   * - model_agreement_low: the same in low gain
     - at most 2 dB
     - 0.06 dB
     - 0.11 dB (fast_cold, fast_hot)
     - met
   * - bias_settle: vb1, vb2 and vbf within 10 mV after the ramps
     - at most 1 us
     - 0.067 us
     - 0.165 us (slow_hot)
     - met
   * - loop_margin: phase margin of the vb2 and vbf loops
     - at least 45 deg
     - 66.2 deg
     - 63.3 deg (fast_cold)
     - met
   * - cascode_margin: M2 vds - vdsat at the two-tone trough
     - at least 0.05 V
     - 0.147 V
     - 0.028 V (fast_hot)
     - unmet, pending
   * - buffer_margin: followers and sinks at the two-tone trough
     - at least 0.05 V
     - not judged
     - 0.116 V (slow_cold)
     - met
   * - off_current: supply current with en low
     - at most 10 uA
     - 0.39 uA
     - 1.68 uA (fast_hot)
     - met
   * - wake_time: tone within 0.5 dB after en rises, twice
     - at most 2 us
     - 0.31 us
     - 0.41 us (slow_hot, slow_cold)
     - met
   * - lowgain_step: gain step in low gain
     - 8 to 12 dB
     - 9.85 dB
     - 9.18 dB (fast_hot)
     - met
   * - lowgain_s11: S11 in low gain, 0.8 to 1.2 GHz
     - at most -8 dB
     - -16.7 dB
     - -14.7 dB (fast_cold)
     - met
   * - lowgain_stability: least Re(Zin) in low gain
     - at least 0 ohm
     - 0.57 ohm
     - 0.53 ohm (slow_cold)
     - met
   * - lowgain_iip3: IIP3 in low gain, -30 dBm tones
     - at least +5 dBm
     - 13.07 dBm
     - 6.92 dBm (slow_hot)
     - met
   * - lowgain_settle: vb1, vb2 and vbf within 10 mV after lg changes
     - at most 1 us
     - 0 us
     - 0 us (tt, slow_hot, slow_cold, fast_cold, fast_hot)
     - met

The figures come from the run folders of the clean-clone CI run on commit
1c63409 that the README names. The records ``runs/corners/iip3.txt`` (commit
03b38a0) and ``runs/model/record.txt`` (commit 80a0a5e) ran on the drawing
before the last rework of cgm_bias's supply wiring. They read the same
reference current, but 9.15 dBm at the port at typical where the run above
reads 10.64 dBm, because the port's products partly cancel. The noise figure at slow_hot is the extracted
core with ``rfmode=0``; ``make nf-rfmode`` (``runs/nf_rfmode/slow_hot.txt``)
gives 4.03 dB for the schematic core and 4.61 dB with the kit's RF form
(``rfmode=1``) on M1 and M2, which bounds the gate resistance that the
extraction leaves out (Gate resistance of the input pair).

IIP3 at the default code is set by the cancellation at typical and at the
cold corners, where the drains read 13.58, 11.19 and 11.61 dBm at tt,
slow_cold and fast_cold (``runs/corners/iip3.txt``). At typical the default
code is also the peak of the drains' IIP3 over the trim codes
(``runs/trim_report/tt.txt``). The follower buffer then sets the port at tt
and slow_cold (9.15 and 6.46 dBm). At fast_cold its own products partly
cancel the drains', and the port reads 12.39 dBm. At slow_hot and fast_hot
IIP3 is set by headroom. At fast_hot the drains sit about 0.15 V above both
saturation voltages, and the cascode keeps 28 mV at the two-tone trough,
where the drains read 3.90 dBm and the port 3.52 dBm.

Compression and isolation
-------------------------

The input-referred 1 dB compression point is the available power of the
100 ohm port at which the gain from the source to the outputs of one 1 GHz
tone lies 1 dB under its value at -30 dBm, interpolated between the levels
of a sweep from -30 to +10 dBm (``make compression``, ``bench/compression.spice``,
``runs/compression/record.txt``). The reverse isolation is S12 at 1 GHz with
100 ohm at both ports: a differential source of 100 ohm at the outputs,
beside the mixer loads, and the port terminated at the inputs (``make
isolation``, ``bench/isolation.spice``, ``runs/isolation/record.txt``). Both
ran on commit 03b38a0 with every block extracted from its drawing, lna_core
with wire resistance and capacitance and the other four with wire
capacitance and their fingers merged (``doc/layout.rst``, section Netlists
for simulation).

.. list-table:: Compression point and isolation at 1 GHz
   :header-rows: 1

   * - corner
     - P1dB, high gain (dBm)
     - P1dB, low gain (dBm)
     - isolation, high gain (dB)
     - isolation, low gain (dB)
   * - tt
     - -8.27
     - -3.93
     - 71.2
     - 80.8
   * - slow_hot
     - -9.56
     - -5.58
     - 69.2
     - 78.9
   * - slow_cold
     - -9.75
     - -5.64
     - 73.0
     - 82.8
   * - fast_cold
     - -7.36
     - -2.83
     - 73.3
     - 82.5
   * - fast_hot
     - -9.35
     - -5.30
     - 67.3
     - 76.3

The compression point lies about 17 dB under the two-tone intercept at
typical, not the 9.6 dB of a single cubic term, because near the
cancellation the products and the compression of one tone come from
different terms. The gain does not expand on its way to compression in high
gain, and by at most 0.02 dB in low gain. The Verilog-A model is fitted to the
products and does not give the compression point.

Curves
------

The curves are drawn by ``make plots`` (``tools/plots.gp``) from the records
named in each caption, every block extracted from its drawing.

.. figure:: plots/gain_s11.png

   Gain and S11 at tt and slow_hot, default code (``make curves-record``,
   ``runs/curves/ac_tt.txt`` and ``runs/curves/ac_slow_hot.txt``, commit
   03b38a0).

.. figure:: plots/nf.png

   Noise figure from .noise at tt and slow_hot, default code
   (``make curves-record``, ``runs/curves/nf_tt.txt`` and
   ``runs/curves/nf_slow_hot.txt``, commit 03b38a0). The contributions at
   slow_hot and 1 GHz are listed by ``make noise-record``
   (``runs/noise/slow_hot.txt``, commit 03b38a0), which reads the same
   4.42 dB.

.. figure:: plots/trim.png

   IIP3 at the port and at the drains at tt, and the noise figure at tt and
   at slow_hot, against the trim offset (``make trim-report``,
   ``runs/trim_report/tt.txt``, commit 8bc9c47 with the block
   configurations then being changed).

.. figure:: plots/sweep.png

   Two-tone sweep at tt, tone and IM3 against input power per tone
   (``make sweep-record``, ``runs/sweep/tt.txt``, commit 8bc9c47).

.. figure:: plots/iip3_corners.png

   IIP3 at the port at every corner, default code (``make corners-record``,
   ``runs/corners/iip3.txt``, commit 03b38a0).

.. figure:: plots/compression.png

   Gain from the source against the available power of one 1 GHz tone at
   tt in both modes, default code (``make compression``,
   ``runs/compression/record.txt``, commit 03b38a0).

Changes from the 90 nm design
-----------------------------

The common-gate LNA of Cheng et al., RF Circuit Linearity Optimization Using
a General Weak Nonlinearity Model, Section IV and Table II, is a 90 nm design
at 1.2 V. DAUNT keeps its topology and its bias principle and changes what
the process and the specification require.

.. list-table::
   :header-rows: 1

   * - item
     - 90 nm design (Table II, moderate inversion)
     - DAUNT, tt
   * - channel length
     - 0.1 um
     - 0.13 um, the least of sg13_lv
   * - overdrive of the input pair
     - 48 mV
     - about 0.15 V, predicted sign change of IM3 at vgs 0.595 V
   * - width of M1 and M2
     - 56 um
     - 60 um
   * - current per side
     - 1 mA
     - about 1.1 mA
   * - supply
     - 1.2 V
     - 1.2 V, and 1.08 to 1.32 V
   * - IIP3, gain, noise figure
     - 10 dBm, 18 dB, 2.32 dB
     - 6.09 dBm, 14.50 dB, 3.72 dB (gain to the buffer outputs)

Minimum length
~~~~~~~~~~~~~~

sg13_lv has a minimum length of 0.13 um against the reference's 0.1 um. M1
and M2 use it, because the cross-coupled pair needs gm (1 + A) of 20 mS a
side for the input match, and a longer device would need more width and
input capacitance for it.

Overdrive
~~~~~~~~~

The overdrive that cancels best is a property of the device, so it was taken
from sg13_lv_nmos itself. ``make coefficients`` (``runs/coefficients/tt.txt``)
fits G300, G030, G120 and G210 of one input device from ngspice DC sweeps and
evaluates equation (8) of Section IV with 1 + A in place of its 2, because
the reference assumes full cross-coupling. The predicted IM3 changes sign at
0.154 V of overdrive (vgs 0.595 V, 18.8 uA/um, 1.02 mA a side at a matched
width), and G300 stays positive up to 0.207 V. Overdrive here is vgs less the
PSP operating-point threshold, so it is not read against the reference's
48 mV on the same footing. The core alone cancels at vb1 = 0.585 V (vgs
0.584 V) with the floating port and vb2 at 0.855 V, at 0.96 mA a side
(``make cancellation``, ``runs/cancellation/tt.txt``). That is 11 mV of vgs
under the prediction at the nominal drain voltages above, and 2.5 mV under
the prediction at the operating point's drain voltages (``make
prediction``, ``runs/coefficients/tt_operating.txt``: vgs 0.587 V,
0.98 mA). The expression locates the peak only as well as the drain
voltages are known, so the bias is set from the simulated sweep and the trim
covers the rest (IM3 cancellation of the input core, section Prediction of
Section IV).

Headroom at 1.2 V
~~~~~~~~~~~~~~~~~

The reference runs at 1.2 V. DAUNT must also hold at 1.08 V, where the load
drop, M2 and M1 share what the supply leaves. The constant-gm bias holds
gm RL, so the pair current and the load drop rise with temperature, and at
fast_hot (ff, 1.08 V, 85 C) the drains sit only about 0.15 V above both
saturation voltages. The cascode bias holds M1's drain at half of the
drain's DC level, so M1 and M2 share that room by ratio (Cascode headroom).
One item stays open because of this budget: cascode_margin, M2's margin at
the two-tone trough, best 0.028 V at fast_hot against 0.05 V
(``runs/corners/iip3.txt``, every block extracted). Pin codes 100, 101 and
110 hold it there but take the noise figure at slow_hot over its limit
(Trim).

Verilog-A model
---------------

The Verilog-A model describes DAUNT from its input pins to its outputs as a
differential input admittance, a voltage gain with a cubic term and an output
resistance, with one set for each gain mode chosen by its parameter
``low_gain``, and compiles with OpenVAF (Verilog-A model of the RF path).
Its parameters are fitted at each corner and in each mode from the
transistors of the five blocks, every block extracted from its drawing: the
small-signal parameters from an ac run, the cubic term from two tones at
-25 dBm. The agreement rows compare the model's two-tone IIP3 at -30 dBm with
that of the transistors in the same bench. The figures come from ``make
model-record`` (``runs/model/record.txt``) on commit 80a0a5e, whose circuits
and layouts are those of commit 03b38a0.

.. list-table:: Model agreement, default code
   :header-rows: 1

   * - corner
     - model IIP3, high gain (dBm)
     - transistors, high gain (dBm)
     - model - transistors, high gain (dB)
     - model IIP3, low gain (dBm)
     - transistors, low gain (dBm)
     - model - transistors, low gain (dB)
   * - tt
     - 8.39
     - 9.15
     - -0.76
     - 13.14
     - 13.11
     - +0.02
   * - slow_hot
     - 4.12
     - 4.76
     - -0.64
     - 6.32
     - 6.38
     - -0.05
   * - slow_cold
     - 5.86
     - 6.46
     - -0.60
     - 7.24
     - 7.31
     - -0.07
   * - fast_cold
     - 11.69
     - 12.39
     - -0.70
     - 12.80
     - 12.71
     - +0.09
   * - fast_hot
     - 2.92
     - 3.52
     - -0.60
     - 7.29
     - 7.40
     - -0.11

The model meets the 2 dB of rows model_agreement and model_agreement_low at
every corner. The gains agree within 0.002 dB. The model describes the
two-tone products and compresses one tone far later than the transistors,
so the compression point above comes from the transistors.

Area
----

Area is reported and has no limit. Every block is drawn, and the IP is
delivered as the top cell daunt_lna, 182.2 um x 345.8 um (62,999 um2), with
its ports on the outline (``doc/layout.rst``).

.. image:: layout.png

``make area`` (``runs/area/record.txt``) gives each drawn cell's bounding
box (``layout/bbox.py``) beside the area of its devices (``tools/area.tcl``:
gate area of the MOS devices, plate area of cap_cmim and body area of rppd
and rhigh, each w times l). The decoupling is the nmos capacitance on vb1,
vb2, vbf and nbias, 1,100 um2 of gate in all, sized from the loops' phase
margin and the IIP3 runs (``doc/bias_sources.rst``, section Decoupling).

.. list-table:: Area (um2), ``make area``
   :header-rows: 1

   * - cell
     - drawn
     - devices
     - of which decoupling
   * - lna_core
     - 7,371
     - 4,132
     - 0
   * - cgm_bias
     - 11,941
     - 2,000
     - 800
   * - casc_bias
     - 2,082
     - 470
     - 300
   * - sf_buffer
     - 3,927
     - 1,524
     - 0
   * - gain_switch
     - 4,528
     - 2,384
     - 0
   * - daunt_lna (top cell)
     - 62,999
     - 10,510
     - 1,100

The five blocks take 29,849 um2 of the top cell. The rest holds the channel
of bias tracks under the core, the supply trunks at the side edges, the
wiring up the core's left side, and the space beside the narrower blocks of
the RF column.

Open items
----------

``signoff/pending`` holds these items, and ``make signoff`` prints it before
every run.

.. list-table::
   :header-rows: 1

   * - item
     - state
     - best figure
     - reason
   * - daunt:spec:cascode_margin
     - unmet after three recorded attempts
     - 0.028 V at fast_hot at the default code with every block extracted
       (``runs/corners/iip3.txt``, commit 03b38a0)
     - at ff, 1.08 V and 85 C the drains sit about 0.15 V above both
       saturation voltages, less than the two-tone swing of about 80 mV plus
       50 mV of margin. Codes 100, 101 and 110 hold it there (0.099, 0.081
       and 0.063 V) but take the noise figure at slow_hot over 4.5 dB (4.86,
       4.73 and 4.61 dB, ``runs/trim_report/tt.txt``).
   * - current_ff_hot_high
     - unmet at a crossing, listed
     - 7.52 mA at ff, 1.32 V, 85 C, bcs (``make crossings``,
       ``runs/crossings/record.txt``, commit 8bc9c47 with the block
       configurations then being changed)
     - the specification holds the supply current at 1.2 V and 27 C, where
       the worst corner reads 6.64 mA. At the highest supply and
       temperature the constant-gm reference and every current it sets
       draw more.

Beyond the pending list, in low gain IIP3 from -20 dBm tones stays above
+8 dBm only at tt and fast_cold (6.17 dBm at slow_hot, 7.29 dBm at slow_cold
and 6.84 dBm at fast_hot, ``runs/lowgain/record.txt``, commit 03b38a0). The
reviews' items that were not run are listed in ``doc/design_review.rst``.
