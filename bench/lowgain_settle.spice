DAUNT lowgain_settle: vb1, vb2 and vbf after lg rises and falls while the IP runs
.include bench/fixture.spice
.include circuit/daunt_lna.spice
.include bench/nodeset.spice

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
vsource sp sn dc 0
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

* en held high, lg behind 1 kohm with 1 ns edges at 0.2 us and 2.2 us
ven sen 0 dc {vdd}
ren sen en 1k
vlg slg 0 dc 0 pwl(0 0 0.2u 0 0.201u {vdd} 2.2u {vdd} 2.201u 0)
rlg slg lg 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias.dat iref
save xdut.vb1 xdut.vb2 xdut.vbf lg outp outn
tran 1n 4.2u 0 1n
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let vbf = v(xdut.vbf)
let lg_pin = v(lg)
linearize vb1 vb2 vbf lg_pin
wrdata settle.dat vb1 vb2 vbf lg_pin
.endc
.end
