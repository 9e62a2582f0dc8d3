DAUNT model check: the transistors in the two-tone test
* The model bench puts the gain mode, the kit's header, the cells and the fixture after the title line.

* available power per tone into 100 ohm
.param pin_dbm=-30
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd} low_gain={low_gain}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
vtone1p sp tp dc 0 sin(0 {tone/2} 1.00e9)
vtone2p tp mid dc 0 sin(0 {tone/2} 1.02e9)
vtone1n mid tn dc 0 sin(0 {tone/2} 1.00e9)
vtone2n tn sn dc 0 sin(0 {tone/2} 1.02e9)
rcentre mid 0 1t
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 vntol=1n abstol=1p method=gear

* the settling and record of the iip3 bench on a 5 ps grid
* At typical the 5 ps grid moved IIP3 by 0.003 dB from the 1 ps grid, with the
* one-tone floor 49.6 dB under the product, and costs a fifth of the CPU.
save outp outn v.xsupply.vs#branch
tran 5p 100n 40n 5p
let vout = v(outp)-v(outn)
let isup = -i(v.xsupply.vs)
linearize vout isup
wrdata twotone.dat vout isup
.endc
.end
