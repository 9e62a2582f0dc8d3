Layout
======

Every block of DAUNT is drawn by a Magic script of its own under
``layout/``, which places the kit's device generators (sg13_lv_nmos,
sg13_lv_pmos, rppd, rhigh and cap_cmim) and the kit's guard-ring routine
and draws straight wires between them. ``make layout`` runs each script with
the kit's magicrc into ``build/gds/``, then ``layout/daunt_lna.tcl``, which
reads the five blocks back from their GDS, places them and wires them into
the top cell daunt_lna. Magic writes rppd and rhigh without EXTBlock, and
rhigh without nSD, which the kit's PCells draw and which Magic needs to read
the resistors back, so ``layout/extblock.py`` copies pSD to EXTBlock in every
resistor cell and to nSD in every rhigh cell.

.. image:: layout.png

The picture shows the top cell and is made by ``$PYTHON_EXE
layout/picture.py build/gds/daunt_lna.gds doc/layout.png``.

Areas
-----

``make area`` (``runs/area/record.txt``) gives the bounding box of each
drawn cell beside the area of its devices (gate, capacitor plate and
resistor body).

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn (um2)
     - Box (um)
     - Devices (um2)
   * - lna_core
     - 7371
     - 78.0 x 94.5
     - 4132
   * - cgm_bias
     - 11941
     - 104.1 x 114.7
     - 2000
   * - casc_bias
     - 2082
     - 46.9 x 44.4
     - 470
   * - sf_buffer
     - 3927
     - 66.0 x 59.5
     - 1524
   * - gain_switch
     - 4528
     - 80.0 x 56.6
     - 2384
   * - daunt_lna
     - 62999
     - 182.2 x 345.8
     - 10510

The blocks take 29,849 um2 of the top cell's 62,999 um2. The rest is the
bias channel, the supply trunks, the wiring up the core's left side and the
space beside the narrower blocks of the RF column and above the cascode
bias. The decoupling is 1,100 um2 of nmos gate (``_cap`` devices), where
six cap_cmim of 7.8 pF took 31,104 um2 before.

Netlists for simulation
-----------------------

The core is simulated from Magic's netlist with wire resistance and
capacitance, as ``signoff extract`` writes it. The other four blocks are
extracted with wire capacitance only, because their wiring carries DC or
small currents, and Magic writes every finger of a device as a transistor of
its own, which made every bench of the whole IP about three times slower
(an iip3 run at tt took 364 s against 122 s with the fingers merged by the
model). ``make layout`` therefore extracts them with ``signoff extract
layout/extract.toml`` and merges the fingers with ``tools/fingers.tcl`` into
``build/merged/``, which ``signoff/daunt.toml`` names as their extracted
netlists. The fingers of one device share all four nets, so they become one
instance of a finger's width with m equal to the finger count and the mean
of their junction areas and perimeters. The kit's model passes m to the
transistor as its multiplier and its junction terms are linear in area and
perimeter, so the instance carries the current and capacitance of its
fingers exactly (an ac run of the whole IP gave 14.544 dB both with the
separate fingers of the core and with them merged in this way), and its
mismatch scales with the total area as theirs does. A single instance with
ng equal to the finger count would not, because the model then gives about
30 % less gate capacitance than separate fingers. Each instance takes the
name of the schematic's device on the same nets, so the benches probe it by
name. Dummies, whose terminals share one net, are dropped. Every capacitor
of the extraction is kept, and signoff checks that the netlist matches the
schematic and holds Magic's capacitance.

Each block's own configuration (``signoff/BLOCK.toml``) extracts wire
resistance as well and simulates Magic's netlist as it stands. The gain of
the whole IP at 1 GHz with one block extracted and the others as schematic
shows what the resistance moves. The c column comes from the same decks
with a copy of each configuration set to ``parasitics = "c"`` (``signoff
sim ... ac``, run folders under ``build/cmp/``), the rc column from
``signoff run signoff/BLOCK.toml``, both on commit 80a0a5e.

.. list-table:: Gain at 1 GHz (dB), c / rc
   :header-rows: 1

   * - block
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - casc_bias
     - 15.06 / 15.06
     - 14.73 / 14.73
     - 14.80 / 14.81
     - 15.21 / 15.21
     - 14.49 / 14.49
   * - sf_buffer
     - 14.60 / 14.48
     - 14.22 / 14.10
     - 14.30 / 14.18
     - 14.77 / 14.65
     - 14.06 / 13.94
   * - gain_switch
     - 14.62 / 14.63
     - 14.21 / 14.22
     - 14.29 / 14.30
     - 14.84 / 14.85
     - 14.12 / 14.12

The cascode bias and the gain switch move by 0.01 dB at most. The buffer's
wire resistance takes 0.12 dB of gain at every corner, which the rows of
signoff/daunt.toml leave out, against 2.9 dB of margin on the gain rows.
The constant-gm bias first moved by more. With its first supply wiring,
resistance raised the reference current by about 7 % and vb1 by 16 mV at
typical, and the whole IP's gain by 0.8 dB. Its drawing was reworked until
vb1 and vb2 stayed within 1.4 mV of the capacitance-only extraction
(cgm_bias, section Wire resistance). The remaining shifts with resistance,
vbf 3 mV higher and the supply current 1.2 % higher at typical, are left
out of signoff/daunt.toml.

Top cell
--------

``layout/daunt_lna.tcl`` reads the five blocks back from their GDS as they
stand (``gds readonly``), places them and draws the wires between them and
the labelled ports. The cell is 182.2 um x 345.8 um.

Floor plan
~~~~~~~~~~

The RF path stands on the vertical centre line. From the top down, the cell
contains:

- the buffer, flipped so that its drain pins face down and its outputs lie
  on the top edge
- the gain switch
- the input core at the origin, its inputs led out to the left and right
  edges on TopMetal1 at the height of its input feeds
- a channel of ten Metal3 tracks, one for each signal pin of the
  constant-gm bias
- the constant-gm bias on the right and the cascode bias on the left, side
  by side along the bottom edge, the cascode bias flipped so that its en and
  enb pins face up

Each drain rises straight from the core's pin to the buffer's on a TopMetal1
strap 2 um wide at x = -17 um (drp) or 17 um (drn), over the gain switch,
whose pins it meets through a short Metal4 jog and a stack of vias. The two
straps are mirror images, except that the core's drp pin lies 1.3 um below
its drn pin. Each pin of the constant-gm bias rises on Metal4 to its track.
The tracks lead vb1 to the core, vb1 and vb2 down to the cascode bias, vb2
up the core's left side to the core's pin, vbf, nbias and enb up the same
side to the buffer's left pins, icasc round the far side of the cascode
bias, en down to the cascode bias and the trim pins and en out to the left
edge. lg enters from the left edge between the core and the gain switch.

