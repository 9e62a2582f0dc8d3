DAUNT compression: one tone at 1 GHz from -30 dBm up to past the 1 dB compression point
.include bench/fixture.spice
.include circuit/daunt_lna.spice
.include bench/nodeset.spice

* available power into 100 ohm
.param low_gain=0
.param pin_dbm=-30
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd} low_gain={low_gain}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
vtonep sp mid dc 0 sin(0 {tone/2} 1.00e9)
vtonen mid sn dc 0 sin(0 {tone/2} 1.00e9)
rcentre mid 0 1t
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias.dat iref

* 15 ns to settle, then ten cycles on a 10 ps grid
* Only the fundamental is read, so the two-tone benches' tight tolerances are not needed.
foreach level -30 -20 -15 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10
  alterparam pin_dbm=$level
  reset
  save sp sn inp inn outp outn
  tran 10p 25n 15n 10p
  let vsrc = v(sp)-v(sn)
  let vpin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  linearize vsrc vpin vout
  wrdata compression_{$level}.dat vsrc vpin vout
end
.endc
.end
