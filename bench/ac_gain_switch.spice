DAUNT ac with the drawn gain switch: gain, S11 and input impedance
* signoff gives this configuration the gain switch alone, extracted from its
* layout; the other blocks come from their schematics here
.include circuit/lna_core.spice
.include circuit/cgm_bias.spice
.include circuit/casc_bias.spice
.include circuit/sf_buffer.spice
.include bench/ac_body.spice
.end