vdd runs in a Metal5 trunk 4 um wide along each side edge and vss in a
Metal5 trunk just inside it. Each block's rails are extended on Metal3 (the
core's vdd on Metal2, lifted clear of its dummy resistors' pads) to the
trunks and joined to them by via stacks, so every vdd link crosses only the
vss trunk, under it.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - inp, inn
     - TopMetal1
     - left and right edge, at the height of the core's input feeds
   * - outp, outn
     - Metal4
     - top edge, x = -17.1 and 17.1 um
   * - trim2, trim1, trim0, en
     - Metal3
     - left edge, on their bias tracks
   * - lg
     - Metal3
     - left edge, between the core and the gain switch
   * - vdd, vss
     - Metal5
     - left trunks, at the top edge

Results
~~~~~~~

``signoff run signoff/daunt_lna.toml`` on commit caa417e gives SIGNOFF
PASS (run folder ``build/signoff/daunt_lna``). The kit's KLayout deck finds
no error in the whole cell, LVS matches circuit/daunt_lna.spice with the
blocks' schematics, and ``tclsh tools/rules.tcl`` passes on it. The gain row
simulates the whole IP extracted flat from the top cell with wire
capacitance (bench/ac_top.spice), so the wiring between the blocks is in
it. The core is extracted without wire resistance here, which its own
configuration and signoff/daunt.toml keep.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - S11 (dB)
     - Supply current (mA)
   * - tt
     - 13.67
     - -16.4
     - 5.82
   * - slow_hot
     - 13.20
     - -15.3
     - 5.44
   * - slow_cold
     - 13.28
     - -15.4
     - 4.38
   * - fast_cold
     - 13.95
     - -14.6
     - 6.24
   * - fast_hot
     - 13.26
     - -15.4
     - 7.35

The core is extracted here with capacitance only, as part of the flat top
cell, while signoff/daunt.toml extracts it with wire resistance and the
other blocks alone. The two gains were not set against each other corner
by corner.

lna_core
--------

The input core lna_core is drawn by ``layout/lna_core.tcl``, a Magic script
that places the kit's device generators (sg13_lv_nmos, rppd and cap_cmim), a
substrate ring from the kit's guard-ring routine, and straight wires. ``make
layout`` runs it with the kit's magicrc and writes ``build/gds/lna_core.gds``.
Magic writes rppd without EXTBlock, which the kit's PCell draws over the
resistor's pSD and which Magic needs to read the resistor back, so
``layout/extblock.py`` copies pSD to EXTBlock in every resistor cell of the
GDS. The devices are those of ``circuit/lna_core.spice``, drawn as they stand.

Floorplan
~~~~~~~~~

The cell is symmetric about its vertical centre line, with the inp side
(xm1a, xm2a, xrga, xrla, gp, drp) on the left and the inn side on the right.
Coordinates are given from the centre of the input-pair row. From the top
down, the cell contains:

- the vdd rail on Metal2 and the load resistors
- the drp and drn buses
- the cascode row
- the d1a, d1b and vb2 buses
- the input-pair row, with the inp and inn buses running over its diffusion
- the gp and gn buses
- the gate resistors in the middle, with a cross-coupling capacitor on each
  side of them
- the two common-mode shunt capacitors, whose bottom plates are joined on
  vss by a Metal5 bridge between them

Both transistor rows lie inside one ptap ring on vss. The buses are Metal3,
the strips from the diffusion stripes and the gate take-offs are Metal2, the
longer vertical links are Metal4, and the capacitor plates are Metal5
(bottom) and TopMetal1 (top). The buses that carry signal current into the
pair, inp, inn, gp and gn, are doubled on Metal4, and each input bus leaves
the row through a feed 3.95 um wide on Metal3 to TopMetal1 to the strap
that carries its port (see Wire resistance below).

Matching
~~~~~~~~

Each transistor of the pairs is 60 um wide in 16 fingers, drawn as four units
of four 3.75 um fingers. Both rows read D A B B A A B B A D, where A is xm1a
or xm2a, B is xm1b or xm2b, and D is a dummy unit with every terminal on vss,
which LVS drops. Every device is mirror-symmetric about the centre line, so
the two devices of a pair share one centroid. The cascode units lie exactly
above the input-pair units, column for column. Each unit takes its gate out
through the gap on its outer side, so the two halves of a row are wired
alike. In the input-pair row the Metal1 bar of each unit is also widened
down to 0.45 um and joined through five Via1 cuts to a Metal2 strip, which
drops 0.6 um wide to the unit's gate bus and meets it through five Via2
cuts. The cascode row keeps the gap take-off alone, because its strips to
d1a and d1b run down under the bars. The bus pairs gp and gn, d1a and d1b,
and drp and drn are of equal length.

Each load resistor is two rppd of 2 um x 5.5 um in parallel, in a row D A B B
A D with dummies on vss. In an ngspice operating point at the typical corner,
the kit's model gives 372.9 ohm for the pair and 373.9 ohm for one 4 um x
5.5 um resistor. LVS merges the halves into the schematic's device. The gate resistors are side by side with a dummy on each
side.

The cross-coupling capacitors are mirror images. Each top plate reaches its
own gate bus through a TopMetal1 tab and a 2 um stack with a full via array
on each level at x = -10 um (gp) or +10 um (gn). Each bottom plate reaches the far input through a Metal5 tab at
x = -21 um (inn) or +21 um (inp), because the inp and inn buses run the full
width of the input-pair row under both halves. The two sides differ in two
legs only, because the gp bus lies above the gn bus and the inp bus above the
inn bus. The Metal4 leg to gp is 0.9 um longer than that to gn, and the
Metal5 tab to inp is 1.9 um longer than that to inn. Because gp's leg
crosses the gn bus, gn's Metal4 strap starts at x = -8.7 um instead of
-12.4 um, and inp's tab leaves a gap in the Metal5 of inn's feed. The
extracted resistances below show what the two differences cost.

Ports
~~~~~

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - inp
     - TopMetal1
     - top of the left strap to the shunt capacitor, x = -37.2, y = 1.2 to 2.1
   * - inn
     - TopMetal1
     - top of the right strap, x = 37.2, y = 1.2 to 2.1
   * - vb1
     - Metal3
     - bottom edge, x = 0, y = -74.0 to -73.2
   * - vss
     - Metal5
     - bridge between the shunt capacitors, bottom edge, x = -1.3 to 1.3
   * - vb2
     - Metal3
     - left end of the vb2 bus, x = -17 to -16
   * - drp
     - Metal3
     - left end of the drp bus, x = -17 to -16
   * - drn
     - Metal3
     - right end of the drn bus, x = 16 to 17
   * - vdd
     - Metal2
     - rail over the load resistors, y = 19.7 to 20.5

