DAUNT ac with the drawn cgm_bias: gain, S11 and input impedance
* signoff gives this configuration cgm_bias alone, extracted with wire
* resistance, so its reference device has no name and the reference current
* is not read; the other blocks come from their schematics here
.include circuit/lna_core.spice
.include circuit/casc_bias.spice
.include circuit/sf_buffer.spice
.include circuit/gain_switch.spice
.include circuit/daunt_lna.spice
.include bench/ac_pins.spice
.end
