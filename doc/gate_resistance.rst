Gate resistance of the input pair
=================================

The input pair xm1a and xm1b is sg13_lv_nmos with ``rfmode=0``, drawn by
Magic's plain generator in ``layout/lna_core.tcl`` and extracted with its
wiring (``parasitics = "rc"``). The gate resistance that the sign-off noise
figure holds is the sum of three parts, given here per device (16 fingers of
3.75 um x 0.13 um in parallel).

.. list-table::
   :header-rows: 1

   * - Part
     - Held by
     - Per device (ohm)
   * - contact between silicide and poly, RINT of the model card
     - the model, rfmode=0 and 1 alike
     - 1.67
   * - wiring from the coupling capacitor to the poly contacts, with the
       contacts (15 ohm a cut)
     - the extraction
     - 5.47 (gp), 5.30 (gn)
   * - poly of the fingers
     - neither
     - 4.2 (typical), 4.8 (wcs)

Sources
-------

The following files of the PDK under ``$PDK_ROOT/ihp-sg13g2/libs.tech`` were
read:

- ``ngspice/models/sg13g2_moslv_mod.lib``: the subcircuit sg13_lv_nmos takes
  ``rfmode`` (default 0) and picks the model sg13g2_lv_nmos_psp (PSP 103.6)
  for 0 and sg13g2_lv_nmos_psp_rf (its NQS build) for 1, in both cases with
  ``ngcon=2``.
- ``ngspice/models/sg13g2_moslv_parm.lib``: both nMOS cards hold
  ``rint = 1.3025e-11`` ohm m2 and ``rvpoly = 0``. The RF parameters are
  scaled by rfmode: ``rshg = rfmode * 3.0``, ``rgo = rfmode * 40.0``,
  ``rbulko`` and ``rwello = rfmode * 0.002 * ng/w``, ``rjunso`` and
  ``rjundo = rfmode * 5000 * l/w``, ``swnqs = rfmode * 5``, and a fringe
  capacitance ``cfrw`` of its own.
- ``verilog-a/psp103/PSP103_module.include``: the gate resistance of one
  finger is RSHG (W_f / (3 NGCON) + XGW) / (NGCON L) + (RINT + RVPOLY) /
  (W_f L) + NF RGO, and the fingers are in parallel (MULT_i = MULT NF).
- ``parasitics/itf/sg13g2_typ.itf``: GatPoly 7.0 ohm/sq, Cont on GatPoly
  15 ohm a cut. ``ngspice/models/cornerRES.lib`` gives the salicided poly
  (rsil) 7.0 ohm/sq typical, 7.98 wcs and 6.02 bcs.
- ``magic/ihp-sg13g2-extract.tech``: the extraction rules give resistance to
  the metals, vias and contacts (``contact pc 15000`` milliohm) but list no
  sheet resistance for gate poly, so the poly of a finger is not extracted.
- ``magic/ihp-sg13g2-fet.tcl``: the generator draws each finger with one poly
  contact at the bottom (``topc 0 botc 1`` as called here), joined by a
  0.16 um Metal1 bar (``conn_gates 1``).

An ngspice operating point of one device (w=60u l=0.13u ng=16 at the
typical corner) prints ``rg`` = 1.67 ohm with rfmode=0 and 42.19 ohm with
rfmode=1. The difference is RGO (40.0 ohm) and the RSHG term (0.52 ohm).

Poly of the fingers
-------------------

A finger contacted at one end holds the distributed resistance of its poly
as R_sq W / (3 L) for both signal and noise, so with 7.0 ohm/sq, W = 3.75 um
and L = 0.13 um it is 67.3 ohm a finger, or 4.2 ohm for 16 fingers
(76.7 and 4.8 ohm with 7.98 ohm/sq at wcs). The 0.07 um neck below the
channel and the edge of the contact pad add about 5 ohm a finger, 0.3 ohm
per device. Neither the rfmode=0 card (RSHG = 0) nor Magic's extraction
holds this part. From the change of the take-off below, the noise figure at
slow_hot moves by about 0.008 dB per ohm of gate path, so the missing poly
is worth about 0.04 dB, which the margin must carry. With a contact at both
ends of each finger the same poly would be R_sq W / (12 L), 1.2 ohm per
device at wcs. The generator allows it (``topc 1``), but it moves the
diffusion inside the unit and needs a second bar joined through the gaps;
it was not drawn.

Why rfmode=0
------------

The device that the layout holds is the plain generator's device: a poly
finger contacted at its end, and its connection drawn and extracted as
wiring. rfmode=0 gives it the intrinsic PSP model and the contact term
RINT, and the extraction adds the wiring up to the contacts. The model's
noise of the gate resistance and of the channel is then that of the drawn
device, except for the finger poly given above.

rfmode=1 is the parameter set of the kit's RF cells (the sg13_lv_rf_nmos
symbol). Its RGO of 40 ohm per device is a fitted resistance of the gate
connection of those cells, and its RSHG of 3 ohm/sq with two contacts a
finger stands for their poly. It adds a substrate network (rbulk, rwell,
rjun) and the NQS charge model. On an extracted core it counts the gate
connection twice, once in the wiring and once in RGO, and its 40 ohm is
about seven times the drawn path. It is therefore recorded as a bound on the
schematic core and is not the sign-off figure. The three parts were not
simulated apart.

Results
-------

``make nf-rfmode`` records the noise figure at slow_hot in
``runs/nf_rfmode/slow_hot.txt``, last run on commit b7f4f1e. It copies ``circuit/`` and
``signoff/daunt.toml`` under ``build/nf_rfmode/``, adds ``rfmode=1`` to
xm1a, xm1b, xm2a and xm2b in the copy, and runs the noise bench with
``--schematic`` on the copy and on the project's configuration, and once on
the extracted core.

.. list-table::
   :header-rows: 1

   * - Core
     - NF at slow_hot (dB)
   * - schematic, rfmode=1 on M1 and M2
     - 4.61
   * - schematic, rfmode=0
     - 4.03
   * - extracted, rfmode=0 (sign-off)
     - 4.29

The limit is 4.5 dB. The rfmode=1 bound lies 0.11 dB over it, and the
sign-off figure 0.21 dB under it. The RF form adds 0.58 dB to the schematic
core, and the extracted wiring 0.26 dB.

The take-off of the input pair's gates was widened (Layout of the input
core, section Wire resistance). The gate path from each coupling capacitor fell from 9.60
and 9.48 ohm to 5.47 and 5.30 ohm (``make parasitics``). Each figure below
comes from ``signoff sim CONFIG BENCH --corner CORNER --samples 0 --out
build/gate/RUN``, the earlier layout being run from a copy of the
configuration that points at its GDS, both on the same benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier take-off
     - Widened take-off
   * - NF at slow_hot (dB)
     - 4.310
     - 4.277
   * - NF at tt (dB)
     - 3.786
     - 3.754
   * - gain at 1 GHz, tt (dB)
     - 14.980
     - 14.962
   * - cross-coupling ratio A, tt
     - 0.800
     - 0.796
   * - S11, worst from 0.8 to 1.2 GHz, tt (dB)
     - -16.95
     - -17.04

These paired runs were made before the follower buffer was reworked, so the
gain and noise figures of both columns are not those of the final circuit
(4.24 dB at slow_hot on the extracted core, in the table above). Only the
difference between the columns belongs to the take-off.
