DAUNT current: supply current after a supply ramp
.include bench/fixture.spice
.include circuit/daunt_lna.spice

xsupply vdd 0 supply_ramp ramp=1u
xtrim trim2 trim1 trim0 0 trim_ramp ramp=1u
xmode en lg 0 mode_ramp ramp=1u
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
vsource sp sn dc 0
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v.xsupply.vs#branch @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
tran 1n 2u 0 10n uic
let isup = -i(v.xsupply.vs)
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
meas tran idd_mean avg isup from=1.9u to=2u
meas tran iref_end avg iref from=1.9u to=2u
let idd_ma = idd_mean*1000
let iref = iref_end
wrdata bias.dat iref
echo "idd_ma = $&idd_ma" > current.txt
.endc
.end
