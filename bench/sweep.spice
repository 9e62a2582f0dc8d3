DAUNT sweep: two tones at -35, -30 and -25 dBm
.include bench/fixture.spice
.include circuit/daunt_lna.spice
.include bench/nodeset.spice

.param pin_dbm=-35
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}
.param second=1

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
vtone1 sp mid dc 0 sin(0 {tone} 1.00e9)
vtone2 mid sn dc 0 sin(0 {tone*second} 1.02e9)
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 vntol=1n abstol=1p method=gear
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
print iref
wrdata bias.dat iref

save outp outn v.xsupply.vs#branch
foreach level -35 -30 -25
  alterparam pin_dbm=$level
  reset
  save outp outn v.xsupply.vs#branch
  tran 5p 80n 20n 5p
  let vout = v(outp)-v(outn)
  let isup = -i(v.xsupply.vs)
  linearize vout isup
  wrdata sweep_{$level}.dat vout isup
end

* floor check with one tone at the lowest level
alterparam pin_dbm=-35
alterparam second=0
reset
save outp outn v.xsupply.vs#branch
tran 5p 80n 20n 5p
let vout = v(outp)-v(outn)
let isup = -i(v.xsupply.vs)
linearize vout isup
wrdata floor.dat vout isup
.endc
.end
