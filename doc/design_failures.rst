Design failures
===============

Each failure below was met while the first circuit and its benches were
brought up. The cause and the fix are given with the run that showed it.

Supply drift read from the two-tone beat
----------------------------------------

The first two-tone bench recorded 50 ns after settling and compared the mean
supply current of its first and last 10 ns. With the bias ideal and settled,
that check read -0.19 %, over its 0.1 % limit, and the 10 ns means swung by
0.4 % with a 50 ns period across a 120 ns run. The rectified two-tone current
follows the 20 MHz envelope, and two windows 40 ns apart see different beat
phases.

The benches now record 60 ns. The spectrum is taken over its first 50 ns, and
the drift windows at the two ends of the record start exactly one beat period
apart, so the beat cancels and only true settling remains (0.024 % at
typical in the CI run). ``tools/iip3.tcl`` and ``tools/im3_slope.tcl`` refuse drift windows
that are no whole number of beat periods apart.

Even-order products at the floating port
----------------------------------------

The fixture drives the pins from one source between two 50 ohm resistors,
with no ground reference. The second-order common-mode currents of the pair
(at 2f and f1 + f2) can then only flow into the source inductors and the
input pair itself, whose common-mode transconductance is (1 - A) gm. They
build a common-mode voltage at the inputs that mixes with the differential
tones into IM3. With an ideal bias, IIP3 reads +2.7 dBm with the floating
port and +7.4 dBm when the centre of the source is grounded. With the floating
port, IIP3 stays within 0.3 dB from 45 to 85 uA of replica current, so the
overdrive cancellation of the core is masked by this mechanism.

The fixture was left as specified, because it is the harder case for the
IIP3 row. The figure is recorded as the floating-port result.

Figures printed before the bias check
-------------------------------------

The first ac deck printed its figures from .control, where a reference
current outside its start-up window could only be reported, not hold the
figures back once printed. Every deck now writes its figures and its
reference current to files, and a post script prints the figures only after
``tools/bias.tcl`` accepts the reference current.

Sweep file names
----------------

``wrdata sweep_$level.dat`` in the sweep deck was read by ngspice as the
variable ``level.dat`` and failed. The name is written ``sweep_{$level}.dat``.

Reference current spread under mismatch
---------------------------------------

The first reference used one 3.75 um finger as its diode device and four as
its wide device (K = 4), with 84 mV across the degeneration resistor. In the
eight fixed-seed mismatch samples of the iip3 row the reference came out
between 51.8 and 72.6 uA against 63.4 uA, and three samples fell outside the
start-up window, so those runs printed no figure. Over 200 samples the
spread was 10.2 % one sigma. Both devices stay at L = 0.13 um so that the
reference tracks the input pair, and at that length the kit's mismatch model
gives every instance a length error that does not shrink with more fingers.

The diode side is now three separate one-finger instances and the wide device
has 64 fingers (K = 64), with 187 mV across a 2.94 kohm resistor. The spread
fell to 2.3 % one sigma over 200 samples and to 62.6 to 64.5 uA in the eight
sign-off samples. The vb1 replica became two separate instances for the same
reason, which brought the input-pair current spread from 12.5 % to 5.7 % one
sigma. The bias generator now draws about 0.5 mA instead of 0.3 mA.

Second operating point of the bias loop
---------------------------------------

While the trim legs were sized, the loop showed a second operating point with
pgate near 0.2 V when the cascode-gate feed was left without its own cascode.
``xcn_pcasc`` removes it and must stay.

Operating point of the self-biased loop
---------------------------------------

From all nodes at zero, Newton, gmin stepping and source stepping fail on the
loop, and ngspice falls back to a transient operating point, which signoff
notes on every operating-point bench. ``bench/nodeset.spice`` seeds the loop
nodes near their solution, after which the operating point converges directly
at tt, slow_hot and fast_cold. The first operating point at slow_cold still
takes the fallback. The reference-current check judges every result.

Bias sources in triode at the low supply
----------------------------------------

