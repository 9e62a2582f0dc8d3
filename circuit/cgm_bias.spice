.subckt cgm_bias vdd vss trim2 trim1 trim0 vb1 icasc vbf nbias vb2 en enb

* reference
* The diode branch carries three times the reference, so the diode side gets three
* separate instances at the input pair's density while xref_wide and every output
* mirror keep the reference current. Each instance draws its own length error,
* and at 0.13 um that part of the mismatch does not shrink with the finger count.
xref_diode1 ndrain ngate vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one finger of the input pair
xref_diode2 ndrain ngate vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xref_diode1
xref_diode3 ndrain ngate vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xref_diode1
xref_wide wdrain ngate degen vss sg13_lv_nmos w=240u l=0.13u ng=64 ; 64 such fingers, 1/64 of the diode density
xref_res degen vss vss rppd w=2u l=24.2u ; sets the pair density, retune here
xref_dcasc ngate vcn ndrain vss sg13_lv_nmos w=60u l=1u ng=12 ; 12 fingers of 5u, the diode drains near 0.29 V
xref_wcasc pgate vcn wdrain vss sg13_lv_nmos w=160u l=0.5u ng=32 ; low density, so xref_wide keeps 50 mV above vdsat
xref_mirror amid pgate vdd vdd sg13_lv_pmos w=216u l=0.85u ng=36 ; three times xref_pdiode
xref_mcasc ngate pcascode amid vdd sg13_lv_pmos w=216u l=0.25u ng=36 ; as wide as the mirror, for room above ngate
xref_pdiode bmid pgate vdd vdd sg13_lv_pmos w=72u l=0.85u ng=12 ; 12 unit fingers of 6u
xref_pcasc pgate pcascode bmid vdd sg13_lv_pmos w=72u l=0.25u ng=12 ; as wide as xref_pdiode

* nmos cascode gate
* xcn_pcasc must stay, because with an uncascoded feed here the loop has a
* second operating point with pgate near 0.2 V, even though its drain at vcn
* leaves it in triode at 1.08 V.
xcn_source cmid pgate vdd vdd sg13_lv_pmos w=12u l=0.85u ng=2 ; two unit fingers, 1/6 of the reference
xcn_pcasc vcn pcascode cmid vdd sg13_lv_pmos w=24u l=0.25u ng=4 ; wide, so its triode drop leaves xcn_source saturated
xcn_diode vcn vcn cntop vss sg13_lv_nmos w=6u l=1u ng=1 ; sets vcn, 0.21 V from degen to wdrain at 85 C
xcn_rtop cntop cnsrc vss rppd w=0.5u l=2.6u ; with xcn_rbot, the source of xcn_diode near 0.33 V
xcn_rbot cnsrc vss vss rppd w=0.5u l=59.6u ; cnsrc biased the pmos cascodes before pcascode, the split keeps vcn where the reference was set

* pmos cascode gates
* The gates are referred to vdd, as the mirror devices are. A cascode finger
* runs as a diode under a resistor from vdd at the unit current, so every
* mirror device sits at the resistor's drop. That drop scales with the
* reference times rppd, which rises at hot and with bcs passives as vdsat does.
* The cascodes use l = 0.25u, so that the diode-side pair (xref_pdiode under
* xref_pcasc, xtrim_sum under xtrim_scasc) shares the gate's vsg with less
* vdsat.
xpcasc_res vdd psource vss rppd w=0.5u l=80u ; 0.25 V at typical, mirror devices 90 mV above vdsat
xpcasc_diode pcascode pcascode psource vdd sg13_lv_pmos w=6u l=0.25u ng=1 ; one cascode finger, own well at vdd like the cascodes
xpcasc_sink pcascode tdiode pswitch vss sg13_lv_nmos w=8u l=2u ng=4 ; four trim units, about one mirror unit's current
xpcasc_switch pswitch vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; always on, as xtrim_dsw

* start-up
* Sense the trim diode rather than ngate, because ngate can charge up while the
* cascodes are still off and would then release the injector too early.
xstart_pullup1 pull1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; minimum width, maximum length
xstart_pullup2 pull2 vss pull1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; same as xstart_pullup1
xstart_pullup3 sense vss pull2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; three in series stay under 1 % of the reference
xstart_sense sense tdiode vss vss sg13_lv_nmos w=4u l=2u ng=2 ; two trim units, sinks half the trim diode current
xstart_inject pgate sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum length, sinks far more than the reference