Results
~~~~~~~

``signoff run signoff/lna_core.toml -j 2 -v`` gives SIGNOFF PASS. It finds
no error in the kit's KLayout deck (antenna and density rules are not run on
this cell), LVS matches circuit/lna_core.spice (12 devices, 8 ports), and the
gain row holds at the five corners with the extracted core, from 14.69 dB
(slow_cold) to 15.07 dB (fast_cold). The planted fault
``signoff/faults/lna_core_crossed.patch``, which takes the bottom plate of
xcca to inp, fails LVS.

The core is extracted with ``parasitics = "rc"`` in both configurations, so
every bench sees the wire resistance as well as the wire capacitance. The
extraction gives 269.5 fF and 720 resistors of wiring.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - area
     - 7371 um2 (78.0 um x 94.5 um)
     - lna_core.area_um2
   * - wiring capacitance, all nets
     - 269.5 fF
     - lna_core.wiring_fF
   * - largest distance from N+ to a substrate tie (LU.b)
     - 4.57 um
     - ``make rules``

The wiring capacitance and resistance of the main nets are recorded by
``make parasitics`` (``runs/parasitics/lna_core.txt``, last run on commit
a9908cb, the final layout), which runs ``tools/parasitics.tcl`` on the
netlist of ``signoff extract signoff/lna_core.toml lna_core``. A capacitor
between two nets counts for both.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
   * - gp, gn
     - 25.3, 25.7
     - 8.3, 9.0
   * - inp, inn
     - 74.1, 72.4
     - 29.8, 27.3
   * - d1a, d1b
     - 54.5, 55.0
     - 2.9, 1.9
   * - drp, drn
     - 27.9, 28.2
     - 2.5, 3.2
   * - vb2
     - 16.9
     - 5.2
   * - vb1
     - 6.6
     - 6.4

Most of the capacitance of d1a and d1b is the coupling between neighbouring
diffusion stripes inside the units, which the transistor model does not
hold. The input nets gained 14 fF with their wider feeds, and the gate nets
3.6 and 4.0 fF with the widened take-off of the input pair.

Wire resistance
~~~~~~~~~~~~~~~

The resistance of a path is that which the whole current meets when it
divides equally among the devices: 1 A enters the net's resistor network at
its start and leaves through the terminals, and the mean terminal voltage
is the resistance (``tools/parasitics.tcl``). The As drawn column is
``runs/parasitics/lna_core.txt``. The first layout's figures and those of
the gap take-off come from the same tool on those layouts' netlists, which
are not kept. The input path runs from the port label to every drain and
source of the input pair on that net, the gate path from the
cross-coupling capacitor's top plate to the gates.

.. list-table::
   :header-rows: 1

   * - Path
     - First layout (ohm)
     - Gap take-off (ohm)
     - As drawn (ohm)
   * - inp port to the pair
     - 8.00
     - 1.23
     - 1.23
   * - inn port to the pair
     - 8.08
     - 1.29
     - 1.29
   * - gp from its capacitor to the gates
     - 15.96
     - 9.60
     - 5.47
   * - gn from its capacitor to the gates
     - 15.87
     - 9.48
     - 5.30

The input pair's input resistance is about 50 ohm a side, so a few ohms in
series with the sources matter twice: they take voltage from the source and
from the cross-coupled gate drive. Of the 1.2 ohm left, about 0.5 ohm lies
in the contacts, vias and Metal2 strips of the diffusion stripes, about
6 ohm for each stripe. With the gap take-off alone, about 6 ohm of the gate
path's 9.6 ohm lay between the gate bus and the 16 fingers, about 90 ohm to
each finger through its unit's one Via1 and one Via2 cut, Metal1 bar and
poly contact. Widening the take-off's Metal2 from 0.2 to 0.28 um did not
change the gain. The five Via1 and five Via2 cuts under each unit of the
input pair take the path to 5.5 ohm, of which about 1 ohm is the poly
contacts (15 ohm a cut, one a finger). The cascodes' vb2 path is 4.9 ohm
from its port (``tools/parasitics.tcl`` with the path vb2:port:gate). The poly of the fingers is not extracted, and the gate
resistance that the noise figure holds is set out in Gate resistance of the
input pair. A Metal2 drop of the unit's full width gave 0.03 ohm less than
the 0.6 um drop but about 1 fF more on each gate net, 0.002 dB more noise
figure and 0.005 dB less gain in paired runs of the noise and ac benches.

At typical the benches of the whole IP give the following: with the core as
schematic (``signoff sim signoff/daunt.toml BENCH --corner tt --samples 0
--schematic``), extracted with capacitance only (the default of signoff) and
with resistance on the first layout, which had neither the feeds nor the
Metal4 straps, and with the gap take-off alone (``signoff run
signoff/daunt.toml -j 6``). The first layout's RC column comes from
``signoff run signoff/lna_core.toml``. The noise figure at slow_hot is given
as well, because its margin is the smallest. These runs predate the widened
take-off and the present benches; the take-off's own before and after
figures, paired on the same benches, are in Gate resistance of the input
pair, section Results.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - First layout, C
     - First layout, RC
     - Gap take-off, RC
   * - gain at 1 GHz (dB)
     - 15.48
     - 15.28
     - 13.54
     - 15.11
   * - S11, worst from 0.8 to 1.2 GHz (dB)
     - -15.96
     - -16.32
     - -16.38
     - -16.68
   * - cross-coupling ratio A
     - 0.836
     - 0.817
     - 0.702
     - 0.800
   * - noise figure at 1 GHz (dB)
     - 3.55
     - 3.60
     - not run
     - 3.81
   * - noise figure at slow_hot (dB)
     - not run
     - 4.11
     - not run
     - 4.34
   * - IIP3 (dBm)
     - 5.77
     - 5.82
     - not run
     - 5.49
   * - IIP3 at the drains (dBm)
     - 16.10
     - 15.15
     - not run
     - 12.97

Design failures
~~~~~~~~~~~~~~~

