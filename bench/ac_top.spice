DAUNT ac of the drawn top cell: gain, S11 and input impedance
* signoff gives this configuration the whole IP extracted flat from the top
* cell, so no device is reached by name and the reference current is not
* read; the gain row itself fails at the loop's zero-current point
.include bench/ac_pins.spice
.end
