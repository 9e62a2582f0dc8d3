.subckt cgm_bias vdd vss trim2 trim1 trim0 vb1 icasc vbf nbias

* reference
* The diode branch carries three times the reference, so the diode side gets three
* separate instances at the input pair's density while xref_wide and every output
* mirror keep the reference current. Each instance draws its own length error,
* and at 0.13 um that part of the mismatch does not shrink with the finger count.
xref_diode1 ndrain ngate vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one finger of the input pair
xref_diode2 ndrain ngate vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xref_diode1
xref_diode3 ndrain ngate vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xref_diode1
xref_wide wdrain ngate degen vss sg13_lv_nmos w=240u l=0.13u ng=64 ; 64 such fingers, 1/64 of the diode density
xref_res degen vss vss rppd w=2u l=22.5u ; sets the pair density, retune here
xref_dcasc ngate vcn ndrain vss sg13_lv_nmos w=60u l=1u ng=12 ; three times xref_wcasc, so both drains sit near 0.27 V
xref_wcasc pgate vcn wdrain vss sg13_lv_nmos w=20u l=1u ng=4 ; four 5u fingers
xref_mirror amid pgate vdd vdd sg13_lv_pmos w=216u l=1u ng=36 ; three times xref_pdiode
xref_mcasc ngate cnsrc amid vdd sg13_lv_pmos w=108u l=0.5u ng=18 ; half the mirror width
xref_pdiode bmid pgate vdd vdd sg13_lv_pmos w=72u l=1u ng=12 ; long for output resistance, 12 unit fingers
xref_pcasc pgate cnsrc bmid vdd sg13_lv_pmos w=36u l=0.5u ng=6 ; half the xref_pdiode width

* cascode gates
* The pmos cascode gates sit at 0.24 V whatever the supply, so the cascoded mirror
* devices share one vsd. xcn_pcasc must stay, because with an uncascoded
* feed here the loop has a second operating point with pgate near 0.2 V.
xcn_source cmid pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=2 ; two unit fingers, 1/6 of the reference
xcn_pcasc vcn cnsrc cmid vdd sg13_lv_pmos w=6u l=0.5u ng=1 ; same density as xref_mcasc
xcn_diode vcn vcn cntop vss sg13_lv_nmos w=5u l=1u ng=1 ; one finger of xref_wcasc
xcn_rtop cntop cnsrc vss rppd w=0.5u l=9u ; lifts the nmos cascode level 50 mV above the tap
xcn_rbot cnsrc vss vss rppd w=0.5u l=45u ; 0.24 V tap for the pmos cascode gates

* start-up
* Sense the trim diode rather than ngate, because ngate can charge up while the
* cascodes are still off and would then release the injector too early.
xstart_pullup1 pull1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; minimum width, maximum length
xstart_pullup2 pull2 vss pull1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; same as xstart_pullup1
xstart_pullup3 sense vss pull2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; three in series stay under 1 % of the reference
xstart_sense sense tdiode vss vss sg13_lv_nmos w=4u l=2u ng=2 ; two trim units, sinks half the trim diode current
xstart_inject pgate sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum length, sinks far more than the reference

* trim legs
xtrim_feed tgate pgate vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ; one unit finger, 1/12 of the reference
xtrim_level tgate tgate tdiode vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one finger of xtrim_cascode
xtrim_diode tdiode tdiode tdsw vss sg13_lv_nmos w=8u l=2u ng=4 ; four units of 2u/2u
xtrim_dsw tdsw vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; one switch finger per unit
xtrim_fixed lsum tdiode tfsw vss sg13_lv_nmos w=26u l=2u ng=13 ; 13 units
xtrim_fsw tfsw vdd vss vss sg13_lv_nmos w=13u l=0.13u ng=13 ; always on, matches the leg switches
xtrim_leg0 lsum tdiode t0sw vss sg13_lv_nmos w=2u l=2u ng=1 ; 1 unit
xtrim_sw0 t0sw trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; one switch finger per unit
xtrim_leg1 lsum tdiode t1sw vss sg13_lv_nmos w=4u l=2u ng=2 ; 2 units
xtrim_sw1 t1sw trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; one switch finger per unit
xtrim_leg2 lsum tdiode t2sw vss sg13_lv_nmos w=8u l=2u ng=4 ; 4 units
xtrim_sw2 t2sw trim2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; one switch finger per unit
xtrim_cascode psum tgate lsum vss sg13_lv_nmos w=20u l=0.5u ng=4 ; holds the legs at the diode's vds
xtrim_sum smid psum vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ; 8u fingers like its outputs
xtrim_scasc psum cnsrc smid vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; half the sum width