Wire resistance in series with the inputs
    The first layout was signed off with capacitance only, and gave 15.28 dB
    of gain at typical. Extracted with resistance it gave 13.54 dB, and the
    cross-coupling ratio fell from 0.82 to 0.70, because 8 ohm lay between
    each port and its sources. Most of it was the single TopVia1 and the
    1 um stack from the port's strap down to the Metal3 bus (9 ohm a cut on
    Via3 and Via4). The strap now meets a 7.65 um pad with full arrays, the
    input buses are doubled on Metal4 and run out 3.95 um wide on Metal3 to
    TopMetal1, and the gate links and gate buses were widened in the same
    way. The gain is 15.11 dB with resistance, and both configurations now
    extract it.

EXTBlock between the load resistors
    The first row of load resistors was drawn at a pitch of 2.6 um, which
    left 0.24 um between the EXTBlock shapes of neighbouring resistors, under
    the 0.31 um of EXTB.b. The shapes lie in separate resistor cells and are
    not merged. The pitch is now 2.7 um.

drp shorted to drn
    The drops from the load resistors to the drain buses were first drawn on
    Metal2, where the drp drops crossed the Metal2 strips that take the drn
    cascodes up to the drn bus. LVS reported the two ports shorted. The drops
    now run on Metal4.

inn cut from its port
    The TopVia1 of both input straps was placed at the height of the inp bus,
    so on the inn side it landed beside the stacked via from the bus, and the
    inn port and xcsb were a net of their own. LVS reported a net of the
    layout with xcca's bottom plate and half of xm1b. The TopVia1 is now
    placed at the height of the strap's own bus.

cgm_bias
--------

The constant-gm bias is drawn by ``layout/cgm_bias.tcl`` from the same kit
generators (sg13_lv_nmos, sg13_lv_pmos and rppd). Every device of
``circuit/cgm_bias.spice`` is drawn with the sizes and finger counts that the
schematic gives. The devices stand in eight rows, and most rows hold two or
three groups side by side, each group in its own tap ring (a ptap ring on vss
for nmos, an ntap ring in an nwell on vdd for pmos). Every source, drain and
gate is taken straight up or down on Metal2 to a Metal3 track in the channel
beside its row. Nets whose spans in a channel do not overlap share a track,
so the nine channels hold 71 tracks. A net that reaches more than one
channel, and every port, has a Metal4 riser over the devices, placed near
the middle of its taps or at its pin. Metal5 straps carry vss and vdd
over the whole block, and two TopMetal1 bridges carry the reference
resistors' currents (see Wire resistance below).

Floor plan
~~~~~~~~~~

The cell is 104.1 um x 114.7 um (11941 um2), from x = -52.57 to 51.56 um and
y = 0 to 114.67 um. From the bottom up, it contains:

- the vss rail on Metal3 along the bottom edge
- the decoupling xrep_cap, xsink_cap and xfol_cap in one ring, their sources
  and drains dropped straight onto the vss rail and their gates taken up
- the resistors in series segments of 10 to 12.25 um joined on Metal2
  (xref_res in two segments of 12.1 um, xcn_rbot in five, xpcasc_res in
  eight, xfol_res in two), the pull-downs of trim0 and en, and the psum
  mirror row on the right
- the psum cascode row above its mirror row, with the trim2 pull-down and
  the start-up pull-up chain on the left
- the nmos cascodes and diodes on the left, the constant-gm row in the
  middle and xfol_turn in a well of its own on ffeed at the right
- the trim array, centred
- the switches, start-up and power-down nmos, xfol_load, the small pmos
  devices and the trim1 pull-down
- the pgate mirror row
- the pgate cascode row above its mirror row, with xpcasc_diode at its left
  end and the pair replica (xrep_diode1/2, xrep_cascode) and xfol_sense at
  its right end, along the top edge
- the vdd rail on Metal3 along the top edge

The top edge faces the input core. The pgate cascode row takes the middle of
the top row, so the pair replica lies at x = 42.5 to 47.7 um, about 45 um to
the right of the vb1 and vb2 pins. The decoupling needs no channel below it,
because the vss rail is its only track there.

Matching
~~~~~~~~

In the constant-gm row, xref_wide is two diffusions of 32 fingers, one on
each side of a three-finger diffusion that holds the three diode fingers,
so every device has its centroid on the row's centre. A dummy finger with
every terminal on vss closes the row at both ends.

The pgate mirror row shares its vdd stripes between 2-finger units, so each
drain stripe is one unit. Each half holds, from the outside in, one
xfol_source finger, 15 units in the order A A B A S A F A A B A S A A B
(A xref_mirror, B xref_pdiode, S xsink_source, F xfol_source) and one
xcn_source finger. The two halves are mirror images about xtrim_feed, whose
single finger is the centre of the row, so every output's centroid is that
of xref_pdiode. The psum mirror row is one diffusion of 30 fingers with the
two xcasc_source fingers on icasc at its centre and seven units on each
side, xtrim_sum in the middle one. Both rows end in dummy cells on vdd.
Every cascode unit (l = 0.25 um, two fingers) lies directly above the unit
that it cascodes, and its source stripe meets the unit's drain stripe on a
straight Metal2 line.

The trim units (2u x 2u) form one row of 24 units between two dummies, in
the order F F L2 F D F L1 F L2 D F, F, L0, then the mirror image (F
xtrim_fixed, D xtrim_diode, L0 to L2 xtrim_leg0 to 2). Only the odd counts
of xtrim_fixed and xtrim_leg0 leave the centre, by half a unit.

Ports
~~~~~

Every port is at the outline. The signal ports are labelled on the top ends
of their Metal4 risers, 0.4 um wide, from y = 113.87 um to the top edge. The
pin row is centred at x = -0.9 um, and the cell's centre is at x = -0.5 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - vss
     - Metal3
     - rail along the bottom edge, y = 0 to 1.4
   * - vdd
     - Metal3
     - rail along the top edge, y = 113.27 to 114.67
   * - trim2, trim1, trim0
     - Metal4
     - top edge, x = -4.95, -4.05, -3.15
   * - vb1, icasc, vbf, nbias, vb2
     - Metal4
     - top edge, x = -2.25, -1.35, -0.45, 0.45, 1.35
   * - en, enb
     - Metal4
     - top edge, x = 2.25, 3.15

The x values are the centres of the pins.

Results
~~~~~~~

