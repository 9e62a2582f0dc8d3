DAUNT startup: bias start-up after supply ramps of 1 us and 100 us
.include bench/fixture.spice
.include circuit/daunt_lna.spice

.param ramp=1u
xsupply vdd 0 supply_ramp ramp={ramp}
.param pins_open=0
xtrim trim2 trim1 trim0 0 trim_ramp ramp={ramp} open={pins_open}
xmode en lg 0 mode_ramp ramp={ramp}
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

* fast ramp
* The record runs 23 us past the ramp, so a start that comes late still gives
* a time instead of no figure.
save @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids] @n.xdut.xbias.xstart_pullup3.nsg13_lv_pmos[ids]
save xdut.vb1 xdut.vb2 xdut.vbf
tran 1n 24u 0 5n uic
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
let branch = abs(@n.xdut.xbias.xstart_pullup3.nsg13_lv_pmos[ids])
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let vbf = v(xdut.vbf)
linearize iref branch vb1 vb2 vbf
wrdata startup_fast.dat iref branch vb1 vb2 vbf

* slow ramp
* The 20 ns step limit carries the run through the reference's snap when it
* starts without the injector, where a 50 ns limit stopped on a timestep error.
alterparam ramp=100u
reset
save @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids] @n.xdut.xbias.xstart_pullup3.nsg13_lv_pmos[ids]
save xdut.vb1 xdut.vb2 xdut.vbf
tran 10n 103u 0 20n uic
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
let branch = abs(@n.xdut.xbias.xstart_pullup3.nsg13_lv_pmos[ids])
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let vbf = v(xdut.vbf)
linearize iref branch vb1 vb2 vbf
wrdata startup_slow.dat iref branch vb1 vb2 vbf
.endc
.end
