* DAUNT ac bench setup: the IP in its fixture with the port, the source coils
* and the mixer loads, shared by ac_body.spice and ac_pins.spice; it has no
* title line so that it can be included
.include bench/fixture.spice
.include bench/nodeset.spice

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna

* pins probed so the IP's own input impedance can be read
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
