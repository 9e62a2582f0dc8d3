.subckt sf_buffer vdd vss drp drn vbf nbias outp outn

* coupling
* 1 pF against about 60 fF of bootstrapped follower gate, bottom plate on the drain side
xcap gfp drp cap_cmim w=26u l=26u
xcan gfn drn cap_cmim w=26u l=26u

* gate bias
* 10 kohm, 16 MHz corner with the coupling capacitor
xrbp vbf gfp vss rppd w=0.5u l=20u
xrbn vbf gfn vss rppd w=0.5u l=20u

* followers
* about 1.4 mA each, gm near 20 mS against the 1 kohm load
xmfp vdd gfp outp vss sg13_lv_nmos w=100u l=0.13u ng=20
xmfn vdd gfn outn vss sg13_lv_nmos w=100u l=0.13u ng=20

* sinks
* 25 copies of the 4 um nbias diode, 1.0 mA; long channel for output resistance
xmsp outp nbias vss vss sg13_lv_nmos w=100u l=0.5u ng=25
xmsn outn nbias vss vss sg13_lv_nmos w=100u l=0.5u ng=25

* wire estimates
xwgp gfp vss cparasitic c=10f
xwgn gfn vss cparasitic c=10f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f

.ends sf_buffer
