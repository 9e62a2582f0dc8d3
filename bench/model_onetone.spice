DAUNT model fit: one tone at 1 GHz at three levels, for the cubic term
* The model bench puts the gain mode, the kit's header, the cells and the fixture after the title line.

* available power into 100 ohm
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
option reltol=1e-4 vntol=1n abstol=1p method=gear

* 20 ns to settle, then ten cycles on a 5 ps grid
* The settling error is linear in the level and cancels in the gain ratio, and
* 40 ns moved the fitted intercept by only 1 % at typical.
save sp sn inp inn outp outn
tran 5p 30n 20n 5p
let vsrc = v(sp)-v(sn)
let vpin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
linearize vsrc vpin vout
wrdata onetone_30.dat vsrc vpin vout

alterparam pin_dbm=-25
reset
save sp sn inp inn outp outn
tran 5p 30n 20n 5p
let vsrc = v(sp)-v(sn)
let vpin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
linearize vsrc vpin vout
wrdata onetone_25.dat vsrc vpin vout

alterparam pin_dbm=-20
reset
save sp sn inp inn outp outn
tran 5p 30n 20n 5p
let vsrc = v(sp)-v(sn)
let vpin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
linearize vsrc vpin vout
wrdata onetone_20.dat vsrc vpin vout
.endc
.end
