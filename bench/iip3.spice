DAUNT iip3: two tones of -30 dBm at 1.00 and 1.02 GHz
.include bench/fixture.spice
.include circuit/daunt_lna.spice
.include bench/nodeset.spice

* available power per tone into 100 ohm
.param pin_dbm=-30
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}
.param second=1

xsupply vdd 0 supply_fixed
.param trim_code=0
xtrim trim2 trim1 trim0 0 trim_default start={vdd} code={trim_code}
xmode en lg 0 mode_pins start={vdd}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port

* each tone split about the source's centre, which floats unless centre=1
* grounds it (1 Tohm stands for the open)
.param centre=0
vtone1p sp tp dc 0 sin(0 {tone/2} 1.00e9)
vtone2p tp mid dc 0 sin(0 {tone*second/2} 1.02e9)
vtone1n mid tn dc 0 sin(0 {tone/2} 1.00e9)
vtone2n tn sn dc 0 sin(0 {tone*second/2} 1.02e9)
rcentre mid 0 {centre > 0 ? 1m : 1t}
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

* M2's vdsat from its replica xcasc_top1, one finger at the pair's density and
* gate voltage, because the extracted core's devices carry no schematic names
let vdsat_cascode = @n.xdut.xcasc.xcasc_top1.nsg13_lv_nmos[vdss]
set vdsat_cascode = "$&vdsat_cascode"

save outp outn xdut.drp xdut.drn xdut.xcore.d1a xdut.xcore.d1b v.xsupply.vs#branch
save @n.xdut.xbuf.xmfp.nsg13_lv_nmos[vds] @n.xdut.xbuf.xmfp.nsg13_lv_nmos[vdss]
save @n.xdut.xbuf.xmfn.nsg13_lv_nmos[vds] @n.xdut.xbuf.xmfn.nsg13_lv_nmos[vdss]
save @n.xdut.xbuf.xmsp.nsg13_lv_nmos[vds] @n.xdut.xbuf.xmsp.nsg13_lv_nmos[vdss]
save @n.xdut.xbuf.xmsn.nsg13_lv_nmos[vds] @n.xdut.xbuf.xmsn.nsg13_lv_nmos[vdss]
* two tones, 40 ns to settle, 60 ns recorded on a 5 ps grid
* The settling tail of the tones' start leaks into the product bins, and with
* 20 ns it left the floor only 19.8 dB under the product at code 000. Steps of
* 2, 5 and 10 ps read IIP3 within 0.015 dB of each other at typical, and 5 ps
* costs a fifth of the CPU of 1 ps.
tran 5p 100n 40n 5p
let vout = v(outp)-v(outn)
let vdrain = v(xdut.drp)-v(xdut.drn)
let isup = -i(v.xsupply.vs)
let m2a = v(xdut.drp) - v(xdut.xcore.d1a) - $vdsat_cascode
let m2b = v(xdut.drn) - v(xdut.xcore.d1b) - $vdsat_cascode
let mfp = @n.xdut.xbuf.xmfp.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xmfp.nsg13_lv_nmos[vdss]
let mfn = @n.xdut.xbuf.xmfn.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xmfn.nsg13_lv_nmos[vdss]
let msp = @n.xdut.xbuf.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xmsp.nsg13_lv_nmos[vdss]
let msn = @n.xdut.xbuf.xmsn.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xmsn.nsg13_lv_nmos[vdss]
linearize vout vdrain isup m2a m2b mfp mfn msp msn
wrdata twotone.dat vout vdrain isup m2a m2b mfp mfn msp msn

* floor check, same settings with one tone
alterparam second=0
reset
save outp outn v.xsupply.vs#branch
tran 5p 100n 40n 5p
let vout = v(outp)-v(outn)
let isup = -i(v.xsupply.vs)
linearize vout isup
wrdata floor.dat vout isup
.endc
.end