``signoff run signoff/cgm_bias.toml -j 2 -v`` on commit 9b1e3d2 gives
SIGNOFF PASS (run folder ``build/signoff/cgm_bias``), with the block
extracted with wire resistance. DRC finds no error in the kit's deck, LVS
matches circuit/cgm_bias.spice (78 devices, 12 ports), and
``tools/rules.tcl`` passes with 5.83 um as the largest distance from N+ to a
substrate tie. Magic's netlist (``signoff extract signoff/cgm_bias.toml
cgm_bias``) holds 460 transistors, 18 rppd segments and 5746 wire
resistors. ``make layout`` extracts the block again with capacitance only
and merges the fingers into 73 devices named after the schematic, dropping
21 dummies, for signoff/daunt.toml. The planted fault
``signoff/faults/cgm_bias_mirror.patch``, which takes the gate of
xtrim_feed to pcascode, fails LVS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 11941 um2 (104.1 um x 114.7 um)
   * - wiring capacitance, all nets
     - 2227.5 fF
   * - gain at 1 GHz, tt
     - 15.06 dB
   * - gain at 1 GHz, slow_hot and slow_cold
     - 14.73 dB and 14.79 dB
   * - gain at 1 GHz, fast_cold and fast_hot
     - 15.19 dB and 14.49 dB

The operating point at slow_cold is found by source stepping, after both
gmin stepping methods fail. Because the runs with wire resistance take 4 to 11
minutes at the cold and fast corners, the configuration's row now runs at tt
and slow_hot only, while signoff/daunt.toml runs every row at the five
corners on the capacitance-only netlist.

Wire resistance
~~~~~~~~~~~~~~~

Each supply has ten Metal5 straps, 4 um wide on a 5 um pitch, that
alternate across the block from the bottom rail to the top rail. A vss strap
stands on the vss rail and a vdd strap on the vdd rail through a Via3 and
Via4 array. Along its width, a strap lands on every track of its own net
through a Via3 and Via4 pad wherever Metal4 leaves 0.5 um between risers
(139 pads). Two TopMetal1 bridges, 2 um wide, join the degen track of the
constant-gm row at x = 24.75 um to the track above xref_res at x = -49.15 um,
and the fsrc track of xfol_sense at x = 48.9 um to the track above xfol_res
at x = -24.5 um, each end through Via3, Via4 and TopVia1 arrays in a gap cut
in the straps. The bridges run with one bend, and the two do not cross.

The operating point of the whole IP at typical is compared between the
block extracted with capacitance only (``parasitics = "c"``) and with wire
resistance as well, the other blocks as schematic. The first column is the
drawing of commit 80a0a5e (runs ``build/cgm/c_tt`` and
``build/cgm/rc_tt``), the second that of commit 9b1e3d2 (the tt run of the
sign-off run above).

.. list-table::
   :header-rows: 1

   * - Node
     - c
     - rc, 80a0a5e
     - rc, 9b1e3d2
   * - degen
     - 0.1961 V
     - 0.2092 V
     - 0.1987 V
   * - vb1
     - 0.5875 V
     - 0.6035 V
     - 0.5889 V
   * - vb2
     - 1.0061 V
     - 0.9882 V
     - 1.0047 V
   * - vbf
     - 0.9374 V
     - 0.9490 V
     - 0.9404 V
   * - supply current
     - 5.818 mA
     - 6.433 mA
     - 5.886 mA

vb1 and vb2 now move by 1.4 mV, but vbf still moves by 3.0 mV and the
supply current by 1.2 %. In the drawing with the degen bridge alone
(commit 7d90790), setting every vss wire resistance a thousand times lower
in the netlist took vb1 from 1.4 mV to -1.4 mV and the supply current from
1.2 % to -0.7 % (``build/cgm/E1``), so much of what remains is in the vss
return, and the rest of vbf in the follower's own nets. The sources of the three xref_diode fingers sit 0.4 to 1.3 mV above
the foot of xref_res, which raises the reference. A Kelvin tie between the
two, on a track that carries no other current, is not drawn yet.

The drawing of commit a73b110 stacked every row in one column, with a track
of its own for each net and a column of 37 risers at the side. Its sign-off
run gave 32505 um2 and 2459 fF.

casc_bias
---------

The cascode bias is drawn by ``layout/casc_bias.tcl`` in the same way as the
core, and ``make layout-casc_bias`` writes ``build/gds/casc_bias.gds``. Every
device of ``circuit/casc_bias.spice`` is drawn at its schematic size. The
load replica is four series rppd of 2 um x 5.5 um (xcasc_load1 to
xcasc_load4), exactly the core's load unit, so the schematic now holds four
segments of 22.0 um in all instead of one rppd of 21.7 um. The rhigh
divider needs nSD as well as EXTBlock in the GDS, and ``layout/extblock.py``
copies pSD to nSD in every rhigh cell, as the kit's rhigh PCell draws it.

The longer load raises top by a few millivolts. With the four segments as
schematic, ``signoff sim signoff/daunt.toml iip3 --corner tt --samples 0
--out build/casc/iip3_tt`` gives a cascode margin of 0.138 V and an IIP3 of
9.56 dBm, against 0.130 V and 9.35 dBm with the single 21.7 um rppd
(``runs/corners/iip3.txt``), so the headroom split still holds.

Coordinates are given from the centre of the decoupling row. From the bottom
up, the cell contains:

- the vss rail on Metal3 over the bottom side of the substrate ring
- the decoupling xcasc_cap, one device of 15 fingers with its gates joined
  at the bottom to the vb2 bus, and a vss bar on Metal2 over its stripes
- the row of l = 1.5 um devices, the two power-down switches xoff_divider and
  xoff_vb2, and the replica transistors, all with their sources dropped to the
  vss bar and their gates taken out at the top
- five Metal3 buses for the nets of these rows (top, divider_foot and vb1,
  tap_side, mid and en, mid_side and enb, vb2)
- the sense pair in its own well, tied to icasc, with its buses
- the pass array in a well on vdd, with xoff_amp inside the same ring
- the load replica under the vdd rail on the right

The divider runs the height of the lower rows at the left edge, beside the
decoupling. Longer links between rows run on Metal4.

The replica stack (xcasc_top1/2, xcasc_bottom1/2 and the four load segments)
lies along the right edge, which faces the input core, as does the vb2 port.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - xcasc_sense, xcasc_ref
     - D S R D, one finger each, in one well on icasc; the dummies have every
       terminal on icasc
   * - xcasc_diode, xcasc_dump, xcasc_drive, xcasc_pull
     - D P P X Y Z P P D, where X is xcasc_dump, Y xcasc_diode, Z xcasc_drive
       and P a finger of xcasc_pull; the dummies are on vss
   * - xcasc_upper, xcasc_lower
     - D U L D, side by side; the dummies have both terminals on vss
   * - xcasc_pass, xcasc_mirror
     - one array of 12 fingers of 8 um, D P P P P M M P P P P D, the mirror's
       two fingers sharing the middle drain stripe; the dummies are on vdd
   * - replica
     - D T B B T D, one finger each, mirror-symmetric, so that each top
       finger's source stripe lies next to its bottom finger's drain stripe
   * - load replica
     - D 1 2 3 4 D at the core's pitch of 2.7 um; the dummies are on vdd

