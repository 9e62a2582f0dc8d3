* DAUNT ac bench body without the reference-current probe, for the top cell
* extracted flat and for cgm_bias extracted with wire resistance, where no
* device keeps its name; it has no title line so that it can be included
.include bench/ac_setup.spice

.control
set num_threads=1
option reltol=1e-4
op
let supply_ma = -1000 * i(v.xsupply.vs)
set supply_value = "$&supply_ma"

* differential
ac dec 100 10meg 10g
let vpins = v(inp)-v(inn)
let zdiff = vpins/i(vprobep)
let zport = vpins/((v(sp)-v(nodep))/50)
let s11db = db((zport-100)/(zport+100))
let gain = db((v(outp)-v(outn))/vpins)
let zdiffre = real(zdiff)
meas ac gain_at find gain at=1e9
meas ac s11_worst max s11db from=0.8e9 to=1.2e9
meas ac zdiff_min min zdiffre from=10e6 to=10e9

echo "gain_db = $&gain_at" > ac.txt
echo "s11_max_db = $&s11_worst" >> ac.txt
echo "zin_diff_min_ohm = $&zdiff_min" >> ac.txt
echo "supply_ma = $supply_value" >> ac.txt
.endc
