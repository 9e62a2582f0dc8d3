DAUNT function: a -30 dBm tone at 1 GHz after a supply ramp
.include bench/fixture.spice
.include circuit/daunt_lna.spice

.param pin_dbm=-30
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

xsupply vdd 0 supply_ramp ramp=1u
xtrim trim2 trim1 trim0 0 trim_ramp ramp=1u
xmode en lg 0 mode_ramp ramp=1u
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
* tone starts 1 us after the ramp, once the bias has settled
vtone sp sn dc 0 sin(0 {tone} 1e9 2u)
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save inp inn outp outn @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
tran 5p 2.04u 2.02u 20p uic
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
linearize vin vout iref
wrdata function.dat vin vout iref
.endc
.end
