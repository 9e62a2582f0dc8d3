DAUNT powerdown: supply current with en low, and the tone's return after en rises twice
.include bench/fixture.spice
.include circuit/daunt_lna.spice

.param pin_dbm=-30
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

xsupply vdd 0 supply_ramp ramp=1u
xtrim trim2 trim1 trim0 0 trim_ramp ramp=1u

* en low through the ramp and 1 us after it, then on, off and on again
ven sen 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 4.3u {vdd} 4.301u 0 4.8u 0 4.801u {vdd})
ren sen en 1k
vlg slg 0 dc 0
rlg slg lg 1k

xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
* tone from 50 ns before the first rise of en
vtone sp sn dc 0 sin(0 {tone} 1e9 1.95u)
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v.xsupply.vs#branch en outp outn @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
tran 1n 7.1u 0 1n uic
let isup = -i(v.xsupply.vs)
let vout = v(outp)-v(outn)
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
let enable = v(en)
wrdata powerdown.dat isup enable vout iref
.endc
.end
