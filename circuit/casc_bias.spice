.subckt casc_bias vdd vss icasc vb2

* stack
xcasc_top icasc icasc mid vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one cascode finger at the pair's density
xcasc_bottom mid icasc vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 ; narrow so its drop at vgs = vb2 is vdsat1 + 0.15 V

* filter
xcasc_res icasc vb2 vss rppd w=0.5u l=2u ; about 1 kohm, carries only gate leakage
xcasc_cap vb2 vss cap_cmim w=42u l=42u ; 2.6 pF, bottom plate on vss

* wire load estimates
xwire_mid mid vss cparasitic c=2f

.ends casc_bias