At slow_hot xcasc_source ran 73 mV and xfol_source 30 mV under vdsat,
because vb2 and vbf sit within 0.15 V of a 1.08 V supply and no pmos source
keeps its saturation there. The icasc ratio fell from 2.93 to 2.55, and vb2
rose by 41 mV from 1.08 to 1.32 V at ss and 85 C. The pmos cascodes of vb1
and ngate kept only 7 to 16 mV, and xref_wide ran 63 mV under vdsat.

vb2 and vbf are now driven by pmos pass devices in triode, whose gates are set
by loops around the sense stack and the replica follower, and the current
sources feed those at 0.66 to 0.76 V. The cascode tap, the cascode widths and
the length of the pgate mirrors were changed so that every source and its
cascode keep 50 mV at slow_hot and slow_cold (``doc/bias_sources.rst``).

Start-up window keyed on process and temperature
------------------------------------------------

The first window took the design value of the reference from the MOS corner
and the temperature, fitted at the CI corners where ss always came with wcs
passives and ff with bcs. The reference follows the rppd corner far more than
the MOS corner, so at a crossing with ss transistors and bcs passives the
reference read about 64 uA against a window of 44.5 to 54.4 uA and no bench printed
a figure. The window now follows the rppd corner and the supply as well, from
a fit to all 81 combinations of the four.

Device names that read as errors
--------------------------------

``tools/ngspice.tcl`` fails a run on any log line that contains the word
error, because ngspice often exits 0 after one. The operating-point tool
echoes every device name, so a device first named xfol_error stopped ``make
operating-point``. The error amplifiers of the bias loops are named
xcasc_drive and xfol_drive.

Two-tone floor at the lowest trim code
--------------------------------------

At code 000 the IM3 at the outputs falls to -101.8 dBV, and the one-tone
floor run left its product bins only 19.8 dB under it, so the iip3 post script
printed no figure. The floor there is the settling tail of the tones' start,
whose envelope leaks into the bins 20 and 40 MHz from the tone. The iip3
bench now settles for 40 ns instead of 20 ns before its 60 ns record, at a
quarter more simulation time. On the first bias blocks that lowered the
floor by 6.6 dB (26.3 dB of margin at code 000, ``signoff sim
signoff/daunt.toml iip3 --corner tt --samples 0 --at trim_code=0,1`` in a
copy of the tree). With the stiff bias nodes and the core extracted with wire
resistance the margin is 42.7 dB at code 000 and 49.8 dB at code 100
(``runs/trim_report/tt.txt``).

Load replica left running in power-down
---------------------------------------

The first power-down group of casc_bias pulled only amp to vdd and vb2 to
vss. In the load replica of the reworked casc_bias, the turn device
xcasc_turn has its source on the replica's top node, which xcasc_load ties to
vdd, and its gate on the middle node, which floats once vb1 and vb2 are low.
In a scratch transient at tt (en low through the supply ramp, high from 1.5
to 3.0 us, then low) the supply current read 28.7 uA after the ramp and
146 uA after en fell, with the middle node at 0.30 V. Current flowed from vdd
through xcasc_load and xcasc_turn into xcasc_diode, and xcasc_drive pulled
amp against xoff_amp.

xoff_mid pulled the middle node to vdd while en was low, so xcasc_turn was
off. The same transient then read 0.28 and 0.33 uA. The ratio form of
casc_bias that followed has no turn device. Its divider from the replica's
top node would draw about 7 uA with en low, so xoff_divider opens its foot
instead.

Tone bursts stepped over
------------------------

The first power-down bench sent its bursts as a sine gated on at a zero
crossing. After the breakpoint at a burst's start the simulator took steps of
0.5, 1 and 2 ns, all whole multiples of half a period, so it saw the sine
only at its zeros and stepped over part or all of the burst. Bursts read
41.19 mV or nothing against 69.85 mV at tt. Each burst is now a cosine,
which starts at its peak, and the post script refuses a record in which a
burst is missing from an on period.

