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
apart, so the beat cancels and only true settling remains (0.018 % at
typical). ``tools/iip3.tcl`` and ``tools/im3_slope.tcl`` refuse drift windows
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
