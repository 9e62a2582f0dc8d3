DAUNT model fit: gain, input and output impedance at 1 GHz
* The model bench puts the gain mode, the kit's header, the cells and the fixture after the title line.

xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd} low_gain={low_gain}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna

* probes at the pins and the loads
vprobep nodep inp dc 0
vproben noden inn dc 0
xinductorp nodep 0 source_inductor
xinductorn noden 0 source_inductor
xport nodep noden sp sn port
vdiffp sp center dc 0 ac 0.5
vdiffn center sn dc 0 ac 0.5
rcentre center 0 1t

vloadp outp lp dc 0
vloadn outn ln dc 0
xloadp lp 0 mixer_load
xloadn ln 0 mixer_load
iout outn outp dc 0 ac 0

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias.dat iref

* gain and input impedance
ac lin 1 1e9 1e9
let vpins = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let gain = vout/vpins
let zin = vpins/i(vprobep)
let zload = vout/i(vloadp)
let gain_re = real(gain)
let gain_im = imag(gain)
let zin_re = real(zin)
let zin_im = imag(zin)
let zload_re = real(zload)
let zload_im = imag(zload)
echo "gain_re = $&gain_re" > model_ac.txt
echo "gain_im = $&gain_im" >> model_ac.txt
echo "zin_re = $&zin_re" >> model_ac.txt
echo "zin_im = $&zin_im" >> model_ac.txt
echo "zload_re = $&zload_re" >> model_ac.txt
echo "zload_im = $&zload_im" >> model_ac.txt

* output impedance with the source quiet, the loads still in place
alter vdiffp acmag=0
alter vdiffn acmag=0
alter iout acmag=1
ac lin 1 1e9 1e9
let vout = v(outp)-v(outn)
let zout = 1/(1/vout - 1/(vout/i(vloadp)))
let zout_re = real(zout)
let zout_im = imag(zout)
echo "zout_re = $&zout_re" >> model_ac.txt
echo "zout_im = $&zout_im" >> model_ac.txt
.endc
.end
