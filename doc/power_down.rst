Power-down
==========

The pin en turns DAUNT on when it is high. Low or open, it turns the IP off:
the reference and its loops stop, every branch of the core, the replicas and
the buffer carries no current, and each bias node is held at a rail. A weak
pull-down (xpin_pullen, the trim pins' device) holds an open pin low. It
draws 2.3 uA at tt from a driver that holds en high, and nothing from vdd.

Inside cgm_bias one inverter (xen_invp, xen_invn) makes enb, which drives
the nmos switches of cgm_bias, casc_bias and sf_buffer. The pmos switches take
en directly. Each block carries its switches as the group ``power-down`` at
the end of its subcircuit, and en and enb are the last pins of each block.

Switched nodes
--------------

.. list-table::
   :header-rows: 1

   * - block
     - switch
     - node
     - level when off
     - stops
   * - cgm_bias
     - xoff_pgate
     - pgate
     - vdd
     - every pmos mirror of the reference
   * - cgm_bias
     - xoff_psum
     - psum
     - vdd
     - trim sum, vb1 replica source
   * - cgm_bias
     - xoff_famp
     - famp
     - vdd
     - vbf pass device
   * - cgm_bias
     - xoff_ngate
     - ngate
     - vss
     - reference diodes and wide device
   * - cgm_bias
     - xoff_vcn
     - vcn
     - vss
     - nmos cascodes of the reference
   * - cgm_bias
     - xoff_sense
     - sense
     - vss
     - start-up injector
   * - cgm_bias
     - xoff_vb1, xoff_vbf, xoff_nbias
     - vb1, vbf, nbias
     - vss
     - input pair, followers, sinks, vb1 replica
   * - casc_bias
     - xoff_amp
     - amp
     - vdd
     - vb2 pass device
   * - casc_bias
     - xoff_divider
     - divider_foot
     - open
     - the rhigh divider from the load replica's top node, about 7 uA
   * - casc_bias
     - xoff_vb2
     - vb2
     - vss
     - cascodes and the replica cascode
   * - sf_buffer
     - xoff_outp, xoff_outn
     - outp, outn
     - vss
     - nothing, the outputs would float

The core has no switch of its own. With vb1 and vb2 at vss its pair and
cascodes are off, and the rppd loads pull drp and drn to vdd. Every node in
the table lies within 0.3 mV of its rail 0.4 us after en falls, at tt,
slow_cold and fast_hot.

xoff_sense must hold the sense node low while en is low. The pull-up chain
would otherwise lift it, and the injector would pull pgate down against
xoff_pgate. The chain's own current, about 0.2 uA, then flows through
xoff_sense and is the largest part of the off current at tt.
``signoff/faults/powerdown_injector.patch`` leaves this switch out.

Wake-up
-------

When en rises, pgate and psum are released at vdd and the pull-up chain
lifts the sense node within tens of nanoseconds, so the injector starts the
reference as it does after a supply ramp. The start-up bench keeps en rising
with the supply, so its row still covers a supply ramp.

Bench
-----

``bench/powerdown.spice`` ramps the supply in 1 us with en open, drives en
high at 1.5 us, low at 3.65 us and high again at 4.3 us, and ends at 6.46 us.
A switch leaves en to its pull-down until the first rise, so the first off
window reads the open pin and the second the pin driven low. The off current
is the mean supply current over the 200 ns before each rise.

A continuous 1 GHz tone through both on periods would cost about ten times
the CPU, so the -30 dBm tone is sent as six-cycle bursts every 100 ns from
each rise. ``tools/powerdown.tcl`` takes the amplitude over the last four
cycles of each burst. The final amplitude of an on period is the mean of the
bursts in its last 200 ns, and the wake-up time runs to the end of the first
burst after which no burst lies outside 0.5 dB of it. The wake-up time is
therefore resolved to 100 ns and never reads early. Each on period lasts
at least 2.15 us, longer than the 2 us limit, and the reference current at its end
must lie in the start-up window of ``tools/bias.tcl``. One corner takes about
45 CPU-seconds.

Results
-------

From ``make powerdown-record`` (``runs/powerdown/record.txt``, commit
03b38a0, run folder ``build/powerdown/run``), with every block extracted
from its drawing (``doc/layout.rst``, section Netlists for simulation):

.. list-table::
   :header-rows: 1

   * - corner
     - off current, en open (uA)
     - off current, en low (uA)
     - wake-up, first rise (us)
     - wake-up, second rise (us)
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

The rows off_current (at most 10 uA) and wake_time (at most 2 us) hold the
larger of the two figures at each corner. At fast_hot the leakage of the
two followers, about 0.5 uA each, takes most of the off current.

The switches left the on-state figures at tt unchanged within 0.01 dB of
gain, 0.0001 dB of noise figure, 0.01 uA of supply current, 0.04 deg of loop
margin and 1 ns of the bias settling time (``runs/powerdown/on_state.txt``,
on the first form of casc_bias's power-down group, which pulled mid to vdd;
the divider switch that replaced it was not compared on its own).
