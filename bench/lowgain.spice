DAUNT lowgain: gain step, S11, input impedance and noise figure with lg high
.include bench/fixture.spice
.include circuit/daunt_lna.spice
.include bench/nodeset.spice

.param low_gain=1
xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd} low_gain={low_gain}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna

* pins probed so the IP's own input impedance can be read
vprobep nodep inp dc 0
vproben noden inn dc 0
xinductorp nodep 0 source_inductor
xinductorn noden 0 source_inductor
xport nodep noden sp sn port
vdiffp sp center dc 0 ac 0.5
vdiffn center sn dc 0 ac 0.5
vcommon center 0 dc 0 ac 0

xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames

* high gain first, for the step
alterparam low_gain=0
reset
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias_high.dat iref
ac lin 3 0.99e9 1.01e9
let gain_high = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_high_at find gain_high at=1e9
set gain_high_value = "$&gain_high_at"

* low gain, differential
alterparam low_gain=1
reset
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias.dat iref
ac dec 100 10meg 10g
let vpins = v(inp)-v(inn)
let zdiff = vpins/i(vprobep)
let zport = vpins/((v(sp)-v(nodep))/50)
let s11db = db((zport-100)/(zport+100))
let gain = db((v(outp)-v(outn))/vpins)
let zdiffre = real(zdiff)
meas ac gain_at find gain at=1e9
meas ac s11_worst max s11db from=0.8e9 to=1.2e9
meas ac zdiff_min min zdiffre from=10e6 to=10e9
set gain_value = "$&gain_at"
set s11_value = "$&s11_worst"
set zdiff_value = "$&zdiff_min"
meas ac rin_at find zdiffre at=1e9
let step = $gain_high_value - gain_at
set step_value = "$&step"
set rin_value = "$&rin_at"

* low gain, common mode
alter vdiffp acmag=0
alter vdiffn acmag=0
alter vcommon acmag=1
ac dec 100 10meg 10g
let zcommonre = real(v(inp)/i(vprobep))
meas ac zcommon_min min zcommonre from=10e6 to=10e9
let zin_min = zcommon_min
if $zdiff_value < zcommon_min
  let zin_min = $zdiff_value
end

echo "gain_db = $gain_value" > lowgain.txt
echo "gain_high_db = $gain_high_value" >> lowgain.txt
echo "gain_step_db = $step_value" >> lowgain.txt
echo "s11_max_db = $s11_value" >> lowgain.txt
echo "zin_re_min_ohm = $&zin_min" >> lowgain.txt
echo "rin_diff_ohm = $rin_value" >> lowgain.txt

* noise with the port at 290 K
* an instance temp would be taken as temp + tnom, so the offset goes in dtemp
alter vdiffp acmag=0
alter vdiffn acmag=0
alter vcommon acmag=0
let circuit_temp = @r.xport.rp[temp]
let offset = 16.85 - circuit_temp
alter @r.xport.rp[dtemp] = offset
alter @r.xport.rn[dtemp] = offset
alter vdiffp acmag=1
noise v(outp,outn) vdiffp lin 1 1e9 1e9 1
let total = onoise_spectrum
let source_p = onoise_r.xport.rp
let source_n = onoise_r.xport.rn
wrdata noise.dat total source_p source_n
.endc
.end
