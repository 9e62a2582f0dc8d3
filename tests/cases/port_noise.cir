noisy 100 ohm resistor on the bench's 100 ohm differential port
* the resistor stands in for the amplifier, so the noise figure is 3.01 dB
.include ../../bench/fixture.spice
xport inp inn sp sn port
vsource sp sn dc 0 ac 1
rdut inp inn 100
.temp 85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op

* port at 290 K, as the noise bench sets it
let circuit_temp = @r.xport.rp[temp]
let offset = 16.85 - circuit_temp
alter @r.xport.rp[dtemp] = offset
alter @r.xport.rn[dtemp] = offset
alter rdut dtemp = offset

noise v(inp,inn) vsource lin 3 0.9e9 1.1e9 1
setplot noise1
let total = onoise_spectrum
let source_p = onoise_r.xport.rp
let source_n = onoise_r.xport.rn
wrdata noise.dat total source_p source_n
quit
.endc
.end
