.subckt sf_buffer vdd vss drp drn vbf nbias outp outn enb

* coupling
xcap gfp drp cap_cmim w=26u l=26u ; 1 pF against about 120 fF of bootstrapped follower gate, bottom plate on the drain
xcan gfn drn cap_cmim w=26u l=26u ; same as xcap

* gate bias
xrbp vbf gfp vss rppd w=0.5u l=20u ; 10 kohm, 16 MHz corner with the coupling capacitor
xrbn vbf gfn vss rppd w=0.5u l=20u ; same as xrbp

* followers
xmfp vdd gfp outp vss sg13_lv_nmos w=200u l=0.13u ng=40 ; 1.5 mA at low vgs, which lifts the output and gives the sink its headroom
xmfn vdd gfn outn vss sg13_lv_nmos w=200u l=0.13u ng=40 ; same as xmfp

* sinks
* Each sink is 20 fingers of 5 um, because 25 fingers of 4 um have no common
* centroid in one row.
xmsp outp nbias vss vss sg13_lv_nmos w=100u l=0.5u ng=20 ; the width of 25 nbias diodes, 1.0 mA, long for output resistance
xmsn outn nbias vss vss sg13_lv_nmos w=100u l=0.5u ng=20 ; same as xmsp

* power-down
* The followers and sinks are both off, so small shunts hold the outputs at vss.
xoff_outp outp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 1 fF on the output when on
xoff_outn outn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as xoff_outp

.ends sf_buffer