Sense pair of the vb2 loop under vdsat
--------------------------------------

With its diode loads 4 um long, the sense pair of casc_bias ran 95 mV
(xcasc_sense) and 81 mV (xcasc_ref) under vdsat at fast_hot. The loads ran
at 0.5 V of overdrive and held the pair's drains at 0.63 V, while the pair's
sources sit only a pmos vsg above mid and tap (0.29 V). xcasc_diode,
xcasc_dump, xcasc_drive and xcasc_pull are now 1.5 um long, and the pair
keeps 73 and 84 mV at fast_hot (``make operating-point``). The vb2 loop's
margin at tt moved from 87.0 to 89.4 degrees (loops bench).

The follower's surplus diode xfol_diode, in weak inversion at 0.4 uA, kept
only 36 mV at fast_hot at 1 by 1 um. At 0.5 by 2 um, with xfol_drive
matched, it keeps 73 mV.

Start-up fault with no figure
-----------------------------

With pcascode referred to vdd, the patched copy of the startup fault gave
no figure at slow_cold, so signoff would count an error in place of a caught
fault. The reference did not start within the 3 us that the fast record ran
past its ramp, and the slow record stopped on "Timestep too small" at the
reference's snap at 101.5 us. The fast record now runs 23 us past the ramp
and the slow record's step is limited to 20 ns. The patched copy then fails
the startup row with 12.14 us at slow_cold, and the unpatched tree meets it
with 0 us at all five corners.

Low-gain shunt at the cascode sources
-------------------------------------

A first low-gain switch sat across the cascode sources d1a and d1b, where a
20 um nmos with its gate on lg gets 0.83 V of vgs and needs no capacitor.
High gain lost only 0.015 dB there, but with lg high the IIP3 at typical was
3.2 dBm from -30 dBm tones and the noise figure 12.9 dB (``signoff sim
signoff/daunt.toml lowgain lowgain_iip3 --corner tt --schematic`` on a
working copy). The shunt takes the input pair's drain swing away, and with it
the drain terms that cancel the pair's third-order transconductance. With an
ideal 60 ohm resistor in its place IIP3 fell to -1.4 dBm. The switch was
moved across the drains (gain_switch), where the same test read 11.1 dBm.

Switch terminals biased by resistors
------------------------------------

The drain shunt is AC-coupled, and its switch terminals first went to vss
through 10 kohm of rppd each. In high gain those resistors load the drains
through the coupling capacitors, and the gain at typical fell by 0.32 dB
(the lowgain bench's gain_high_db on a working copy). A 0.15u/10u nmos keeper
with its gate on vdd still cost 0.07 dB through its channel capacitance. The
keepers are now minimum-size nmos devices with their gates on lg, so they
are off in high gain and the terminals float there, which keeps the switch
off.

Switch share of the low-gain shunt
----------------------------------

With a 5 um switch (124 ohm on) in a shunt of about 290 ohm, IIP3 with lg
high read 5.24 dBm at typical and 4.48 dBm at fast_hot (``signoff sim
signoff/daunt.toml lowgain_iip3`` on a working copy). The switch's
on-resistance follows the voltage across it and the common mode of its
terminals, so its share of the shunt sets the low-gain IIP3. A 20 um switch
(31 ohm) read 5.05 dBm at slow_hot, 5.69 dBm with a 20 kohm resistor in
series with its gate, and 6.67 dBm at 40 um. The switch is now 30 um in two
halves (21 ohm) behind the gate resistor, which reads 6.55 dBm at slow_hot.
Every micron of switch costs high gain about 0.006 dB through its junctions,
so it was not made wider.

Capacitors alone as the low-gain shunt
--------------------------------------

Two 1.35 pF capacitors and the switch, without rppd, gave a gain step from
9.2 dB at fast_hot to 11.9 dB at slow_cold. The wcs corners raise both the
load resistors and the capacitance, so the step follows both. With 95 ohm of
rppd in series on each side the step follows the ratio of two rppd values
and spans 9.4 to 10.6 dB (``make lowgain-record``).

Dummy fingers of cgm_bias kept by LVS
-------------------------------------

The first drawing of cgm_bias ended each matched diffusion with a dummy
finger whose source and drain shared one net and whose gate stayed on the
device's own gate bar (ngate, pgate, psum or vb1). LVS kept these fingers as
devices, 47 nmos and 29 pmos classes against 43 and 27 in the schematic,
because it drops a dummy only when all its terminals are on one net. The
dummies are now one-finger cells of their own beside each diffusion, with
gate, source and drain on vss (nmos) or vdd (pmos).

Gate contact of the 0.15 um fingers
-----------------------------------

Magic's generator draws the gate bar of a 0.15 um wide finger 0.12 um from
the source and drain Metal1 and gives those stripes 0.063 um2 of Metal1,
which fails M1.b and M1.d of the kit's deck (12 and 16 places on the pin
pull-downs, the start-up pull-up chain and the 0.3 um inverter nmos). These
fingers are now generated without gate contacts and contacted on a poly
branch 0.45 um below the gate, and the Metal1 of every stripe narrower than
0.5 um is raised by 0.4 um.

