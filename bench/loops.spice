DAUNT loops: loop gain of the driven vb2 and vbf loops
xsupply vdd 0 supply_fixed
xtrim trim2 trim1 trim0 0 trim_default start={vdd}
xmode en lg 0 mode_pins start={vdd}
xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna

xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
vsource sp sn dc 0

xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

* loop gain by Middlebrook's double injection
* tools/loops.tcl runs this deck on a copy of the cells in which one gate of
* each loop is fed through a zero-volt probe (driving side +, gate side -).
* Each loop is broken there and measured twice, once with an ac voltage in
* the probe and once with an ac current into the gate side. The two ratios
* give T = (Tv Ti - 1) / (Tv + Ti + 2) with no assumption on the impedances at
* the break. The vbf loop breaks at its pass gate. The vb2 loop breaks at the
* gate of xcasc_sense, because it pushes through the pass and pulls through
* xcasc_pull, and a break in one of those paths would leave the other closed.
icasc_inject 0 xdut.xcasc.mid_gate dc 0 ac 0
ifol_inject 0 xdut.xbias.famp_gate dc 0 ac 0

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames
op
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata bias.dat iref

* vb2 loop
alter @v.xdut.xcasc.vcasc_probe[acmag]=1
ac dec 100 1k 10g
alter @v.xdut.xcasc.vcasc_probe[acmag]=0
alter icasc_inject acmag=1
ac dec 100 1k 10g
alter icasc_inject acmag=0

* vbf loop
alter @v.xdut.xbias.vfol_probe[acmag]=1
ac dec 100 1k 10g
alter @v.xdut.xbias.vfol_probe[acmag]=0
alter ifol_inject acmag=1
ac dec 100 1k 10g

let casc_voltage = -ac1.v(xdut.xcasc.mid)/ac1.v(xdut.xcasc.mid_gate)
let casc_current = -ac2.v.xdut.xcasc.vcasc_probe#branch/(1+ac2.v.xdut.xcasc.vcasc_probe#branch)
let casc_loop = (casc_voltage*casc_current-1)/(casc_voltage+casc_current+2)
let fol_voltage = -ac3.v(xdut.xbias.famp)/ac3.v(xdut.xbias.famp_gate)
let fol_current = -v.xdut.xbias.vfol_probe#branch/(1+v.xdut.xbias.vfol_probe#branch)
let fol_loop = (fol_voltage*fol_current-1)/(fol_voltage+fol_current+2)
let vb2_re = real(casc_loop)
let vb2_im = imag(casc_loop)
let vbf_re = real(fol_loop)
let vbf_im = imag(fol_loop)
wrdata loops.dat vb2_re vb2_im vbf_re vbf_im
.endc
.end
