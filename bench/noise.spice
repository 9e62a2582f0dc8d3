DAUNT noise: noise figure at 1 GHz against a 290 K source
.include bench/fixture.spice
.include circuit/daunt_lna.spice
.include bench/nodeset.spice

xsupply vdd 0 supply_fixed
.param trim_code=0 pins_open=0
xtrim trim2 trim1 trim0 0 trim_default start={vdd} code={trim_code} open={pins_open}
xmode en lg 0 mode_pins start={vdd}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
vsource sp sn dc 0 ac 1
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias.dat iref

* port at 290 K
* an instance temp would be taken as temp + tnom, so the offset goes in dtemp
let circuit_temp = @r.xport.rp[temp]
let offset = 16.85 - circuit_temp
alter @r.xport.rp[dtemp] = offset
alter @r.xport.rn[dtemp] = offset

* 0.5 to 1.5 GHz in 50 MHz steps for the datasheet's curve, 1 GHz among them
noise v(outp,outn) vsource lin 21 0.5e9 1.5e9 1
setplot noise1
let total = onoise_spectrum
let source_p = onoise_r.xport.rp
let source_n = onoise_r.xport.rn
wrdata noise.dat total source_p source_n

* contributions at 1 GHz alone, one value a device
noise v(outp,outn) vsource lin 1 1e9 1e9 1
print all > contributions.txt
.endc
.end