Replica poly beside the decoupling
----------------------------------

The first drawing of casc_bias placed the replica fingers 0.175 um from the
decoupling's gate poly, under the 0.18 um of Gat.b, and the kit's deck
reported six errors. The replica row now sits 0.1 um higher.

Divider dummies under the Metal2 minimum area
---------------------------------------------

The rhigh generator gives each terminal a Metal2 pad of 0.133 um2. On the
divider's dummies nothing else lands on the pads, so they failed M2.d
(0.144 um2). Each dummy pad is now drawn 0.54 um high.

Buffer gates cut from their take-offs
-------------------------------------

In the first drawing of sf_buffer the Metal1 link from each unit's gate
bar to its take-off ended 0.05 um short of the bar, because it was placed
from the unit's outline instead of the bar's end. Every unit's gate was a
net of its own, the kit's deck reported the gaps as Metal1 notches (M1.b),
and Magic's netlist writer in the LVS step had not finished after five
minutes. The link now starts 0.1 um inside the bar.

Via2 endcap on the buffer's output buses
----------------------------------------

Magic spreads the Via2 cuts of an area 1.5 um long to within 0.04 um of its
ends, and the Metal2 strips of the buffer ended flush with their output
buses, so the kit's deck reported 31 endcaps under the 0.05 um of V2.c1.
On buses wider than 1 um the Via2 area now stops 0.06 um short of the
strip's end.

Gate wiring of the buffer
-------------------------

The schematic of sf_buffer estimated 10 fF of wiring on each follower gate.
The first drawing extracted 32.9 fF on gfp and 38.6 fF on gfn, and the
gain of the whole IP at typical fell from 14.97 dB with the schematic
buffer to 14.24 dB with the extracted one (``signoff run
signoff/sf_buffer.toml``). The gate buses were narrowed from 0.5 to
0.3 um and moved apart and away from the vdd bus, which gives 29.7 and
32.5 fF and 14.33 dB. The rest comes from buses that span the interleaved
follower row, as set out in the sf_buffer section of the layout document.

Small pads of the gain switch
-----------------------------

The first drawing of gain_switch failed six area rules and one spacing
rule in the kit's deck. The Metal1 and Metal2 pads that the generator puts
on the unused terminals of the 0.15 um keepers and of xlg_pull, and the
Metal2 and Metal3 of the stacks on the rhigh bottom pads, were under the
minimum areas (M1.d, M2.d, M3.d). The pads now carry extra Metal1 or
Metal2, and every rhigh bottom pad is drawn 0.54 um high. The generator's
gate contact on xlg_pull failed M1.b, as on the pin pull-downs of
cgm_bias, so that finger is drawn without it and contacted on a poly tab
above the gate.

Compact cgm_bias
----------------

