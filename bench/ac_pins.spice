* DAUNT ac bench body without the reference-current probe, for the top cell
* extracted flat and for cgm_bias extracted with wire resistance, where no
* device keeps its name; it has no title line so that it can be included
.include bench/fixture.spice
.include bench/nodeset.spice

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna

vprobep nodep inp dc 0
vproben noden inn dc 0
xinductorp nodep 0 source_inductor
xinductorn noden 0 source_inductor
xport nodep noden sp sn port
vdiffp sp center dc 0 ac 0.5
vdiffn center sn dc 0 ac 0.5
vcommon center 0 dc 0 ac 0

xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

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
