DAUNT isolation: reverse transmission from the outputs to the input pins
.include bench/fixture.spice
.include circuit/daunt_lna.spice
.include bench/nodeset.spice

.param low_gain=0

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd} low_gain={low_gain}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna

* the input port terminated in its 100 ohm, the source at zero
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
vterm sp sn dc 0

* a 100 ohm differential source at the outputs, beside the mixer load
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load
rsourcep outp drivep 50
rsourcen drivep_return outn 50
vdrivep drivep centre dc 0 ac 0.5
vdriven centre drivep_return dc 0 ac 0.5
rcentre centre 0 1t

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias.dat iref

* S12 with 100 ohm at both ports: 2 V(pins) / V(source)
ac dec 100 0.8g 1.2g
let s12 = 2*(v(inp)-v(inn))
let s12db = db(s12)
meas ac s12_at find s12db at=1e9
let isolation = -s12db
meas ac isolation_worst min isolation from=0.8e9 to=1.2e9
echo "s12_db = $&s12_at" > isolation.txt
echo "isolation_min_db = $&isolation_worst" >> isolation.txt
.endc
.end
