.subckt casc_bias vdd vss vb1 icasc vb2 en enb

* load replica stack
* Two fingers of each pair device under an eighth of a side's load, so top
* follows the drains over trim, corner and temperature.
* The load is drawn as four series segments of the core's RL unit (2u x 5.5u),
* 22.0u in all against the 21.7u that allowed for the divider's share of the
* current, so that the replica tracks the core's drawn load.
xcasc_load1 vdd load_a vss rppd w=2u l=5.5u ; eight times RL in four segments
xcasc_load2 load_a load_b vss rppd w=2u l=5.5u ; same as xcasc_load1
xcasc_load3 load_b load_c vss rppd w=2u l=5.5u ; same as xcasc_load1
xcasc_load4 load_c top vss rppd w=2u l=5.5u ; same as xcasc_load1
xcasc_top1 top vb2 mid vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one cascode finger
xcasc_top2 top vb2 mid vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xcasc_top1, a separate draw
xcasc_bottom1 mid vb1 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one input pair finger at its own vb1
xcasc_bottom2 mid vb1 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; same as xcasc_bottom1

* headroom split
* The loop holds mid at tap, so M1 and M2 share the room above vss in the
* divider's ratio. A ratio sets no threshold, so the split holds over corner
* and temperature where a device's vgs would not.
xcasc_upper top tap vss rhigh w=0.5u l=29u ; 78 kohm, about 5 uA
xcasc_lower tap divider_foot vss rhigh w=0.5u l=29u ; equal halves
xcasc_sense mid_side mid icasc icasc sg13_lv_pmos w=4u l=0.5u ng=1 ; weak inversion, inputs near 0.3 V
xcasc_ref tap_side tap icasc icasc sg13_lv_pmos w=4u l=0.5u ng=1 ; same as xcasc_sense
xcasc_diode mid_side mid_side vss vss sg13_lv_nmos w=1u l=1.5u ng=1 ; long for gain, short enough that the sense pair stays saturated at fast_hot
xcasc_dump tap_side tap_side vss vss sg13_lv_nmos w=1u l=1.5u ng=1 ; same as xcasc_diode
xcasc_pull vb2 tap_side vss vss sg13_lv_nmos w=4u l=1.5u ng=4 ; pulls vb2 down as the pass pulls it up, four times its diode
xcasc_drive amp mid_side vss vss sg13_lv_nmos w=1u l=1.5u ng=1 ; same as xcasc_diode

* pass
xcasc_mirror amp amp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; a quarter of the pass
xcasc_pass vb2 amp vdd vdd sg13_lv_pmos w=64u l=1u ng=8 ; weak inversion, saturated from about 0.1 V of vsd

* decoupling
xcasc_cap vss vb2 vss vss sg13_lv_nmos w=150u l=2u ng=15 ; mos capacitor, about 3.7 pF in inversion, in short fingers so that its channel keeps up at 1 and 2 GHz

* power-down
xoff_amp amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass off
xoff_divider divider_foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; opens the divider, about 0.5 kohm when on against its 78 kohm half
xoff_vb2 vb2 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the decoupling within 0.1 us

.ends casc_bias
