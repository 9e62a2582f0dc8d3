.subckt known vdd vss a b

* mos
xn a b vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xp a b vdd vdd sg13_lv_pmos w=2000n l=0.13u ng=1 ; nano suffix
xtwin a b vss vss sg13_lv_nmos
+ w=4e-6 l=1u m=2

* passives
xsignal a vss cap_cmim w=20u l=10u
xdecouple_cap b vss cap_cmim w=72u l=72u ; bias decoupling cell
xres a b vss rppd w=0.5u l=8u

* not counted
xwire a vss cparasitic c=5f
vprobe a c dc 0

.ends known
