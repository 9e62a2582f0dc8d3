Output buffer
=============

The output buffer sf_buffer drives the estimated mixer input of 1 kohm in
parallel with 150 fF on each output. Each drain of lna_core is coupled through
a 1 pF cap_cmim to the gate of an nmos source follower, whose gate takes its
DC level from vbf through a 10 kohm rppd. An nmos sink, a mirror of nbias,
pulls the follower's source down. The follower carries the sink current and
the load current, about 1.5 mA a side at typical.

========  ======================  =====================================
device    size                    role
========  ======================  =====================================
xcap      cap_cmim 26u x 26u      coupling from drp (xcan from drn)
xrbp      rppd 0.5u x 20u         gate bias from vbf (xrbn)
xmfp      nmos 200u/0.13u, ng=40  follower on outp (xmfn on outn)
xmsp      nmos 100u/0.5u, ng=20   1.0 mA sink on outp (xmsn on outn)
========  ======================  =====================================

Bias
----

cgm_bias drives vbf with a pmos pass and a loop around a replica follower.
The replica xfol_sense is one follower finger, and it carries half the
reference into xfol_res. At typical that is 31.7 uA against 36.6 uA in a
follower finger, and the outputs sit 9 to 25 mV above the replica's
source over the corners. Both follow the reference over process and
temperature. The sinks copy nbias, a diode fed from the reference by a
cascoded pmos mirror.

==========  =======  ============  ========  =====================
corner      vdd (V)  outputs (V)   vbf (V)   sink vds - vdsat (V)
==========  =======  ============  ========  =====================
tt          1.2      0.419         0.941     0.230
slow_hot    1.08     0.431         0.981     0.216
slow_cold   1.08     0.340         0.922     0.187
fast_cold   1.32     0.412         0.905     0.241
fast_hot    1.08     0.490         0.958     0.253
==========  =======  ============  ========  =====================

These are the operating points of ``make operating-point`` (schematic core,
``doc/operating_point.rst`` and ``runs/op/``). At slow_hot the pass keeps
0.09 V across it, which is why xfol_pass is twice as wide as before.

Linearity
---------

At -30 dBm per tone the outputs swing about 75 mV at the peak on each side.
The sink is then the buffer's main source of third-order distortion, because
near its saturation knee both its output conductance and its gate-drain
capacitance change with the output voltage. The following was found with the
buffer alone, driven by ideal two-tone sources of 50 mV per tone on each
drain at typical (scratch decks, IM3 referred to the output tone):

- with the nmos sinks the product was -79.2 dBc, and with ideal current
  sinks in their place -91.7 dBc
- 0.3 V more drain-source voltage on the sinks gave -87.4 dBc
- tying the follower's bulk to its source raised the output by only 30 mV
  (gmb is 1.4 mS against a gm of 15 mS) and left the product at -78.6 dBc
- a larger sink (400u/2u) gave -74.0 dBc at 1 GHz against -87.0 dBc at
  200 MHz, because its gate-drain capacitance near the knee loads the output

With the whole IP, a resistor sink of 350 ohm read 2.46 dBm at the outputs
against 8.94 dBm at the drains (schematic core, typical), because the
follower then carries three times the signal current. An nmos follower in an
isolated p-well (the kit's isolbox) would remove the body effect, but the
well's junction adds about 1 fF per square micron to the output for a gain of
30 mV, so it is not used.

The sink therefore needs headroom rather than size. The followers are twice
as wide as before, so they run at a lower vgs, and the replica's output is
raised from 0.35 V to 0.42 V, which the wider pass allows at 1.08 V. The
sinks keep their size and current.

Attempts
--------

Attempt 1 doubled the followers (xmfp, xmfn to 200u in 40 fingers), made
xfol_sense one follower finger so that it keeps the followers' density, raised
xfol_res from 19.3u to 24.5u and doubled xfol_pass to 16u in 8 fingers. The
figures below come from ``signoff sim signoff/daunt.toml BENCH --corner CORNER
--samples 0 --out build/buffer/a1_BENCH_CORNER``, with the core extracted as
the benches run it and the default trim code. The previous buffer was run on
the same tree by rerunning the tt iip3 folder and the noise folders with the
previous sf_buffer and cgm_bias subcircuits put back into their netlists
(``build/buffer/base_iip3_tt``, ``build/buffer/base_noise_CORNER``).

==========  ==========  ===============  ========  ==============  =============
corner      iip3_dbm    iip3_drain_dbm   gap (dB)  nf_db           nf_db before
==========  ==========  ===============  ========  ==============  =============
tt          6.09        7.32             1.23      3.722           3.754
slow_hot    3.82        4.80             0.98      4.245           4.277
slow_cold                                          3.460           3.478
fast_cold                                          3.295           3.315
fast_hot    2.28        2.44             0.16      4.136           4.161
==========  ==========  ===============  ========  ==============  =============

The previous buffer read 3.99 dBm at the outputs against 7.40 dBm at the
drains at typical, a gap of 3.40 dB. The two-tone runs at slow_cold and
fast_cold were not repeated.

The wider followers load the drains and the outputs more, so the output tone
of the tt two-tone run is 0.46 dB lower than with the previous buffer. The ac
bench gives gain_db 14.50 at tt and 14.24 at slow_cold.

The supply current at 1.2 V and 27 C is 5.69 mA at tt and 6.58 mA at
fast_cold (current bench). The loops bench gives loop_margin_deg 59.4 at tt
and 69.5 at slow_cold, the vbf loop alone 85.5 and 88.8 degrees. The startup
bench gives startup_us 0 at tt and slow_cold, with bias_settle_us 0 and 0.156.

Headroom at the trough
----------------------

The least margin above vdsat over the two-tone record (40 to 100 ns) was
taken in a copy of the iip3 deck that saves vdss of the four buffer devices
at every step (``build/buffer/scratch/trough``).

==========  ===============  =========  ======================
corner      followers (V)    sinks (V)  outputs, least to most
==========  ===============  =========  ======================
slow_hot    0.420            0.140      0.355 to 0.500 V
slow_cold   0.547            0.111      0.264 to 0.408 V
==========  ===============  =========  ======================
