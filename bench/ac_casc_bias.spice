DAUNT ac with the drawn cascode bias: gain, S11 and input impedance
* signoff supplies the extracted casc_bias; the other blocks come from their schematics
.include circuit/lna_core.spice
.include circuit/cgm_bias.spice
.include circuit/sf_buffer.spice
.include circuit/gain_switch.spice
.include bench/ac_body.spice
.end
