DAUNT powerdown: supply current with en open and low, and the tone's return after en rises twice
.include bench/fixture.spice
.include circuit/daunt_lna.spice

.param pin_dbm=-30
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

xsupply vdd 0 supply_ramp ramp=1u
xtrim trim2 trim1 trim0 0 trim_ramp ramp=1u

* en open to 1.5 us, then on, off and on again
* The switch leaves en to its own pull-down through the supply ramp and the
* first off window, so that window reads the open pin and the second the low one.
ven sen 0 dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 3.65u {vdd} 3.651u 0 4.3u 0 4.301u {vdd})
ren sen sdrive 1k
ven_close close 0 dc 0 pwl(0 0 1.499u 0 1.5u 1)
sen_open sdrive en close 0 pin_switch
.model pin_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vlg slg 0 dc 0
rlg slg lg 1k

xdut vdd 0 inp inn outp outn trim2 trim1 trim0 en lg daunt_lna
xinductorp inp 0 source_inductor
xinductorn inn 0 source_inductor
xport inp inn sp sn port
xloadp outp 0 mixer_load
xloadn outn 0 mixer_load

* tone bursts
* A continuous tone through both on periods would cost about ten times the
* CPU, so the tone is sent as six-cycle bursts every 100 ns from each rise of
* en, and the windows keep the bursts out of the off periods. Each burst is a
* cosine that starts at its peak. A sine would start at zero, and steps of half
* a period from the burst's first time point then see only its zeros, so the
* simulator could step over the whole burst.
vburst burst 0 dc 0 pulse(0 1 1.501u 10p 10p 6n 100n)
vwindow window 0 dc 0 pwl(0 0 1.45u 0 1.451u 1 3.62u 1 3.621u 0 4.25u 0 4.251u 1)
btone sp sn v = {tone} * v(burst) * v(window) * cos(2 * pi * 1e9 * time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4 method=gear
save v.xsupply.vs#branch en outp outn burst window @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
tran 1n 6.46u 0 5n uic
let isup = -i(v.xsupply.vs)
let enable = v(en)
let vout = v(outp) - v(outn)
let gate = v(burst) * v(window)
let iref = @n.xdut.xbias.xref_wide.nsg13_lv_nmos[ids]
wrdata powerdown.dat isup enable vout gate iref
.endc
.end