Ports
~~~~~

Every port is labelled in the top cell, at the outline.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - vss
     - Metal3
     - bottom rail, x = -25.3 to 21.6, y = 0 to 1.0
   * - vdd
     - Metal3
     - top rail, x = -25.3 to 21.6, y = 43.4 to 44.4
   * - vb2
     - Metal3
     - right edge, x = 20.8 to 21.6, y = 20.4 to 20.8
   * - vb1
     - Metal3
     - right edge, x = 20.8 to 21.6, y = 18.0 to 18.4
   * - icasc
     - Metal3
     - left edge, x = -25.3 to -24.5, y = 29.2 to 29.6
   * - en
     - Metal4
     - bottom edge, x = 7.6 to 8.0, y = 0 to 0.8
   * - enb
     - Metal4
     - bottom edge, x = 9.2 to 9.6, y = 0 to 0.8

Results
~~~~~~~

``signoff run signoff/casc_bias.toml`` gives SIGNOFF PASS. The kit's KLayout
deck finds no error, LVS matches circuit/casc_bias.spice (22 devices, 7
ports), and ``tclsh tools/rules.tcl`` passes (LU.b worst 14.3 um). The cell
was extracted with capacitance only for these figures. Magic's netlist holds 49
transistors (``signoff extract signoff/casc_bias.toml casc_bias``), of
which 8 are dummies and 15 are the fingers of the decoupling.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 2082 um2 (46.9 um x 44.4 um)
   * - wiring capacitance, all nets
     - 188.6 fF

The gain of the whole IP at 1 GHz, with the extracted block and the other
blocks as schematic (``bench/ac_casc_bias.spice``, run folder
``build/signoff/casc_bias``), is as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
   * - tt
     - 14.83
   * - slow_hot
     - 14.45
   * - slow_cold
     - 14.52
   * - fast_cold
     - 15.02
   * - fast_hot
     - 14.30

sf_buffer
---------

The output buffer is drawn by ``layout/sf_buffer.tcl`` in the same way as
the core, from the kit's sg13_lv_nmos, rppd and cap_cmim generators, a
substrate ring and straight wires. ``make layout-sf_buffer`` writes
``build/gds/sf_buffer.gds``. The devices are those of
``circuit/sf_buffer.spice``. Each sink is drawn as 20 fingers of 5 um
instead of 25 fingers of 4 um, with the same width and length, because an
odd number of fingers has no common centroid in one row.

Floor plan
~~~~~~~~~~

The cell is 66.0 um x 59.5 um (3927 um2). Coordinates are given from the
vertical centre line and from the centre of the follower row. The p side
(xcap, xrbp, xmfp, xmsp, xoff_outp) lies on the left and the n side on the
right. From the top down, the cell contains:

- the vdd rail on Metal3 along the top edge, with the drp and drn pins on
  Metal4 above it
- the vbf bus
- the two coupling capacitors, with the gate bias resistors between them
- the two gate tracks on Metal5
- the vdd bus on Metal3 over the drain half of the follower row, joined to
  the rail by a 2 um Metal4 strap along each side edge
- the follower row
- two output tracks on Metal3
- the sink row, with a power-down shunt at each end
- the nbias and enb buses
- the vss rail on Metal3 along the bottom edge

Both transistor rows lie inside one ptap ring, which is tied to the vss rail
at x = -25.5, 0 and 25.5 um. The follower and sink units are contacted only
in the middle of their stripes, by two contacts a stripe in the followers
and three in the sinks, and every stripe is taken on Metal2 from there to
its bus. The follower drains go up to the vdd bus and the sources down to
the output tracks, so the metal of a drain stripe and that of its
neighbouring source stripes face each other over 0.7 um instead of the
whole 5 um finger. The unit's diffusion carries the current to the
contacts.

Each follower unit takes its gate from the bar at the top of the unit to a
via stack in the gap beside it, and from there a Metal4 riser goes straight
up to its gate track. The gate tracks lie at y = 4.4 and
8.4 um, between the vdd bus and the capacitors, where nothing else is
drawn. Each top plate comes down on a TopMetal1 tab to a Metal5 pad on the
upper gate track, and each bottom plate runs up on a Metal5 tab to its
drain pin. The gate bias resistors reach the upper gate tracks on Metal4
and the vbf bus on Metal2. The outputs leave on 1.5 um Metal4 straps at
x = -17.1 um (outp) and 17.1 um (outn), in line with the capacitors and
drain pins, and each strap lands on the bottom track of its side.

Wires that carry the DC current of a side are sized for at most 1 mA per um
of width. The vdd bus is 1.55 um wide and carries at most the 1.5 mA of one
side strap. The output tracks are 1.0 um wide and carry at most 1 mA, and
the Metal4 links that carry the current of one unit are 0.5 um wide. The
output straps are
1.5 um wide, and the vdd and vss rails and the side straps 2 um.

Matching
~~~~~~~~

Each follower is 40 fingers of 5 um, drawn as four units of ten fingers, in
a row D A B B A A B B A D. A is xmfp, B is xmfn, and D is a two-finger dummy
joined to the ring on Metal1. The sinks are drawn in the same way, two
units of ten fingers each, in a row D A B B A D with two-finger dummies on
vss. Every device is mirror-symmetric about the centre line, so the two
devices of each pair share one centroid. Each unit takes its gate out
through the gap on its outer side, so the two halves of a row are wired
alike. In the follower row the even stripes are drains and the odd stripes
are sources, and in the sink row the odd stripes are drains, so each output
has the five inner stripes of every unit.

The coupling capacitors and their gate and drain links are mirror images.
The gate bias resistors lie side by side in a row D A B D, where each dummy
has both terminals on vbf.

Both gate nets and both output nets swap tracks at the centre line, so that
the wiring of each net on one half is the mirror image of the other net's
wiring on the other half. gfp has the upper gate track on the left and the
lower one on the right, and gfn the reverse. The upper track of each half
takes the capacitor and the resistor of its own side. gfp changes track on
the downward extension of its resistor leg, and gfn on a Metal3 link under
that leg and a Metal4 rise beside its own leg.