* vb1 replica
* The replica cascode takes its gate from icasc, which sits at vb2, so the
* replica drain follows the pair's drain and the 2:16 ratio holds at any vds.
* vb1 is therefore only right with casc_bias connected to icasc.
xrep_source rmid psum vdd vdd sg13_lv_pmos w=192u l=1u ng=24 ; six times the leg sum
xrep_pcasc vb1 cnsrc rmid vdd sg13_lv_pmos w=96u l=0.5u ng=12 ; half the source width
xrep_cascode vb1 icasc rdrain vss sg13_lv_nmos w=7.5u l=0.13u ng=2 ; two fingers of the cascode pair
xrep_diode1 rdrain vb1 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one finger of the input pair
xrep_diode2 rdrain vb1 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xrep_diode1, a separate length draw
xrep_cap vb1 vss cap_cmim w=42u l=42u ; 2.6 pF, bottom plate on vss

* cascode bias current
xcasc_source icasc psum vdd vdd sg13_lv_pmos w=96u l=1u ng=12 ; three times the leg sum

* follower bias
xfol_source vbf pgate vdd vdd sg13_lv_pmos w=36u l=1u ng=6 ; six unit fingers, half the reference
xfol_diode vbf vbf fsrc vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; half a follower finger at its density
xfol_res fsrc vss vss rppd w=0.5u l=20.4u ; follower output at 0.35 V
xfol_cap vbf vss cap_cmim w=36u l=36u ; 1.9 pF, bottom plate on vss

* sink bias
xsink_source nmid pgate vdd vdd sg13_lv_pmos w=48u l=1u ng=8 ; eight unit fingers, 1.0 mA in the sinks
xsink_pcasc nbias cnsrc nmid vdd sg13_lv_pmos w=24u l=0.5u ng=4 ; half the source width
xsink_diode nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; one sink finger
xsink_cap nbias vss cap_cmim w=36u l=36u ; 1.9 pF, bottom plate on vss

* wire load estimates
xwire_ngate ngate vss cparasitic c=8f
xwire_pgate pgate vss cparasitic c=10f
xwire_ndrain ndrain vss cparasitic c=4f
xwire_wdrain wdrain vss cparasitic c=6f
xwire_degen degen vss cparasitic c=4f
xwire_vcn vcn vss cparasitic c=5f
xwire_cnsrc cnsrc vss cparasitic c=8f
xwire_cntop cntop vss cparasitic c=1f
xwire_amid amid vss cparasitic c=4f
xwire_bmid bmid vss cparasitic c=2f
xwire_cmid cmid vss cparasitic c=1f
xwire_pull1 pull1 vss cparasitic c=1f
xwire_pull2 pull2 vss cparasitic c=1f
xwire_sense sense vss cparasitic c=2f
xwire_tgate tgate vss cparasitic c=3f
xwire_tdiode tdiode vss cparasitic c=5f
xwire_tdsw tdsw vss cparasitic c=1f
xwire_tfsw tfsw vss cparasitic c=1f
xwire_t0sw t0sw vss cparasitic c=1f
xwire_t1sw t1sw vss cparasitic c=1f
xwire_t2sw t2sw vss cparasitic c=1f
xwire_lsum lsum vss cparasitic c=3f
xwire_psum psum vss cparasitic c=5f
xwire_smid smid vss cparasitic c=1f
xwire_rmid rmid vss cparasitic c=3f
xwire_rdrain rdrain vss cparasitic c=2f
xwire_fsrc fsrc vss cparasitic c=2f
xwire_nmid nmid vss cparasitic c=1f

.ends cgm_bias
