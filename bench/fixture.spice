* port resistors around the source, held at 290 K by the noise bench
.subckt port inp inn sp sn
rp inp sp 50
rn sn inn 50
.ends port

* off-chip source inductor, Q = 10 at 1 GHz with all of its loss, 1 ohm of it DC
* rq carries the rest, (wL)^2 / (wL/10 - 1), which gives Q = 9.99 with rdc
.subckt source_inductor in vss l=11n
.param reactance={2*3.14159265358979*1e9*l}
ls in mid {l}
rq in mid {reactance*reactance/(reactance/10 - 1)}
rdc mid vss 1
.ends source_inductor

* mixer input estimate; its noise belongs to the mixer
.subckt mixer_load out vss
rl out vss 1k noisy=0
cl out vss 150f
.ends mixer_load

* constant supply for benches that start from the operating point
.subckt supply_fixed rail vss
vs src vss dc {vdd}
rs src rail 1
.ends supply_fixed

* supply ramp from 0 V, for transients with uic
.subckt supply_ramp rail vss ramp=1u
vs src vss dc 0 pwl(0 0 {ramp} {vdd})
rs src rail 1
.ends supply_ramp

* trim pins at a code (default 000), behind 1 kohm with 1 ns edges
* start={vdd} holds the pins still for benches that start from the operating point
* open=1 leaves the pins to the IP's pull-downs (1 Tohm stands for the open)
.subckt trim_default trim2 trim1 trim0 vss start=0 code=0 open=0
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
v2 s2 vss dc {vdd*bit2} pwl(0 {start*bit2} 1n {vdd*bit2})
v1 s1 vss dc {vdd*bit1} pwl(0 {start*bit1} 1n {vdd*bit1})
v0 s0 vss dc {vdd*bit0} pwl(0 {start*bit0} 1n {vdd*bit0})
r2 s2 trim2 {open > 0 ? 1t : 1k}
r1 s1 trim1 {open > 0 ? 1t : 1k}
r0 s0 trim0 {open > 0 ? 1t : 1k}
.ends trim_default

* trim pins that rise with the supply ramp, as a pad ring driving them from the rail would
.subckt trim_ramp trim2 trim1 trim0 vss ramp=1u code=0 open=0
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
v2 s2 vss dc 0 pwl(0 0 {ramp} {vdd*bit2})
v1 s1 vss dc 0 pwl(0 0 {ramp} {vdd*bit1})
v0 s0 vss dc 0 pwl(0 0 {ramp} {vdd*bit0})
r2 s2 trim2 {open > 0 ? 1t : 1k}
r1 s1 trim1 {open > 0 ? 1t : 1k}
r0 s0 trim0 {open > 0 ? 1t : 1k}
.ends trim_ramp

* mode pins behind 1 kohm with 1 ns edges: en high (on) and lg low (high gain) unless set
* start={vdd} holds the pins still for benches that start from the operating point
.subckt mode_pins en lg vss start=0 on=1 low_gain=0
ven sen vss dc {vdd*on} pwl(0 {start*on} 1n {vdd*on})
vlg slg vss dc {vdd*low_gain} pwl(0 {start*low_gain} 1n {vdd*low_gain})
ren sen en 1k
rlg slg lg 1k
.ends mode_pins

* mode pins that rise with the supply ramp, as a pad ring driving them from the rail would
.subckt mode_ramp en lg vss ramp=1u on=1 low_gain=0
ven sen vss dc 0 pwl(0 0 {ramp} {vdd*on})
vlg slg vss dc 0 pwl(0 0 {ramp} {vdd*low_gain})
ren sen en 1k
rlg slg lg 1k
.ends mode_ramp
