.subckt lna_core vdd vss inp inn vb1 vb2 drp drn

* input pair
* The pair sits at vgs = 0.59 V, where the positive G300 of moderate inversion
* offsets G120 and G210 in the IM3 of the common-gate half circuit.
xm1a d1a gp inp vss sg13_lv_nmos w=60u l=0.13u ng=16 ; gm (1 + A) = 20 mS per side at 1.1 mA
xm1b d1b gn inn vss sg13_lv_nmos w=60u l=0.13u ng=16 ; same as xm1a

* cascodes
xm2a drp vb2 d1a vss sg13_lv_nmos w=60u l=0.13u ng=16 ; size of the pair, so M2 sits at the same inversion coefficient
xm2b drn vb2 d1b vss sg13_lv_nmos w=60u l=0.13u ng=16 ; same as xm2a

* cross-coupling
xcca gp inn cap_cmim w=26u l=26u ; about 1 pF, A = 0.83 with the pair's gate capacitance, bottom plate on the input
xccb gn inp cap_cmim w=26u l=26u ; same as xcca

* common-mode return at the inputs
* The floating port leaves the even-order common-mode current of the pair no
* path at 2f and f1 + f2 but the source inductors, and the voltage it builds
* mixes back into IM3. These shunts give it about 40 ohm at 2 GHz (56 ohm
* with the 11 nH source inductors beside them), and the inductors resonate
* them at 1 GHz for the differential and the common mode alike.
xcsa inp vss cap_cmim w=36.5u l=36.5u ; 2 pF, bottom plate on vss
xcsb inn vss cap_cmim w=36.5u l=36.5u ; same as xcsa

* gate bias
xrga vb1 gp vss rppd w=1u l=20u ; 5.2 kohm, far above the coupling capacitor's reactance at 1 GHz
xrgb vb1 gn vss rppd w=1u l=20u ; same as xrga

* loads
xrla vdd drp vss rppd w=4u l=5.5u ; 375 ohm, 7.5 times the source per side, leaving M2 headroom at 1.08 V
xrlb vdd drn vss rppd w=4u l=5.5u ; same as xrla

.ends lna_core