* trim pins
* The pins carry a signed offset from the default code, so the top bit is
* inverted here and pins at 000 or left open give the legs code 100. Each pin
* has a weak pull-down that a 1 kohm driver overrides with about 1 mV.
xpin_pull2 trim2 vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; about 2.3 uA at a high pin, 0.2 Mohm to vss at a low one
xpin_pull1 trim1 vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; same as xpin_pull2
xpin_pull0 trim0 vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; same as xpin_pull2
xpin_invp select2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; drives only the four switch gates of leg 2
xpin_invn select2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; half the pmos width, threshold near mid-supply

* trim legs
xtrim_feed tgate pgate vdd vdd sg13_lv_pmos w=6u l=0.85u ng=1 ; one unit finger, 1/12 of the reference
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
xtrim_sw2 t2sw select2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; one switch finger per unit
xtrim_cascode psum tgate lsum vss sg13_lv_nmos w=20u l=0.5u ng=4 ; holds the legs at the diode's vds
xtrim_sum smid psum vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ; 8u fingers like its outputs
xtrim_scasc psum pcascode smid vdd sg13_lv_pmos w=32u l=0.25u ng=4 ; as wide as the sum

* vb1 replica
* The replica cascode takes its gate from vb2, so the replica drain follows the
* pair's drain and the 2:16 ratio holds at any vds. vb1 is therefore only right
* with casc_bias running.
xrep_source rmid psum vdd vdd sg13_lv_pmos w=192u l=1u ng=24 ; six times the leg sum
xrep_pcasc vb1 pcascode rmid vdd sg13_lv_pmos w=192u l=0.25u ng=24 ; as wide as the source, for room above vb1
xrep_cascode vb1 vb2 rdrain vss sg13_lv_nmos w=7.5u l=0.13u ng=2 ; two fingers of the cascode pair
xrep_diode1 rdrain vb1 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one finger of the input pair
xrep_diode2 rdrain vb1 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xrep_diode1, a separate length draw
xrep_cap vss vb1 vss vss sg13_lv_nmos w=150u l=2u ng=15 ; mos capacitor, about 3.5 pF, in short fingers so that its channel keeps up at 1 and 2 GHz

* cascode bias current
xcasc_source icasc psum vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; half the leg sum, the tail of the headroom loop

* follower bias
* vbf sits within 0.1 V of the supply at 1.08 V, so it is driven as vb2 is. The
* replica follower takes its current from below at about 0.7 V, and the part of
* it that the replica does not take turns through xfol_turn and opens the pass.
xfol_source ffeed pgate vdd vdd sg13_lv_pmos w=36u l=0.85u ng=6 ; six unit fingers, half the reference
xfol_sense ffeed vbf fsrc vss sg13_lv_nmos w=5u l=0.13u ng=1 ; one follower finger, 13 % under its density at typical
xfol_res fsrc vss vss rppd w=0.5u l=24.5u ; outputs near 0.42 V at typical, 9 to 25 mV above this node
xfol_turn fturn fsrc ffeed ffeed sg13_lv_pmos w=4u l=0.5u ng=1 ; own well, holds the replica's vds near 0.34 V
xfol_diode fturn fturn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ; carries the surplus, about 0.5 uA at typical, long for 50 mV above vdsat at fast_hot
xfol_drive famp fturn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ; same as xfol_diode
xfol_mirror famp famp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; an eighth of the pass
xfol_pass vbf famp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; carries the load at 0.09 V of vsd
xfol_load vbf vbf vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ; about 4 uA, the loop's only pull-down
xfol_cap vss vbf vss vss sg13_lv_nmos w=150u l=2u ng=15 ; same as xrep_cap

* sink bias
xsink_source nmid pgate vdd vdd sg13_lv_pmos w=48u l=0.85u ng=8 ; eight unit fingers, 1.0 mA in the sinks
xsink_pcasc nbias pcascode nmid vdd sg13_lv_pmos w=48u l=0.25u ng=8 ; as wide as the source
xsink_diode nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; one sink finger
xsink_cap vss nbias vss vss sg13_lv_nmos w=100u l=2u ng=10 ; mos capacitor, about 2.2 pF at 0.45 V

* power-down
* en low or open stops the reference, the trim legs and the vbf loop, and holds
* every bias node at a rail. The sense switch also keeps the injector off, which
* would otherwise fight the pgate pull-up.
xpin_pullen en vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; same as xpin_pull2
xen_invp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; drives the switch gates of every block
xen_invn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; half the pmos width, threshold near mid-supply
xoff_pgate pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; about 3 pF of mirror gates to vdd in 40 ns
xoff_psum psum en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; same load as pgate
xoff_famp famp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; vbf pass off
xoff_ngate ngate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; reference diodes off
xoff_vcn vcn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nmos cascode gates off
xoff_sense sense enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; overrides the pull-up chain
xoff_vb1 vb1 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the decoupling within 0.1 us
xoff_vbf vbf enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as xoff_vb1
xoff_nbias nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; sinks off

.ends cgm_bias
