DAUNT lowgain_iip3: two tones of -30 and -20 dBm at 1.00 and 1.02 GHz with lg high
.include bench/fixture.spice
.include circuit/daunt_lna.spice
.include bench/nodeset.spice

* available power per tone into 100 ohm
.param pin_dbm=-30
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}
.param second=1

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd} low_gain=1
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port

* each tone split about the source's floating centre, as in the iip3 bench
vtone1p sp tp dc 0 sin(0 {tone/2} 1.00e9)
vtone2p tp mid dc 0 sin(0 {tone*second/2} 1.02e9)
vtone1n mid tn dc 0 sin(0 {tone/2} 1.00e9)
vtone2n tn sn dc 0 sin(0 {tone*second/2} 1.02e9)
rcentre mid 0 1t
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

* 60 ns to settle, 60 ns recorded on a 10 ps grid
* The iip3 bench read IIP3 within 0.015 dB at steps of 2, 5 and 10 ps, so
* the coarsest of them keeps this bench at half its CPU. After 40 ns the
* supply current still moved by 0.11 % at -20 dBm and slow_cold.
foreach level -30 -20
  alterparam pin_dbm=$level
  reset
  save outp outn v.xsupply.vs#branch
  tran 10p 120n 60n 10p
  let vout = v(outp)-v(outn)
  let isup = -i(v.xsupply.vs)
  linearize vout isup
  wrdata twotone_{$level}.dat vout isup
end

* floor check with one tone at the lower level
alterparam pin_dbm=-30
alterparam second=0
reset
save outp outn v.xsupply.vs#branch
tran 10p 120n 60n 10p
let vout = v(outp)-v(outn)
let isup = -i(v.xsupply.vs)
linearize vout isup
wrdata floor.dat vout isup
.endc
.end
