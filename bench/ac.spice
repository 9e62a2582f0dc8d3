DAUNT ac: gain, S11 and input impedance
.include bench/ac_body.spice
.end