Of the output tracks, outp has the bottom one on the left and the top one on
the right, and outn the reverse. A follower unit lands on the top track and
a sink unit on the bottom track strip by strip where that track is its own
net's. A unit of the other net joins its five strips on a Metal3 collector
over its own half of the row and crosses the near track once, on a Metal4
link to the far track. These are the A followers and the B sink on the left
and the B followers and the A sink on the right, so each net has two
crossing follower units and one crossing sink unit. The outputs change sides
at the centre line, outp on a Metal4 link at x = -0.45 um and outn on a
Metal5 link over it. These links, the track ends near the centre and the
outn strap, which passes over the collector of the right A sink, are the
only differences between the two nets.

Ports
~~~~~

Every port is labelled in the top cell, at the outline.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - vdd
     - Metal3
     - rail along the top edge, x = -33 to 33, y = 38.5 to 40.5
   * - vss
     - Metal3
     - rail along the bottom edge, x = -33 to 33, y = -19.0 to -17.0
   * - drp
     - Metal4
     - top edge, x = -18.1 to -16.1, y = 39.5 to 40.5
   * - drn
     - Metal4
     - top edge, x = 16.1 to 18.1, y = 39.5 to 40.5
   * - vbf
     - Metal3
     - left edge, x = -33.0 to -32.2, y = 37.4 to 37.9
   * - nbias
     - Metal3
     - left edge, x = -33.0 to -32.2, y = -15.7 to -15.2
   * - outp
     - Metal4
     - bottom edge, x = -17.85 to -16.35, y = -19.0 to -18.2
   * - outn
     - Metal4
     - bottom edge, x = 16.35 to 17.85, y = -19.0 to -18.2
   * - enb
     - Metal3
     - left edge, x = -33.0 to -32.2, y = -16.6 to -16.1

Results
~~~~~~~

``signoff run signoff/sf_buffer.toml`` on commit 0964a97 gives SIGNOFF
PASS. It finds no error in the kit's KLayout deck, LVS matches
circuit/sf_buffer.spice, and the gain of the whole IP with the extracted
buffer and the other blocks as schematic holds at the five corners. ``tclsh
tools/rules.tcl`` finds no violation, with 5.85 um as the largest distance
from N+ to a substrate tie. ``signoff extract signoff/sf_buffer.toml
sf_buffer`` gives 130 transistors (122 fingers and 8 dummy fingers), 4
rppd and 2 cap_cmim, with 184.5 fF of wiring. These figures were taken
with wire capacitance only.

The schematic column comes from ``signoff sim signoff/sf_buffer.toml ac
--corner tt,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 --schematic
--out build/buf/ac_schematic_v6``, and the extracted column from the
sign-off run (``build/signoff/sf_buffer``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (dB)
     - Extracted (dB)
   * - tt
     - 14.97
     - 14.48
   * - slow_hot
     - 14.60
     - 14.08
   * - slow_cold
     - 14.68
     - 14.16
   * - fast_cold
     - 15.13
     - 14.69
   * - fast_hot
     - 14.41
     - 13.98

The wiring capacitance of the main nets is given by ``tclsh
tools/parasitics.tcl --netlist build/extracted/sf_buffer.spice --nets
gfp,gfn,outp,outn,drp,drn`` on the same commit. A capacitor between two nets
counts for both.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
   * - gfp, gfn
     - 21.3, 21.2
     - 12.3, 12.3
   * - outp, outn
     - 28.3, 28.0
     - 8.5, 8.3
   * - drp, drn
     - 14.0, 13.7
     - 7.2, 7.3

About 5.6 fF of each gate net is the generator's own poly outside the
active area, and about 7 fF of each drain net is the bottom plate of its
capacitor. About 12 fF of each output is still coupling to vdd between the
contacted middles of neighbouring stripes. The outputs couple to each other
by 4.6 fF and the gate nets by 1.8 fF.

Linearity and gain
~~~~~~~~~~~~~~~~~~

The two-tone bench of the whole IP is run with ``signoff sim
signoff/daunt.toml iip3 --corner tt --samples 0 --out build/buf/RUN``. The
schematic buffer is simulated from a copy of signoff/daunt.toml without the
buffer's [[cell]] entry (``build/buf/daunt_schematic.toml``). Only the
extracted buffer differs between the runs, and the other drawn blocks are
extracted in every run.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Run
     - IIP3 (dBm)
     - Output tone (dBV)
     - IM3 (dBV)
   * - schematic
     - base_sch
     - 10.04
     - -23.15
     - -103.28
   * - first drawing (commit a73b110)
     - base_ext
     - 8.35
     - -23.83
     - -100.54
   * - this drawing (commit 0964a97)
     - v7_tt
     - 9.67
     - -23.67
     - -103.00

The extracted buffer now costs 0.37 dB of IIP3 and 0.51 dB of gain, against
1.69 dB and 0.68 dB on the first drawing. Neither is yet within 0.3 dB.

Runs on modified netlists show where the cost lies. With the first
drawing's output wiring added to the schematic buffer as capacitors (66 fF
from each output to vdd, 15 fF between the outputs and 19 fF to vss, run
exp_outcap), IIP3 falls to 8.02 dBm and the gain does not change, so the
output wiring caused most of the lost IIP3. With the gate wiring deleted
from the first drawing's extracted netlist (run exp_nogate), the gain rises
by 0.42 dB and IIP3 falls by 0.42 dB. Load on the gate and drain nodes
thus trades gain for IIP3, and taking it off cannot recover both. With the
schematic buffer written as the merged netlist writes its devices (40 and 20 fingers of 5 um with Magic's junction areas
and pre_layout=0) and no wiring at all (run exp_junction), IIP3 is 9.77 dBm
and the tone -23.32 dBV. The device form alone therefore costs 0.27 dB of
IIP3 and 0.17 dB of gain, which leaves 0.03 dB of IIP3 for the wiring within
a 0.3 dB budget. The output wiring that is left still matters. With it
deleted from the extracted netlist of commit 6e21ca1, whose outputs held
31 fF each (run exp_v6_noout), IIP3 rises from 9.59 to 10.20 dBm at the same
gain.

The first drawing interleaved full-length drain and source metal in every
unit, which put 66 fF between each output and vdd, and it ran both gate
buses the whole row with the drain strips crossing them. Its outp net had
two buses and outn one, and gfn lay next to the vdd bus, so the nets of a
pair differed by 2.7 and 2.8 fF. The contacts are now in the middle of the stripes,
the vdd bus lies over the drain half of the follower row, the gate and
output nets swap tracks at the centre line, and a unit of the far net crosses
a track on one link instead of five strips.

gain_switch
-----------