Several faults were met while cgm_bias was redrawn in side-by-side rows,
each reported by ``signoff run signoff/cgm_bias.toml --only drc,lvs``.

- The pins sit on a 0.9 um grid offset by half a pitch from the other
  risers, so a pin riser and its neighbour came 0.45 um apart (8 errors of
  M4.b). Every riser now uses the pins' grid.
- With the channel margins narrowed, the lowest track came 0.2 um from the
  vss rail, under the 0.24 um of M3.e. The first channel now starts 0.1 um
  higher.
- Two pmos groups placed 1.6 um apart left 0.4 um between their nwells,
  under the 0.62 um of NW.b. Neighbouring pmos groups are now 2.0 um apart.
- The decoupling, drawn with its gate contacts at the top, was given the
  pmos stripe pitch, so its taps missed the generator's stripes and met
  them on Metal2 (16 errors of M2.b). Every nmos now takes the nmos pitch.
- Two taps of one net 0.31 um apart each had a Via2 on the same track
  (V2.b). The second tap now joins the first one's via on Metal2.

xref_res was first split into four segments of 6.05 um. The two added
contacts raised its resistance, and iref fell from 61.33 uA to 59.61 uA
at typical (the ac bench of ``signoff run signoff/cgm_bias.toml`` on commit
a1b5522). The resistor is back in two segments of 12.1 um, as drawn before,
and the run on commit 11bce3d gives 61.34 uA.

Wire resistance moved the bias
------------------------------

With cgm_bias extracted with wire resistance as well as capacitance, the
operating point of the whole IP at typical moved from the
capacitance-only extraction by 16.0 mV on vb1, -17.9 mV on vb2, 11.6 mV on
vbf and 10.6 % in supply current, and the gain rose by 0.8 dB (runs
build/cgm/c_tt and build/cgm/rc_tt on commit 80a0a5e). The
vss and vdd nets each reached the devices through one Metal4 riser 0.4 um
wide and one Via3 per track, about 25 ohm from the rail. The bias therefore
stood 9 to 14 mV above its vss pin and up to 16 mV below its vdd pin, and
vb1, taken from a replica at the top edge, rose with it. The degen path
from the constant-gm row to xref_res, 75 um away, measured 60 ohm, and the
fsrc path from xfol_sense to xfol_res measured 104 ohm.

Metal5 straps of each supply, 4 um wide on a 5 um pitch, now cross the
block and land on every vss and vdd track through Via3 and Via4 wherever
Metal4 leaves room. TopMetal1 bridges join the degen and fsrc tracks at
both ends. The remaining offsets and what is left to do are given in the
cgm_bias section of the layout document, under Wire resistance.

Buffer wiring cost IIP3
-----------------------

With the first drawing of sf_buffer extracted, the IIP3 of the whole IP at
typical was 8.35 dBm against 10.04 dBm with the schematic buffer, and the
IM3 product rose by 2.7 dB (``signoff sim signoff/daunt.toml iip3 --corner
tt --samples 0``, runs build/buf/base_ext and build/buf/base_sch). The kit's
generator contacts every stripe over its whole width with Metal1 and Metal2,
so the drain and source metal of neighbouring stripes put 66 fF between each
output and vdd. Added to the schematic as capacitors, that output wiring
alone took IIP3 to 8.02 dBm. The outp net also had one more bus than outn,
and gfn lay next to the vdd bus, so the two sides differed by 2.7 and
2.8 fF.

The follower stripes are now contacted over their middle 0.7 um and the sink
stripes over 1 um, which leaves 12.1 fF from each output to vdd. The vdd
bus lies over the drain half of the follower row, the gate nets run on
Metal5 above it, and the gate and output nets swap tracks at the centre line,
so the nets of a pair match within 0.3 fF. IIP3 is 9.67 dBm and the gain
0.51 dB below the schematic buffer's (run build/buf/v7_tt), so neither is
yet within 0.3 dB. The rest is set out in the sf_buffer section of the
layout document.
