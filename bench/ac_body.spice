* DAUNT ac bench body, shared by the bench of the whole IP (ac.spice) and
* the bench of the drawn core (ac_core.spice); it has no title line so that it can be included
.include circuit/daunt_lna.spice
.include bench/ac_setup.spice

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias.dat iref

* differential
ac dec 100 10meg 10g
let vpins = v(inp)-v(inn)
let zdiff = vpins/i(vprobep)
let zport = vpins/((v(sp)-v(nodep))/50)
let s11db = db((zport-100)/(zport+100))
let gain = db((v(outp)-v(outn))/vpins)
let coupling = mag(v(xdut.xcore.gp)/v(inp))
let zdiffre = real(zdiff)
meas ac gain_at find gain at=1e9
meas ac coupling_at find coupling at=1e9
meas ac s11_worst max s11db from=0.8e9 to=1.2e9
meas ac zdiff_min min zdiffre from=10e6 to=10e9
set gain_value = "$&gain_at"
set s11_value = "$&s11_worst"
set zdiff_value = "$&zdiff_min"
set coupling_value = "$&coupling_at"
let gain_curve = real(gain)
let s11_curve = real(s11db)
wrdata curves.dat gain_curve s11_curve

* common mode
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

echo "gain_db = $gain_value" > ac.txt
echo "s11_max_db = $s11_value" >> ac.txt
echo "zin_re_min_ohm = $&zin_min" >> ac.txt
echo "zin_diff_min_ohm = $zdiff_value" >> ac.txt
echo "zin_common_min_ohm = $&zcommon_min" >> ac.txt
echo "coupling_a = $coupling_value" >> ac.txt
.endc