The low-gain shunt is drawn by ``layout/gain_switch.tcl`` from the kit's
sg13_lv_nmos, rppd, rhigh and cap_cmim generators, a substrate ring and
straight wires. ``make layout-gain_switch`` writes
``build/gds/gain_switch.gds``. Every device of ``circuit/gain_switch.spice``
is drawn at its schematic size and finger count. The schematic no longer
holds the wire-load estimates, because the extraction replaces them.

Floor plan
~~~~~~~~~~

The cell is 80.0 um x 56.6 um (4528 um2). Coordinates are given from the
vertical centre line and the bottom edge. The drp side (xgcp, xgrp, xgbp,
xgkp) lies on the left and the drn side on the right. From the top down,
the cell contains:

- the vdd rail on Metal3 along the top edge, with the drp and drn pins on
  Metal4 over it at x = -21 and 21 um
- the drp and drn links on Metal3, from the terminal bias resistors out to
  the pins
- the two coupling capacitors, mirror images at x = -21 and 21 um, with
  the terminal bias resistors between them on the centre line
- the shunt resistors xgrp and xgrn, each under its own capacitor
- the gsp and gsn buses
- the transistor row inside a ptap ring: the switch on the centre line, a
  dummy at each end of it, the keepers at x = -5 and 5 um and the pull-down
  xlg_pull at x = -12 um
- the lg and gsg buses
- the gate resistor xggate, turned to lie along the bottom edge
- the vss rail on Metal3 along the bottom edge

Each top plate rises on a TopMetal1 tab to a TopVia1 above the capacitor
and reaches its pin on Metal4. Each bottom plate runs down on a Metal5 tab
to a via stack on the top pad of its shunt resistor. The buses are Metal3,
the strips from the diffusion stripes, gate take-offs and resistor pads are
Metal2, and the drops from xgbp and xgbn to their buses are Metal4, so that
they cross the switch's strips. vdd reaches the gate of xlg_pull through a
Metal4 strap down the left edge and a Metal3 feed. The ring is tied to the
vss rail at x = -16, -10, 10 and 16 um, across xggate.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - xgswa, xgswb
     - one diffusion of six 5 um fingers, A B A B A B, with even stripes on
       gsp and odd stripes on gsn, so that every finger of xgswa has gsp as
       its drain and every finger of xgswb has gsn; a one-finger dummy with
       every terminal on vss at each end
   * - xgbp, xgbn
     - D P N D on the centre line between the capacitors; each dummy has
       both terminals on the drain of its own side
   * - xgcp, xgcn and xgrp, xgrn
     - mirror images about the centre line
   * - xgkp, xgkn
     - mirror images, drain on the outer side

The gate bar of the switch is taken out through both gaps beside the
diffusion, to a gsg bus that both sides share. The row has seven stripes,
so gsp holds four of them, both end stripes among them, and gsn three. The gsp bus lies 0.8 um above the gsn bus, so
the drop from xgbn is 0.8 um longer than that from xgbp. lg and gsg are
common to both sides and leave xggate at its two ends.

Ports
~~~~~

Every port is labelled in the top cell, at the outline.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - vss
     - Metal3
     - rail along the bottom edge, x = -40 to 40, y = 0 to 1.0
   * - vdd
     - Metal3
     - rail along the top edge, x = -40 to 40, y = 55.6 to 56.6
   * - drp
     - Metal4
     - top edge, x = -21.5 to -20.5, y = 55.8 to 56.6
   * - drn
     - Metal4
     - top edge, x = 20.5 to 21.5, y = 55.8 to 56.6
   * - lg
     - Metal4
     - bottom edge, x = -0.2 to 0.2, y = 0 to 0.8

Results
~~~~~~~

``signoff run signoff/gain_switch.toml`` on commit 41cb051 gives SIGNOFF
PASS. The kit's KLayout deck finds no error, LVS matches
circuit/gain_switch.spice (12 devices, 5 ports), and ``tclsh
tools/rules.tcl`` passes with 3.65 um as the largest distance from N+ to a
substrate tie. ``signoff extract signoff/gain_switch.toml gain_switch``
gives 11 transistors (6 switch fingers, 2 dummies, the keepers and the
pull-down), 4 rppd, 4 rhigh and 2 cap_cmim, with 125.8 fF of wiring. These
figures were taken with wire capacitance only.

The gain of the whole IP at 1 GHz with the extracted block and the other
blocks as schematic (``bench/ac_gain_switch.spice``, run folder
``build/signoff/gain_switch``) is as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
   * - tt
     - 14.62
   * - slow_hot
     - 14.21
   * - slow_cold
     - 14.29
   * - fast_cold
     - 14.84
   * - fast_hot
     - 14.12

With the block as schematic, ``signoff sim signoff/gain_switch.toml ac
--corner tt --samples 0 --schematic`` gives 15.06 dB, so the drawn shunt
costs 0.44 dB in high gain. Copies of the tt run folder, rerun with some
wiring capacitors deleted from the extracted block, give 15.04 dB without
any, 14.82 dB without the 12.3 fF between gsp and gsn, 14.72 dB without
those on drp and drn, and 14.73 dB without those on gcp and gcn. The
capacitance between gsp and gsn is mostly the coupling between
neighbouring stripes of the switch, which the transistor model does not
hold.

The wiring capacitance of the main nets is given by ``tclsh
tools/parasitics.tcl --netlist build/extracted/gain_switch.spice --nets
gcp,gcn,gsp,gsn,gsg,lg,drp,drn`` on the same commit. A capacitor between two
nets counts for both.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
   * - gcp, gcn
     - 18.7, 17.6
     - 12.9, 13.0
   * - gsp, gsn
     - 18.1, 17.1
     - 4.2, 3.4
   * - drp, drn
     - 16.0, 15.9
     - 9.1, 9.1
   * - gsg
     - 5.2
     - 3.1
   * - lg
     - 4.7
     - 3.0

In low gain, with a copy of signoff/daunt.toml that adds gain_switch with
``layout = "build/gds/gain_switch.gds"`` and ``extracted =
"build/merged/gain_switch.spice"``, ``signoff sim COPY lowgain --corner tt
--samples 0 --out build/gain/lowgain_tt`` gives the figures below. The core
is extracted with resistance, cgm_bias and gain_switch from their merged
netlists, and casc_bias and sf_buffer are still simulated as schematic,
because signoff/daunt.toml gives them no layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - gain at 1 GHz, lg high
     - 4.03 dB
   * - gain at 1 GHz, lg low
     - 14.07 dB
   * - gain step
     - 10.03 dB
   * - S11, worst from 0.8 to 1.2 GHz, lg high
     - -16.72 dB
   * - input resistance, lg high
     - 62.5 ohm
   * - noise figure at 1 GHz, lg high
     - 7.34 dB
