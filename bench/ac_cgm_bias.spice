DAUNT ac with the drawn cgm_bias: gain, S11 and input impedance
* signoff gives this configuration cgm_bias alone, extracted; the other blocks
* come from their schematics here
.include circuit/lna_core.spice
.include circuit/casc_bias.spice
.include circuit/sf_buffer.spice
.include circuit/gain_switch.spice
.include bench/ac_body.spice
.end
