DAUNT ac with the drawn core: gain, S11 and input impedance
* signoff gives this configuration the core alone, extracted once it is drawn;
* the other blocks come from their schematics here
.include circuit/cgm_bias.spice
.include circuit/casc_bias.spice
.include circuit/sf_buffer.spice
.include circuit/gain_switch.spice
.include bench/ac_body.spice
.end
