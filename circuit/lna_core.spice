.subckt lna_core vdd vss inp inn vb1 vb2 drp drn

* input pair
* gm (1 + A) = 20 mS per side at vgs near 0.60 V, where G300 still offsets G120 and G210
xm1a d1a gp inp vss sg13_lv_nmos w=60u l=0.13u ng=16
xm1b d1b gn inn vss sg13_lv_nmos w=60u l=0.13u ng=16

* cascodes
* same size as the input pair, so M2 sits at the same inversion coefficient
xm2a drp vb2 d1a vss sg13_lv_nmos w=60u l=0.13u ng=16
xm2b drn vb2 d1b vss sg13_lv_nmos w=60u l=0.13u ng=16

* cross-coupling
* about 1 pF each, A = 0.78 with the gate capacitance of M1, bottom plate on the input side
xcca gp inn cap_cmim w=26u l=26u
xccb gn inp cap_cmim w=26u l=26u

* gate bias
* 5.2 kohm each, well above the 1 GHz reactance of the coupling capacitor
xrga vb1 gp vss rppd w=1u l=20u
xrgb vb1 gn vss rppd w=1u l=20u

* loads
* 375 ohm, 7.5 times the 50 ohm source per side, leaving M2 headroom at 1.08 V
xrla vdd drp vss rppd w=4u l=5.5u
xrlb vdd drn vss rppd w=4u l=5.5u

* wire estimates
xwga gp vss cparasitic c=12f
xwgb gn vss cparasitic c=12f
xwia inp vss cparasitic c=15f
xwib inn vss cparasitic c=15f
xwda d1a vss cparasitic c=5f
xwdb d1b vss cparasitic c=5f
xwoa drp vss cparasitic c=15f
xwob drn vss cparasitic c=15f

.ends lna_core
